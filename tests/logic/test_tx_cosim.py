"""Co-simulation wrapper as d_cosim sees it, training mode: bit order, start and
clock-to-output."""
import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from benches.cosim.cosim import prbs_bits

T2 = 500


def fields(v):
    """(status, word_clk, pi_code, dcc, d) of a dout value."""
    return v >> 21 & 0xFF, v >> 20 & 1, v >> 13 & 0x7F, v >> 8 & 0x1F, v & 0xFF


async def clocks(dut, state):
    """ck0 rises at every multiple of 500 ps from the start, ck180 250 ps later; early toggles
    every cycle, smp_ck and smp_q stay low."""
    phase = 0
    early = 0
    while True:
        ck0, ck180 = (1, 0) if phase == 0 else (0, 1)
        if phase == 0:
            early ^= 1
        dut.ain.value = (early << 3) | (state["rst_n"] << 2) | (ck180 << 1) | ck0
        await Timer(T2 // 2, unit="ps")
        phase ^= 1


async def record(dut, log, t0):
    await ReadOnly()
    old = dut.dout.value
    while True:
        await dut.dout.value_change
        await ReadOnly()
        new = dut.dout.value
        log.append((get_sim_time(unit="ps") - t0, old, new))
        old = new


async def run(dut, cycles):
    """Samples each window of d at its middle; returns reset release, samples and the log."""
    state = {"rst_n": 0}
    log = []
    dut.ain.value = 0
    now = get_sim_time(unit="ps")
    await Timer(T2 - now % T2 + T2, unit="ps")
    t_start = get_sim_time(unit="ps")
    cocotb.start_soon(clocks(dut, state))
    cocotb.start_soon(record(dut, log, t_start))
    await Timer(6 * T2 + 100, unit="ps")
    state["rst_n"] = 1
    await Timer(T2, unit="ps")
    t_rel = 6 * T2 + 100
    samples = []
    await Timer(T2 - 100, unit="ps")
    for _ in range(cycles):
        t0 = get_sim_time(unit="ps") - t_start
        bits, wc = [], None
        for k in range(4):
            await Timer(T2 // 8 if k == 0 else T2 // 4, unit="ps")
            await ReadOnly()
            v = dut.dout.value
            if not v.is_resolvable:
                bits += [None, None]
            else:
                _, w, _, _, d = fields(int(v))
                bits += [(d >> (2 * k)) & 1, (d >> (2 * k + 1)) & 1]
                if k == 2:
                    wc = w
            await Timer(1, unit="ps")
        await Timer(T2 - (T2 // 8 + 3 * T2 // 4) - 4, unit="ps")
        samples.append((t0, wc, bits))
    return t_rel, samples, log


def first_d_change(log, t_rel):
    """Time of the first change of d after t_rel."""
    return next(t for t, old, new in log if t > t_rel and old.is_resolvable
                and new.is_resolvable and fields(int(old))[4] != fields(int(new))[4])


@cocotb.test()
async def prbs7_at_pad_order(dut):
    """After reset the serial order carries PRBS7 over three periods, from bit 0 of a word, and
    its first bit leaves within 1 ns (and the clock-to-output) of the word domain's release at
    the second ck0 rise after rst_n."""
    tco = int(dut.TCO_D_PS.value)
    t_rel, samples, log = await run(dut, 2 * 60)
    stream = [b for _, _, bits in samples for b in bits]
    assert None not in stream, "X on d after reset"
    i0 = stream.index(1)
    t0, wc, _ = samples[i0 // 8]
    release = (t_rel // T2 + 2) * T2
    first = first_d_change(log, t_rel)
    print(f"# rst_n at {t_rel} ps, word domain released at {release} ps, first change of d at "
          f"{first} ps, first 2 GHz cycle of PRBS7 opens at {t0} ps", flush=True)
    assert i0 % 8 == 0 and wc == 1, "PRBS7 does not start at bit 0 of a word's first cycle"
    assert first - release <= 1000 + tco, f"first bit {first - release} ps after the release"
    got = stream[i0:]
    assert len(got) >= 3 * 127
    assert got == prbs_bits(len(got), 7), "serial order differs from PRBS7"


@cocotb.test()
async def clock_to_output(dut):
    """d[3:0] changes TCO_D_PS after ck180, d[7:4], word_clk and status TCO_D_PS after ck0, and
    pi_code and dcc TCO_CODE_PS after ck0; word_clk is ck0 / 2."""
    tco = int(dut.TCO_D_PS.value)
    tco_code = int(dut.TCO_CODE_PS.value)
    assert tco >= 60 and tco_code >= 60
    t_rel, _, log = await run(dut, 2400)
    counts = {"d_lo": 0, "d_hi": 0, "code": 0, "word_clk": 0, "status": 0}
    for t, old, new in log:
        if not (old.is_resolvable and new.is_resolvable):
            continue
        a, b = fields(int(old)), fields(int(new))
        if (a[4] ^ b[4]) & 0x0F:
            assert (t - T2 // 2 - tco) % T2 == 0, f"d[3:0] changed at {t} ps"
            counts["d_lo"] += 1
        if (a[4] ^ b[4]) & 0xF0:
            assert (t - tco) % T2 == 0, f"d[7:4] changed at {t} ps"
            counts["d_hi"] += 1
        if a[2] != b[2] or a[3] != b[3]:
            assert (t - tco_code) % T2 == 0, f"pi_code or dcc changed at {t} ps"
            counts["code"] += 1
        if a[1] != b[1]:
            assert (t - tco) % T2 == 0, f"word_clk changed at {t} ps"
            counts["word_clk"] += 1
        if a[0] != b[0]:
            assert (t - tco) % T2 == 0, f"status changed at {t} ps"
            counts["status"] += 1
    print(f"# clock-to-output {tco} ps (d), {tco_code} ps (code bus), changes {counts}",
          flush=True)
    rises = [t for t, o, nw in log if t > t_rel and o.is_resolvable and nw.is_resolvable
             and not fields(int(o))[1] and fields(int(nw))[1]]
    assert len(rises) > 10 and all(b - a == 2 * T2 for a, b in zip(rises, rises[1:])), \
        "word_clk is not ck0 / 2"
    assert counts["d_lo"] > 50 and counts["d_hi"] > 50
    assert counts["code"] >= 1, "the loop never moved the code"
