#!/usr/bin/env python3
"""sampler bench: offset, decisions at speed, clock-to-q, input capacitance, power; one corner.

The bench drives the sampler as the lane does: cks at 0.97 GHz through 50 ohm (20 ps
10-90 % edges, rail to rail), in_p/in_n at a common mode of vdd - 0.1 V through 25 ohm (the
pad's 50 ohm load in parallel with the channel's 50 ohm) with the pad's 150 fF a side.
Three decks, written here:
  offset.sp  a DC differential input stepped once a sampler cycle, mid-cycle, from -R to +R
             and back in S steps; the flip of q on the way up and on the way down gives the
             switching point; offset_mv is their mean, hysteresis_mv their difference.
  speed.sp   a fixed 16-symbol sign pattern at +-20 mV and then at +-100 mV, each symbol
             settling one 16 Gb/s UI (62.5 ps, 20 ps edges) before ck's rise; q is read just
             before the next rise and compared with the sign. Also clock-to-q (ck's mid-point at
             the pin to q's mid-point), kickback on the pad, and supply power.
  cin.sp     ck held low and then high (latched); in_p stepped by 20 mV from an ideal source
             in each state; the charge it draws over 20 mV is the input capacitance.
Prints `name = number` lines; exits non-zero when a run or a measure fails.

With --seed N the bench rewrites the device lines of its own copy of the netlist with
delvtrand values drawn from numpy's generator seeded N (sigma 10 mV a device, the
specification's mismatch), runs the offset deck alone over +-40 mV in 2 mV steps and prints
offset_mv for that seed.

Usage: sampler_tb.py [--corner tt] [--view blocks|blocks/beh] [--seed N]
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from common.spice import Env, run, measures, read_wrdata  # noqa: E402
from common.mismatch import with_mismatch  # noqa: E402

TCK = 1e-9 / 0.97      # sampler period
TR = 25e-12            # 0-100 % ramp of a 20 ps 10-90 % edge
T0 = 200e-12           # first ck rise starts here
UI = 62.5e-12
OFF_RANGE = 8e-3       # offset staircase +-R
OFF_STEP = 0.5e-3      # and its step
PATTERN = [1, -1, 1, 1, -1, -1, -1, 1, 1, 1, 1, -1, 1, -1, -1, 1]

HEAD = """* {title}
* written by sampler_tb.py
.param res_scale=1 cap_scale=1 wire_scale=1 wire_scale_group=1
{includes}
.param cm={{vdd-0.1}}
Vdd vddd 0 {{vdd}}
* bench cks: 0.97 GHz, 20 ps edges, rail to rail, through 50 ohm
Vcks cks 0 PULSE(0 {{vdd}} {t0} {tr} {tr} {pw} {per})
Rcks cks ck {{50*res_scale}}
Cck ck 0 {{1f*cap_scale*wire_scale}}
Cq q 0 {{1f*cap_scale*wire_scale}}
X1 in_p in_n ck q vddd 0 sampler
"""

PAD = """* differential source at the pad: 25 ohm a side (50 ohm load || 50 ohm channel), 150 fF pad
Bsp sp 0 V=cm+0.5*v(vd)
Bsn sn 0 V=cm-0.5*v(vd)
Rsp sp in_p {{25*res_scale}}
Rsn sn in_n {{25*res_scale}}
Cpp in_p 0 {{150f*cap_scale}}
Cpn in_n 0 {{150f*cap_scale}}
Vvd vd 0 PWL({pwl})
"""


def pwl_levels(levels, t_change):
    """PWL points: level k from t_change[k] (20 ps 10-90 % ramp) until the next change."""
    pts = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        pts.append((t_change[k], levels[k - 1]))
        pts.append((t_change[k] + TR, levels[k]))
    return " ".join(f"{t:.4e} {v:.5e}" for t, v in pts)


def ck_rises(n):
    return T0 + TR / 2 + TCK * np.arange(n)


def crossings(t, v, level):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise SystemExit(f"waveform missing or ragged ({t.shape} against {v.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) < 0):
        raise SystemExit("waveform garbled: a value is not a number or time runs backwards")
    s = np.sign(v - level)
    idx = np.where(s[:-1] != s[1:])[0]
    return np.array([t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]) for i in idx])


def deck(env, name, title, body, tstop, tstep, probes):
    d = HEAD.format(title=title, includes=env.includes(), t0=T0, tr=TR,
                    pw=TCK / 2 - TR, per=TCK) + body + f"""
.control
set num_threads=1
tran {tstep} {tstop:.4e}
let ivdd = i(Vdd)
{probes}
echo "analysis done"
.endc
.end
"""
    (env.dir / name).write_text(d)


def offset_deck(env):
    n = int(round(2 * OFF_RANGE / OFF_STEP)) + 1
    up = [-OFF_RANGE + (k + 0.25) * OFF_STEP for k in range(n)]
    levels = [up[0]] + up + up[::-1]          # one settling cycle, then up, then down
    rises = ck_rises(len(levels) + 1)
    tch = rises - TCK / 2                     # change mid-cycle, before each rise
    tch[0] = 0.0
    body = PAD.format(pwl=pwl_levels(levels, tch))
    deck(env, "offset.sp", "sampler offset staircase", body, rises[len(levels) - 1] + 0.95 * TCK,
         "1p", "wrdata offset.txt v(q) v(vd) v(ck)")
    return levels, rises


def speed_deck(env):
    levels = [m * s for m in (20e-3, 100e-3) for s in PATTERN]
    levels = [levels[0]] + levels
    rises = ck_rises(len(levels) + 1)
    tch = rises - UI - TR / 2                 # the ramp ends 62.5 - 12.5 ps before the rise
    tch[0] = 0.0
    body = PAD.format(pwl=pwl_levels(levels, tch))
    t_a, t_b = rises[1] - TR / 2 + 0.0, rises[1] - TR / 2 + 32 * TCK
    probes = (f"meas tran ivdd_avg avg ivdd from={t_a:.4e} to={t_b:.4e}\n"
              "wrdata speed.txt v(q) v(vd) v(ck) v(in_p) v(in_n)")
    deck(env, "speed.sp", "sampler decisions at speed", body, rises[len(levels) - 1] + 0.95 * TCK,
         "1p", probes)
    return levels, rises


def cin_deck(env):
    body = """* in_p from an ideal source through a current sense; in_n 50 mV lower, so the latched
* decision holds while in_p moves by 20 mV
Vsp sp 0 PWL(0 {cm} 0.40n {cm} 0.42n {cmh} 1.50n {cmh} 1.52n {cm})
Vsense sp in_p 0
Vsn in_n 0 {{cm-0.05}}
Vvd vd 0 0
""".format(cm="{cm}", cmh="{cm+0.02}")
    # ck: low until 1 ns then high: use its own source instead of the bench clock
    d = HEAD.format(title="sampler input capacitance", includes=env.includes(), t0=1e-9,
                    tr=TR, pw=1e-9, per=4e-9) + body + """
.control
set num_threads=1
tran 0.5p 1.9n
meas tran q_low integ i(Vsense) from=0.35n to=0.75n
meas tran q_high integ i(Vsense) from=1.45n to=1.85n
echo "analysis done"
.endc
.end
"""
    (env.dir / "cin.sp").write_text(d)


def mismatch_offset(env, seed):
    """Offset with mismatch: delvtrand on every device of this run's own netlist copy."""
    global OFF_RANGE, OFF_STEP
    OFF_RANGE, OFF_STEP = 40e-3, 2e-3
    text = with_mismatch(env.netlist.read_text(), seed)
    env.netlist = env.dir / "cells_mismatch.spice"
    env.netlist.write_text(text)
    lv_o, r_o = offset_deck(env)
    run(env.dir / "offset.sp", env.dir)
    t, y = read_wrdata(env.dir / "offset.txt")
    dec = decisions(t, y[:, 0], r_o, env.vdd, len(lv_o))[1:]
    st = staircase(lv_o[1:], dec, f"seed {seed}: q did not flip inside +-40 mV")
    print(f"offset_mismatch_seed{seed}_mv = {st['offset_mv']:.3f}")
    print(f"offset_mismatch_resolution_mv = {OFF_STEP * 1e3:.3f}")
    print(f"offset_mismatch_flips = {st['flips']}")


def decisions(t, q, rises, vdd, n):
    """q read 0.9 of a cycle after each of the first n rises: 1 above vdd/2, -1 below."""
    t, q = np.asarray(t, dtype=float), np.asarray(q, dtype=float)
    if len(rises) < n or t.shape != q.shape or len(t) < 2:
        raise SystemExit("decisions: waveform or sampler rises missing")
    at = np.asarray(rises[:n], dtype=float) + 0.9 * TCK
    if n and (at.min() < t[0] or at.max() > t[-1]):
        raise SystemExit("decisions: a read time lies outside the waveform")
    out = []
    for k in range(n):
        v = np.interp(at[k], t, q)
        out.append(1 if v > vdd / 2 else -1 if v < vdd / 2 else 0)
    return np.array(out)


def staircase(levels, dec, missing="offset: q did not flip inside the staircase"):
    """Switching points of a staircase that rises and falls through the same levels: the first
    flip on the way up and on the way down, their mean (offset) and difference (hysteresis),
    the flips counted and whether each half ends on the side it should."""
    lv, dec = np.asarray(levels, dtype=float), np.asarray(dec)
    n = len(lv) // 2
    if n < 2 or len(lv) != 2 * n or len(dec) != len(lv):
        raise SystemExit("staircase: levels and decisions missing or ragged")
    up_d, up_l, dn_d, dn_l = dec[:n], lv[:n], dec[n:], lv[n:]
    fu, fd = np.where(np.diff(up_d) != 0)[0], np.where(np.diff(dn_d) != 0)[0]
    if len(fu) == 0 or len(fd) == 0:
        raise SystemExit(missing)
    sense_ok = not (up_d[0] != -1 or up_d[-1] != 1 or dn_d[0] != 1 or dn_d[-1] != -1)
    v_up = 0.5 * (up_l[fu[0]] + up_l[fu[0] + 1])
    v_dn = 0.5 * (dn_l[fd[0]] + dn_l[fd[0] + 1])
    return dict(offset_mv=0.5 * (v_up + v_dn) * 1e3, hysteresis_mv=(v_up - v_dn) * 1e3,
                flips=len(fu) + len(fd), sense_ok=sense_ok)


def speed_errors(dec, levels):
    """Decisions against the sign of each level: errors at 20 mV (first 16) and at 100 mV."""
    dec, want = np.asarray(dec), np.sign(np.asarray(levels, dtype=float))
    if len(dec) != len(want) or len(want) != 2 * len(PATTERN):
        raise SystemExit(f"speed: {len(dec)} decisions for {len(want)} symbols")
    return int(np.sum(dec[:16] != want[:16])), int(np.sum(dec[16:] != want[16:]))


def clock_to_q(t, ck, q, levels, rises, vdd):
    """Slowest ck-to-q (s) at 20 mV and at 100 mV over the symbols that change sign, from ck's
    crossing nearest each rise to q's next crossing; q that never switches counts as infinite."""
    ckx = crossings(t, ck, vdd / 2)
    qx = crossings(t, q, vdd / 2)
    if not len(ckx):
        raise SystemExit("clock-to-q: ck never crosses mid-rail")
    tcq = {20: [], 100: []}
    for k in range(1, len(levels)):
        if levels[k] == levels[k - 1] or np.sign(levels[k]) == np.sign(levels[k - 1]):
            continue
        rise = ckx[np.argmin(abs(ckx - rises[k]))]
        after = qx[(qx > rise) & (qx < rise + 0.9 * TCK)]
        key = 20 if abs(levels[k]) < 50e-3 else 100
        tcq[key].append(after[0] - rise if after.size else np.inf)
    if not tcq[20] or not tcq[100]:
        raise SystemExit("clock-to-q: no change of sign at 20 mV or at 100 mV")
    return max(tcq[20]), max(tcq[100])


def q_glitches(t, q, rises, n, vdd):
    """Cycles in which q leaves its rail between 0.3 of a cycle after a rise and the next rise."""
    glitch = 0
    for k in range(1, n - 1):
        w = (t > rises[k] + 0.3 * TCK) & (t < rises[k + 1])
        if w.any() and (q[w].max() - q[w].min()) > 0.1 * vdd:
            glitch += 1
    return glitch


def kickback(t, vp, vn, vd, rises, n):
    """Largest |pad differential - source differential| within 60 ps after each rise (V)."""
    kick = 0.0
    for k in range(1, n):
        w = (t > rises[k]) & (t < rises[k] + 60e-12)
        if not w.any():
            raise SystemExit(f"kickback: no sample within 60 ps of rise {k}")
        kick = max(kick, np.max(np.abs((vp[w] - vn[w]) - vd[w])))
    return kick


def supply_power(iavg, vdd):
    """Power (W) from the mean current of the supply source (negative while it delivers)."""
    if not np.isfinite(iavg) or iavg >= 0:
        raise SystemExit(f"power: supply current {iavg} A does not deliver power")
    return -iavg * vdd


def input_cap(charge, step=0.02):
    """Input capacitance (F) from the charge drawn over a step of the input."""
    if not np.isfinite(charge) or charge == 0:
        raise SystemExit(f"input capacitance: charge {charge} C")
    return abs(charge) / step


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--view", default="blocks")
    ap.add_argument("--seed", type=int, default=None)
    a = ap.parse_args()
    # a seeded run gets its own folder (header param seed is unused by the cells)
    at = {} if a.seed is None else {"seed": a.seed}
    env = Env("sampler", a.corner, view=a.view, cells=["sampler"], **at)
    vdd = env.vdd
    if a.seed is not None:
        mismatch_offset(env, a.seed)
        return
    lv_o, r_o = offset_deck(env)
    lv_s, r_s = speed_deck(env)
    cin_deck(env)
    logs = {}
    for d in ("offset.sp", "speed.sp", "cin.sp"):
        logs[d] = run(env.dir / d, env.dir)
    fails = 0

    # offset: decisions on the staircase, first level is the settling cycle
    t, y = read_wrdata(env.dir / "offset.txt")
    q = y[:, 0]
    dec = decisions(t, q, r_o, vdd, len(lv_o))[1:]
    st = staircase(lv_o[1:], dec, "offset: q did not flip inside the staircase (offset beyond +-R)")
    if not st["sense_ok"]:
        fails += 1
    print(f"offset_mv = {st['offset_mv']:.3f}")
    print(f"hysteresis_mv = {st['hysteresis_mv']:.3f}")
    print(f"offset_resolution_mv = {OFF_STEP * 1e3:.3f}")
    print(f"offset_flips = {st['flips']}")

    # speed: decisions, clock-to-q, kickback
    t, y = read_wrdata(env.dir / "speed.txt")
    q, ck, vp, vn, vd = y[:, 0], y[:, 2], y[:, 3], y[:, 4], y[:, 1]
    dec = decisions(t, q, r_s, vdd, len(lv_s))[1:]
    err20, err100 = speed_errors(dec, lv_s[1:])
    tcq20, tcq100 = clock_to_q(t, ck, q, lv_s, r_s, vdd)
    glitch = q_glitches(t, q, r_s, len(lv_s), vdd)
    kick = kickback(t, vp, vn, vd, r_s, len(lv_s))
    m = measures(logs["speed.sp"], ["ivdd_avg"])
    print(f"errors_20mv = {err20}")
    print(f"errors_100mv = {err100}")
    print(f"decisions_checked = {len(dec)}")
    print(f"q_glitches = {glitch}")
    print(f"clk_to_q_20mv_ps = {tcq20 * 1e12:.2f}")
    print(f"clk_to_q_100mv_ps = {tcq100 * 1e12:.2f}")
    print(f"kickback_mv = {kick * 1e3:.3f}")
    print(f"power_uw = {supply_power(m['ivdd_avg'], vdd) * 1e6:.2f}")

    m = measures(logs["cin.sp"], ["q_low", "q_high"])
    c_lo, c_hi = input_cap(m["q_low"]), input_cap(m["q_high"])
    print(f"cin_reset_ff = {c_lo * 1e15:.3f}")
    print(f"cin_latched_ff = {c_hi * 1e15:.3f}")
    print(f"sense_errors = {fails}")
    ok = err20 == 0 and err100 == 0 and glitch == 0 and fails == 0
    print(f"sampler_pass = {1 if ok else 0}")


if __name__ == "__main__":
    main()
