"""tx_core built with bring-up reset values: manual codes, PRBS15 and a bias wait of 40 words,
with no register write."""
import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

import apb
from benches.cosim.cosim import prbs_bits
from test_tx_core import Core, T2, corner_params, d_after_release


def built(dut):
    return {name: int(getattr(dut, name).value)
            for name in ("MANUAL", "MAN_PI", "MAN_DCC", "PRBS_ORDER", "BIAS_WAIT")}


@cocotb.test()
async def codes_from_reset(dut):
    """pi_code and dcc carry the manual codes in reset and at every ck0 rise after it, the loop
    stays open, and status shows manual mode and mission from the first word."""
    p = built(dut)
    core = Core(dut, corner_params())
    await core.start(release=False)
    await ReadOnly()
    assert (int(dut.pi_code.value), int(dut.dcc.value)) == (p["MAN_PI"], p["MAN_DCC"]), \
        "codes in reset are not the manual codes"
    assert int(dut.status.value) == 1 << apb.MANUAL | 1 << apb.MISSION, "status in reset"
    await Timer(T2 // 2, unit="ps")
    dut.rst_n.value = 1
    seen = set()
    for _ in range(4000):
        await RisingEdge(dut.ck0)
        await ReadOnly()
        seen.add((int(dut.pi_code.value), int(dut.dcc.value), int(dut.status.value)))
    print(f"# {p}: codes and status seen {sorted(seen)}", flush=True)
    assert seen == {(p["MAN_PI"], p["MAN_DCC"], 1 << apb.MANUAL | 1 << apb.MISSION)}


@cocotb.test()
async def registers_read_the_reset_values(dut):
    """The register map reads the built reset values: manual mode, PRBS order, codes, bias wait."""
    p = built(dut)
    core = Core(dut, corner_params())
    await core.start()
    ctrl = await core.bus.read(apb.CTRL)
    got = dict(ctrl=ctrl, man_pi=await core.bus.read(apb.MAN_PI),
               man_dcc=await core.bus.read(apb.MAN_DCC), bias_wait=await core.bus.read(apb.BIAS_WAIT))
    sel = {7: 0, 15: 1, 31: 2}[p["PRBS_ORDER"]]
    print(f"# registers {got}", flush=True)
    assert got == dict(ctrl=sel << 1 | p["MANUAL"], man_pi=p["MAN_PI"], man_dcc=p["MAN_DCC"],
                       bias_wait=p["BIAS_WAIT"])


@cocotb.test()
async def chosen_order_from_the_first_bit(dut):
    """d carries the built PRBS order from bit 0, its first bit within 1 ns of the word
    domain's release."""
    p = built(dut)
    core = Core(dut, corner_params())
    await core.start(release=False)
    t_w, d_changes = await d_after_release(dut, 300)
    cycle = min(c for c, bits in core.cycles.items() if any(bits))
    stream = [b for c in range(cycle, max(core.cycles) + 1) for b in core.cycles[c]]
    order = p["PRBS_ORDER"]
    other = 7 if order != 7 else 15
    print(f"# first change of d {d_changes[0][0] - t_w} ps after the release, "
          f"{len(stream)} bits compared with PRBS{order}", flush=True)
    assert d_changes[0][0] - t_w <= 1000, "first bit late at d"
    assert stream == prbs_bits(len(stream), order), f"d does not carry PRBS{order}"
    assert stream != prbs_bits(len(stream), other)


@cocotb.test()
async def leaving_manual_trains(dut):
    """Clearing manual mode starts alignment from the manual pi code, with the loop closed."""
    p = built(dut)
    core = Core(dut, corner_params())
    await core.start()
    await core.bus.write(apb.CTRL, 0x0000)
    for _ in range(4):
        await FallingEdge(dut.word_clk)
    assert int(dut.u_seq.step.value) == 1, "not aligning after manual mode"
    assert not core.status() >> apb.MANUAL & 1
    for _ in range(200):
        await FallingEdge(dut.word_clk)
    codes = [c for _, c in core.codes]
    print(f"# codes after leaving manual mode {codes[:12]}", flush=True)
    assert codes[0] == p["MAN_PI"] and len(codes) > 3, "the loop did not start from MAN_PI"
