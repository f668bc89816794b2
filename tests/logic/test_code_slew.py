"""Code bus walk: one code at a time, on ck0's rise, at most once in four ck0 cycles."""
import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, Timer
from cocotb.utils import get_sim_time

import apb
from test_tx_core import FAILS, T2, Core, corner_params, wrapped

HOLD = 4                  # ck0 cycles a code is held at least


class Bus:
    """Every change of pi_code with its time and whether ck0 had just risen."""

    def __init__(self, dut):
        self.dut = dut
        self.changes = []
        cocotb.start_soon(self.watch())

    async def watch(self):
        dut = self.dut
        while True:
            await dut.pi_code.value_change
            await ReadOnly()
            t = int(get_sim_time(unit="ps"))
            rise = t % T2 == 0 and int(dut.ck2.value) & 1 == 1
            self.changes.append((t, int(dut.pi_code.value), rise))

    def since(self, t0):
        return [c for c in self.changes if c[0] >= t0]


def check_walk(changes, start, target, what, length=None):
    """Asserts a walk from start to target: one code a change, on ck0 rises, at least HOLD ck0
    cycles apart, ending on target, in length changes (the short way when None). Returns its
    length in ns."""
    codes = [start] + [code for _, code, _ in changes]
    steps = [wrapped(b - a) for a, b in zip(codes, codes[1:])]
    gaps = [b[0] - a[0] for a, b in zip(changes, changes[1:])]
    want = abs(wrapped(target - start)) if length is None else length
    print(f"# {what}: {start} -> {target} in {len(changes)} changes, steps "
          f"{sorted(set(steps))}, shortest hold {min(gaps, default=0) / T2:.0f} ck0 cycles, "
          f"{(changes[-1][0] - changes[0][0]) / 1000 if changes else 0:.1f} ns", flush=True)
    assert all(rise for _, _, rise in changes), f"{what}: pi_code changed off a ck0 rise"
    assert all(abs(s) == 1 for s in steps), f"{what}: steps {sorted(set(steps))}"
    assert all(g >= HOLD * T2 for g in gaps), f"{what}: a code held {min(gaps) / T2:.0f} cycles"
    assert codes[-1] == target, f"{what}: ended on {codes[-1]}, not {target}"
    assert len(changes) == want, f"{what}: {len(changes)} changes, not {want}"
    return (changes[-1][0] - changes[0][0]) / 1000 if changes else 0.0


async def settle(dut, target, limit_words):
    """Word cycles until pi_code shows target, or None."""
    for n in range(limit_words):
        await FallingEdge(dut.word_clk)
        if int(dut.pi_code.value) == target:
            return n
    return None


async def manual_core(dut):
    core = Core(dut, corner_params())
    await core.start()
    bus = Bus(dut)
    await core.bus.write(apb.CTRL, 0x0001)
    return core, bus


async def man_pi_walk(dut, core, bus, target, what):
    start = int(dut.pi_code.value)
    t0 = get_sim_time(unit="ps")
    await core.bus.write(apb.MAN_PI, target)
    n = await settle(dut, target, 4 * abs(wrapped(target - start)) + 20)
    assert n is not None, f"{what}: pi_code {int(dut.pi_code.value)}, never {target}"
    for _ in range(10):
        await FallingEdge(dut.word_clk)
    return check_walk(bus.since(t0), start, target, what)


@cocotb.test()
async def man_pi_down_across_seam(dut):
    """A MAN_PI write from 66 to 61 walks down through the seam at 64."""
    core, bus = await manual_core(dut)
    await man_pi_walk(dut, core, bus, 66, "to the start")
    await man_pi_walk(dut, core, bus, 61, "down across 64")


@cocotb.test()
async def man_pi_up_across_two_seams(dut):
    """A MAN_PI write from 30 to 67 walks up through the seams at 32 and 64, 2 ns a code."""
    core, bus = await manual_core(dut)
    await man_pi_walk(dut, core, bus, 30, "to the start")
    ns = await man_pi_walk(dut, core, bus, 67, "up across 32 and 64")
    assert ns == (67 - 30 - 1) * HOLD * T2 / 1000, f"walk of 37 codes took {ns} ns"


@cocotb.test()
async def man_pi_through_wrap(dut):
    """MAN_PI writes from 125 to 2 and back walk through 127 -> 0 and 0 -> 127."""
    core, bus = await manual_core(dut)
    await man_pi_walk(dut, core, bus, 125, "to the start")
    await man_pi_walk(dut, core, bus, 2, "up through 127 -> 0")
    await man_pi_walk(dut, core, bus, 125, "down through 0 -> 127")


@cocotb.test()
async def man_pi_rewritten_mid_walk(dut):
    """A second write during a walk turns it round from the code it has reached."""
    core, bus = await manual_core(dut)
    await man_pi_walk(dut, core, bus, 20, "to the start")
    t0 = get_sim_time(unit="ps")
    await core.bus.write(apb.MAN_PI, 40)
    for _ in range(20):
        await FallingEdge(dut.word_clk)
    turn = int(dut.pi_code.value)
    await core.bus.write(apb.MAN_PI, 10)
    assert await settle(dut, 10, 200) is not None, "never reached 10"
    for _ in range(10):
        await FallingEdge(dut.word_clk)
    changes = bus.since(t0)
    codes = [20] + [code for _, code, _ in changes]
    top = max(codes)
    print(f"# turned round at {top} (read {turn} at the second write)", flush=True)
    assert 20 < top < 40, f"walk went to {top}"
    check_walk(changes, 20, 10, "up, then down to 10", length=(top - 20) + (top - 10))


@cocotb.test()
async def manual_from_mission(dut):
    """Manual mode set from mission walks pi_code from the trained code to MAN_PI."""
    core = Core(dut, corner_params())
    await core.start()
    await core.train_setup(0)
    n = await core.wait_status(apb.MISSION, 60000, FAILS)
    assert n is not None, f"no mission: status {core.status():#05x}"
    bus = Bus(dut)
    target = (int(dut.pi_code.value) + 45) % 128
    await core.bus.write(apb.MAN_PI, target)
    entered = []

    # The loop may still step the code until manual mode is in, so the walk is taken from there
    async def watch_manual():
        while not entered:
            await dut.status.value_change
            await ReadOnly()
            if int(dut.status.value) >> apb.MANUAL & 1:
                entered.append((int(get_sim_time(unit="ps")), int(dut.pi_code.value)))

    cocotb.start_soon(watch_manual())
    await core.bus.write(apb.CTRL, 0x0001)
    assert await settle(dut, target, 300) is not None, f"never reached {target}"
    for _ in range(10):
        await FallingEdge(dut.word_clk)
    assert entered, "manual mode not entered"
    t0, start = entered[0]
    check_walk(bus.since(t0), start, target, "mission to manual")


@cocotb.test()
async def bias_wait_write(dut):
    """The training's start write in the bias wait walks pi_code from its reset value, and
    alignment starts only once the walk is over."""
    core = Core(dut, corner_params())
    await core.start()
    bus = Bus(dut)
    await core.bus.write(apb.BIAS_WAIT, 20)
    t0 = get_sim_time(unit="ps")
    await core.bus.write(apb.MAN_PI, 76)
    steps = []
    for _ in range(400):
        await FallingEdge(dut.word_clk)
        steps.append((int(dut.u_seq.step.value), int(dut.pi_code.value)))
        if steps[-1][0] != 0:
            break
    walk = bus.since(t0)
    at_align = steps[-1]
    print(f"# alignment started at code {at_align[1]} after {len(steps)} word cycles", flush=True)
    assert at_align == (1, 76), f"step {at_align[0]} at code {at_align[1]}"
    check_walk(walk, 0, 76, "bias-wait write")


@cocotb.test()
async def reset_takes_its_code_at_once(dut):
    """Reset is not walked: pi_code takes MAN_PI's reset value with rst_n, with no ck0 edge."""
    core, bus = await manual_core(dut)
    await man_pi_walk(dut, core, bus, 40, "to 40")
    await Timer(T2 // 4, unit="ps")
    dut.rst_n.value = 0
    await Timer(10, unit="ps")
    await ReadOnly()
    print(f"# pi_code {int(dut.pi_code.value)} 10 ps after rst_n fell", flush=True)
    assert int(dut.pi_code.value) == 0, "pi_code did not take its reset value at once"
