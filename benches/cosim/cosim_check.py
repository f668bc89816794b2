#!/usr/bin/env python3
"""Co-simulated tx_core in ngspice: bit order, launch edges and the code bus.

Two short transients with ideal 2 GHz clocks. In the first, tx_core trains with early held
high after an 8-word bias wait, so pi_code climbs one code every 16 words. In the second, the
wrapper's bring-up script puts it in manual mode at pi_code 37 and dcc 5. An ASAP7 inverter on
word_clk shows the co-simulation runs beside the BSIM-CMG devices. Any failure exits non-zero.

    python3 benches/cosim/cosim_check.py [--corner tt] [--words 24] [--tco 60]
"""
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.common.spice import Env, run, read_wrdata   # noqa: E402
from benches.cosim.cosim import build, spice_text, prbs_bits, TCO_PS   # noqa: E402

T2 = 500e-12         # 2 GHz period
T_CK0 = 100e-12      # start of ck0's first rise
EDGE = 25e-12        # 0-100 % ramp of the ideal clocks, 20 ps 10-90 %
T_RST = 2.2e-9       # rst_n release, away from every clock edge
MIN_LAUNCH = 60e-12  # outputs change at least 60 ps after their launching edge
CODE_WINDOW = (80e-12, 410e-12)   # code bus arrival after a ck0 rise, as blocks/pi.sp states
MAN_PI, MAN_DCC = 37, 5
BIAS_WAIT = 8

D = [f"d{i}" for i in range(8)]
PI = [f"c{i}" for i in range(7)]
DCC = [f"dcc{i}" for i in range(5)]
ST = [f"st{i}" for i in range(8)]


def crossings(t, v, level, rising=None):
    s = v - level
    i = np.nonzero((s[:-1] < 0) != (s[1:] < 0))[0]
    if rising is True:
        i = i[s[i] < 0]
    elif rising is False:
        i = i[s[i] >= 0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def simulate(env, name, vvp, tstop):
    nets = D + PI + DCC + ST
    deck = f"""* cosim_check {name}: tx_cosim with ideal 2 GHz clocks ({env.corner})
{env.includes()}
Vdd vddd 0 {{vdd}}
Vck0 ck0 0 PULSE(0 {{vdd}} {T_CK0:g} {EDGE:g} {EDGE:g} {T2/2 - EDGE:g} {T2:g})
Vck180 ck180 0 PULSE(0 {{vdd}} {T_CK0 + T2/2:g} {EDGE:g} {EDGE:g} {T2/2 - EDGE:g} {T2:g})
Vrst rst_n 0 PWL(0 0 {T_RST:g} 0 {T_RST + EDGE:g} {{vdd}})
Vearly early 0 {{vdd}}
{spice_text(vvp, "ck0", "ck180", "rst_n", early="early", smp_q=None, smp_ck=None, d=D,
            word_clk="wclk", pi_code=PI, dcc=DCC, status=ST)}
* loads: 1 fF on each output, an ASAP7 inverter (nfin=2) on word_clk
{chr(10).join(f"Cl_{n} {n} 0 1f" for n in nets)}
Nmp wclk_b wclk vddd vddd pmos_lvt l=20n nfin=2
Nmn wclk_b wclk 0 0 nmos_lvt l=20n nfin=2
Clb wclk_b 0 1f
.tran 1p {tstop:g} 0 1p
.control
run
wrdata cosim_{name}.dat v(ck0) v(ck180) v(wclk) v(wclk_b) {' '.join(f'v({n})' for n in nets)}
.endc
.end
"""
    path = env.dir / f"cosim_{name}.sp"
    path.write_text(deck)
    dat = env.dir / f"cosim_{name}.dat"
    dat.unlink(missing_ok=True)
    print(f"# {name}: ngspice to {tstop * 1e9:.0f} ns", flush=True)
    run(path, env.dir)
    if not dat.exists():
        raise SystemExit(f"{name}: no waveform file, the transient did not finish")
    t, y = read_wrdata(dat)
    if t[-1] < tstop * 0.999:
        raise SystemExit(f"{name}: transient stopped at {t[-1]:.4g} s of {tstop:.4g} s")
    w = {"ck0": y[:, 0], "ck180": y[:, 1], "wclk": y[:, 2], "wclk_b": y[:, 3]}
    for i, n in enumerate(nets):
        w[n] = y[:, 4 + i]
    return t, w


def bus_value(t, w, nets, at, half):
    """Binary value of a bus (bit 0 first) at the times `at`, or -1 where a bit is mid-swing."""
    out = np.zeros(len(at), dtype=int)
    for i, n in enumerate(nets):
        v = np.interp(at, t, w[n])
        bad = np.abs(v - half) < 0.4 * half
        out = np.where(bad | (out < 0), -1, out + ((v > half).astype(int) << i))
    return out


def data_checks(t, w, vdd, r0, r180, fail, tag):
    """PRBS7 in pad order from bit 0 of a word, every window steady; d launch edges."""
    half = vdd / 2
    stream, steady, first = [], [], []
    grid = np.arange(0, 1, 1 / 64)
    for T, Tn in zip(r0[:-1], r0[1:]):
        S = r180[(r180 > T) & (r180 < Tn)]
        if len(S) != 1:
            raise SystemExit(f"no single ck180 rise between ck0 rises at {T:.4g} s")
        edges = [T, T + T2 / 4, S[0], S[0] + T2 / 4, Tn]
        first.append(np.interp(T + T2 / 2, t, w["wclk"]) > half)
        for k in range(4):
            tw = edges[k] + grid * (edges[k + 1] - edges[k])
            for i in (2 * k, 2 * k + 1):
                v = np.interp(tw, t, w[D[i]])
                bit = v[len(v) // 2] > half
                stream.append(int(bit))
                steady.append(bool(np.all((v > half) == bit)))
    ones = [i for i, b in enumerate(stream) if b]
    if not ones:
        fail.append(f"{tag}: no PRBS7 at d")
        return 0, 0, []
    i0 = ones[0]
    errors = 0
    if not (i0 % 8 == 0 and first[i0 // 8]):
        errors += 1
        print(f"# {tag}: PRBS7 starts at stream bit {i0}, not at bit 0 of a word")
    got = stream[i0:]
    mism = sum(g != r for g, r in zip(got, prbs_bits(len(got), 7)))
    unsteady = sum(not s for s in steady[i0:])
    pre = [k for k in range(i0) if r0[k // 8] > T_RST]
    errors += mism + unsteady + sum(not steady[k] for k in pre)

    launch, wrong = [], 0
    for i in range(8):
        own, other = (r180, r0) if i < 4 else (r0, r180)
        for tc in crossings(t, w[D[i]], half):
            if tc < T_RST:
                continue
            lo, lx = own[own < tc], other[other < tc]
            if len(lo) == 0 or (len(lx) and lx[-1] > lo[-1]):
                wrong += 1
                continue
            launch.append(tc - lo[-1])
    errors += wrong
    print(f"# {tag}: {len(got)} bits from stream bit {i0}, {mism} mismatches, "
          f"{unsteady} unsteady windows, {wrong} wrong launch edges", flush=True)
    if errors:
        fail.append(f"{tag}: {errors} data errors")
    if len(got) < 2 * 127:
        fail.append(f"{tag}: only {len(got)} bits checked (want >= 254)")
    return len(got), errors, launch


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--words", type=int, default=24, help="PRBS words after reset (count)")
    ap.add_argument("--tco", type=int, default=TCO_PS,
                    help="Verilog clock-to-output in ps (other values only to show the check fails)")
    a = ap.parse_args()

    env = Env("cosim", a.corner, cells=[])
    vdd = env.vdd
    half = vdd / 2
    fail = []

    # Training run: early held high, so the code climbs from 0 once the bias wait ends
    vvp = build(env.dir, a.tco, bias_wait=BIAS_WAIT)
    tstop = max(T_RST + 3 * T2 + 8 * 2 * T2 + a.words * 2 * T2, 110e-9)
    t, w = simulate(env, "training", vvp, tstop)
    r0 = crossings(t, w["ck0"], half, True)
    r180 = crossings(t, w["ck180"], half, True)
    bits, errors, launch = data_checks(t, w, vdd, r0, r180, fail, "training")

    # Code bus: launched on ck180, inside the interpolator's window after ck0, values +1 apart
    code_launch, arrival, wrong = [], [], 0
    for n in PI + DCC:
        for tc in crossings(t, w[n], half):
            if tc < T_RST:
                continue
            l180, l0 = r180[r180 < tc], r0[r0 < tc]
            if len(l180) == 0 or len(l0) == 0 or l0[-1] > l180[-1]:
                wrong += 1
                continue
            code_launch.append(tc - l180[-1])
            arrival.append(tc - l0[-1])
    capture = r0[(r0 > T_RST) & (r0 < t[-1] - T2)]
    codes = bus_value(t, w, PI, capture, half)
    dccs = bus_value(t, w, DCC, capture, half)
    steps = [c for c in codes.tolist() if c >= 0]
    seq = [c for i, c in enumerate(steps) if i == 0 or c != steps[i - 1]]
    print(f"# training: pi_code at the ck0 rises {seq}, dcc {sorted(set(dccs.tolist()))}, "
          f"{len(code_launch)} code bit transitions, {wrong} on a wrong edge", flush=True)
    if -1 in codes or -1 in dccs:
        fail.append("code bus mid-swing at a ck0 rise")
    if len(seq) < 4 or seq != list(range(seq[0], seq[0] + len(seq))):
        fail.append(f"pi_code did not climb one code at a time: {seq}")
    if set(dccs.tolist()) != {8}:
        fail.append(f"dcc not 8 before calibration: {sorted(set(dccs.tolist()))}")
    if wrong or not code_launch:
        fail.append(f"{wrong} code bus transitions not launched by ck180")
    elif not (CODE_WINDOW[0] <= min(arrival) and max(arrival) <= CODE_WINDOW[1]):
        fail.append(f"code bus arrives {min(arrival) * 1e12:.0f} to {max(arrival) * 1e12:.0f} ps "
                    "after ck0, outside 80 to 410 ps")

    wr = crossings(t, w["wclk"], half, True)
    wr = wr[wr > T_RST]
    wper = np.diff(wr)
    wi = wr[wr + 3 * T2 / 2 < t[-1]]
    inv_ok = len(wi) > a.words and bool(
        np.all(np.interp(wi + T2 / 2, t, w["wclk_b"]) < 0.1 * vdd)
        and np.all(np.interp(wi + 3 * T2 / 2, t, w["wclk_b"]) > 0.9 * vdd))
    if not (len(wper) > a.words and np.allclose(wper, 2 * T2, rtol=0, atol=3e-12)):
        fail.append("word_clk is not ck0 / 2")
    if not inv_ok:
        fail.append("ASAP7 inverter on word_clk did not follow it")

    # Manual run: the bring-up script's codes from the start, PRBS7, manual and mission status
    vvp = build(env.dir, a.tco, manual=(MAN_PI, MAN_DCC))
    tstop_m = T_RST + 3 * T2 + 8 * 2 * T2 + a.words * 2 * T2
    tm, wm = simulate(env, "manual", vvp, tstop_m)
    m0 = crossings(tm, wm["ck0"], half, True)
    m180 = crossings(tm, wm["ck180"], half, True)
    bits_m, errors_m, launch_m = data_checks(tm, wm, vdd, m0, m180, fail, "manual")
    after = m0[m0 > 1e-9]
    pis = set(bus_value(tm, wm, PI, after, half).tolist())
    dcs = set(bus_value(tm, wm, DCC, after, half).tolist())
    status_end = int(bus_value(tm, wm, ST, np.array([tm[-1] - T2]), half)[0])
    print(f"# manual: pi_code {sorted(pis)}, dcc {sorted(dcs)}, status at the end "
          f"{status_end:#04x}", flush=True)
    if pis != {MAN_PI} or dcs != {MAN_DCC}:
        fail.append(f"manual codes {sorted(pis)} {sorted(dcs)}, not {MAN_PI} {MAN_DCC}")
    if status_end != 0x09:
        fail.append(f"status {status_end:#04x} in manual mode, not 0x09 (manual, mission)")

    launch += launch_m
    ld = min(launch) if launch else float("nan")
    cl = min(code_launch) if code_launch else float("nan")
    print(f"cosim_bits = {bits + bits_m}")
    print(f"cosim_errors = {errors + errors_m}")
    print(f"launch_delay_ps = {ld * 1e12:.2f}")
    print(f"launch_delay_max_ps = {max(launch) * 1e12 if launch else float('nan'):.2f}")
    print(f"code_launch_delay_ps = {cl * 1e12:.2f}")
    if arrival:
        print(f"code_arrival_min_ps = {min(arrival) * 1e12:.2f}")
        print(f"code_arrival_max_ps = {max(arrival) * 1e12:.2f}")
    print(f"word_clk_period_ps = {np.median(wper) * 1e12:.2f}")
    if not launch or ld < MIN_LAUNCH:
        fail.append(f"launch delay {ld * 1e12:.1f} ps < 60 ps")
    if not code_launch or cl < MIN_LAUNCH:
        fail.append(f"code launch delay {cl * 1e12:.1f} ps < 60 ps")
    used = [resource.getrusage(x) for x in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"# corner {env.corner}, vdd {vdd} V, Verilog clock-to-output {a.tco} ps, "
          f"cpu_s {sum(u.ru_utime + u.ru_stime for u in used):.1f}")
    if fail:
        raise SystemExit("cosim_check FAILED: " + "; ".join(fail))
    print("# cosim_check passed")


if __name__ == "__main__":
    main()
