"""Sampler packing: every decision crosses into the word domain, in order."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

CK0_PS = 500


def pattern(i):
    """Period 97 with 37 ones, so any 776 samples hold exactly 296."""
    return int((i * 37) % 97 < 37)


async def until(t_ps):
    wait = t_ps - get_sim_time(unit="ps")
    if wait > 0:
        await Timer(wait, unit="ps")


class Bench:
    def __init__(self, dut, smp_period_ps):
        self.dut = dut
        self.period = smp_period_ps
        self.sent = []
        self.got = []
        self.lost = 0

    async def sampler(self):
        """smp_ck rises at round(k * period); q changes 100 ps after each rise."""
        dut = self.dut
        t0 = get_sim_time(unit="ps")
        k = 0
        while True:
            rise = t0 + round(k * self.period)
            fall = t0 + round((k + 0.5) * self.period)
            await until(rise)
            dut.smp_ck.value = 1
            await Timer(100, unit="ps")
            value = pattern(k)
            dut.smp_q.value = value
            self.sent.append(value)
            await until(fall)
            dut.smp_ck.value = 0
            k += 1

    async def enable(self):
        """word_en toggles 20 ps after every ck0 rise, as tx_core's enable register does."""
        dut = self.dut
        en = 0
        while True:
            await RisingEdge(dut.ck0)
            await Timer(20, unit="ps")
            en ^= 1
            dut.word_en.value = en

    async def receiver(self):
        """Reads the word side after each ck0 rise that word_en enables."""
        dut = self.dut
        while True:
            await RisingEdge(dut.ck0)
            enabled = int(dut.word_en.value)
            await ReadOnly()
            if not enabled:
                continue
            if int(dut.byte_valid.value):
                v = int(dut.byte_data.value)
                self.got += [(v >> j) & 1 for j in range(8)]
            self.lost += int(dut.lost.value)

    async def start(self):
        dut = self.dut
        dut.smp_ck.value = 0
        dut.smp_q.value = 0
        dut.rst_n_in.value = 0
        dut.rst_n.value = 0
        dut.word_en.value = 0
        Clock(dut.ck0, CK0_PS, unit="ps").start()
        cocotb.start_soon(self.enable())
        await Timer(300, unit="ps")
        cocotb.start_soon(self.sampler())
        await Timer(10 * CK0_PS, unit="ps")
        await FallingEdge(dut.ck0)
        dut.rst_n_in.value = 1
        dut.rst_n.value = 1
        cocotb.start_soon(self.receiver())


def locate(sent, got):
    """Offset of got inside sent, or None."""
    for off in range(len(sent) - len(got) + 1):
        if sent[off:off + len(got)] == got:
            return off
    return None


@cocotb.test()
async def every_sample_in_order(dut):
    """At 0.97 GHz against a 1 GHz word enable, 4000 samples cross with none lost."""
    b = Bench(dut, 1e5 / 97)
    await b.start()
    await Timer(round(4200 * 1e5 / 97), unit="ps")
    got = b.got[:4000]
    print(f"# {len(b.got)} samples received, {len(b.sent)} sent, {b.lost} bytes lost",
          flush=True)
    assert len(got) == 4000, f"only {len(b.got)} samples received"
    off = locate(b.sent, got)
    assert off is not None, "received samples are not a contiguous run of those sent"
    assert off <= 16, f"first byte starts at sample {off}"
    assert b.lost == 0, f"{b.lost} bytes lost"
    ones = sum(got[:776])
    assert ones == 296, f"{ones} ones in 776 samples, not 296"


@cocotb.test()
async def overrun_is_flagged(dut):
    """A sampler clock too fast for the handshake loses bytes and says so."""
    b = Bench(dut, 200)
    await b.start()
    await Timer(2000 * 200, unit="ps")
    print(f"# at 5 GHz: {len(b.got)} samples received, {b.lost} bytes lost", flush=True)
    assert b.lost > 0, "no lost byte reported"
    assert len(b.got) + 8 * b.lost >= len(b.sent) - 48, "a byte went missing unreported"
