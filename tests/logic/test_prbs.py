"""PRBS generator against the Python reference, all three orders."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from benches.cosim.cosim import prbs_bits, prbs_words

PERIOD_PS = 1000
SEL = {7: 0, 15: 1, 31: 2}


async def start(dut, order=7):
    Clock(dut.clk, PERIOD_PS, unit="ps").start()
    dut.en.value = 0
    dut.sel.value = SEL[order]
    dut.rst_n.value = 0
    for _ in range(2):
        await FallingEdge(dut.clk)


async def words(dut, n):
    """The word offered to each of the next n rising edges, read between edges."""
    out = []
    for _ in range(n):
        await ReadOnly()
        out.append(int(dut.word.value))
        await FallingEdge(dut.clk)
    return out


def bits_of(ws):
    return [(w >> i) & 1 for w in ws for i in range(16)]


@cocotb.test()
async def sequence(dut):
    """After reset the words are PRBS7 from the all-ones seed, bit 0 first."""
    await start(dut)
    assert int(dut.word.value) == prbs_words(1, 7)[0], "the first word is not there in reset"
    dut.rst_n.value = 1
    dut.en.value = 1
    got = await words(dut, 24)
    ref = prbs_words(24, 7)
    assert got == ref, f"first mismatch at word {next(i for i in range(24) if got[i] != ref[i])}"
    assert bits_of(got)[:7] == [1] * 7, "the sequence does not start with the seed"


@cocotb.test()
async def period_127(dut):
    """PRBS7 repeats after 127 bits with 64 ones a period."""
    await start(dut)
    dut.rst_n.value = 1
    dut.en.value = 1
    b = bits_of(await words(dut, 32))
    assert b[:127 * 4] == (b[:127] * 4), "period is not 127"
    assert sum(b[:127]) == 64, "not a maximal-length sequence"
    assert any(b[i] != b[0] for i in range(127))


@cocotb.test()
async def prbs15_and_31(dut):
    """PRBS15 and PRBS31 follow x^15 + x^14 + 1 and x^31 + x^28 + 1 from all ones."""
    for order in (15, 31):
        await start(dut, order)
        dut.rst_n.value = 1
        dut.en.value = 1
        got = await words(dut, 40)
        ref = prbs_words(40, order)
        print(f"# PRBS{order}: {sum(g == r for g, r in zip(got, ref))} of 40 words match",
              flush=True)
        assert got == ref, f"PRBS{order} differs from the reference"
        assert got != prbs_words(40, 7)


@cocotb.test()
async def prbs15_period(dut):
    """PRBS15 has period 32767 with 16384 ones."""
    await start(dut, 15)
    dut.rst_n.value = 1
    dut.en.value = 1
    n = 32767 * 2 // 16 + 2
    b = bits_of(await words(dut, n))
    assert b[:32767] == b[32767:2 * 32767], "period is not 32767"
    assert sum(b[:32767]) == 16384, "not a maximal-length sequence"


@cocotb.test()
async def select_reseeds(dut):
    """A change of order restarts the new sequence from its seed."""
    await start(dut, 31)
    dut.rst_n.value = 1
    dut.en.value = 1
    await words(dut, 5)
    dut.sel.value = SEL[7]
    got = await words(dut, 10)
    assert got == prbs_words(10, 7), "PRBS7 did not restart from its seed"


@cocotb.test()
async def enable_and_reset(dut):
    """en = 0 holds the state; a reset mid-run starts the sequence again."""
    await start(dut)
    dut.rst_n.value = 1
    dut.en.value = 1
    first = await words(dut, 3)
    dut.en.value = 0
    held = await words(dut, 4)
    dut.en.value = 1
    more = await words(dut, 3)
    assert held == [more[0]] * 4, "word changed with en = 0"
    assert first + more == prbs_words(6, 7), "sequence did not resume where it stopped"
    dut.rst_n.value = 0
    r = await words(dut, 2)
    assert r == prbs_words(1, 7) * 2, "reset does not return to the first word"
    dut.rst_n.value = 1
    assert await words(dut, 4) == prbs_words(4, 7), "sequence does not restart after reset"
