"""Synchronisers: latency, reset and the toggle handshake."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

PERIOD_PS = 1000


async def start(dut):
    dut.d.value = 0
    dut.toggle.value = 0
    dut.en.value = 1
    dut.rst_n.value = 0
    Clock(dut.clk, PERIOD_PS, unit="ps").start()
    await Timer(3 * PERIOD_PS + 300, unit="ps")


async def sample(dut, signal):
    await RisingEdge(dut.clk)
    await ReadOnly()
    value = signal.value
    await FallingEdge(dut.clk)
    return value


@cocotb.test()
async def level_two_stages(dut):
    """A level reaches q on the second rising edge after it is set."""
    await start(dut)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)
    dut.d.value = 1
    seen = [int(await sample(dut, dut.q)) for _ in range(4)]
    print(f"# q after d rises: {seen}", flush=True)
    assert seen == [0, 1, 1, 1], f"q after d rose: {seen}"


@cocotb.test()
async def reset_asserts_at_once(dut):
    """The reset synchroniser asserts without a clock edge and releases on the second edge."""
    await start(dut)
    dut.rst_n.value = 1
    released = [int(await sample(dut, dut.rst_out_n)) for _ in range(4)]
    assert released == [0, 1, 1, 1], f"release after {released}"
    await Timer(300, unit="ps")
    dut.rst_n.value = 0
    await Timer(10, unit="ps")
    await ReadOnly()
    assert int(dut.rst_out_n.value) == 0, "reset did not assert before a clock edge"
    assert int(dut.q.value) == 0, "level synchroniser not cleared by reset"


@cocotb.test()
async def toggle_gives_one_pulse(dut):
    """Each toggle gives exactly one pulse of one cycle, for both directions."""
    await start(dut)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)
    pulses = 0
    for flip in range(6):
        dut.toggle.value = (flip + 1) % 2
        for _ in range(5):
            pulses += int(await sample(dut, dut.pulse))
    assert pulses == 6, f"{pulses} pulses for 6 toggles"
