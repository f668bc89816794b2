#!/usr/bin/env python3
"""cosim_check: the co-simulated data path in ngspice, against PRBS7.

Ideal 2 GHz ck0 and ck180 (20 ps 10-90 % edges, 0..vdd), rst_n released after a few cycles,
tx_cosim through d_cosim (benches/cosim/cosim.py), one ASAP7 inverter on word_clk to show the
co-simulation runs in a deck with the BSIM-CMG OSDI devices. d[7:0] are read in their mux
windows (window k from ck_k's rise to ck_(k+1)'s; ck90 and ck270 taken 125 ps after ck0 and
ck180): a window counts as an error if its input crosses vdd/2 inside it, or if its bit
differs from PRBS7. The serial order is w0 E, w0 O, w1 E, w1 O, ... (d0, d1, ..., d7).

Prints cosim_bits, cosim_errors, launch_delay_ps (least delay from the launching clock's
vdd/2 crossing to a d crossing, must be >= 60) and exits non-zero on any failure.

    python3 benches/cosim/cosim_check.py [--corner tt] [--words 24]
Runs under build/cosim/<corner>/.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.common.spice import Env, run, read_wrdata   # noqa: E402
from benches.cosim.cosim import build, spice_text, prbs7_bits, TCO_PS   # noqa: E402

T2 = 500e-12         # 2 GHz period
T_CK0 = 100e-12      # start of ck0's first rise
EDGE = 25e-12        # 0-100 % ramp of the ideal clocks: 20 ps 10-90 %
T_RST = 2.2e-9       # rst_n release: ramp start, away from every clock edge
MIN_LAUNCH = 60e-12  # R2: the outputs change at least 60 ps after their launching edge


def crossings(t, v, level, rising=None):
    s = v - level
    i = np.nonzero((s[:-1] < 0) != (s[1:] < 0))[0]
    if rising is True:
        i = i[s[i] < 0]
    elif rising is False:
        i = i[s[i] >= 0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--words", type=int, default=24, help="PRBS words after reset (count)")
    ap.add_argument("--tco", type=int, default=TCO_PS,
                    help="Verilog clock-to-output in ps (other values only to show the check fails)")
    a = ap.parse_args()

    env = Env("cosim", a.corner, cells=[])
    vdd = env.vdd
    vvp = build(env.dir, a.tco)
    d = [f"d{i}" for i in range(8)]
    # reset sync 3 ck0 cycles, word-domain reset 2 words, 2 words of pipeline, then a.words
    tstop = T_RST + 3 * T2 + 4 * 2 * T2 + a.words * 2 * T2
    deck = f"""* cosim_check: tx_cosim co-simulated with ideal 2 GHz clocks ({env.corner})
{env.includes()}
Vdd vddd 0 {{vdd}}
Vck0 ck0 0 PULSE(0 {{vdd}} {T_CK0:g} {EDGE:g} {EDGE:g} {T2/2 - EDGE:g} {T2:g})
Vck180 ck180 0 PULSE(0 {{vdd}} {T_CK0 + T2/2:g} {EDGE:g} {EDGE:g} {T2/2 - EDGE:g} {T2:g})
Vrst rst_n 0 PWL(0 0 {T_RST:g} 0 {T_RST + EDGE:g} {{vdd}})
{spice_text(vvp, "ck0", "ck180", "rst_n", d, "wclk")}
* loads: 1 fF on each output; an ASAP7 inverter (nfin=2) on word_clk
{chr(10).join(f"Cl{i} d{i} 0 1f" for i in range(8))}
Nmp wclk_b wclk vddd vddd pmos_lvt l=20n nfin=2
Nmn wclk_b wclk 0 0 nmos_lvt l=20n nfin=2
Clb wclk_b 0 1f
.tran 1p {tstop:g} 0 1p
.control
run
wrdata cosim_check.dat v(ck0) v(ck180) v(rst_n) v(wclk) v(wclk_b) {' '.join(f'v({n})' for n in d)}
.endc
.end
"""
    deck_path = env.dir / "cosim_check.sp"
    deck_path.write_text(deck)
    dat = env.dir / "cosim_check.dat"
    dat.unlink(missing_ok=True)
    run(deck_path, env.dir)
    if not dat.exists():
        raise SystemExit("no waveform file: the transient did not finish")
    t, y = read_wrdata(dat)
    if t[-1] < tstop * 0.999:
        raise SystemExit(f"transient stopped at {t[-1]:.4g} s of {tstop:.4g} s")
    ck0, ck180, wclk, wclk_b = y[:, 0], y[:, 1], y[:, 3], y[:, 4]
    dv = y[:, 5:13]
    half = vdd / 2

    r0 = crossings(t, ck0, half, True)
    r180 = crossings(t, ck180, half, True)

    # serial stream, window by window
    stream, steady, first = [], [], []
    grid = np.arange(0, 1, 1 / 64)
    for T, Tn in zip(r0[:-1], r0[1:]):
        S = r180[(r180 > T) & (r180 < Tn)]
        if len(S) != 1:
            raise SystemExit(f"no single ck180 rise between ck0 rises at {T:.4g} s")
        edges = [T, T + T2 / 4, S[0], S[0] + T2 / 4, Tn]
        # word_clk (delayed by the clock-to-output) high at mid-cycle: bits 0..7 of a word
        first.append(np.interp(T + T2 / 2, t, wclk) > half)
        for k in range(4):
            tw = edges[k] + grid * (edges[k + 1] - edges[k])
            for i in (2 * k, 2 * k + 1):
                v = np.interp(tw, t, dv[:, i])
                bit = v[len(v) // 2] > half
                stream.append(int(bit))
                steady.append(bool(np.all((v > half) == bit)))
    ones = [i for i, b in enumerate(stream) if b]
    errors = 0
    if not ones:
        print("cosim_bits = 0\ncosim_errors = 1")
        raise SystemExit("no PRBS7 data at the outputs")
    i0 = ones[0]
    aligned = i0 % 8 == 0 and first[i0 // 8]
    if not aligned:
        errors += 1
        print(f"# PRBS7 starts at stream bit {i0}, not at bit 0 of a word's first 2 GHz cycle")
    got = stream[i0:]
    ref = prbs7_bits(len(got))
    mism = sum(g != r for g, r in zip(got, ref))
    unsteady = sum(not s for s in steady[i0:])
    errors += mism + unsteady
    # the zeros before the first word must be steady too (reset state of d)
    pre = [k for k in range(i0) if r0[k // 8] > T_RST]
    errors += sum(not steady[k] for k in pre)

    # launch delay: each d crossing from the latest rise of its launching clock
    launch, wrong = [], 0
    for i in range(8):
        own, other = (r180, r0) if i < 4 else (r0, r180)
        for tc in crossings(t, dv[:, i], half):
            if tc < T_RST:
                continue
            lo, lx = own[own < tc], other[other < tc]
            if len(lo) == 0 or (len(lx) and lx[-1] > lo[-1]):
                wrong += 1          # changed after the other clock's rise: wrong launch edge
                continue
            launch.append(tc - lo[-1])
    errors += wrong
    wr = crossings(t, wclk, half, True)
    wr = wr[wr > T_RST]                 # before reset, X from Icarus shows as vdd/2
    wdel = [tc - r0[r0 < tc][-1] for tc in wr]
    wper = np.diff(wr)
    # the ASAP7 inverter is the complement of word_clk a quarter word period after each edge
    wi = wr[wr + 3 * T2 / 2 < t[-1]]
    hi_b = np.interp(wi + T2 / 2, t, wclk_b)
    lo_b = np.interp(wi + 3 * T2 / 2, t, wclk_b)
    inv_ok = len(wi) > a.words and bool(np.all(hi_b < 0.1 * vdd) and np.all(lo_b > 0.9 * vdd))

    ld = min(launch) if launch else float("nan")
    print(f"cosim_bits = {len(got)}")
    print(f"cosim_errors = {errors}")
    print(f"cosim_mismatches = {mism}")
    print(f"cosim_unsteady_windows = {unsteady}")
    print(f"cosim_wrong_launch_edges = {wrong}")
    print(f"launch_delay_ps = {ld * 1e12:.2f}")
    print(f"launch_delay_max_ps = {max(launch) * 1e12 if launch else float('nan'):.2f}")
    print(f"word_clk_delay_ps = {min(wdel) * 1e12:.2f}")
    print(f"word_clk_period_ps = {np.median(wper) * 1e12:.2f}")
    print(f"# corner {env.corner}, vdd {vdd} V, Verilog clock-to-output {a.tco} ps, "
          f"first PRBS bit at stream bit {i0}, {len(launch)} output transitions")
    fail = []
    if errors:
        fail.append(f"{errors} errors")
    if len(got) < 2 * 127:
        fail.append(f"only {len(got)} bits checked (want >= 254)")
    if not launch or ld < MIN_LAUNCH:
        fail.append(f"launch delay {ld * 1e12:.1f} ps < 60 ps")
    if not len(wper) > a.words and np.allclose(wper, 2 * T2, rtol=0, atol=3e-12):
        fail.append("word_clk is not ck0 / 2")
    if not inv_ok:
        fail.append("ASAP7 inverter on word_clk did not follow it")
    if fail:
        raise SystemExit("cosim_check FAILED: " + "; ".join(fail))
    print("# cosim_check passed")


if __name__ == "__main__":
    main()
