#!/usr/bin/env python3
"""Co-simulated tx_core in ngspice: bit order, start, launch edges and the code bus.

Two short transients with ideal 2 GHz clocks at each of the routed slow and fast
clock-to-output pairs. In the first, tx_core is built with an 8-word bias wait and trains with
early held high, so pi_code climbs one code every 16 words. In the second, it is built to leave
reset in manual mode at pi_code 37 and dcc 5. An ASAP7 inverter on word_clk shows the
co-simulation runs beside the BSIM-CMG devices. Any failure exits non-zero.

    python3 benches/cosim/cosim_check.py [--corner tt] [--words 24]
                                         [--slow D CODE] [--fast D CODE]
"""
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.common.spice import Env, run, read_wrdata   # noqa: E402
from benches.cosim.cosim import build, spice_text, prbs_bits, TCO_SLOW, TCO_FAST   # noqa: E402

T2 = 500e-12         # 2 GHz period
T_CK0 = 100e-12      # start of ck0's first rise
EDGE = 25e-12        # 0-100 % ramp of the ideal clocks, 20 ps 10-90 %
T_RST = 2.2e-9       # rst_n release, away from every clock edge
MIN_LAUNCH = 60e-12  # d changes at least 60 ps after its launching edge
# Code bus after a ck0 rise: the interpolator's window (80 to 410 ps on the pi bench) with the
# flow's 85 ps floor
CODE_WINDOW = (85e-12, 410e-12)
FIRST_BIT_MAX = 1e-9   # first bit on d after the word domain's release, less the clock-to-output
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


def code_arrivals(t, w, r0, nets, half, after):
    """Each code bus crossing after `after`, less the ck0 rise before it."""
    out = []
    for n in nets:
        for tc in crossings(t, w[n], half):
            l0 = r0[r0 < tc]
            if tc > after and len(l0):
                out.append(tc - l0[-1])
    return out


def window_miss(arrival, window=CODE_WINDOW):
    """Why the arrivals miss the interpolator's window, or None when they lie inside it."""
    if not arrival:
        return "the code bus never changed"
    if window[0] <= min(arrival) and max(arrival) <= window[1]:
        return None
    return (f"code bus arrives {min(arrival) * 1e12:.1f} to {max(arrival) * 1e12:.1f} ps after "
            f"ck0, outside {window[0] * 1e12:.0f} to {window[1] * 1e12:.0f} ps")


def check_at(env, label, tco, words, fail):
    """Training and manual runs at one (d, code bus) clock-to-output pair; returns figures."""
    vdd = env.vdd
    half = vdd / 2
    tag = f"{label} ({tco[0]} ps d, {tco[1]} ps code bus)"
    f = {}

    # Training run: early held high, so the code climbs from 0 once the bias wait ends
    vvp = build(env.dir, tco, bias_wait=BIAS_WAIT)
    tstop = max(T_RST + 3 * T2 + 8 * 2 * T2 + words * 2 * T2, 110e-9)
    t, w = simulate(env, f"training_{label}", vvp, tstop)
    r0 = crossings(t, w["ck0"], half, True)
    r180 = crossings(t, w["ck180"], half, True)
    bits, errors, launch = data_checks(t, w, vdd, r0, r180, fail, f"training {tag}")

    # Code bus: launched on ck0, inside the interpolator's window after it, values +1 apart
    arrival = code_arrivals(t, w, r0, PI + DCC, half, T_RST)
    capture = r0[(r0 > T_RST) & (r0 < t[-1] - T2)]
    codes = bus_value(t, w, PI, capture, half)
    dccs = bus_value(t, w, DCC, capture, half)
    steps = [c for c in codes.tolist() if c >= 0]
    seq = [c for i, c in enumerate(steps) if i == 0 or c != steps[i - 1]]
    print(f"# training {tag}: pi_code at the ck0 rises {seq}, dcc {sorted(set(dccs.tolist()))}, "
          f"{len(arrival)} code bit transitions", flush=True)
    if -1 in codes or -1 in dccs:
        fail.append(f"{tag}: code bus mid-swing at a ck0 rise")
    if len(seq) < 4 or seq != list(range(seq[0], seq[0] + len(seq))):
        fail.append(f"{tag}: pi_code did not climb one code at a time: {seq}")
    if set(dccs.tolist()) != {8}:
        fail.append(f"{tag}: dcc not 8 before calibration: {sorted(set(dccs.tolist()))}")
    miss = window_miss(arrival)
    if miss:
        fail.append(f"{tag}: {miss}")

    wr = crossings(t, w["wclk"], half, True)
    wr = wr[wr > T_RST]
    wper = np.diff(wr)
    wi = wr[wr + 3 * T2 / 2 < t[-1]]
    inv_ok = len(wi) > words and bool(
        np.all(np.interp(wi + T2 / 2, t, w["wclk_b"]) < 0.1 * vdd)
        and np.all(np.interp(wi + 3 * T2 / 2, t, w["wclk_b"]) > 0.9 * vdd))
    if not (len(wper) > words and np.allclose(wper, 2 * T2, rtol=0, atol=3e-12)):
        fail.append(f"{tag}: word_clk is not ck0 / 2")
    if not inv_ok:
        fail.append(f"{tag}: ASAP7 inverter on word_clk did not follow it")

    # Manual run: codes and status from reset, PRBS7 from the first word
    vvp = build(env.dir, tco, manual=(MAN_PI, MAN_DCC))
    tstop_m = T_RST + 3 * T2 + 8 * 2 * T2 + words * 2 * T2
    tm, wm = simulate(env, f"manual_{label}", vvp, tstop_m)
    m0 = crossings(tm, wm["ck0"], half, True)
    m180 = crossings(tm, wm["ck180"], half, True)
    bits_m, errors_m, launch_m = data_checks(tm, wm, vdd, m0, m180, fail, f"manual {tag}")
    after = m0[m0 > 1e-9]
    pis = set(bus_value(tm, wm, PI, after, half).tolist())
    dcs = set(bus_value(tm, wm, DCC, after, half).tolist())
    status = set(bus_value(tm, wm, ST, after, half).tolist())
    print(f"# manual {tag}: pi_code {sorted(pis)}, dcc {sorted(dcs)}, status {sorted(status)}",
          flush=True)
    if pis != {MAN_PI} or dcs != {MAN_DCC}:
        fail.append(f"{tag}: manual codes {sorted(pis)} {sorted(dcs)}, not {MAN_PI} {MAN_DCC}")
    if status != {0x09}:
        fail.append(f"{tag}: status {sorted(status)} in manual mode, not 0x09 (manual, mission)")

    # First bit: d's first crossing after the word domain's release at the second ck0 rise
    release = m0[m0 > T_RST][1]
    first = min(c for n in D for c in crossings(tm, wm[n], half) if c > T_RST)
    f["first_bit_after_release_ps"] = (first - release) * 1e12
    if first - release > FIRST_BIT_MAX + tco[0] * 1e-12 + EDGE:
        fail.append(f"{tag}: first bit on d {(first - release) * 1e12:.0f} ps after the release")

    launch += launch_m
    f["bits"] = bits + bits_m
    f["errors"] = errors + errors_m
    f["launch_delay_ps"] = min(launch) * 1e12 if launch else float("nan")
    f["launch_delay_max_ps"] = max(launch) * 1e12 if launch else float("nan")
    if arrival:
        f["code_arrival_min_ps"] = min(arrival) * 1e12
        f["code_arrival_max_ps"] = max(arrival) * 1e12
    f["word_clk_period_ps"] = float(np.median(wper)) * 1e12 if len(wper) else float("nan")
    if not launch or min(launch) < MIN_LAUNCH:
        fail.append(f"{tag}: launch delay {f['launch_delay_ps']:.1f} ps < 60 ps")
    return f


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--words", type=int, default=24, help="PRBS words after reset (count)")
    ap.add_argument("--slow", type=int, nargs=2, default=TCO_SLOW, metavar=("D", "CODE"),
                    help="routed slow-corner clock-to-output of d and of the code bus, ps")
    ap.add_argument("--fast", type=int, nargs=2, default=TCO_FAST, metavar=("D", "CODE"),
                    help="routed fast-corner clock-to-output of d and of the code bus, ps")
    a = ap.parse_args()

    env = Env("cosim", a.corner, cells=[])
    fail = []
    for label, tco in (("slow", tuple(a.slow)), ("fast", tuple(a.fast))):
        f = check_at(env, label, tco, a.words, fail)
        for k, v in f.items():
            print(f"{k}_{label} = {v:.2f}" if isinstance(v, float) else f"{k}_{label} = {v}")
    used = [resource.getrusage(x) for x in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"# corner {env.corner}, vdd {env.vdd} V, clock-to-output slow {tuple(a.slow)} ps, "
          f"fast {tuple(a.fast)} ps (d, code bus), "
          f"cpu_s {sum(u.ru_utime + u.ru_stime for u in used):.1f}")
    if fail:
        raise SystemExit("cosim_check FAILED: " + "; ".join(fail))
    print("# cosim_check passed")


if __name__ == "__main__":
    main()
