"""cocotb tests of rtl/prbs.sv against the Python PRBS7 reference (benches/cosim/cosim.py)."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from benches.cosim.cosim import prbs7_bits, prbs7_words

PERIOD_PS = 1000   # 1 GHz word clock


async def start(dut):
    Clock(dut.word_clk, PERIOD_PS, unit="ps").start()
    dut.en.value = 0
    dut.rst_n.value = 0
    for _ in range(2):
        await FallingEdge(dut.word_clk)


async def words(dut, n):
    out = []
    for _ in range(n):
        await RisingEdge(dut.word_clk)
        await ReadOnly()
        out.append(int(dut.word.value))
    await FallingEdge(dut.word_clk)
    return out


def bits_of(ws):
    return [(w >> i) & 1 for w in ws for i in range(16)]


@cocotb.test()
async def sequence(dut):
    """After reset, the words are PRBS7 from the all-ones seed, bit 0 first."""
    await start(dut)
    assert int(dut.word.value) == 0, "word is not zero in reset"
    dut.rst_n.value = 1
    dut.en.value = 1
    got = await words(dut, 24)
    ref = prbs7_words(24)
    assert got == ref, f"first mismatch at word {next(i for i in range(24) if got[i] != ref[i])}"
    assert bits_of(got)[:7] == [1] * 7, "the sequence does not start with the seed"


@cocotb.test()
async def period_127(dut):
    """The bit stream repeats after 127 bits and has 64 ones a period (maximal length)."""
    await start(dut)
    dut.rst_n.value = 1
    dut.en.value = 1
    b = bits_of(await words(dut, 32))          # 512 bits
    assert b[:127 * 4] == (b[:127] * 4), "period is not 127"
    assert sum(b[:127]) == 64, "not a maximal-length sequence"
    assert b[:127] == prbs7_bits(127)
    # no shorter period (127 is prime: only a constant stream would have one)
    assert any(b[i] != b[0] for i in range(127))


@cocotb.test()
async def enable_and_reset(dut):
    """en = 0 holds word and state; a reset mid-run starts the sequence again."""
    await start(dut)
    dut.rst_n.value = 1
    dut.en.value = 1
    first = await words(dut, 3)
    dut.en.value = 0
    held = await words(dut, 4)
    assert held == [first[-1]] * 4, "word changed with en = 0"
    dut.en.value = 1
    more = await words(dut, 3)
    assert first + more == prbs7_words(6), "sequence did not resume where it stopped"
    dut.rst_n.value = 0
    r = await words(dut, 2)
    assert r == [0, 0], "reset does not clear the word"
    dut.rst_n.value = 1
    assert await words(dut, 4) == prbs7_words(4), "sequence does not restart after reset"
