"""tx_core around the model's bbpd and sampler stand-ins: training, drift, manual mode, reset."""
import dataclasses
import random
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

import apb
from apb import Apb
from benches.cosim.cosim import prbs_bits
from model.checks import load
from model.standins import AlignStandin, SamplerStandin, even_minus_odd_ps, wrap_phase
from model.supply import drift_mv

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
T2 = 500                  # ps, ck0 period
SMP_PS = 1e5 / 97         # 0.97 GHz
PAD_LATENCY = 2           # 2 GHz cycles from d to the pad, as far as the stand-in is concerned
SEED = 11
BIAS_WAIT = 100


def corner_params():
    """The transistor set at tt when the lane has written it, else the made-up set."""
    path = CASES / "params_tt.json"
    if not path.exists():
        path = CASES / "params_synthetic.json"
    print(f"# parameters from {path.name}", flush=True)
    return load(path)


def wrapped(d):
    """Code difference wrapped into [-64, 64)."""
    return (d + 64) % 128 - 64


def align_turns(params):
    """Codes at which the stand-in's quiet early decision turns from 1 to 0, one every ck8
    period of the interpolator's turn (32 codes)."""
    quiet = AlignStandin(params, SEED, drift_pct=0.0, noise_mvpp=0.0)
    turns = [c + 0.5 for c in range(128)
             if quiet.early(c, 0.0) and not quiet.early((c + 1) % 128, 0.0)]
    assert turns, "the stand-in's early decision has no turn"
    return turns


def duty_pair(params):
    """The two codes between which the even-to-odd difference changes sign."""
    for c in range(16):
        a, b = even_minus_odd_ps(params, c), even_minus_odd_ps(params, c + 1)
        if a > 0 >= b:
            return c, c + 1
    return None


class Core:
    """Clocks, the stand-ins and an APB master around tx_core."""

    def __init__(self, dut, params, align=None, sampler=None, smp_pattern=None):
        self.dut = dut
        self.params = params
        self.align = align if align is not None else AlignStandin(params, SEED)
        self.sampler = sampler if sampler is not None else SamplerStandin(params, SEED)
        self.smp_pattern = smp_pattern
        self.cycles = {}          # 2 GHz cycle index -> the eight bits of d in that cycle
        self.codes = []           # (time ps, pi_code) at every change at the pins
        self.bus = None
        self.rst = 0

    def bit_at(self, n):
        bits = self.cycles.get(n // 8 - PAD_LATENCY)
        return bits[n % 8] if bits else 0

    async def clocks(self):
        """ck0 rises at every multiple of 500 ps and ck180 250 ps later."""
        dut = self.dut
        now = get_sim_time(unit="ps")
        await Timer(T2 - now % T2, unit="ps")
        while True:
            t = int(get_sim_time(unit="ps"))
            code = int(dut.pi_code.value)
            if not self.codes or self.codes[-1][1] != code:
                self.codes.append((t, code))
            dut.ck2.value = 0b01
            dut.early.value = self.align.early(code, t * 1e-3)
            await Timer(T2 // 2, unit="ps")
            # d before the ck180 rise holds all eight bits of this 2 GHz cycle
            d = dut.d.value
            if d.is_resolvable:
                v = int(d)
                self.cycles[t // T2] = [(v >> i) & 1 for i in range(8)]
            dut.ck2.value = 0b10
            await Timer(T2 // 2, unit="ps")

    async def smp_clock(self):
        dut = self.dut
        t0 = get_sim_time(unit="ps")
        k = 0
        while True:
            rise = t0 + round(k * SMP_PS)
            await Timer(max(rise - get_sim_time(unit="ps"), 1), unit="ps")
            dut.smp_ck.value = 1
            t = get_sim_time(unit="ps")
            if self.smp_pattern is not None:
                q = self.smp_pattern(k)
            else:
                self.sampler.dcc = int(dut.dcc.value)
                q = self.sampler.decide(t * 1e-3, self.bit_at)
            await Timer(100, unit="ps")
            dut.smp_q.value = q
            await Timer(round((k + 0.5) * SMP_PS) + t0 - get_sim_time(unit="ps"), unit="ps")
            dut.smp_ck.value = 0
            k += 1

    async def start(self, release=True):
        dut = self.dut
        dut.rst_n.value = 0
        dut.ck2.value = 0
        dut.word.value = 0x1234
        dut.early.value = 0
        dut.smp_q.value = 0
        dut.smp_ck.value = 0
        self.bus = Apb(dut, dut.word_clk)
        cocotb.start_soon(self.clocks())
        cocotb.start_soon(self.smp_clock())
        await Timer(8 * T2 + 130, unit="ps")
        if release:
            await self.release()

    async def release(self):
        self.dut.rst_n.value = 1
        self.rst = int(get_sim_time(unit="ps"))
        for _ in range(4):
            await RisingEdge(self.dut.word_clk)

    def status(self):
        return int(self.dut.status.value)

    async def wait_status(self, bit, limit_words, fail_bits=()):
        """Word cycles until a status bit is set, or None at the limit or on a failure flag."""
        dut = self.dut
        for n in range(limit_words):
            await RisingEdge(dut.word_clk)
            await ReadOnly()
            s = int(dut.status.value)
            if s >> bit & 1:
                await FallingEdge(dut.word_clk)
                return n
            if any(s >> b & 1 for b in fail_bits):
                break
        await FallingEdge(dut.word_clk)
        return None

    async def train_setup(self, start_code, k=None):
        await self.bus.write(apb.BIAS_WAIT, BIAS_WAIT)
        await self.bus.write(apb.MAN_PI, start_code)
        if k is not None:
            await self.bus.write(apb.CAL_CFG, (8 << 8) | k)


FAILS = (apb.ALIGN_LATE, apb.DUTY_LATE, apb.PINNED, apb.DEAD)


async def lock_from(dut, start_code):
    params = corner_params()
    turns = align_turns(params)
    core = Core(dut, params)
    await core.start()
    await core.train_setup(start_code)
    n = await core.wait_status(apb.ALIGNED, 30000, FAILS)
    assert n is not None, f"no lock from code {start_code}: status {core.status():#04x}"
    trained = await core.bus.read(apb.PI_TRAINED)
    code = trained & 0x7F
    lock_us = (get_sim_time(unit="ps") - core.rst) * 1e-6
    turn = min(turns, key=lambda x: abs(wrapped(code - x)))
    print(f"# start {start_code}: aligned {lock_us:.2f} us after reset, trained code {code}, "
          f"nearest turn {turn} of {turns}, valid {trained >> 15}", flush=True)
    assert trained >> 15 == 1, "trained code not valid at the end of alignment"
    assert abs(wrapped(code - turn)) <= 1, f"trained code {code} is not within one of a turn"
    steps = [wrapped(b - a) for (_, a), (_, b) in zip(core.codes, core.codes[1:])]
    assert all(abs(s) == 1 for s in steps[1:]), "the loop moved the code by more than one"
    return core


@cocotb.test()
async def no_x_after_reset(dut):
    """Every output and every register is 0 or 1 from reset on, with nothing but clocks running."""
    params = corner_params()
    core = Core(dut, params)
    await core.start(release=False)
    outputs = ("d", "word_clk", "pi_code", "dcc", "status", "prdata")

    def check(when):
        for name in outputs:
            v = getattr(dut, name).value
            assert v.is_resolvable, f"{name} = {v} {when}"

    await Timer(3 * T2, unit="ps")
    for name in outputs:
        v = getattr(dut, name).value
        assert v.is_resolvable, f"{name} = {v} in reset"
    await core.release()
    for n in range(400):
        await FallingEdge(dut.word_clk)
        check(f"{n} word cycles after reset")
    for addr in range(0, 0x44, 4):
        v = await core.bus.read(addr)
        assert v is not None
    dut.psel.value = 1
    for addr in range(0, 0x44, 4):
        dut.paddr.value = addr
        await Timer(10, unit="ps")
        assert dut.prdata.value.is_resolvable, f"register {addr:#04x} reads X"
    dut.psel.value = 0


@cocotb.test()
async def lock_from_0(dut):
    """Alignment from code 0 ends within one code of the stand-in's turn."""
    await lock_from(dut, 0)


@cocotb.test()
async def lock_from_64(dut):
    """Alignment from code 64, about half a turn away."""
    await lock_from(dut, 64)


@cocotb.test()
async def lock_from_127(dut):
    """Alignment from code 127, across the wrap."""
    await lock_from(dut, 127)


@cocotb.test()
async def duty_sign_change(dut):
    """Training ends in mission on the better measured code of the pair around the sign change."""
    params = corner_params()
    pair = duty_pair(params)
    assert pair is not None, "the parameter set has no duty sign change"
    core = Core(dut, params)
    await core.start()
    await core.train_setup(0)
    measured = {}

    async def watch():
        while True:
            await RisingEdge(dut.word_clk)
            await ReadOnly()
            if int(dut.u_dcc.state.value) == 3:
                measured[int(dut.u_dcc.code.value)] = (int(dut.u_dcc.count_1010.value),
                                                      int(dut.u_dcc.count_0101.value))

    cocotb.start_soon(watch())
    n = await core.wait_status(apb.MISSION, 60000, FAILS)
    dcc = await core.bus.read(apb.DCC_CODE)
    samples = await core.bus.read(apb.COUNT_SAMPLES)
    lost = await core.bus.read(apb.BYTES_LOST)
    lock_us = (get_sim_time(unit="ps") - core.rst) * 1e-6
    diff = {c: a - b for c, (a, b) in sorted(measured.items())}
    truth = {c: round(even_minus_odd_ps(params, c), 2) for c in diff}
    print(f"# mission {lock_us:.2f} us after reset, dcc {dcc}, sign change between {pair}",
          flush=True)
    print(f"# count differences {diff}, even-to-odd of the stand-in {truth} ps", flush=True)
    assert n is not None, f"no mission: status {core.status():#04x}"
    assert samples == 97 * 8 and lost == 0, f"{samples} samples a count, {lost} bytes lost"
    assert dcc in pair, f"ended on {dcc}, outside the stand-in's bracketing pair {pair}"

    # The measured pair is the last two codes, unless a difference of 0 ended it on one
    last = list(measured)[-2:]
    if diff[last[-1]] != 0:
        assert (diff[last[0]] > 0) != (diff[last[1]] > 0), f"no sign change in {last}"
        better = min(last, key=lambda c: (abs(diff[c]), c != last[-1]))
        assert dcc == better, f"ended on {dcc}, not the better measured code {better}"
    else:
        assert dcc == last[-1]
    assert int(dut.dcc.value) == dcc


@cocotb.test()
async def duty_cannot_succeed(dut):
    """An even-to-odd difference that never changes sign ends in the pinned flag, not mission."""
    params = corner_params()
    shift = 3.0 - min(params.even_minus_odd_ps)
    params = dataclasses.replace(params,
                                 even_minus_odd_ps=[x + shift for x in params.even_minus_odd_ps])
    core = Core(dut, params)
    await core.start()
    await core.train_setup(0)
    n = await core.wait_status(apb.PINNED, 80000, (apb.MISSION, apb.ALIGN_LATE, apb.DUTY_LATE))
    status = core.status()
    print(f"# status {status:#04x}, dcc {int(dut.dcc.value)}", flush=True)
    assert n is not None, f"no pinned flag: status {status:#04x}"
    assert not status >> apb.MISSION & 1 and int(dut.dcc.value) == 16
    for _ in range(2000):
        await FallingEdge(dut.word_clk)
    assert not core.status() >> apb.MISSION & 1, "mission after a pinned code"


async def dead_output(dut, answer, what):
    """Training with the sampler's answer fixed by answer(i) ends in the dead-output flag and
    stays out of mission."""
    core = Core(dut, corner_params(), smp_pattern=answer)
    await core.start()
    await core.train_setup(0)
    n = await core.wait_status(apb.DEAD, 60000, (apb.MISSION, apb.ALIGN_LATE, apb.DUTY_LATE,
                                                 apb.PINNED))
    status = core.status()
    counts = [await core.bus.read(a) for a in (apb.COUNT_ONES, apb.COUNT_1010, apb.COUNT_0101)]
    t_us = (get_sim_time(unit="ps") - core.rst) * 1e-6
    print(f"# {what}: status {status:#05x} {t_us:.2f} us after reset, all-ones, 1010 and 0101 "
          f"counts {counts} of 776, dcc {int(dut.dcc.value)}", flush=True)
    assert n is not None, f"{what}: no dead-output flag, status {status:#05x}"
    assert status == 1 << apb.DEAD | 1 << apb.ALIGNED, f"{what}: status {status:#05x}"
    for _ in range(2000):
        await FallingEdge(dut.word_clk)
        assert not core.status() >> apb.MISSION & 1, f"{what}: mission after the flag"
    return counts


@cocotb.test()
async def dead_output_stuck_low(dut):
    """smp_q stuck at 0 ends training in the dead-output flag, never in mission (R25)."""
    counts = await dead_output(dut, lambda i: 0, "smp_q stuck at 0")
    assert counts[0] == 0


@cocotb.test()
async def dead_output_stuck_high(dut):
    """smp_q stuck at 1 reads all ones, then a 1010 count of N: the flag, never mission."""
    counts = await dead_output(dut, lambda i: 1, "smp_q stuck at 1")
    assert counts == [776, 776, 776]


@cocotb.test()
async def dead_output_random(dut):
    """smp_q toggling at random (seed 7) ends in the flag, never mission."""
    rng = random.Random(7)
    counts = await dead_output(dut, lambda i: rng.getrandbits(1), "smp_q random")
    assert counts[0] < 0.95 * 776


@cocotb.test()
async def drift_in_mission(dut):
    """The loop tracks a slow supply drift in mission, here 250 times faster than over 1 ms."""
    params = corner_params()
    period_us = 4.0
    pct = 5.0

    # Raise the replica's supply sensitivity where +-5 % would move it by less than 16 ps pp
    least = 16.0 / (2 * pct / 100 * params.vdd * 1e3)
    if params.replica_sens_ps_per_mv < least:
        print(f"# replica sensitivity {params.replica_sens_ps_per_mv} ps/mV raised to "
              f"{least:.3f} for this case", flush=True)
        params = dataclasses.replace(params, replica_sens_ps_per_mv=least)
    sens = params.replica_sens_ps_per_mv
    align = AlignStandin(params, SEED, drift_pct=pct, drift_period_us=period_us)
    core = Core(dut, params, align=align)
    await core.start()
    await core.train_setup(0)
    n = await core.wait_status(apb.MISSION, 60000, FAILS)
    assert n is not None, f"no mission: status {core.status():#04x}"
    t_mission = get_sim_time(unit="ps")
    worst, codes = 0.0, set()
    while get_sim_time(unit="ps") < t_mission + period_us * 1e6:
        await FallingEdge(dut.word_clk)
        t = get_sim_time(unit="ps")
        code = int(dut.pi_code.value)
        codes.add(code)
        drift = sens * drift_mv(t, params.vdd, pct, period_us)
        error = float(wrap_phase(align.phase_ps(code) + drift - align.offset_ps))
        worst = max(worst, abs(error))
        assert core.status() >> apb.MISSION & 1, "left mission during the drift"
    shift = 2 * pct / 100 * params.vdd * 1e3 * sens
    print(f"# drift of {pct:.0f} % of vdd, {shift:.1f} ps pp over {period_us} us: codes "
          f"{min(codes)}..{max(codes)}, worst replica error {worst:.2f} ps", flush=True)
    assert worst <= 8.0, f"replica {worst:.1f} ps from the bbpd's null, more than the 8 ps dither"
    assert len(codes) >= round(shift / params.pi_step_ps) - 1, "the code did not follow the drift"


@cocotb.test()
async def samples_counted_exactly(dut):
    """A sampler answer of period 97 with 37 ones gives 37 * 2^k ones in every count (R6)."""
    params = corner_params()

    # A live pad reads one while the calibration sends its all-ones word
    def answer(i):
        if int(dut.u_dcc.busy.value) and int(dut.u_dcc.all_ones.value):
            return 1
        return int((i * 37) % 97 < 37)

    for k in (3, 4):
        core = Core(dut, params, smp_pattern=answer)
        await core.start()
        await core.train_setup(20, k=k)
        n = await core.wait_status(apb.MISSION, 60000, FAILS)
        assert n is not None, f"no mission: status {core.status():#04x}"
        counts = [await core.bus.read(a) for a in (apb.COUNT_1010, apb.COUNT_0101,
                                                     apb.COUNT_SAMPLES, apb.BYTES_LOST,
                                                     apb.COUNT_ONES)]
        print(f"# k {k}: ones {counts[0]} and {counts[1]} of {counts[2]} samples, "
              f"{counts[3]} bytes lost, all-ones count {counts[4]}", flush=True)
        assert counts == [37 * 2 ** k, 37 * 2 ** k, 97 * 2 ** k, 0, 97 * 2 ** k], \
            f"counts {counts}"
        dut.rst_n.value = 0
        await Timer(10 * T2, unit="ps")


@cocotb.test()
async def manual_mode(dut):
    """Manual codes from registers right after reset, PRBS7 within a few words, loop open (R14)."""
    params = corner_params()
    core = Core(dut, params)
    await core.start()
    await core.bus.write(apb.MAN_PI, 40)
    await core.bus.write(apb.MAN_DCC, 5)
    await core.bus.write(apb.CTRL, 0x0001)
    for _ in range(4):
        await FallingEdge(dut.word_clk)
    status = core.status()
    assert status >> apb.MANUAL & 1 and status >> apb.MISSION & 1, f"status {status:#04x}"
    assert int(dut.dcc.value) == 5

    # pi_code walks from 0 to 40, a code every 2 ns
    for _ in range(100):
        if int(dut.pi_code.value) == 40:
            break
        await FallingEdge(dut.word_clk)
    t_set = get_sim_time(unit="ps")
    assert int(dut.pi_code.value) == 40, f"pi_code {int(dut.pi_code.value)}, not 40"

    # The loop stays open however early answers
    for _ in range(3000):
        await FallingEdge(dut.word_clk)
        assert int(dut.pi_code.value) == 40 and int(dut.dcc.value) == 5, "code moved in manual"

    # PRBS7 from its seed after reset
    release_cycle = core.rst // T2
    first = min(c for c, bits in core.cycles.items() if any(bits) and c >= release_cycle)
    stream = [b for c in range(first, first + 300) for b in core.cycles[c]]
    print(f"# codes 40 and 5 within {(t_set - core.rst) / 1000:.1f} ns of reset release, "
          f"PRBS7 at d {first - release_cycle} 2 GHz cycles after it", flush=True)
    assert stream == prbs_bits(len(stream), 7), "d does not carry PRBS7"
    assert first - release_cycle <= 12, "PRBS7 late at d"

    # A new manual code leaves on a ck0 rise
    await core.bus.write(apb.MAN_PI, 41)
    for _ in range(3):
        await FallingEdge(dut.word_clk)
    t, code = core.codes[-1]
    assert code == 41 and t % T2 == 0


@cocotb.test()
async def code_launch_edge(dut):
    """pi_code and dcc change only at ck0's rise."""
    params = corner_params()
    core = Core(dut, params)
    await core.start()
    changes = []

    async def watch():
        old = (int(dut.pi_code.value), int(dut.dcc.value))
        while True:
            await First(dut.pi_code.value_change, dut.dcc.value_change)
            await ReadOnly()
            now = (int(dut.pi_code.value), int(dut.dcc.value))
            if now != old:
                changes.append(get_sim_time(unit="ps"))
            old = now

    await core.bus.write(apb.BIAS_WAIT, BIAS_WAIT)
    cocotb.start_soon(watch())
    await core.bus.write(apb.CTRL, 0x0001)
    for value in (17, 99, 3):
        await core.bus.write(apb.MAN_PI, value)
        await core.bus.write(apb.MAN_DCC, value % 17)
    await core.bus.write(apb.CTRL, 0x0000)
    for _ in range(600):
        await FallingEdge(dut.word_clk)
    phases = sorted({t % T2 for t in changes})
    print(f"# {len(changes)} code changes, at {phases} ps after ck0's rise", flush=True)
    assert len(changes) >= 10 and phases == [0], f"code changes at {phases} ps"


@cocotb.test()
async def retrain_keeps_the_loop(dut):
    """A retrain write leaves mission for duty calibration and returns, the code moving by one."""
    params = corner_params()
    core = Core(dut, params)
    await core.start()
    await core.train_setup(0)
    assert await core.wait_status(apb.MISSION, 60000, FAILS) is not None
    n_codes = len(core.codes)
    await core.bus.write(apb.RETRAIN, 1)
    for _ in range(4):
        await FallingEdge(dut.word_clk)
    assert not core.status() >> apb.MISSION & 1, "still in mission during the retrain"
    assert await core.wait_status(apb.MISSION, 60000, FAILS) is not None, "no mission again"
    steps = [wrapped(b - a) for (_, a), (_, b) in zip(core.codes[n_codes - 1:],
                                                       core.codes[n_codes:])]
    print(f"# retrain: {len(steps)} code steps, largest {max(map(abs, steps), default=0)}",
          flush=True)
    assert all(abs(s) == 1 for s in steps), "the code jumped during the retrain"


@cocotb.test()
async def word_input_source(dut):
    """With the word source selected, d carries the word input, bit 0 first."""
    params = corner_params()
    core = Core(dut, params)
    await core.start()
    dut.word.value = 0x8C35
    await core.bus.write(apb.CTRL, 0x0009)
    for _ in range(12):
        await FallingEdge(dut.word_clk)
    last = max(core.cycles)
    stream = [b for c in range(last - 7, last + 1) for b in core.cycles[c]]
    word = [(0x8C35 >> i) & 1 for i in range(16)]
    assert stream in (word * 4, word[8:] + word * 3 + word[:8]), "d does not carry the word"


async def change_times(signal, log, stop):
    """Appends the time and new value of every change of signal until stop() is true."""
    while not stop():
        await signal.value_change
        await ReadOnly()
        v = signal.value
        log.append((int(get_sim_time(unit="ps")), int(v) if v.is_resolvable else None))


async def d_after_release(dut, word_cycles):
    """Release rst_n and log d's changes for word_cycles words; the word domain's release time
    and the changes."""
    d_changes, done = [], []
    cocotb.start_soon(change_times(dut.d, d_changes, lambda: done))
    dut.rst_n.value = 1
    await RisingEdge(dut.rst_w_n)
    t_w = get_sim_time(unit="ps")
    for _ in range(word_cycles):
        await FallingEdge(dut.word_clk)
    done.append(True)
    return t_w, d_changes


@cocotb.test()
async def word_enable(dut):
    """word_en toggles at every ck0 rise, word_clk is ck0 / 2, and the word domain's registers
    change only at the ck0 rises where word_clk rises."""
    params = corner_params()
    core = Core(dut, params)
    await core.start()
    await core.train_setup(0)
    watched = {"word_en": dut.word_en, "word_clk": dut.word_clk, "elapsed": dut.u_seq.elapsed,
               "taken": dut.u_loop.taken, "prbs": dut.u_prbs.s, "votes": dut.u_loop.votes,
               "code": dut.u_loop.code, "bias_wait": dut.u_regs.bias_wait}
    logs = {name: [] for name in watched}
    done = []
    for name, signal in watched.items():
        cocotb.start_soon(change_times(signal, logs[name], lambda: done))
    t0 = get_sim_time(unit="ps")
    await core.bus.write(apb.BIAS_WAIT, 30)
    for _ in range(600):
        await FallingEdge(dut.word_clk)
    done.append(True)
    en = [t for t, _ in logs.pop("word_en")]
    wc = logs.pop("word_clk")
    rises = [t for t, v in wc if v == 1]
    print(f"# {len(en)} word_en changes, {len(wc)} word_clk changes, register changes "
          f"{ {k: len(v) for k, v in logs.items()} }", flush=True)
    assert all(t % T2 == 0 for t in en + [t for t, _ in wc]), "word_en or word_clk off ck0"
    assert [b - a for a, b in zip(en, en[1:])] == [T2] * (len(en) - 1), "word_en skipped a cycle"
    assert [b - a for a, b in zip(rises, rises[1:])] == [2 * T2] * (len(rises) - 1), \
        "word_clk is not ck0 / 2"
    rise_phase = rises[0] % (2 * T2)
    for name, changes in logs.items():
        assert changes, f"{name} never changed"
        phases = sorted({t % (2 * T2) for t, _ in changes if t > t0})
        assert phases == [rise_phase], f"{name} changed {phases} ps into the word, not at " \
                                       f"{rise_phase} where word_clk rises"


@cocotb.test()
async def reset_release_on_ck0(dut):
    """The word domain's reset asserts with rst_n at once and is released at the second ck0
    rise after rst_n, whatever the phase of the release."""
    params = corner_params()
    core = Core(dut, params)
    await core.start(release=False)
    for offset in (130, 370, 499):
        dut.rst_n.value = 0
        await Timer(10, unit="ps")
        await ReadOnly()
        assert int(dut.rst_w_n.value) == 0, "reset not asserted without a clock edge"
        await Timer(4 * T2 - (get_sim_time(unit="ps") % T2) + offset, unit="ps")
        dut.rst_n.value = 1
        t_rel = get_sim_time(unit="ps")
        await RisingEdge(dut.rst_w_n)
        t_w = get_sim_time(unit="ps")
        second = (t_rel // T2 + 2) * T2
        print(f"# rst_n released {offset} ps after a ck0 rise, word domain released "
              f"{t_w - t_rel} ps later", flush=True)
        assert t_w == second, f"released at {t_w} ps, not at the second ck0 rise {second} ps"
        await Timer(3 * T2, unit="ps")


@cocotb.test()
async def first_bit_within_a_nanosecond(dut):
    """The first PRBS7 bit is on d within 1 ns of the word domain's release, and d carries
    PRBS7 from bit 0 on."""
    params = corner_params()
    core = Core(dut, params)
    await core.start(release=False)
    t_w, d_changes = await d_after_release(dut, 80)
    first = d_changes[0][0] - t_w
    cycle = min(c for c, bits in core.cycles.items() if any(bits))
    stream = [b for c in range(cycle, cycle + 60) for b in core.cycles[c]]
    print(f"# first change of d {first} ps after the word domain's release, its first 2 GHz "
          f"cycle opens {cycle * T2 - t_w} ps after it", flush=True)
    assert first > 0, "d changed before the release"
    assert first <= 1000, f"first bit on d {first} ps after the release"
    assert stream == prbs_bits(len(stream), 7), "d does not carry PRBS7 from bit 0"
