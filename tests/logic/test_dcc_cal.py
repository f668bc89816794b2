"""Duty calibration: direction, the bracketing pair, pinned codes, exact sample counts and a
dead output."""
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

PERIOD_PS = 1000
GRID_PS = 1e5 / 97 % 125             # 0.97 GHz sampler's phase step against the 8 GHz pattern


class DeadPad:
    """A sampler that answers the same whatever is sent: stuck, or random with a fixed seed."""

    def __init__(self, answer):
        self.answer = answer
        self.index = 0

    def sample(self, i, code, pattern, all_ones=False):
        return self.answer(i)


class Pad:
    """A sampler on a 1010 or 0101 pad whose even UI is emo(code) ps longer than the odd.

    jitter_ps spreads each sample uniformly, as supply noise does below the 1.29 ps grid."""

    def __init__(self, emo, jitter_ps=0.0, seed=5):
        self.emo = emo
        self.index = 0
        self.jitter_ps = jitter_ps
        self.rng = random.Random(seed)

    def sample(self, i, code, pattern, all_ones=False):
        if all_ones:
            return 1
        phase = (i * GRID_PS + 0.37) % 125.0
        if self.jitter_ps:
            phase += self.rng.uniform(-self.jitter_ps, self.jitter_ps)
        even = 0 <= phase % 125.0 < 62.5 + self.emo(code) / 2
        return int(even) if pattern == 0 else int(not even)

    def count(self, code, pattern, n):
        """Ones in n samples, which is the same from any start when n is whole periods."""
        return sum(self.sample(i, code, pattern) for i in range(n))


async def start(dut, pad, k=3, start_code=8):
    Clock(dut.clk, PERIOD_PS, unit="ps").start()
    dut.word_en.value = 1       # word enable held high (tx_core's tests toggle it)
    dut.follow.value = 1
    dut.follow_code.value = start_code
    dut.run.value = 0
    dut.k.value = k
    dut.byte_valid.value = 0
    dut.byte_data.value = 0
    dut.rst_n.value = 0
    await Timer(2 * PERIOD_PS + 200, unit="ps")
    dut.rst_n.value = 1
    cocotb.start_soon(feed(dut, pad))
    for _ in range(3):
        await FallingEdge(dut.clk)
    assert int(dut.code.value) == min(start_code, 16), "code does not follow before the run"
    dut.follow.value = 0
    dut.run.value = 1


async def feed(dut, pad):
    """One byte every eight word cycles, the earliest sample in bit 0."""
    while True:
        for _ in range(7):
            await FallingEdge(dut.clk)
            dut.byte_valid.value = 0
        await FallingEdge(dut.clk)
        code, pattern, ones = int(dut.code.value), int(dut.pattern.value), int(dut.all_ones.value)
        bits = [pad.sample(pad.index + j, code, pattern, ones) for j in range(8)]
        pad.index += 8
        dut.byte_data.value = sum(b << j for j, b in enumerate(bits))
        dut.byte_valid.value = 1


async def finish(dut, limit=200000):
    """(done, pinned, code, {code: (count_1010, count_0101)}, dead) at the end of the run."""
    seen = {}
    for _ in range(limit):
        await RisingEdge(dut.clk)
        await ReadOnly()
        state = int(dut.state.value)
        if state == 3:                                  # evaluation of one code
            seen[int(dut.code.value)] = (int(dut.count_1010.value), int(dut.count_0101.value))
        ends = [int(getattr(dut, name).value) for name in ("done", "pinned", "dead")]
        if any(ends):
            await FallingEdge(dut.clk)
            return ends[0], ends[1], int(dut.code.value), seen, ends[2]
    raise AssertionError("calibration never ended")


@cocotb.test()
async def ends_on_better_of_pair(dut):
    """With the sign change between codes 8 (+0.5 ps) and 9 (-2.5 ps) it ends on 8."""
    pad = Pad(lambda c: 24.5 - 3.0 * c, jitter_ps=1.0)
    await start(dut, pad, k=5, start_code=4)
    done, pinned, code, seen, dead = await finish(dut)
    print(f"# codes measured {sorted(seen)}, ended on {code}", flush=True)
    assert done and not pinned and not dead, "did not end on a code"
    assert sorted(seen) == [4, 5, 6, 7, 8, 9], f"walked {sorted(seen)}"
    assert code == 8, f"ended on {code}, not the better code 8"
    diff = {c: a - b for c, (a, b) in seen.items()}
    assert abs(diff[8]) < abs(diff[9]) and diff[8] > 0 > diff[9]


@cocotb.test()
async def better_code_above(dut):
    """Walking down, with -0.8 ps at code 5 and +2.2 ps at 4, it ends on 5."""
    pad = Pad(lambda c: 14.2 - 3.0 * c, jitter_ps=1.0)
    await start(dut, pad, k=5, start_code=12)
    done, pinned, code, seen, dead = await finish(dut)
    print(f"# codes measured {sorted(seen)}, ended on {code}", flush=True)
    print(f"# counts {seen}", flush=True)
    assert done and not pinned and code == 5, f"ended on {code}"
    assert min(seen) == 4, "the sign change was not between codes 5 and 4"


@cocotb.test()
async def pinned_high(dut):
    """An even UI that stays longer at every code pins the code at 16 with the flag."""
    pad = Pad(lambda c: 30.0 - 1.0 * c)
    await start(dut, pad, start_code=13)
    done, pinned, code, seen, dead = await finish(dut)
    assert pinned and not done and code == 16, f"done {done}, pinned {pinned}, code {code}"


@cocotb.test()
async def pinned_low(dut):
    """An even UI that stays shorter pins the code at 0 with the flag."""
    pad = Pad(lambda c: -5.0 - 1.0 * c)
    await start(dut, pad, start_code=2)
    done, pinned, code, seen, dead = await finish(dut)
    assert pinned and not done and code == 0, f"done {done}, pinned {pinned}, code {code}"


@cocotb.test()
async def counts_every_sample(dut):
    """Each count covers N = 97 * 2^k samples and its ones match the pad's exactly."""
    for k in (3, 5, 1):
        pad = Pad(lambda c: 7.0)
        await start(dut, pad, k=k, start_code=16)
        done, pinned, code, seen, dead = await finish(dut)
        n = 97 * 2 ** max(k, 3)
        got = int(dut.count_samples.value)
        ones = seen[16]
        want = (pad.count(16, 0, n), pad.count(16, 1, n))
        print(f"# k {k}: {got} samples, ones {ones}, expected {want}", flush=True)
        assert got == n, f"counted {got} samples, not {n}"
        assert int(dut.count_ones.value) == n, "the all-ones word did not read all ones"
        assert ones == want, f"ones {ones}, expected {want}"
        assert pinned
        dut.run.value = 0
        await FallingEdge(dut.clk)


@cocotb.test()
async def abort_returns_idle(dut):
    """Dropping run mid-way stops the calibration and holds the code."""
    pad = Pad(lambda c: 24.5 - 3.0 * c)
    await start(dut, pad, start_code=4)
    for _ in range(3000):
        await FallingEdge(dut.clk)
    code = int(dut.code.value)
    dut.run.value = 0
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    assert int(dut.busy.value) == 0 and int(dut.code.value) == code


@cocotb.test()
async def dead_when_stuck_low(dut):
    """A sampler stuck at 0 fails the all-ones count: the dead flag, no code measured."""
    await start(dut, DeadPad(lambda i: 0), start_code=8)
    done, pinned, code, seen, dead = await finish(dut)
    print(f"# ones {int(dut.count_ones.value)} of {int(dut.count_samples.value)}", flush=True)
    assert dead and not done and not pinned, f"done {done}, pinned {pinned}, dead {dead}"
    assert not seen and code == 8 and int(dut.count_ones.value) == 0


@cocotb.test()
async def dead_when_stuck_high(dut):
    """A sampler stuck at 1 passes the all-ones count, and its 1010 count of N raises the flag."""
    await start(dut, DeadPad(lambda i: 1), start_code=8)
    done, pinned, code, seen, dead = await finish(dut)
    counts = [int(getattr(dut, n).value) for n in ("count_ones", "count_1010", "count_0101",
                                                   "count_samples")]
    print(f"# ones, 1010 and 0101 counts {counts[:3]} of {counts[3]}", flush=True)
    assert dead and not done and not pinned, f"done {done}, pinned {pinned}, dead {dead}"
    assert counts == [776, 776, 776, 776] and code == 8


@cocotb.test()
async def dead_when_random(dut):
    """Random decisions (fixed seed) read about half ones in the all-ones count: the flag."""
    rng = random.Random(23)
    bits = [rng.getrandbits(1) for _ in range(20000)]
    await start(dut, DeadPad(lambda i: bits[i % len(bits)]), start_code=8)
    done, pinned, code, seen, dead = await finish(dut)
    ones = int(dut.count_ones.value)
    print(f"# ones {ones} of 776", flush=True)
    assert dead and not done and not pinned, f"done {done}, pinned {pinned}, dead {dead}"
    assert 300 < ones < 476 and not seen


@cocotb.test()
async def all_ones_floor(dut):
    """95 % of N = 776 is 737.2: 738 ones pass and 737 raise the flag."""
    for zeros, want_dead in ((38, False), (39, True)):
        # Zeros spread over every byte of the count, whatever byte it starts on
        pad = Pad(lambda c: 24.5 - 3.0 * c)
        live = pad.sample

        def sample(i, code, pattern, all_ones=False, zeros=zeros):
            if all_ones:
                return int((i * zeros) % 776 >= zeros)
            return live(i, code, pattern)

        pad.sample = sample
        await start(dut, pad, start_code=4)
        done, pinned, code, seen, dead = await finish(dut)
        ones = int(dut.count_ones.value)
        print(f"# {ones} ones of 776: dead {dead}, done {done}", flush=True)
        assert ones == 776 - zeros, f"counted {ones} ones"
        assert dead == want_dead and done != want_dead, f"{ones} ones: dead {dead}, done {done}"
        dut.run.value = 0
        await FallingEdge(dut.clk)


@cocotb.test()
async def pattern_band_edges(dut):
    """A 1010 count below N / 4 (or a 0101 count above 3 N / 4) raises the flag; one just
    inside the band goes on to the next code."""
    outcomes = {}
    for emo in (-60.0, -66.0):
        pad = Pad(lambda c, emo=emo: emo)
        low, high = pad.count(8, 0, 776), pad.count(8, 1, 776)
        outside = low < 194 or high > 582
        await start(dut, pad, start_code=8)
        done, pinned, code, seen, dead = await finish(dut)
        counts = (int(dut.count_1010.value), int(dut.count_0101.value))
        print(f"# even UI {emo:+.0f} ps longer: counts {counts}, expected ({low}, {high}), "
              f"dead {dead}, pinned {pinned}", flush=True)
        assert counts == (low, high)
        assert dead == outside, f"counts {counts}: dead {dead}"
        if outside:
            assert list(seen) == [8] and code == 8, f"went on past code 8: {sorted(seen)}"
        else:
            assert len(seen) > 1, "stopped at the first code with the counts inside the band"
        outcomes[emo] = outside
        dut.run.value = 0
        await FallingEdge(dut.clk)
    assert sorted(outcomes.values()) == [False, True], f"both cases on one side: {outcomes}"
