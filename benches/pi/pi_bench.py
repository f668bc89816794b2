#!/usr/bin/env python3
"""pi bench ("tickcleantx: design review", R10, and the second review's half-changed code case).

Runs, at the corner given (or signoff's), three ngspice decks on the pi alone:
  pre      code 0 from power-up for 3 ns: the latency of ck0 behind i_p, to place the code bus.
  static   code 0 for 4.5 ns of start-up (the mixing nodes centre themselves), then codes 0..127
           and the wrap back to 0, one ramp; a code change is placed in the
           middle of the bus window, so the slices take every code cleanly. The phase of a
           code is the ck0 rise one cycle after the flops took it (the code steady in the slices
           for 400 ps and more); at every 32nd code (32, 64, 96 and the wrap to 0) the code is held
           three cycles and the first and third rises are compared (settle_err_ps), so a phase
           that has not settled shows.
  dynamic  with clocks running, the code moves by +-1 every 2 GHz cycle through every seam and
           127 -> 0 up, then down through 0 -> 127; every changing bit arrives at one limit of the
           stated window (420 ps or 90 ps before the capturing ck0 rise), alternating, so the bus
           holds half-changed codes for 330 ps before each capture. Counts ck0 edges and the
           narrowest pulse.
The supply ramps from 0 in 100 ps and the run starts from zero (uic): the code flops' dynamic
nodes leave the DC operating point without a unique answer; the mixing nodes start at 0.45 vdd
and the first inverters' AC-coupled inputs at 0.49 vdd, near their levels in operation. Load on
each phase: three mux4 instances (blocks/mux4.sp, data held low, as E, O and R) and 1 fF of net
x cap_scale. Prints `name = number` lines; exits non-zero when a run or a
measurement fails. Figures come from these runs only.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.common.spice import Env, run, read_wrdata  # noqa: E402

T = 500e-12            # 2 GHz period
STEP = T / 128         # nominal phase step
T_I0 = 100e-12         # first i_p rise, 50 % point: the PULSE starts at T_I0 - 12.5 ps
EARLY = 420e-12        # bus window: changes from EARLY to LATE before the capturing ck0 rise
LATE = 90e-12
MUX4 = Path(__file__).resolve().parents[2] / "blocks" / "mux4.sp"   # the load's cell
NAMES = ["ck0", "ck90", "ck180", "ck270"]
G_IC = 0.49           # start of the first inverters' inputs, x vdd (near their trip point)
T_START = 4.5e-9        # start-up before the ramp (code 0)
T_PRE = 3e-9          # pre run length
HOLD_EVERY = 32       # codes held three cycles for the settling check


def deck(env, name, t_stop, bit_pwl, extra=""):
    vdd = env.vdd
    rise = 25e-12      # 0-100 % ramp = 20 ps 10-90 %
    lines = [f"* pi bench: {name}", ".param vdd=0.7", env.includes().rstrip(),
             "Vdd vddd 0 PWL(0 0 100p {vdd})", "Vss vss 0 0"]
    for nm, t0, inv in (("ip", 0, 0), ("in", 0, 1), ("qp", T / 4, 0), ("qn", T / 4, 1)):
        v1, v2 = ("{vdd}", "0") if inv else ("0", "{vdd}")
        td = T_I0 - rise / 2 + t0
        lines.append(f"V{nm} s{nm} 0 PULSE({v1} {v2} {td:.4e} {rise:.4e} {rise:.4e} "
                     f"{T / 2 - rise:.4e} {T:.4e})")
        lines.append(f"R{nm} s{nm} {nm[0]}_{'p' if nm[1] == 'p' else 'n'} {{50*res_scale}}")
    for i in range(7):
        pts = " ".join(f"{t:.5e} {v}" for t, v in bit_pwl[i])
        lines.append(f"Vc{i} c{i} 0 PWL({pts})")
    lines.append("Xpi i_p i_n q_p q_n c6 c5 c4 c3 c2 c1 c0 ck0 ck90 ck180 ck270 vddd vss pi")
    # load on each phase: three mux4 clock pins (E, O, R; data held low) and 1 fF of net
    if ".subckt mux4" not in env.netlist.read_text().lower():
        lines.append(f".include {MUX4}")
    for k in range(3):
        lines.append(f"Xld{k} 0 0 0 0 ck0 ck90 ck180 ck270 ld{k} ldb{k} vddd vss mux4")
    for n in NAMES:
        lines.append(f"Cl_{n} {n} 0 {{1f*cap_scale}}")
    # start-up: the four mixing nodes begin at 0.45 vdd, near their self-centred level, instead
    # of 0 V (150 fF charged by a small imbalance current took over 3 ns at ss_hot)
    ics = " ".join(f"v(xpi.{sl}.{m})={0.45 * vdd:.3f}" for sl in ("xsi", "xsq") for m in ("m", "mb"))
    net = env.netlist.read_text()
    if "Cc_m" in net:      # AC-coupled first inverters: their inputs start near their trip point
        ics += " " + " ".join(f"v(xpi.{sl}.{g})={G_IC * vdd:.3f}" for sl in ("xsi", "xsq")
                              for g in ("g", "gb"))
    if "pi_slice" in net:
        lines.append(f".ic {ics}")
    lines += [extra, f".tran 1p {t_stop:.4e} 0 1p uic", ".control", "set num_threads=1", "run",
              f"wrdata {name}.dat v(ck0) v(ck90) v(ck180) v(ck270) i(Vdd)",
              "echo analysis_done", ".endc", ".end"]
    p = env.dir / f"{name}.sp"
    p.write_text("\n".join(lines) + "\n")
    log = run(p, env.dir)
    if "analysis_done" not in log:
        raise SystemExit(f"{name}: analysis did not end")
    t, y = read_wrdata(env.dir / f"{name}.dat")
    if t[-1] < t_stop * 0.999:
        raise SystemExit(f"{name}: run stopped at {t[-1]:.3e} s")
    return t, y


def crossings(t, v, th, rising=True):
    s = v - th
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else \
        np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def bits_of(code):
    return [(code >> i) & 1 for i in range(7)]


def pwl_from_changes(vdd, changes, t_edge=10e-12):
    """changes: list of (time, code, per-bit time offsets or None). Returns per-bit PWL points."""
    pw = [[(0.0, vdd * b)] for b in bits_of(changes[0][1])]
    cur = bits_of(changes[0][1])
    for t, code, offs in changes[1:]:
        nb = bits_of(code)
        for i in range(7):
            if nb[i] != cur[i]:
                tt = t + (offs[i] if offs else 0.0)
                pw[i].append((tt, vdd * cur[i]))
                pw[i].append((tt + t_edge, vdd * nb[i]))
        cur = nb
    return pw


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--view", default="blocks", help="blocks or blocks/beh")
    ap.add_argument("--only", default="all", help="all, pre, static or dynamic")
    ap.add_argument("--codes", type=int, default=128, help="static ramp length (128 = all)")
    ap.add_argument("--dyn", default="full",
                    help="full: every seam and the wrap both ways; wrap: 120..127 -> 0..8 and back only")
    a = ap.parse_args()
    env = Env("pi", a.corner, view=a.view, cells=["pi"])
    vdd = env.vdd
    th = vdd / 2
    out = {}

    # ---- pre: latency of ck0 behind i_p at code 0
    t, y = deck(env, "pre", T_PRE, pwl_from_changes(vdd, [(0, 0, None)]))
    r = crossings(t, y[:, 0], th)
    r = r[r > T_PRE - 1e-9]
    if len(r) < 1:
        raise SystemExit(f"pre: no ck0 rise in the last ns of {T_PRE * 1e9:.0f}")
    lat0 = (r[0] - T_I0) % T
    out["latency_ps"] = lat0 * 1e12

    def est_rise(n, code):      # estimated ck0 rise of cycle n at a code (nominal slope)
        return T_I0 + n * T + lat0 + code * STEP

    t_start = T_START
    n0 = int(t_start / T)
    fails = []

    # ---- static ramp
    if a.only in ("all", "static"):
        seq = list(range(1, a.codes)) + [0]
        changes = [(0.0, 0, None)]
        plan = []              # (code, cycle index of its capture rise, hold)
        n = n0
        for code in seq:
            hold = 3 if code % HOLD_EVERY == 0 else 1
            # bus changes 250 ps before the capture rise (middle of the window)
            prev = changes[-1][1]
            changes.append((est_rise(n, prev) - 250e-12, code, None))
            plan.append((code, est_rise(n, prev), hold))
            n += hold
        t_stop = est_rise(n + 1, 0) + 150e-12
        t, y = deck(env, "static", t_stop, pwl_from_changes(vdd, changes))
        rises = [crossings(t, y[:, k], th) for k in range(4)]
        r0 = rises[0]
        ph, settle, held = {}, [], []
        for code, tc, hold in plan:              # tc: the capture rise (estimated)
            cap = r0[np.argmin(np.abs(r0 - tc))]
            if abs(cap - tc) > 150e-12:
                raise SystemExit(f"static: no ck0 rise near the capture of code {code}")
            e1 = r0[(r0 > cap + 250e-12) & (r0 < cap + 750e-12)]
            if len(e1) != 1:
                raise SystemExit(f"static: {len(e1)} ck0 rises one cycle after code {code}")
            ph[code if code else 128] = (e1[0] - T_I0) % T
            if hold == 3:
                e3 = r0[(r0 > cap + 1250e-12) & (r0 < cap + 1750e-12)]
                if len(e3) != 1:
                    raise SystemExit(f"static: no third rise at code {code}")
                settle.append(abs(e3[0] - e1[0] - 2 * T))
                held.append(e3[0])
        # code 0 before the ramp: the rise at the capture of code 1 (after 5 ns of start-up)
        ph[0] = (r0[np.argmin(np.abs(r0 - plan[0][1]))] - T_I0) % T
        codes = sorted(ph)
        phi = np.unwrap(np.array([ph[c] for c in codes]) / T * 2 * np.pi) / (2 * np.pi) * T
        steps = np.diff(phi)                     # codes 0->1 ... 127->0(=128)
        if a.codes == 128:
            turn = phi[-1] - phi[0]
            out["turn_ps"] = turn * 1e12
            if abs(turn - T) > 50e-12:
                fails.append("turn")
        out["max_step_ps"] = steps.max() * 1e12
        out["min_step_ps"] = steps.min() * 1e12
        out["reversals"] = int(np.sum(steps <= 0))
        cc = np.array(codes[:-1], float) if a.codes == 128 else np.array(codes[:-1], float)
        p = np.polyfit(cc, phi[:-1], 1)
        out["ps_per_code"] = p[0] * 1e12
        out["inl_ps"] = np.max(np.abs(phi[:-1] - np.polyval(p, cc))) * 1e12
        if a.codes == 128:
            ext = np.concatenate([phi[:-1], phi[:-1] + T])
            d8 = ext[8:136] - ext[0:128] - 8 * STEP
            out["inl8_ps"] = np.max(np.abs(d8)) * 1e12
        out["settle_err_ps"] = max(settle) * 1e12 if settle else -1
        # spacing: each phase's rise after ck0's, at the held codes (settled)
        sp = []
        for k in (1, 2, 3):
            for x in held:
                nxt = rises[k][rises[k] > x]
                if len(nxt):
                    sp.append(nxt[0] - x - k * T / 4)
        out["phase_spacing_err_ps"] = np.max(np.abs(sp)) * 1e12
        # power: whole cycles at the end of the ramp
        w = (t > t_stop - 20 * T - 100e-12) & (t <= t_stop - 100e-12)
        i_avg = np.trapezoid(y[w, 4], t[w]) / (t[w][-1] - t[w][0])
        out["power_mw"] = abs(i_avg) * vdd * 1e3
        np.savetxt(env.dir / "static_phase.txt", np.c_[codes, phi * 1e12], fmt="%.4f",
                   header="code phase_ps (ck0 rise after i_p rise, unwrapped)")

    # ---- dynamic: up through every seam and 127 -> 0, then down through 0 -> 127
    if a.only in ("all", "dynamic"):
        if a.dyn == "full":
            first = 0
            seq = list(range(1, 128)) + [0, 1, 2, 3, 4, 3, 2, 1, 0, 127, 126, 125, 124, 123]
        else:
            first = 120
            seq = list(range(121, 128)) + list(range(0, 9)) + list(range(7, -1, -1)) + \
                [127, 126, 125, 124, 123, 122]
        changes = [(0.0, first, None)]
        caps = []
        n = n0
        prev = first
        for j, code in enumerate(seq):
            tc = est_rise(n, prev)
            offs = [-EARLY if (i + j) % 2 == 0 else -LATE for i in range(7)]
            changes.append((tc, code, offs))
            caps.append(tc)
            prev = code
            n += 1
        t_stop = est_rise(n + 2, prev) + 150e-12
        t, y = deck(env, "dynamic", t_stop, pwl_from_changes(vdd, changes))
        r0 = crossings(t, y[:, 0], th)
        f0 = crossings(t, y[:, 0], th, rising=False)
        win = (t_start - 200e-12, t_stop - 50e-12)
        r0w = r0[(r0 > win[0]) & (r0 < win[1])]
        iv = np.diff(r0w)
        missing = int(np.sum(np.maximum(np.round(iv / T) - 1, 0)))
        extra = int(np.sum(iv < T / 2))
        out["dyn_missing_edges"] = missing + extra
        out["dyn_max_period_dev_ps"] = np.max(np.abs(iv - T)) * 1e12
        pulses = []
        for k in range(4):
            rr = crossings(t, y[:, k], th)
            ff = crossings(t, y[:, k], th, rising=False)
            ev = sorted([(x, 1) for x in rr if win[0] < x < win[1]] +
                        [(x, 0) for x in ff if win[0] < x < win[1]])
            w_ = [ev[i + 1][0] - ev[i][0] for i in range(len(ev) - 1)]
            if k == 0:
                out["dyn_min_pulse_ps"] = min(w_) * 1e12
            pulses.append(min(w_))
        out["dyn_min_pulse_all_ps"] = min(pulses) * 1e12
        # the window actually exercised: bit changes against the capturing ck0 rise
        offs = []
        for tc in caps:
            cap = r0[r0 > tc - LATE + 30e-12]
            if len(cap):
                offs += [tc - EARLY - cap[0], tc - LATE - cap[0]]
        out["dyn_bus_earliest_ps"] = min(offs) * 1e12
        out["dyn_bus_latest_ps"] = max(offs) * 1e12
        out["dyn_code_steps"] = len(seq)
        out["dyn_full"] = int(a.dyn == "full")

    for k, v in out.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    if fails:
        print("bench checks failed: " + ", ".join(fails), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
