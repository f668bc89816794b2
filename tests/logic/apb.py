"""APB master for the logic tests, driven between clock edges."""
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge


class Apb:
    def __init__(self, dut, clk):
        self.dut = dut
        self.clk = clk
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    async def write(self, addr, data):
        dut = self.dut
        await FallingEdge(self.clk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = addr
        dut.pwdata.value = data
        await FallingEdge(self.clk)
        dut.penable.value = 1
        await FallingEdge(self.clk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, addr):
        dut = self.dut
        await FallingEdge(self.clk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = addr
        await FallingEdge(self.clk)
        dut.penable.value = 1
        await RisingEdge(self.clk)
        await ReadOnly()
        value = int(dut.prdata.value)
        await FallingEdge(self.clk)
        dut.psel.value = 0
        dut.penable.value = 0
        return value


# Register map
CTRL = 0x00
MAN_PI = 0x04
MAN_DCC = 0x08
RETRAIN = 0x0C
BIAS_WAIT = 0x10
ALIGN_TIMEOUT = 0x14
DUTY_TIMEOUT = 0x18
CAL_CFG = 0x1C
STATUS = 0x20
PI_CODE = 0x24
PI_TRAINED = 0x28
DCC_CODE = 0x2C
COUNT_1010 = 0x30
COUNT_0101 = 0x34
COUNT_SAMPLES = 0x38
BYTES_LOST = 0x3C
COUNT_ONES = 0x40

# Status bits
MISSION, ALIGNED, DUTY_DONE, MANUAL, ALIGN_LATE, DUTY_LATE, PINNED, DEAD, LOST = range(9)
