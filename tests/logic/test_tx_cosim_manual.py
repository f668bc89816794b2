"""Co-simulation wrapper built in manual mode: manual codes from reset, PRBS7 at once, with no
register write (R14, R21)."""
import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from benches.cosim.cosim import prbs_bits
from test_tx_cosim import fields, first_d_change, run, T2

MANUAL_BIT = 3


@cocotb.test()
async def codes_held_from_the_start(dut):
    """pi_code and dcc show MAN_PI and MAN_DCC, and status shows manual mode and mission, from
    the first defined output on, never another value, while early toggles every cycle."""
    man_pi, man_dcc = int(dut.MAN_PI.value), int(dut.MAN_DCC.value)
    tco = int(dut.TCO_CODE_PS.value)
    t_rel, samples, log = await run(dut, 400)
    values = [log[0][1]] + [new for _, _, new in log]
    assert all(v.is_resolvable for v in values), "X or Z on the outputs after the start"
    seen = {fields(int(v))[2:4] for v in values}
    statuses = {fields(int(v))[0] for v in values}
    print(f"# codes seen {sorted(seen)}, status {sorted(statuses)}, clock-to-output {tco} ps",
          flush=True)
    assert seen == {(man_pi, man_dcc)}, f"codes seen {sorted(seen)}"
    assert statuses == {1 << MANUAL_BIT | 1}, f"status {sorted(statuses)}, not manual and mission"
    assert int(dut.u_core.u_seq.step.value) == 5


@cocotb.test()
async def prbs7_within_nanoseconds(dut):
    """PRBS7 leaves d within 1 ns (and the clock-to-output) of the word domain's release in
    manual mode."""
    tco = int(dut.TCO_D_PS.value)
    t_rel, samples, log = await run(dut, 2 * 60)
    stream = [b for _, _, bits in samples for b in bits]
    assert None not in stream, "X on d after reset"
    i0 = stream.index(1)
    release = (t_rel // T2 + 2) * T2
    first = first_d_change(log, t_rel)
    print(f"# first PRBS7 bit on d {first - release} ps after the word domain's release, "
          f"{first - t_rel} ps after rst_n", flush=True)
    assert first - release <= 1000 + tco
    got = stream[i0:]
    assert got == prbs_bits(len(got), 7), "serial order differs from PRBS7"
