#!/usr/bin/env python3
"""bbpd bench: offset, early hold, ckr-to-early delay and power, one corner.

Two vernier transients (bbpd_sweep.sp, written here from one template): ck_p/ck_n are an
ideal complementary 8 GHz pair (125 ps, 20 ps 10-90 % edges), ckr a 1,0,1,0 stream whose
period is 250 ps + step, so each rise lands `step` later (up sweep) or earlier (down sweep)
against ck_p's rising mid-point, over +-span. early is read 200 ps after each ckr rise; its
flip between neighbouring edges gives the switching point (the
slowest change, ckr_to_early_max_ps, is the one nearest metastability, at the flip), and the offset is the mean of the
up and down flips (their difference is the hysteresis). early must flip once per sweep and
hold its level between decisions (glitch count). Prints `name = number` lines; exits
non-zero when a run, a measure or a check's input is missing.

With --seed N the bench rewrites the device lines of its own copy of the netlist with
delvtrand values drawn from numpy's generator seeded N (sigma 10 mV a device, the
specification's mismatch) and runs the same sweeps on it.

Usage: bbpd_tb.py [--corner tt] [--view blocks|blocks/beh] [--span 12] [--seed N]
"""
import argparse
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from common.spice import Env, run, read_wrdata  # noqa: E402
from common.mismatch import with_mismatch  # noqa: E402

HERE = Path(__file__).resolve().parent
T8 = 125e-12           # ck8 period
TR = 25e-12            # 0-100 % ramp of a 20 ps 10-90 % edge
STEP = 0.25e-12        # ckr edge walk per rise
SPAN = 12e-12          # sweep +-SPAN around ck_p's rising mid-point
TSTEP = "0.5p"


def sweep(env, direction):
    n = int(round(2 * SPAN / STEP)) + 1
    per_r = 2 * T8 + direction * STEP
    # ck_p rising mid-point of cycle 2k at t = 2k*T8 + T0; the first ckr rise mid-point sits
    # at -SPAN (up) or +SPAN (down) from the first ck_p rise it is compared with, 2 cycles in.
    t0 = 100e-12
    tck_mid = t0 + TR / 2
    first = tck_mid + 4 * T8 + (-SPAN if direction > 0 else SPAN)
    td_r = first - TR / 2
    tstop = td_r + (n + 0.5) * per_r
    deck = HERE.joinpath("bbpd_sweep.sp").read_text().format(
        includes=env.includes(), td=t0, tr=TR, pw=T8 / 2 - TR, per=T8,
        td_r=td_r, pw_r=per_r / 2 - TR, per_r=per_r, tstep=TSTEP, tstop=tstop,
        out=f"sweep_{'up' if direction > 0 else 'down'}.txt")
    name = f"sweep_{'up' if direction > 0 else 'down'}.sp"
    (env.dir / name).write_text(deck)
    return name


def crossings(t, v, level, rising=True):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise SystemExit(f"waveform missing or ragged ({t.shape} against {v.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) < 0):
        raise SystemExit("waveform garbled: a value is not a number or time runs backwards")
    s = np.sign(v - level)
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else \
        np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return np.array([t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]) for i in idx])


def analyse(env, name, vdd):
    t, y = read_wrdata(env.dir / name)
    return sweep_figures(t, y[:, 0], y[:, 1], y[:, 2], y[:, 3], vdd, name)


def sweep_figures(t, ckr, ckp, early, ivdd, vdd, name="sweep"):
    """Flip point, flips, glitches, first and last decision, slowest ckr-to-early delay and
    power of one sweep's waveforms."""
    mid = vdd / 2
    tr_r = crossings(t, ckr, mid, True)
    tr_c = crossings(t, ckp, mid, True)
    if len(tr_r) < 10 or len(tr_c) < 10:
        raise SystemExit(f"{name}: too few clock edges")
    # the first two ckr rises only start the states; skip them
    tr_r = tr_r[2:]
    rel, dec, glitch, delays = [], [], 0, []
    for k, tr in enumerate(tr_r):
        tc = tr_c[np.argmin(abs(tr_c - tr))]
        ts = tr + 200e-12
        if ts > t[-1]:
            break
        e = np.interp(ts, t, early)
        rel.append(tr - tc)
        dec.append(1 if e > mid else 0)
        if min(abs(e - vdd), abs(e)) > 0.1 * vdd:
            glitch += 1                      # early not at a rail when it is read
    rel, dec = np.array(rel), np.array(dec)
    # hold: from 200 ps after a rise (decision read) to the next rise, early stays at one rail
    for k in range(len(rel) - 1):
        a, b = tr_r[k] + 200e-12, tr_r[k + 1]
        w = (t > a) & (t < b)
        seg = early[w]
        if seg.size and (seg.max() - seg.min()) > 0.1 * vdd:
            glitch += 1
    # ckr-to-early delay at each change of decision
    tx = np.concatenate([crossings(t, early, mid, True), crossings(t, early, mid, False)])
    for x in tx:
        prev = tr_r[tr_r < x]
        if prev.size:
            delays.append(x - prev[-1])
    flips = np.where(np.diff(dec) != 0)[0]
    if len(flips) == 0:
        raise SystemExit(f"{name}: early never flipped over the sweep")
    i = flips[0]
    flip_t = 0.5 * (rel[i] + rel[i + 1])
    # power over whole 500 ps cycles after the start-up
    w = t > tr_r[0]
    n_cyc = int((t[w][-1] - t[w][0]) / 500e-12)
    if n_cyc < 1:
        raise SystemExit(f"{name}: no whole 500 ps cycle for the power")
    a = t[w][0]
    ww = (t >= a) & (t <= a + n_cyc * 500e-12)
    p = vdd * -np.trapezoid(ivdd[ww], t[ww]) / (t[ww][-1] - t[ww][0])
    if not p > 0:
        raise SystemExit(f"{name}: the supply delivers {p*1e6:.2f} uW (a current's sign is wrong)")
    if not delays:
        raise SystemExit(f"{name}: early never crossed mid-rail")
    return dict(flip=flip_t, flips=len(flips), glitch=glitch, first=dec[0], last=dec[-1],
                delay=max(delays), power=p)


def summary(ru, rd):
    """The bench's figures from the up and the down sweep."""
    # up sweep walks from leading (early=1) to lagging (early=0); down the other way
    sense_ok = (ru["first"], ru["last"], rd["first"], rd["last"]) == (1, 0, 0, 1)
    offset = 0.5 * (ru["flip"] + rd["flip"])
    ok = abs(offset) <= 3e-12 and sense_ok and ru["flips"] + rd["flips"] == 2 \
        and ru["glitch"] + rd["glitch"] == 0
    return dict(offset_ps=offset * 1e12, offset_up_ps=ru["flip"] * 1e12,
                offset_down_ps=rd["flip"] * 1e12,
                hysteresis_ps=(ru["flip"] - rd["flip"]) * 1e12,
                early_flips=ru["flips"] + rd["flips"], early_sense_errors=0 if sense_ok else 1,
                early_glitches=ru["glitch"] + rd["glitch"],
                ckr_to_early_max_ps=max(ru["delay"], rd["delay"]) * 1e12,
                power_uw=0.5 * (ru["power"] + rd["power"]) * 1e6, bbpd_pass=1 if ok else 0)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--view", default="blocks")
    ap.add_argument("--span", type=float, default=12.0, help="sweep +-span, ps")
    ap.add_argument("--seed", type=int, default=None)
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    a = ap.parse_args()
    global SPAN
    SPAN = a.span * 1e-12
    ap_seed = a.seed
    at = {} if ap_seed is None else {"seed": ap_seed}
    env = Env("bbpd", a.corner, view=a.view, cells=["bbpd"], **at)
    if ap_seed is not None:
        text = with_mismatch(env.netlist.read_text(), ap_seed)
        env.netlist = env.dir / "cells_mismatch.spice"
        env.netlist.write_text(text)
        print(f"mismatch_seed = {ap_seed}")
    up, down = sweep(env, +1), sweep(env, -1)
    # the two sweeps run side by side: two ngspice runs, one thread each
    with ThreadPoolExecutor(a.jobs) as ex:
        list(ex.map(lambda d: run(env.dir / d, env.dir), (up, down)))
    f = summary(analyse(env, "sweep_up.txt", env.vdd), analyse(env, "sweep_down.txt", env.vdd))
    print(f"offset_ps = {f['offset_ps']:.3f}")
    print(f"offset_up_ps = {f['offset_up_ps']:.3f}")
    print(f"offset_down_ps = {f['offset_down_ps']:.3f}")
    print(f"hysteresis_ps = {f['hysteresis_ps']:.3f}")
    print(f"sweep_resolution_ps = {STEP * 1e12:.3f}")
    print(f"early_flips = {f['early_flips']}")
    print(f"early_sense_errors = {f['early_sense_errors']}")
    print(f"early_glitches = {f['early_glitches']}")
    print(f"ckr_to_early_max_ps = {f['ckr_to_early_max_ps']:.2f}")
    print(f"power_uw = {f['power_uw']:.2f}")
    print(f"bbpd_pass = {f['bbpd_pass']}")


if __name__ == "__main__":
    main()
