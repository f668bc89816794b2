"""cocotb tests of rtl/tx_cosim.sv, the co-simulation wrapper: ports as d_cosim sees them.

ain = {rst_n, ck180, ck0} is driven here with 2 GHz clocks; dout = {word_clk, d[7:0]} is read.
Checks: PRBS7 in pad order from the first word, aligned to the word clock; word_clk = ck0 / 2;
every output change TCO_PS (60 ps) after its launching clock's rise, never zero.
"""
import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from benches.cosim.cosim import prbs7_bits, TCO_PS

T2 = 500


async def clocks(dut, state):
    """ck0 rises at t_start + k * 500 ps, ck180 250 ps later; rst_n from state['rst_n']."""
    ph = 0
    while True:
        ck0, ck180 = (1, 0) if ph == 0 else (0, 1)
        dut.ain.value = (state["rst_n"] << 2) | (ck180 << 1) | ck0
        await Timer(T2 // 2, unit="ps")
        ph ^= 1


async def record(dut, log, log_t0):
    await ReadOnly()
    old = dut.dout.value
    while True:
        await dut.dout.value_change
        await ReadOnly()
        new = dut.dout.value
        log.append((get_sim_time(unit="ps") - log_t0[0], old, new))
        old = new


async def run(dut, cycles):
    state = {"rst_n": 0}
    log = []
    dut.ain.value = 0                          # clocks low, reset: earlier edges settle first
    await Timer(T2, unit="ps")
    t_start = get_sim_time(unit="ps")          # tests share one run: times are from here
    cocotb.start_soon(clocks(dut, state))
    cocotb.start_soon(record(dut, log, [t_start]))
    await Timer(6 * T2 + 100, unit="ps")
    state["rst_n"] = 1
    await Timer(T2, unit="ps")
    t_rel = 7 * T2                               # first ck0 rise that sees rst_n high
    samples = []                                 # (cycle start, word_clk at mid-cycle, bits)
    await Timer(T2 - 100, unit="ps")             # now at a ck0 rise
    for _ in range(cycles):
        t0 = get_sim_time(unit="ps") - t_start
        bits, wc = [], None
        for k in range(4):
            await Timer(T2 // 8 if k == 0 else T2 // 4, unit="ps")
            await ReadOnly()
            v = dut.dout.value
            if not v.is_resolvable:
                bits += [None, None]
            else:
                v = int(v)
                bits += [(v >> (2 * k)) & 1, (v >> (2 * k + 1)) & 1]
                if k == 2:
                    wc = (v >> 8) & 1
            await Timer(1, unit="ps")
        await Timer(T2 - (T2 // 8 + 3 * T2 // 4) - 4, unit="ps")
        samples.append((t0, wc, bits))
    return t_rel, samples, log


@cocotb.test()
async def prbs7_at_pad_order(dut):
    """After reset the serial order carries PRBS7 over three periods, starting at a word."""
    t_rel, samples, _ = await run(dut, 2 * 60)
    stream = [b for _, _, bits in samples for b in bits]
    assert None not in stream, "X on d after reset"
    i0 = stream.index(1)
    t0, wc, _ = samples[i0 // 8]
    assert i0 % 8 == 0 and wc == 1, "PRBS7 does not start at bit 0 of a word's first cycle"
    assert t0 - t_rel <= 12 * T2, f"first bit {t0 - t_rel} ps after reset release"
    got = stream[i0:]
    assert len(got) >= 3 * 127
    assert got == prbs7_bits(len(got)), "serial order differs from PRBS7"


@cocotb.test()
async def clock_to_output(dut):
    """word_clk = ck0 / 2; outputs change TCO_PS after their clock (d[3:0] ck180, d[7:4] and
    word_clk ck0)."""
    assert TCO_PS >= 60
    t_rel, _, log = await run(dut, 40)
    n = 0
    for t, old, new in log:
        if not (old.is_resolvable and new.is_resolvable):
            continue
        ch = int(old) ^ int(new)
        if ch & 0x00F:
            assert (t - T2 // 2 - TCO_PS) % T2 == 0, f"d[3:0] changed at {t} ps"
        if ch & 0x0F0:
            assert (t - TCO_PS) % T2 == 0, f"d[7:4] changed at {t} ps"
        if ch & 0x100:
            assert (t - TCO_PS) % T2 == 0, f"word_clk changed at {t} ps"
        n += 1
    rises = [t for t, o, nw in log if t > t_rel and o.is_resolvable and nw.is_resolvable
             and not (int(o) >> 8) & 1 and (int(nw) >> 8) & 1]
    assert len(rises) > 10 and all(b - a == 2 * T2 for a, b in zip(rises, rises[1:])), \
        "word_clk is not ck0 / 2"
    assert n > 50
