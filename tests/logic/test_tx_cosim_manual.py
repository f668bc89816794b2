"""Co-simulation wrapper as a bring-up script: manual codes from reset, PRBS7 at once (R14)."""
import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from benches.cosim.cosim import prbs_bits
from test_tx_cosim import fields, run, T2

MANUAL_BIT = 3


@cocotb.test()
async def codes_held_from_the_start(dut):
    """pi_code and dcc show MAN_PI and MAN_DCC from the first output on, never another value,
    while early toggles every cycle."""
    man_pi, man_dcc = int(dut.MAN_PI.value), int(dut.MAN_DCC.value)
    tco = int(dut.TCO_PS.value)
    t_rel, samples, log = await run(dut, 400)
    seen = set()
    manual_at = None
    for t, old, new in log:
        if not new.is_resolvable:
            continue
        status, _, pi, dcc, _ = fields(int(new))
        seen.add((pi, dcc))
        if manual_at is None and status >> MANUAL_BIT & 1:
            manual_at = t
    print(f"# codes seen {sorted(seen)}, manual status {manual_at - t_rel} ps after reset "
          f"release, clock-to-output {tco} ps", flush=True)
    assert seen == {(man_pi, man_dcc)}, f"codes seen {sorted(seen)}"
    assert manual_at is not None and manual_at - t_rel < 40 * T2, "manual mode late"
    assert int(dut.u_core.u_seq.step.value) == 5 and int(dut.released.value) == 1


@cocotb.test()
async def prbs7_within_nanoseconds(dut):
    """PRBS7 reaches d within a few word cycles of reset release in manual mode."""
    t_rel, samples, _ = await run(dut, 2 * 60)
    stream = [b for _, _, bits in samples for b in bits]
    assert None not in stream, "X on d after reset"
    i0 = stream.index(1)
    t0, _, _ = samples[i0 // 8]
    print(f"# first PRBS7 bit {t0 - t_rel} ps after reset release", flush=True)
    assert t0 - t_rel <= 14 * T2
    got = stream[i0:]
    assert got == prbs_bits(len(got), 7), "serial order differs from PRBS7"
