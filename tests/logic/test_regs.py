"""Register block: reset values, writes, read-only fields and the retrain pulse."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

import apb
from apb import Apb

PERIOD_PS = 1000

# address: (reset value, writable mask)
RW = {
    apb.CTRL: (0x0000, 0x000F),
    apb.MAN_PI: (0x0000, 0x007F),
    apb.MAN_DCC: (0x0008, 0x001F),
    apb.BIAS_WAIT: (1000, 0xFFFF),
    apb.ALIGN_TIMEOUT: (78, 0xFFFF),
    apb.DUTY_TIMEOUT: (781, 0xFFFF),
    apb.CAL_CFG: (0x0803, 0xFF0F),
}


async def start(dut):
    Clock(dut.clk, PERIOD_PS, unit="ps").start()
    dut.word_en.value = 1       # word enable held high (tx_core's tests toggle it)
    bus = Apb(dut, dut.clk)
    readback = {"status": 0x1A5, "step": 5, "pi_code": 0x5A, "trained": 0x33, "trained_valid": 1,
                "locked": 1, "dcc": 0x11, "count_ones": 0x2E1, "count_1010": 0x1234,
                "count_0101": 0x4321, "count_samples": 776, "bytes_lost": 3}
    for name, value in readback.items():
        getattr(dut, name).value = value
    dut.rst_n.value = 0
    await Timer(2 * PERIOD_PS + 200, unit="ps")
    dut.rst_n.value = 1
    return bus, readback


@cocotb.test()
async def reset_values(dut):
    """Every writable register reads its documented reset value."""
    bus, _ = await start(dut)
    for addr, (value, _) in RW.items():
        got = await bus.read(addr)
        assert got == value, f"register {addr:#04x} resets to {got:#06x}, not {value:#06x}"
    assert int(dut.manual.value) == 0 and int(dut.man_dcc.value) == 8


@cocotb.test()
async def write_and_read(dut):
    """Writes land in their own register only, masked to its width."""
    bus, _ = await start(dut)
    for addr, (_, mask) in RW.items():
        for pattern in (0xFFFF, 0x5A5A, 0xA5A5):
            await bus.write(addr, pattern)
            got = await bus.read(addr)
            assert got == pattern & mask, f"{addr:#04x}: wrote {pattern:#06x}, read {got:#06x}"
    await bus.write(apb.CTRL, 0b1011)
    await FallingEdge(dut.clk)
    assert int(dut.manual.value) == 1 and int(dut.prbs_sel.value) == 1
    assert int(dut.word_source.value) == 1
    await bus.write(apb.CAL_CFG, 0x1205)
    await FallingEdge(dut.clk)
    assert int(dut.cal_k.value) == 5 and int(dut.lock_reversals.value) == 0x12


@cocotb.test()
async def read_only_fields(dut):
    """Status, codes and counts read back from their inputs, and writes leave them alone."""
    bus, rb = await start(dut)
    expect = {apb.STATUS: (rb["step"] << 12) | rb["status"], apb.PI_CODE: rb["pi_code"],
              apb.PI_TRAINED: 0xC000 | rb["trained"], apb.DCC_CODE: rb["dcc"],
              apb.COUNT_1010: rb["count_1010"], apb.COUNT_0101: rb["count_0101"],
              apb.COUNT_SAMPLES: rb["count_samples"], apb.BYTES_LOST: rb["bytes_lost"],
              apb.COUNT_ONES: rb["count_ones"]}
    for addr, value in expect.items():
        await bus.write(addr, 0xFFFF)
        got = await bus.read(addr)
        assert got == value, f"{addr:#04x} reads {got:#06x}, not {value:#06x}"
    assert await bus.read(0x44) == 0, "an unmapped address does not read zero"
    assert await bus.read(apb.RETRAIN) == 0
    for addr, (value, _) in RW.items():
        assert await bus.read(addr) == value, f"a read-only write changed {addr:#04x}"


@cocotb.test()
async def retrain_pulse(dut):
    """Writing 1 to RETRAIN gives one pulse of one cycle; writing 0 gives none."""
    bus, _ = await start(dut)
    seen = []

    async def watch():
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            seen.append(int(dut.retrain.value))

    cocotb.start_soon(watch())
    await bus.write(apb.RETRAIN, 0)
    await bus.write(apb.RETRAIN, 1)
    for _ in range(3):
        await FallingEdge(dut.clk)
    pulses = sum(1 for a, b in zip([0] + seen, seen) if b and not a)
    assert pulses == 1 and sum(seen) == 1, f"retrain pulses: {seen}"
