"""cocotb tests of rtl/ser16to8.sv: bit order, latency and launch edges (design review R2).

ck0 and ck180 are 2 GHz (ck180 250 ps after ck0); word_en toggles 20 ps after every ck0 rise,
as tx_core's enable register does, and words change 30 ps after the ck0 rises it enables. The RTL has no
delays, so launch edges are checked by the times at which d changes: d[3:0] only at ck180's
rise, d[7:4] only at ck0's rise.
"""
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

T2 = 500      # ps, 2 GHz
SEED = 7


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.launched = []      # (time of the enabled ck0 rise, word)
        self.changes = []       # (time, old d, new d)

    async def enable(self):
        dut = self.dut
        en = 0
        dut.word_en.value = en
        while True:
            await RisingEdge(dut.ck0)
            await Timer(20, unit="ps")
            en ^= 1
            dut.word_en.value = en

    async def words(self):
        """A new word 30 ps after each ck0 rise that word_en enables."""
        dut = self.dut
        rng = random.Random(SEED)
        while True:
            await RisingEdge(dut.ck0)
            t = get_sim_time(unit="ps")
            enabled = int(dut.word_en.value)
            await Timer(30, unit="ps")
            if enabled:
                w = rng.getrandbits(16)
                dut.word.value = w
                self.launched.append((t, w))

    async def monitor(self):
        dut = self.dut
        await ReadOnly()
        old = dut.d.value
        while True:
            await dut.d.value_change
            await ReadOnly()
            new = dut.d.value
            self.changes.append((get_sim_time(unit="ps"), old, new))
            old = new

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.word.value = 0
        dut.ck0.value = 0                         # clocks low first: earlier edges settle
        dut.ck180.value = 0
        await Timer(T2, unit="ps")
        self.t_ck0 = get_sim_time(unit="ps")     # ck0 rises here + k * 500 ps (tests share one run)
        Clock(dut.ck0, T2, unit="ps").start()
        cocotb.start_soon(self.enable())
        await Timer(T2 // 2, unit="ps")
        Clock(dut.ck180, T2, unit="ps").start()
        await Timer(4 * T2 + 100, unit="ps")       # released between edges
        assert int(dut.d.value) == 0, "d is not zero in reset"
        dut.rst_n.value = 1
        cocotb.start_soon(self.words())
        cocotb.start_soon(self.monitor())


async def sample_windows(dut, cycles):
    """(cycle start, [d[i] at mid-window of its window]) for the next ck0 cycles."""
    out = []
    for _ in range(cycles):
        await RisingEdge(dut.ck0)
        t0 = get_sim_time(unit="ps")
        bits = []
        for k in range(4):
            await Timer(T2 // 8 if k == 0 else T2 // 4, unit="ps")   # mid of window k
            await ReadOnly()
            v = int(dut.d.value)
            bits += [(v >> (2 * k)) & 1, (v >> (2 * k + 1)) & 1]
            await Timer(1, unit="ps")
        out.append((t0, bits))
    return out


@cocotb.test()
async def bit_order(dut):
    """Word bits 0..7 go out in the 2 GHz cycle opening one word-clock period after the word's
    launch, 8..15 in the next; pad order w0 E, w0 O, w1 E, ... = d0, d1, d2, ..."""
    b = Bench(dut)
    await b.start()
    cyc = await sample_windows(dut, 64)
    by_start = {t0: bits for t0, bits in cyc}
    checked = 0
    for ta, w in b.launched[1:-2]:
        lo, hi = by_start.get(ta + 2 * T2), by_start.get(ta + 3 * T2)
        if lo is None or hi is None:
            continue
        assert lo + hi == [(w >> i) & 1 for i in range(16)], \
            f"word {w:04x} launched at {ta} ps: got {lo + hi}"
        checked += 1
    assert checked >= 25, f"only {checked} words checked"


@cocotb.test()
async def launch_edges(dut):
    """d[3:0] changes only at ck180's rise and d[7:4] only at ck0's rise (R2)."""
    b = Bench(dut)
    await b.start()
    await Timer(40 * T2, unit="ps")
    t_ck0 = b.t_ck0                      # ck0 rises at t_ck0 + k * 500 ps, ck180 250 ps later
    lo = hi = 0
    for t, old, new in b.changes:
        o, n = int(old), int(new)
        if (o ^ n) & 0x0F:
            assert (t - t_ck0) % T2 == T2 // 2, f"d[3:0] changed at {t} ps, not at ck180's rise"
            lo += 1
        if (o ^ n) & 0xF0:
            assert (t - t_ck0) % T2 == 0, f"d[7:4] changed at {t} ps, not at ck0's rise"
            hi += 1
    assert lo > 20 and hi > 20, f"too few changes seen ({lo}, {hi})"


@cocotb.test()
async def reset_clears(dut):
    """A reset in mid-run brings d to zero at once."""
    b = Bench(dut)
    await b.start()
    await Timer(12 * T2 + 100, unit="ps")
    dut.rst_n.value = 0
    await Timer(10, unit="ps")
    await ReadOnly()
    assert int(dut.d.value) == 0, "d not cleared by reset"
