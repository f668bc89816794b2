"""Alignment loop: majority vote, wrap, lock and the trained mean."""
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

PERIOD_PS = 1000


def wrapped(d):
    """Code difference wrapped into (-64, 64]."""
    return 64 - (64 - d) % 128


class Bench:
    def __init__(self, dut, turn, noise=0.0, seed=3):
        self.dut = dut
        self.turn = turn
        self.noise = noise
        self.rng = random.Random(seed)
        self.codes = []        # code after every update
        self.forced = None     # list of decisions to play instead of the turn
        self.closed = True

    async def start(self, start_code, reversals=8):
        dut = self.dut
        Clock(dut.clk, PERIOD_PS, unit="ps").start()
        dut.word_en.value = 1       # word enable held high (tx_core's tests toggle it)
        dut.en.value = 0
        dut.early.value = 0
        dut.start_code.value = start_code
        dut.lock_reversals.value = reversals
        dut.rst_n.value = 0
        await Timer(2 * PERIOD_PS + 200, unit="ps")
        dut.rst_n.value = 1
        await FallingEdge(dut.clk)
        await FallingEdge(dut.clk)
        assert int(dut.code.value) == start_code, "open loop does not follow the start code"
        cocotb.start_soon(self.drive())
        cocotb.start_soon(self.watch())
        dut.en.value = 1

    def decision(self, code):
        """Early when the code lies below the turn (the replica leads)."""
        early = wrapped(code - self.turn) < 0
        if self.noise and self.rng.random() < self.noise:
            early = not early
        return int(early)

    async def drive(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk)
            if self.forced:
                dut.early.value = self.forced.pop(0)
            else:
                dut.early.value = self.decision(int(dut.code.value))

    async def watch(self):
        dut = self.dut
        await ReadOnly()
        old = int(dut.code.value)
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            new = int(dut.code.value)
            if new != old and self.closed:
                assert abs(wrapped(new - old)) == 1, f"code jumped {old} -> {new}"
                self.codes.append(new)
            old = new


def mean_code(codes):
    """Rounded mean (half up) of codes unwrapped around the first."""
    ref = codes[0]
    total = sum(ref + wrapped(c - ref) for c in codes)
    return ((2 * total + len(codes)) // (2 * len(codes))) % 128


async def wait_trained(dut, limit):
    for n in range(limit):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(dut.trained_valid.value):
            await FallingEdge(dut.clk)
            return n
    await FallingEdge(dut.clk)
    return None


@cocotb.test()
async def majority_of_sixteen(dut):
    """Nine early decisions of sixteen move the code up, seven down, eight not at all."""
    b = Bench(dut, turn=0)
    b.forced = [0] * 4
    await b.start(50)
    await FallingEdge(dut.clk)
    while len(b.forced):
        await FallingEdge(dut.clk)
    code0 = int(dut.code.value)
    n0 = len(b.codes)
    results = []
    for ones in (9, 7, 8, 16, 0):
        b.forced = [1] * ones + [0] * (16 - ones)
        before = len(b.codes)
        for _ in range(16):
            await FallingEdge(dut.clk)
        results.append(len(b.codes) - before)
    print(f"# updates per window: {results}, codes {b.codes[n0:]}", flush=True)
    assert b.codes[n0:] == [code0 + 1, code0, code0 + 1, code0], f"codes {b.codes[n0:]}"


async def lock_case(dut, start, turn):
    b = Bench(dut, turn=turn, noise=0.1)
    await b.start(start)
    n = await wait_trained(dut, 20000)
    assert n is not None, f"no trained code from {start}"
    trained = int(dut.trained.value)
    print(f"# start {start}, turn {turn}: locked, trained {trained} after {n} cycles, "
          f"{len(b.codes)} updates", flush=True)
    assert int(dut.locked.value) == 1
    assert abs(wrapped(trained - int(turn))) <= 1, f"trained {trained}, turn {turn}"
    assert trained == mean_code(b.codes[-64:]), \
        f"trained {trained}, mean of the last 64 updates {mean_code(b.codes[-64:])}"
    return b


@cocotb.test()
async def lock_up_through_wrap(dut):
    """From code 127 the loop climbs through 127 -> 0 to a turn at 20.5."""
    b = await lock_case(dut, 127, 20.5)
    assert 0 in b.codes and 127 not in b.codes[:1]


@cocotb.test()
async def lock_down_through_wrap(dut):
    """From code 0 the loop falls through 0 -> 127 to a turn at 120.5."""
    b = await lock_case(dut, 0, 120.5)
    assert b.codes[0] == 127


@cocotb.test()
async def mean_across_the_wrap(dut):
    """A loop dithering across 127 and 0 reports a code next to the wrap, not 64."""
    b = await lock_case(dut, 100, 127.5)
    assert 127 in b.codes[-64:] and 0 in b.codes[-64:]


@cocotb.test()
async def lock_needs_reversals(dut):
    """locked waits for the set number of reversals; a tie-free walk has none."""
    b = Bench(dut, turn=70.5)
    await b.start(10, reversals=8)
    for _ in range(16 * 50):
        await FallingEdge(dut.clk)
    assert int(dut.locked.value) == 0, "locked while still walking"
    n = await wait_trained(dut, 5000)
    assert n is not None and int(dut.locked.value) == 1


@cocotb.test()
async def open_loop_follows(dut):
    """With en low the code follows the start code and the history is cleared."""
    b = await lock_case(dut, 30, 40.5)
    b.closed = False
    dut.en.value = 0
    dut.start_code.value = 99
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    assert int(dut.code.value) == 99 and int(dut.locked.value) == 0
    assert int(dut.trained_valid.value) == 0
