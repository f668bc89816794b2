"""Training of tx_core against the stand-ins (cocotb)"""
import json
import os
import time

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.checks import load
from model.standins import AlignStandin, SamplerStandin
from model.status import FAILED, MISSION

T_RELEASE_PS = 2000
# Group j of eight bits opens at the ck0 rise at 250 + 500 j ps. The stand-in's UI 0 is put
# 1 ns after the first group, so every bit the sampler looks at is already sent.
UI_ZERO_PS = 1250
BBPD_DELAY_PS = 100
SAMPLER_DELAY_PS = 50
POLL_NS = 25
WATCH_POLL_NS = 1000
TRACE_EVERY = 2

PI_TRAINED, DCC_CODE, MAN_PI, COUNT_SAMPLES = 0x28, 0x2C, 0x04, 0x38


def now_ps():
    return get_sim_time(unit="ps")


async def apb_write(dut, addr, data):
    await RisingEdge(dut.word_clk)
    dut.psel.value, dut.pwrite.value, dut.paddr.value, dut.pwdata.value = 1, 1, addr, data
    await RisingEdge(dut.word_clk)
    dut.penable.value = 1
    await RisingEdge(dut.word_clk)
    dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0


async def apb_read(dut, addr):
    await RisingEdge(dut.word_clk)
    dut.psel.value, dut.pwrite.value, dut.paddr.value = 1, 0, addr
    await RisingEdge(dut.word_clk)
    dut.penable.value = 1
    await ReadOnly()
    value = int(dut.prdata.value)
    await RisingEdge(dut.word_clk)
    dut.psel.value, dut.penable.value = 0, 0
    return value


class Link:
    """The stand-ins wired to tx_core's pins."""

    def __init__(self, dut, params, seed, drift_pct, drift_period_us, swing_scale=1.0):
        # both answer from one supply, vddd, so they share its seed
        self.dut = dut
        self.align = AlignStandin(params, seed, drift_pct, drift_period_us)
        self.sampler = SamplerStandin(params, seed, drift_pct, drift_period_us,
                                      swing_scale=swing_scale)
        self.groups = []
        self.early_count = [0, 0]
        self.released = False
        self.mission = False
        self.mission_codes = set()
        self.t_mission = None

    def resolved(self, value, name):
        """An output as an integer; unknown bits count as 0 only while reset is held."""
        if value.is_resolvable:
            return int(value)
        if self.released:
            raise RuntimeError(f"{name} unknown after reset release: {value}")
        return 0

    def bit_at(self, n):
        if n < 0:
            return 0
        group = n // 8
        if group >= len(self.groups):
            raise RuntimeError(f"sampler asked for UI {n} before its bits were sent")
        return (self.groups[group] >> (n % 8)) & 1

    async def bbpd(self):
        """One decision a 2 GHz cycle at the code the interpolator holds; records the bits."""
        dut = self.dut
        while True:
            await RisingEdge(dut.ck0)
            t = now_ps()
            code = self.resolved(dut.pi_code.value, "pi_code")
            if self.mission:
                self.mission_codes.add(code)
            early = self.align.early(code, t * 1e-3)
            self.early_count[early] += 1
            await Timer(BBPD_DELAY_PS, unit="ps")
            dut.early.value = early
            self.groups.append(self.resolved(dut.d.value, "d"))

    async def watch(self):
        """Time of the first status with mission set, to the picosecond."""
        while self.t_mission is None:
            await self.dut.status.value_change
            await ReadOnly()
            if self.dut.status.value.is_resolvable and int(self.dut.status.value) & MISSION:
                self.t_mission = now_ps()

    async def sample(self):
        """One decision a rise of smp_ck, at the trim code tx_core drives now."""
        dut = self.dut
        while True:
            await RisingEdge(dut.smp_ck)
            t = now_ps() - UI_ZERO_PS
            q = 0
            if t > 0:
                self.sampler.dcc = int(dut.dcc.value)
                q = self.sampler.decide(t * 1e-3, self.bit_at)
            await Timer(SAMPLER_DELAY_PS, unit="ps")
            dut.smp_q.value = q


@cocotb.test()
async def train(dut):
    """Reset, bias wait, alignment and duty calibration to mission, then a stretch of mission."""
    params = load(os.environ["TRAIN_PARAMS"])
    seed = int(os.environ["TRAIN_SEED"])
    start_code = os.environ.get("TRAIN_START_CODE", "")
    max_words = int(os.environ["TRAIN_MAX_WORDS"])
    mission_words = int(os.environ["TRAIN_MISSION_WORDS"])
    watch_us = float(os.environ["TRAIN_WATCH_US"])
    out = os.environ["TRAIN_OUT"]
    cpu0 = time.process_time()

    # reset with the pins quiet
    for name in ("rst_n", "early", "smp_q", "psel", "penable", "pwrite", "paddr", "pwdata"):
        getattr(dut, name).value = 0
    link = Link(dut, params, seed, float(os.environ["TRAIN_DRIFT_PCT"]),
                float(os.environ["TRAIN_DRIFT_PERIOD_US"]),
                float(os.environ.get("TRAIN_SWING_SCALE", "1")))
    standins = [cocotb.start_soon(link.bbpd()), cocotb.start_soon(link.sample())]
    cocotb.start_soon(link.watch())
    await Timer(T_RELEASE_PS, unit="ps")
    dut.rst_n.value = 1
    link.released = True
    t0 = now_ps()

    # start code, written during the bias wait
    if start_code:
        await apb_write(dut, MAN_PI, int(start_code))

    # run to mission, then on for a stretch; after a failure, watch for mission up to watch_us
    trace, result = [], dict(reached=False, reason="")
    t_mission, t_failed, polls, events, last_status = None, None, 0, [], None
    while True:
        await Timer(POLL_NS if t_failed is None else WATCH_POLL_NS, unit="ns")
        await ReadOnly()
        polls += 1
        t = now_ps()
        words = (t - t0) / 1000
        status = int(dut.status.value)
        code, dcc = int(dut.pi_code.value), int(dut.dcc.value)
        if polls % TRACE_EVERY == 0:
            trace.append(((t - t0) * 1e-6, code, dcc, status))
        if status != last_status:
            events.append(((t - t0) * 1e-6, status))
            cocotb.log.info(f"{(t - t0) * 1e-6:.3f} us: status 0x{status:02x}, code {code}, dcc {dcc}")
            last_status = status
        if status & FAILED and t_failed is None:
            t_failed = t
            result.update(reason=f"status 0x{status:02x}: training failed at {words:.0f} word cycles",
                          halted=True, stop_us=(t - t0) * 1e-6)

            # Stop the stand-ins with their outputs held, because only a retrain write leaves
            # the failure state and the watch is cheap without a decision every cycle
            for task in standins:
                task.cancel()
        if t_mission is None and status & MISSION:
            t_mission = t
            link.mission = True
            # The watch and this poll can see the status change in the same time step, in
            # either order; if the poll ran first, the change happened at this very step.
            first = link.t_mission if link.t_mission is not None else t
            result.update(reached=True, lock_time_us=(first - t0) * 1e-6)
        if t_mission is not None:
            if (t - t_mission) / 1000 >= mission_words:
                break
        elif t_failed is not None:
            if (t - t0) * 1e-6 >= watch_us:
                result["watched_us"] = (t - t0) * 1e-6
                break
        elif words >= max_words:
            result.update(reason=f"no mission within {max_words} word cycles (status 0x{status:02x})",
                          halted=False, stop_us=(t - t0) * 1e-6)
            break
        if polls % 250 == 0:
            cocotb.log.info(f"{words / 1000:.1f} us: status 0x{status:02x} code {code} dcc {dcc} "
                            f"cpu {time.process_time() - cpu0:.1f} s")

    # codes as tx_core reports them
    await Timer(1, unit="ns")
    trained = await apb_read(dut, PI_TRAINED)
    dcc_code = await apb_read(dut, DCC_CODE)
    samples = await apb_read(dut, COUNT_SAMPLES)
    result.update(pi_code=trained & 0x7F, trained_valid=bool(trained >> 15), dcc=dcc_code & 0x1F,
                  dcc_pin=int(dut.dcc.value), status=int(dut.status.value),
                  count_samples=samples, trace=trace, early_count=link.early_count,
                  events=events, mission_codes=sorted(link.mission_codes),
                  sim_us=(now_ps() - t0) * 1e-6, python_cpu_s=time.process_time() - cpu0)
    with open(out, "w") as f:
        json.dump(result, f)
