"""Sequencer: bias wait, each step's time-out and flag, retrain and manual mode."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from apb import MISSION, ALIGNED, DUTY_DONE, MANUAL, ALIGN_LATE, DUTY_LATE, PINNED, DEAD

PERIOD_PS = 1000
BIAS, ALIGN, DUTY, MISSION_STEP, FAIL, MANUAL_STEP = range(6)


async def start(dut, bias_wait=40, align_timeout=2, duty_timeout=2):
    Clock(dut.clk, PERIOD_PS, unit="ps").start()
    dut.word_en.value = 1       # word enable held high (tx_core's tests toggle it)
    for name, value in dict(manual=0, retrain=0, bias_wait=bias_wait, align_timeout=align_timeout,
                            duty_timeout=duty_timeout, align_done=0, duty_done=0,
                            duty_pinned=0, duty_dead=0, code_settled=1).items():
        getattr(dut, name).value = value
    dut.rst_n.value = 0
    await Timer(2 * PERIOD_PS + 200, unit="ps")
    dut.rst_n.value = 1


async def cycles_until(dut, cond, limit):
    for n in range(limit):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if cond():
            await FallingEdge(dut.clk)
            return n + 1
    await FallingEdge(dut.clk)
    return None


def step(dut):
    return int(dut.step.value)


def flag(dut, bit):
    return (int(dut.status.value) >> bit) & 1


async def pulse(dut, name):
    await FallingEdge(dut.clk)
    getattr(dut, name).value = 1
    await FallingEdge(dut.clk)
    getattr(dut, name).value = 0


async def to_duty(dut):
    await cycles_until(dut, lambda: step(dut) == ALIGN, 100)
    dut.align_done.value = 1
    assert await cycles_until(dut, lambda: step(dut) == DUTY, 4) is not None
    assert int(dut.duty_run.value) == 1 and flag(dut, ALIGNED)


@cocotb.test()
async def bias_wait_counts_word_clocks(dut):
    """The bias wait lasts BIAS_WAIT word cycles with the loop open."""
    await start(dut, bias_wait=40)
    assert step(dut) == BIAS and int(dut.loop_en.value) == 0
    n = await cycles_until(dut, lambda: step(dut) == ALIGN, 200)
    print(f"# align after {n} word cycles", flush=True)
    assert n is not None and 40 <= n <= 42, f"bias wait lasted {n} cycles"
    assert int(dut.loop_en.value) == 1


@cocotb.test()
async def training_to_mission(dut):
    """Align done, then duty done, gives mission with the aligned and duty flags."""
    await start(dut)
    await to_duty(dut)
    assert not flag(dut, MISSION)
    await pulse(dut, "duty_done")
    await FallingEdge(dut.clk)
    assert step(dut) == MISSION_STEP and flag(dut, MISSION) and flag(dut, DUTY_DONE)
    assert int(dut.loop_en.value) == 1 and int(dut.duty_run.value) == 0
    assert int(dut.status.value) == (1 << MISSION) | (1 << ALIGNED) | (1 << DUTY_DONE)


@cocotb.test()
async def long_align_timeout(dut):
    """A time-out of 257 units runs the count through the carry of its top byte and ends on
    time."""
    await start(dut, align_timeout=257)
    await cycles_until(dut, lambda: step(dut) == ALIGN, 100)
    n = await cycles_until(dut, lambda: step(dut) != ALIGN, 70000)
    print(f"# align left after {n} word cycles, {257 * 256} expected", flush=True)
    assert n is not None and 257 * 256 - 1 <= n <= 257 * 256 + 2, f"time-out after {n} cycles"
    assert step(dut) == FAIL and flag(dut, ALIGN_LATE)


@cocotb.test()
async def align_timeout_flag(dut):
    """An align step without lock ends in its flag after 256 word cycles a unit, never mission."""
    await start(dut, align_timeout=2)
    await cycles_until(dut, lambda: step(dut) == ALIGN, 100)
    n = await cycles_until(dut, lambda: step(dut) != ALIGN, 2000)
    print(f"# align left after {n} word cycles", flush=True)
    assert n is not None and 511 <= n <= 514, f"align time-out after {n} cycles"
    assert step(dut) == FAIL and flag(dut, ALIGN_LATE) and not flag(dut, MISSION)
    dut.align_done.value = 1
    await pulse(dut, "retrain")
    await Timer(20 * PERIOD_PS, unit="ps")
    assert step(dut) == FAIL and not flag(dut, MISSION), "left the failure without alignment"


@cocotb.test()
async def duty_pinned_flag(dut):
    """A pinned duty code ends in its flag, never mission."""
    await start(dut)
    await to_duty(dut)
    await pulse(dut, "duty_pinned")
    await FallingEdge(dut.clk)
    assert step(dut) == FAIL and flag(dut, PINNED) and not flag(dut, MISSION)
    assert not flag(dut, DUTY_DONE)


@cocotb.test()
async def dead_output_flag(dut):
    """A dead output ends the duty step in its own flag, never mission, until a retrain."""
    await start(dut)
    await to_duty(dut)
    await pulse(dut, "duty_dead")
    await FallingEdge(dut.clk)
    assert step(dut) == FAIL and flag(dut, DEAD) and not flag(dut, MISSION)
    assert not flag(dut, PINNED) and not flag(dut, DUTY_DONE) and int(dut.duty_run.value) == 0
    await Timer(20 * PERIOD_PS, unit="ps")
    assert step(dut) == FAIL and not flag(dut, MISSION), "left the failure on its own"
    await pulse(dut, "retrain")
    await FallingEdge(dut.clk)
    assert step(dut) == DUTY and not flag(dut, DEAD), "a retrain kept the flag"


@cocotb.test()
async def bias_wait_holds_for_the_code(dut):
    """Alignment waits past the bias wait until pi_code has walked to the start code."""
    await start(dut, bias_wait=40)
    dut.code_settled.value = 0
    n = await cycles_until(dut, lambda: step(dut) != BIAS, 100)
    assert n is None, f"left the bias wait after {n} cycles with the code still walking"
    dut.code_settled.value = 1
    n = await cycles_until(dut, lambda: step(dut) == ALIGN, 3)
    print(f"# align {n} cycles after the code settled", flush=True)
    assert n is not None and n <= 2


@cocotb.test()
async def duty_timeout_flag(dut):
    """A duty step that never ends times out into its flag, a word after the count reaches it."""
    await start(dut, duty_timeout=1)
    await to_duty(dut)
    n = await cycles_until(dut, lambda: step(dut) != DUTY, 1000)
    assert n is not None and 255 <= n <= 258, f"duty time-out after {n} cycles"
    assert step(dut) == FAIL and flag(dut, DUTY_LATE) and not flag(dut, MISSION)
    assert int(dut.duty_run.value) == 0


@cocotb.test()
async def retrain_from_mission(dut):
    """A retrain leaves mission for a duty step and comes back with the loop closed."""
    await start(dut)
    await to_duty(dut)
    await pulse(dut, "duty_done")
    await pulse(dut, "retrain")
    await FallingEdge(dut.clk)
    assert step(dut) == DUTY and not flag(dut, MISSION) and int(dut.loop_en.value) == 1
    await pulse(dut, "duty_done")
    await FallingEdge(dut.clk)
    assert step(dut) == MISSION_STEP and flag(dut, MISSION)


@cocotb.test()
async def manual_skips_training(dut):
    """Manual mode opens the loop at once and gives mission; leaving it starts alignment."""
    await start(dut, bias_wait=1000)
    await Timer(5 * PERIOD_PS, unit="ps")
    dut.manual.value = 1
    n = await cycles_until(dut, lambda: step(dut) == MANUAL_STEP, 5)
    assert n is not None, "manual mode not entered during the bias wait"
    await FallingEdge(dut.clk)
    assert flag(dut, MANUAL) and flag(dut, MISSION) and int(dut.loop_en.value) == 0
    assert int(dut.duty_run.value) == 0
    dut.code_settled.value = 0
    dut.manual.value = 0
    assert await cycles_until(dut, lambda: step(dut) != MANUAL_STEP, 20) is None, \
        "alignment started before pi_code reached the start code"
    dut.code_settled.value = 1
    assert await cycles_until(dut, lambda: step(dut) == ALIGN, 3) is not None
    assert not flag(dut, MANUAL) and not flag(dut, MISSION)
