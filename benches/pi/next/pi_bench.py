#!/usr/bin/env python3
"""Interpolator bench"""
import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from benches.common.spice import Env, run, read_wrdata  # noqa: E402

T = 500e-12
STEP = T / 128
T_I0 = 100e-12          # first i_p rise, 50 % point
WINDOW = (80e-12, 410e-12)   # code bus changes this long after a ck0 rise
LATENCY_GUESS = 40e-12  # ck0 rise after i_p's at code 0, only to place the static bus changes
T_START = 2e-9          # start-up allowed before anything is judged
T_HOLD0 = 3e-9          # seam decks hold their first code to here: two cycles of drift after T_START
T_SWEEP = 8e-9          # the static sweep holds code 0 to here, so no start-up is left in its codes
STATIC_CODES = 34       # codes 0..33: four outputs give all 128 codes, 32 and 33 check Q' = I' + 32
HOLD = 3                # cycles a static code is held: every output then has a second cycle
SEAMS = (32, 64, 96, 0)
SEAM_REACH = 1          # dynamic decks go from seam - 1 to seam + 1 and back, one code a cycle
SETTLED_PS = 0.5
STEP_LIMIT = os.environ.get("PI_STEP_LIMIT", "2p")
MUX4 = ROOT / "blocks" / "mux4.sp"
OUTPUTS = ["ck0", "ck90", "ck180", "ck270"]


def crossings(t, v, th, rising=True):
    s = v - th
    if rising:
        idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def bits_of(code):
    return [(code >> i) & 1 for i in range(7)]


def bus_pwl(vdd, first, changes, edge=10e-12):
    """changes: (time, code, per-bit offsets or None); returns the PWL points of c0..c6."""
    cur = bits_of(first)
    points = [[(0.0, vdd * b)] for b in cur]
    for t, code, offsets in changes:
        new = bits_of(code)
        for i in range(7):
            if new[i] != cur[i]:
                at = t + (offsets[i] if offsets else 0.0)
                points[i] += [(at, vdd * cur[i]), (at + edge, vdd * new[i])]
        cur = new
    return points


def deck(env, name, t_stop, first, changes, ramp, reuse=False):
    """One transient of the pi with three mux4 loads on every phase; returns t and the four
    phases plus the supply current. With `reuse`, a finished run of exactly the same deck in
    the run folder is read instead of run again (by hand only)."""
    lines = [f"* pi bench {name}", env.includes().rstrip()]
    if ".subckt mux4" not in env.netlist.read_text().lower():
        lines.append(f".include {MUX4}")
    if ramp:
        lines.append("Vdd vddd 0 PWL(0 0 100p {vdd})")
    else:
        # 1 Gohm from every node lets the operating point converge at ss_cold (closed flops and
        # tri-state stacks leave nodes with no DC path)
        lines.append("Vdd vddd 0 {vdd}")
        lines.append(".options rshunt=1e9")
    lines.append("Vss vss 0 0")

    # bench quadrature through 50 ohm, 20 ps 10-90 % edges
    edge = 25e-12
    for pin, delay, invert in (("i_p", 0, 0), ("i_n", 0, 1), ("q_p", T / 4, 0), ("q_n", T / 4, 1)):
        low, high = ("{vdd}", "0") if invert else ("0", "{vdd}")
        start = T_I0 - edge / 2 + delay
        lines.append(f"V{pin} s_{pin} 0 PULSE({low} {high} {start:.4e} {edge:.4e} {edge:.4e} "
                     f"{T / 2 - edge:.4e} {T:.4e})")
        lines.append(f"R{pin} s_{pin} {pin} {{50*res_scale}}")

    for i, pts in enumerate(bus_pwl(env.vdd, first, changes)):
        lines.append(f"Vc{i} c{i} 0 PWL(" + " ".join(f"{t:.5e} {v:.4f}" for t, v in pts) + ")")
    lines.append("Xpi i_p i_n q_p q_n c6 c5 c4 c3 c2 c1 c0 ck0 ck90 ck180 ck270 vddd vss pi")

    # phase loads: E, O and R mux4 clock pins with data held low, and 1 fF of net
    for k in range(3):
        lines.append(f"Xld{k} 0 0 0 0 ck0 ck90 ck180 ck270 ld{k} ldb{k} vddd vss mux4")
    for n in OUTPUTS:
        lines.append(f"Cl_{n} {n} 0 {{1f*cap_scale}}")

    # a 2 ps step limit moved no phase by more than 0.03 ps against 1 ps at tt and costs 0.6 of
    # the time; 5 ps lost the run at a code change
    tran = f".tran 1p {t_stop:.4e} 0 {STEP_LIMIT}" + (" uic" if ramp else "")
    lines += [tran, ".control", "run",
              f"wrdata {name}.dat " + " ".join(f"v({n})" for n in OUTPUTS) + " i(Vdd)",
              "echo analysis_done", ".endc", ".end"]
    path = env.dir / f"{name}.sp"
    text = "\n".join(lines) + "\n"
    log_path = path.with_suffix(".log")
    if (reuse and path.exists() and path.read_text() == text and log_path.exists()
            and (env.dir / f"{name}.dat").exists()):
        log = log_path.read_text()
    else:
        path.write_text(text)
        try:
            log = run(path, env.dir)
        except SystemExit as e:
            # retry once at a 1 ps step limit where the 2 ps one lost the time step
            if "Timestep too small" not in str(e):
                raise
            print(f"{name}: time step lost at the 2 ps limit, running again at 1 ps", flush=True)
            text = text.replace(f" 0 {STEP_LIMIT}", " 0 1p")
            path.write_text(text)
            log = run(path, env.dir)
    if "analysis_done" not in log:
        raise SystemExit(f"{name}: analysis did not end")
    t, y = read_wrdata(env.dir / f"{name}.dat")
    if t[-1] < t_stop * 0.999:
        raise SystemExit(f"{name}: run stopped at {t[-1]:.3e} s")
    return t, y


def rises_between(rises, start, stop):
    return rises[(rises > start) & (rises < stop)]


def held_phases(rises, output, plan):
    """plan: (code, capture time, cycles). Returns {code: [phase of each rise after the capture,
    first cycle first]}, phase taken against i_p's rise less the output's nominal quarter, in
    ps. Output k rises a quarter period per k after ck0, so it is judged on one cycle fewer
    than ck0 (its last rise falls after the next capture). Each judged cycle must show exactly
    one rise."""
    out = {}
    for code, capture, cycles in plan:
        got = []
        for n in range(1, cycles + 1 - (output > 0)):
            centre = capture + output * T / 4 + n * T
            r = rises_between(rises, centre - 0.5 * T, centre + 0.5 * T)
            if len(r) != 1:
                raise SystemExit(f"{OUTPUTS[output]}: {len(r)} rises in cycle {n} of code {code}")
            got.append(((r[0] - T_I0 - output * T / 4) % T) * 1e12)
        out[code] = got
    return out


def transfer(phases, codes_per_output=32):
    """phases[k][code] from output k; returns the settled phase of codes 0..127 (ps, unwrapped
    from code 0) and the first-cycle phase. Output k at code c stands for code c + 32 k."""
    settled, first = np.zeros(128), np.zeros(128)
    for k in range(4):
        for c in range(codes_per_output):
            seq = phases[k][c]
            if len(seq) < 2:
                raise SystemExit(f"code {c + 32 * k}: fewer than two cycles held")
            settled[c + 32 * k] = seq[1] + 125.0 * k
            first[c + 32 * k] = seq[0] + 125.0 * k
    unwrapped = np.unwrap(settled / 500.0 * 2 * np.pi) / (2 * np.pi) * 500.0
    first_unwrapped = unwrapped + ((first - unwrapped + 250.0) % 500.0 - 250.0)
    return unwrapped, first_unwrapped


def step_figures(phi):
    """Steps of a 128-code transfer, the wrap 127 -> 0 included (a whole turn is added)."""
    if len(phi) != 128 or not np.all(np.isfinite(phi)):
        raise SystemExit("transfer must hold 128 finite phases")
    ext = np.append(phi, phi[0] + 500.0)
    steps = np.diff(ext)
    coarse = ext[2::2] - ext[0:-1:2]
    fine = ext[1::2] - ext[0:-1:2]
    return {"max_step_ps": float(steps.max()), "min_step_ps": float(steps.min()),
            "reversals": int(np.sum(steps <= 0)),
            "coarse_step_min_ps": float(coarse.min()), "coarse_step_max_ps": float(coarse.max()),
            "fine_step_min_ps": float(fine.min()), "fine_step_max_ps": float(fine.max())}


def drift(rises, start, stop):
    """Largest change of a held code's phase from one cycle to the next, rises in (start, stop).
    A lost or extra edge shows as a change of a quarter period or more."""
    r = rises_between(rises, start, stop)
    if len(r) < 3:
        raise SystemExit("fewer than three rises to judge the drift")
    return float(np.max(np.abs(np.diff(r) - T)) * 1e12)


def edge_figures(rises, falls, start, stop):
    """Missing (or extra) rising edges against one a period, and the narrowest high or low
    pulse, both in (start, stop)."""
    r = rises_between(rises, start, stop)
    f = rises_between(falls, start, stop)
    if len(r) < 2 or len(f) < 2:
        return {"missing": max(int(round((stop - start) / T)) - len(r), 1), "narrowest_ps": 0.0}
    gaps = np.diff(r)
    missing = int(np.sum(np.maximum(np.round(gaps / T) - 1, 0)) + np.sum(gaps < T / 2))
    events = sorted([(x, 1) for x in r] + [(x, 0) for x in f])
    if any(events[i][1] == events[i + 1][1] for i in range(len(events) - 1)):
        missing += 1
    widths = np.diff([x for x, _ in events])
    return {"missing": missing, "narrowest_ps": float(widths.min() * 1e12)}


def static_sweep(env, report, reuse=False):
    """Supply ramp, code 0 to T_SWEEP, then codes 1..33 held HOLD cycles each, every bus change
    in the middle of the window."""
    capture = T_I0 + LATENCY_GUESS
    while capture < T_SWEEP:
        capture += T
    plan, changes = [(0, capture - HOLD * T, HOLD)], []
    prev = 0
    for code in range(1, STATIC_CODES):
        change = capture - T + 250e-12 + prev * STEP
        changes.append((change, code, None))
        plan.append((code, capture + prev * STEP, HOLD))
        capture += HOLD * T
        prev = code
    t_stop = capture + prev * STEP + 0.2e-9
    report(f"static: codes 0..{STATIC_CODES - 1}, {t_stop * 1e9:.1f} ns from a supply ramp")
    t, y = deck(env, "static", t_stop, 0, changes, ramp=True, reuse=reuse)
    th = env.vdd / 2
    rises = [crossings(t, y[:, k], th) for k in range(4)]

    # place each capture on the rise that made it
    real_plan = []
    for code, guess, cycles in plan:
        near = rises[0][np.argmin(np.abs(rises[0] - guess))]
        if abs(near - guess) > 200e-12:
            raise SystemExit(f"static: no ck0 rise near the capture of code {code}")
        real_plan.append((code, near, cycles))
    for (code, cap, _), (_, change, _) in zip(real_plan[1:], [(0, c[0], 0) for c in changes]):
        lead = cap - change
        if not (T - WINDOW[1] <= lead <= T - WINDOW[0]):
            raise SystemExit(f"static: bus change of code {code} {lead * 1e12:.0f} ps before its "
                             "capture, outside the window")
    phases = [held_phases(rises[k], k, real_plan) for k in range(4)]
    for code, cap, cycles in real_plan:
        report(f"static code {code:3d}: " + "  ".join(
            f"{OUTPUTS[k]} " + "/".join(f"{p:.2f}" for p in phases[k][code]) for k in range(4)))

    phi, first = transfer(phases)
    figs = step_figures(phi)
    figs["first_cycle_err_ps"] = float(np.max(np.abs(first - phi)))
    figs["settle_err_ps"] = float(max(abs(phases[0][c][2] - phases[0][c][1])
                                      for c, _, _ in real_plan))
    if figs["settle_err_ps"] > SETTLED_PS:
        report(f"static: second cycle not settled within {SETTLED_PS} ps "
               f"({figs['settle_err_ps']:.2f} ps)")
    equiv = [abs((phases[0][c][1] - phases[1][c - 32][1] - 125.0 + 250.0) % 500.0 - 250.0)
             for c in range(32, STATIC_CODES)]
    figs["q_equiv_err_ps"] = float(max(equiv))
    figs["drift_ramp_ps_per_cycle"] = drift(rises[0], T_START, T_SWEEP - T)

    # spacing of the four phases at code 0 (second cycle)
    ck0 = rises[0][np.argmin(np.abs(rises[0] - real_plan[0][1] - 2 * T))]
    spacing = []
    for k in (1, 2, 3):
        r = rises[k][rises[k] > ck0]
        spacing.append((r[0] - ck0) * 1e12 - 125.0 * k)
    figs["phase_spacing_err_ps"] = float(np.max(np.abs(spacing)))

    # power over the last 16 whole cycles
    window = (t > t_stop - 16 * T - 0.2e-9) & (t <= t_stop - 0.2e-9)
    current = np.trapezoid(y[window, 4], t[window]) / (t[window][-1] - t[window][0])
    figs["power_mw"] = float(abs(current) * env.vdd * 1e3)
    return figs, phi


def seam_run(env, seam, phi, report):
    """DC supplies from an operating point at seam - 2, held to T_HOLD0; then one code a cycle
    up to seam + 1 and back to seam - 2, every changing bit at one end of the window, the ends
    alternating between bits and steps."""
    start = (seam - SEAM_REACH - 1) % 128
    path = [(seam + d) % 128 for d in list(range(-SEAM_REACH, SEAM_REACH + 1)) +
            list(range(SEAM_REACH - 1, -SEAM_REACH - 1, -1))]

    def rise_at(n, code):
        return T_I0 + n * T + phi[code] * 1e-12 - (phi[code] // 500.0) * T

    # the code seen at a rise is the one captured a rise earlier
    n = int(T_HOLD0 / T)
    changes = []
    for j, code in enumerate(path):
        shown = start if j < 2 else path[j - 2]
        offsets = [WINDOW[(i + j) % 2] for i in range(7)]
        changes.append((rise_at(n, shown), code, offsets))
        n += 1
    t_stop = rise_at(n + 2, path[-1]) + 0.2e-9
    name = f"seam{seam}"
    report(f"{name}: codes {start} -> " + " ".join(map(str, path)) +
           f", {t_stop * 1e9:.1f} ns from an operating point")
    t, y = deck(env, name, t_stop, start, changes, ramp=False)
    th = env.vdd / 2
    r0 = crossings(t, y[:, 0], th)
    out = {"drift": drift(r0, T_START, T_HOLD0 + T + 0.2e-9), "missing": 0, "narrowest": 1e9}
    for k in range(4):
        e = edge_figures(crossings(t, y[:, k], th), crossings(t, y[:, k], th, rising=False),
                         T_START, t_stop - 0.1e-9)
        out["missing"] += e["missing"]
        out["narrowest"] = min(out["narrowest"], e["narrowest_ps"])

    # window actually met: each bit change against the ck0 rise before it
    after = []
    for base, code, offsets in changes:
        real = r0[np.argmin(np.abs(r0 - base))]
        after += [base + o - real for o in offsets]
    out["after_min_ps"], out["after_max_ps"] = min(after) * 1e12, max(after) * 1e12
    report(f"{name}: missing edges {out['missing']}, narrowest pulse {out['narrowest']:.1f} ps, "
           f"drift {out['drift']:.3f} ps a cycle, bus changes {out['after_min_ps']:.0f}-"
           f"{out['after_max_ps']:.0f} ps after a ck0 rise")
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--view", default="blocks", help="blocks or blocks/beh")
    ap.add_argument("--static-only", action="store_true")
    ap.add_argument("--reuse", action="store_true",
                    help="read the static run from an identical earlier deck in the run folder")
    a = ap.parse_args()
    env = Env("pi", a.corner, view=a.view, cells=["pi"])

    def report(msg):
        print(f"[pi {env.corner}] {msg}", flush=True)

    figs, phi = static_sweep(env, report, reuse=a.reuse and not os.environ.get("SIGNOFF_DIR"))
    np.savetxt(env.dir / "transfer.txt", np.c_[np.arange(128), phi], fmt="%.4f",
               header="code settled_phase_ps (ck0 rise after i_p's, unwrapped)")
    report(f"static: max step {figs['max_step_ps']:.2f} ps, reversals {figs['reversals']}")

    if not a.static_only:
        seams = [seam_run(env, s, phi, report) for s in SEAMS]
        figs["dyn_missing_edges"] = sum(s["missing"] for s in seams)
        figs["dyn_narrowest_pulse_ps"] = min(s["narrowest"] for s in seams)
        figs["drift_op_ps_per_cycle"] = max(s["drift"] for s in seams)
        figs["dyn_bus_after_min_ps"] = min(s["after_min_ps"] for s in seams)
        figs["dyn_bus_after_max_ps"] = max(s["after_max_ps"] for s in seams)
        figs["drift_ps_per_cycle"] = max(figs["drift_ramp_ps_per_cycle"],
                                         figs["drift_op_ps_per_cycle"])
    else:
        figs["drift_ps_per_cycle"] = figs["drift_ramp_ps_per_cycle"]

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figs["cpu_s"] = usage.ru_utime + usage.ru_stime
    for k, v in figs.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
