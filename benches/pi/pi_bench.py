#!/usr/bin/env python3
"""Interpolator bench"""
import argparse
import itertools
import math
import os
import re
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.common.spice import CPU, OPTIONS, Env, Session, read_wrdata  # noqa: E402

T = 500e-12
STEP = T / 128
T_I0 = 100e-12                  # first i_p rise, 50 % point
T_RAMP = 100e-12
EDGE = 25e-12                   # 0-100 % ramp of i and q, 20 ps 10-90 %
WINDOW = (80e-12, 410e-12)      # the bus may change this long after a ck0 rise
MID = 0.5 * (WINDOW[0] + WINDOW[1])
MID_MARGIN = 30e-12
BUS_R = 1e3
BUS_C = 5e-15
BUS_LAG = math.log(2) * BUS_R * BUS_C
BUS_TOL = 2e-12
PROBE = 40e-12                  # a ck0 rise is read this long after its prediction
LOST = 100e-12                  # a rise further than this from its prediction is missing
RUNNING_TOL = 30e-12            # running: each period this near T, ck180 this near its middle
START_CYCLES = 4
START_LIMIT = 20e-9             # simulated time allowed for the start
T_DRIFT = 1e-9                  # drift is judged from this long after power-up
DRIFT_CYCLES = 4
HOLD = 3                        # judged on the second cycle, the third is the settled phase
SEAM_HOLD = 5
JUMP_HOLD = 3
TAIL_CYCLES = 4
SEAMS = (32, 64, 96, 0)
SETTLED = 0.5e-12               # third cycle against later ones at the seams
PROGRESS_EVERY = 4
PARTS = 4                       # ngspice runs side by side, each from its own power-up
JUMP_FROM, JUMP_TO = 127, 49
JUMP_WATCH = 8                  # cycles watched after the jump
FLOP_CLOCK = "v(xpi.xctl.ckf)"  # clock of the cell's code flops
STATIC = ("static", "return")
ISLICE = ROOT / "benches" / "pi" / "pi_islice.sp"   # slice I' from the cell's subcircuits
MUX4 = ROOT / "blocks" / "mux4.sp"
LOADS = 3                       # mux4 E, O and R on each phase
BITS = [f"c{i}" for i in range(7)]
SAVED = ["v(ck0)", "v(ck180)"] + [f"v({b})" for b in BITS] + ["i(vdd)", FLOP_CLOCK]


class MeasureError(SystemExit):
    pass


class Halted(MeasureError):
    pass


def crossings(t, v, th, rising=True):
    s = v - th
    if rising:
        idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def bits_of(code):
    return [(code >> i) & 1 for i in range(7)]


def wrap(x):
    return (x + T / 2) % T - T / 2


def phase(r):
    return (r - T_I0) % T


# ---------------------------------------------------------------- measurements

def steady(r0, r180):
    """For each period between the ck0 rises r0, whether it lies within RUNNING_TOL of one
    period and holds one ck180 rise within RUNNING_TOL of its middle."""
    good = []
    for a, b in zip(r0[:-1], r0[1:]):
        half = r180[(r180 > a) & (r180 < b)]
        good.append(abs(b - a - T) <= RUNNING_TOL and len(half) == 1
                    and abs(half[0] - a - T / 2) <= RUNNING_TOL)
    return good


def start_time(r0, r180, min_cycles=START_CYCLES):
    """First ck0 rise from which every period up to the last complete one is steady; None
    before min_cycles such periods have run."""
    r0, r180 = np.asarray(r0), np.asarray(r180)
    if len(r0) < 2:
        return None
    good = steady(r0, r180)
    bad = [k for k, g in enumerate(good) if not g]
    first = bad[-1] + 1 if bad else 0
    if len(good) - first < min_cycles:
        return None
    return float(r0[first])


def drift(rises, start, stop):
    """Largest change of phase from one cycle to the next, rises in (start, stop)."""
    r = np.asarray(rises)
    r = r[(r > start) & (r < stop)]
    if len(r) < 3:
        raise MeasureError(f"drift: {len(r)} ck0 rises between {start * 1e9:.2f} and "
                           f"{stop * 1e9:.2f} ns, three or more needed")
    return float(np.max(np.abs(np.diff(r) - T)))


def held_phases(rises, capture, cycles):
    """Phases of the rises one to `cycles` periods after a capture rise, each alone in its
    period-wide window."""
    out = []
    for m in range(1, cycles + 1):
        centre = capture + m * T
        r = rises[(rises > centre - T / 2) & (rises <= centre + T / 2)]
        if len(r) != 1:
            raise MeasureError(f"{len(r)} ck0 rises in cycle {m} after the capture at "
                               f"{capture * 1e9:.4f} ns, one expected")
        out.append(phase(r[0]))
    return out


def coarse_steps(path):
    """Two-code advances (c4..c1 one unit on, c0 kept) from every code of the path. The whole
    turn (codes 0..127 and 0 again) adds 127 -> 1 across the wrap, so it has all 128."""
    ext = np.unwrap(np.asarray(path, float), period=T)
    if len(ext) == 129:
        ext = np.append(ext, ext[1] + T)
    return ext[2:] - ext[:-2]


def step_figures(path):
    """Steps along phases in code order (0, 1, ... and, for the whole turn, 0 again at the
    end, so that the wrap is a step)."""
    p = np.asarray(path, float)
    if len(p) < 3 or not np.all(np.isfinite(p)):
        raise MeasureError(f"step figures need three or more finite phases, got {len(p)}")
    ext = np.unwrap(p, period=T)
    steps = np.diff(ext)
    coarse = coarse_steps(p)
    fine = ext[1::2] - ext[0:-1:2]
    return {"max_step_ps": steps.max() * 1e12, "min_step_ps": steps.min() * 1e12,
            "reversals": int(np.sum(steps <= 0)),
            "min_coarse_step_ps": coarse.min() * 1e12, "max_coarse_step_ps": coarse.max() * 1e12,
            "min_coarse_step_code": int(np.argmin(coarse)),
            "max_coarse_step_code": int(np.argmax(coarse)),
            "min_fine_step_ps": fine.min() * 1e12, "max_fine_step_ps": fine.max() * 1e12,
            "turn_ps": (ext[-1] - ext[0]) * 1e12}


def inl(path):
    """Largest departure of codes 0..127 from a line of slope T / 128 through their mean."""
    p = np.unwrap(np.asarray(path[:128], float), period=T)
    if len(p) != 128:
        raise MeasureError(f"INL needs 128 codes, got {len(p)}")
    e = p - np.arange(128) * STEP
    return float(np.max(np.abs(e - e.mean())))


def cycle_errors(phases):
    """Each held cycle's phase against the third's (the settled phase), the third left out."""
    if len(phases) < 3:
        raise MeasureError(f"{len(phases)} held cycles, three or more needed")
    return [wrap(p - phases[2]) for k, p in enumerate(phases) if k != 2]


def worst(values):
    """The value of largest magnitude, sign kept."""
    v = np.asarray(values, float)
    if not len(v):
        raise MeasureError("no values to judge")
    return float(v[np.argmax(np.abs(v))])


def spacing_errors(r0, r180, near):
    """For the ck0 rise nearest each time in near, the following ck180 rise's distance from
    half a period on."""
    out = []
    for t in near:
        x = r0[np.argmin(np.abs(r0 - t))]
        if abs(x - t) > T / 4:
            raise MeasureError(f"no ck0 rise near {t * 1e9:.4f} ns")
        half = r180[(r180 > x) & (r180 < x + T)]
        if not len(half):
            raise MeasureError(f"no ck180 rise after the ck0 rise at {x * 1e9:.4f} ns")
        out.append(float(half[0] - x - T / 2))
    return out


def first_periods(rises, changes):
    """For a code change after each ck0 rise in changes, the period ending on the first rise
    that shows the new code (two rises on); NaN where a rise is missing."""
    out = []
    for c in changes:
        pair = [rises[(rises > c + (k - 0.5) * T) & (rises <= c + (k + 0.5) * T)] for k in (1, 2)]
        out.append(pair[1][0] - pair[0][0] if all(len(p) == 1 for p in pair) else np.nan)
    return np.array(out)


def edge_figures(rises, falls, start, stop):
    """Missing and extra rises and falls against one of each a period, and the narrowest high
    or low pulse, over (start, stop)."""
    count = 0
    for e in (rises, falls):
        e = np.asarray(e)
        e = e[(e > start) & (e < stop)]
        if not len(e):
            count += int(round((stop - start) / T))
            continue

        # Walk the edges: one under half a period after the last kept edge is extra
        kept = e[0]
        for x in e[1:]:
            if x - kept < T / 2:
                count += 1
            else:
                count += int(round((x - kept) / T)) - 1
                kept = x
        count += int((e[0] - start) // T) + int((stop - kept) // T)
    r = np.asarray(rises)
    f = np.asarray(falls)
    events = np.sort(np.concatenate([r[(r > start) & (r < stop)], f[(f > start) & (f < stop)]]))
    narrowest = float(np.diff(events).min()) if len(events) > 1 else 0.0
    return count, narrowest


def bus_offsets(t, v, th, alters, ck0_rises):
    """Each bit change's 50 % crossing against the ck0 rise before it. alters: (time of the
    source step, new level 0/1)."""
    out = []
    for t_alter, level in alters:
        c = crossings(t, v, th, rising=bool(level))
        c = c[(c >= t_alter) & (c < t_alter + 50e-12)]
        if not len(c):
            raise MeasureError(f"bus bit did not cross {th:.3f} V within 50 ps of its change at "
                               f"{t_alter * 1e9:.4f} ns")
        before = ck0_rises[ck0_rises < c[0]]
        if not len(before):
            raise MeasureError("bus change before the first ck0 rise")
        out.append(c[0] - before[-1])
    return out


def restart_cycles(r0, r180, t_change, stop, run_cycles=START_CYCLES):
    """ck0 periods from a code change at t_change until ck0 runs again, and whether it did by
    stop. Periods count from the first one that is not steady, a long one by the periods it
    spans, up to the first of run_cycles steady periods in a row."""
    r0, r180 = np.asarray(r0), np.asarray(r180)
    before = r0[r0 <= t_change]
    if not len(before):
        raise MeasureError(f"no ck0 rise before the jump at {t_change * 1e9:.4f} ns")
    rises = np.concatenate([before[-1:], r0[(r0 > t_change) & (r0 <= stop)]])
    good = steady(rises, r180)
    spans = [max(1, int(round(gap / T))) for gap in np.diff(rises)]

    # Close a stop that comes more than a period after the last rise with one bad period
    tail = stop - rises[-1]
    if tail > T + T / 4:
        good.append(False)
        spans.append(int(tail // T))
    bad = [k for k, g in enumerate(good) if not g]
    if not bad:
        return 0, len(good) >= run_cycles
    for j in range(bad[0] + 1, len(good) - run_cycles + 1):
        if all(good[j:j + run_cycles]):
            return sum(spans[bad[0]:j]), True
    return sum(spans[bad[0]:]), False


# ---------------------------------------------------------------- the run

def parallel_mux4(net, copies):
    """Subcircuit mux4_xN: the part of mux4 that its clock pins see, every element at m = N, the
    same as N copies in parallel. It keeps the devices gated by a clock or data pin (the four
    stacks) and the wire capacitors of their nets. The splitter behind the bus is left out, since
    with every data pin low the bus stays high and the splitter never switches."""
    text = net if re.search(r"^\s*\.subckt\s+mux4\s", net, re.M | re.I) else MUX4.read_text()
    body = re.search(r"^\s*\.subckt\s+mux4\s.*?^\s*\.ends\b", text, re.M | re.S | re.I).group(0)
    body = re.sub(r"\n\s*\+", " ", body)
    pins = body.split("\n", 1)[0].split()[2:]
    inputs = {p.lower() for p in pins if re.fullmatch(r"(?i)(ck|d)\d+", p)}

    # Keep the stacks first, then the capacitors on the nets they use
    kept, caps, nets = [], [], set()
    for line in body.splitlines():
        words = line.split()
        word = words[0].lower() if words else "*"
        if word in (".subckt", ".ends"):
            line = re.sub(r"(?i)^(\s*\.\w+\s+)mux4\b", rf"\g<1>mux4_x{copies}", line)
        elif word[0] in "ncrm" and re.search(r"[;$]|\bm\s*=", line):
            raise SystemExit(f"mux4: cannot put `{line.strip()}` in parallel by m")
        elif word[0] == "n":
            if words[2].lower() not in inputs:
                continue
            nets.update(w.lower() for w in words[1:5])
            line += f" m={copies}"
        elif word[0] == "c":
            caps.append((len(kept), line, {w.lower() for w in words[1:3]}))
            continue
        elif word[0] != "*":
            raise SystemExit(f"mux4: cannot put `{line.strip()}` in parallel by m")
        kept.append(line)
    for at, line, ends in reversed(caps):
        if ends <= nets | {"vss", "0"}:
            kept.insert(at, line + f" m={copies}")
    return "\n".join(kept)


def deck_text(env, t_max, max_step=2e-12, start_code=0):
    net = env.netlist.read_text()
    for sub in ("pi_slice", "pi_ctl"):
        if not re.search(rf"^\s*\.subckt\s+{sub}\s", net, re.M | re.I):
            raise SystemExit(f"{env.netlist}: no .subckt {sub} (slice I' is built from it)")
    lines = ["* interpolator bench, I' slice",
             ".param res_scale=1 cap_scale=1 wire_scale=1 wire_scale_group=1",
             env.includes().rstrip(), f".include {ISLICE}", parallel_mux4(net, LOADS)]

    # Give the loads their own supply, so that i(vdd) is pi_islice's alone
    ramp = f"PWL(0 0 {T_RAMP:.4e} {{vdd}})"
    lines += [f"Vdd vddd 0 {ramp}", f"Vld vddl 0 {ramp}", "Vss vss 0 0"]

    # Drive the quadrature inputs through 50 ohm
    for pin, delay, invert in (("i_p", 0, 0), ("i_n", 0, 1), ("q_p", T / 4, 0), ("q_n", T / 4, 1)):
        low, high = ("{vdd}", "0") if invert else ("0", "{vdd}")
        start = T_I0 - EDGE / 2 + delay
        lines.append(f"V{pin} s_{pin} 0 PULSE({low} {high} {start:.4e} {EDGE:.4e} {EDGE:.4e} "
                     f"{T / 2 - EDGE:.4e} {T:.4e})")
        lines.append(f"R{pin} s_{pin} {pin} {{50*res_scale}}")

    # Drive the loads' ck90 and ck270 pins from fixed quadrature, because Q' is not simulated
    for pin, delay in (("ck90", T / 4), ("ck270", 3 * T / 4)):
        start = T_I0 - EDGE / 2 + delay
        lines.append(f"V{pin} {pin} 0 PULSE(0 {{vdd}} {start:.4e} {EDGE:.4e} {EDGE:.4e} "
                     f"{T / 2 - EDGE:.4e} {T:.4e})")

    # Step the code bus from DC sources during the run, each through 1 kohm and 5 fF
    for b, level in zip(BITS, bits_of(start_code)):
        lines += [f"V{b} {b}_s 0 DC {env.vdd * level:.6g}", f"R{b} {b}_s {b} {BUS_R:g}",
                  f"C{b} {b} 0 {BUS_C:g}"]

    lines.append("Xpi i_p i_n q_p q_n c6 c5 c4 c3 c2 c1 c0 ck0 ck180 vddd vss pi_islice")

    # Load each phase with the E, O and R mux4 clock pins (data low) and 1 fF of net. The three
    # see the same pins, so one copy of the stacks at m = 3 stands for them.
    lines.append(f"Xld 0 0 0 0 ck0 ck90 ck180 ck270 ld ldb vddl vss mux4_x{LOADS}")
    lines += ["Cl_ck0 ck0 0 {1f*cap_scale}", "Cl_ck180 ck180 0 {1f*cap_scale}"]

    # Keep the step limit at 2 ps. It sets nearly every step, since the truncation-error control
    # stays above it. Against 1 ps (ss_hot, codes 0-15) it moved no phase by more than 0.08 ps. At
    # 3 ps the phases of those codes moved 0.08-0.29 ps (ss_hot) and ss_cold lost its time step at
    # 4.5 ns; at 4 ps both slow corners lost it near 0.5 ns (trapezoidal integration). A run that
    # loses it at 2 ps fails rather than runs again. A net with no load at all, which switches
    # within one step, can also stop the run at 0.7 V and above.
    # Use the lane's integration settings with reltol 2e-3 and vntol 0.1 mV. Against 1e-3 and
    # 10 uV they took 6 % fewer iterations over the whole sweep at ss_hot and moved the largest
    # step by 0.06 ps. A quadrature from B-sources, which set no breakpoints, saved 4 % more but
    # moved held phases by up to 0.23 ps, so the PULSE sources stay.
    lines.append(OPTIONS.rstrip())
    lines.append(".options reltol=2e-3 vntol=1e-4")
    lines += [f".tran 1p {t_max:.4e} 0 {max_step:.3e} uic",
              ".save " + " ".join(v for v in SAVED if not v.startswith("i(")) + " vdd#branch",
              ".end"]
    return "\n".join(lines) + "\n"


class Run:
    """One transient in an ngspice session: stops, reads rises and steps the code bus."""

    def __init__(self, folder, name, text, vdd, report, start_code=0, halt=None):
        self.report = report
        self.halt = halt
        self.vdd = vdd
        self.th = vdd / 2
        self.dir = folder
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        self.name = deck.name
        self.session = Session(deck, folder)
        self.now = 0.0
        self.started = False
        self.bits = bits_of(start_code)
        self.alters = {b: [] for b in range(7)}

    def to(self, t):
        if t <= self.now:
            return
        if self.halt is not None and self.halt.is_set():
            raise Halted(f"stopped at {self.now * 1e9:.3f} ns after another part failed")
        self.session.run_to(t, first=not self.started)
        self.started = True
        self.now = t

    def last_rise(self, vector="v(ck0)"):
        reply = self.session.cmd(f"meas tran rlast when {vector}={self.th:.6g} rise=last")
        m = re.search(r"^\s*rlast\s*=\s*([-+0-9.eE]+)", reply, re.M)
        if not m:
            raise MeasureError(f"no {vector} rise read at {self.now * 1e9:.3f} ns: {reply[-300:]}")
        return float(m.group(1))

    def set_bit(self, i, level):
        self.session.cmd(f"alter V{BITS[i]} dc={self.vdd * level:.6g}")
        self.alters[i].append((self.now, level))
        self.bits[i] = level

    def wrdata(self, name):
        self.session.cmd(f"wrdata {name} " + " ".join(SAVED))
        return read_wrdata(self.dir / name)

    def cpu(self):
        try:
            fields = Path(f"/proc/{self.session.proc.pid}/stat").read_text().rsplit(")", 1)[1].split()
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        except (OSError, IndexError, ValueError):
            return float("nan")

    def close(self):
        self.session.close()


class Plan:
    """Cycle bookkeeping: cycle n's ck0 rise is predicted from the last one read, and from the
    phases of the codes the two rises show (a code changed in cycle n shows from n + 2)."""

    def __init__(self, r_anchor, code=0):
        self.anchor = (0, r_anchor)
        self.changes = [(-10, code)]
        self.table = {}
        self.n = 1

    def shown(self, m):
        return [c for n, c in self.changes if n <= m - 2][-1]

    def move(self, a, b):
        if a in self.table and b in self.table:
            return wrap(self.table[b] - self.table[a])
        return wrap((b - a) * STEP)

    def predict(self, m):
        n0, r0 = self.anchor
        return r0 + (m - n0) * T + self.move(self.shown(n0), self.shown(m))

    def read(self, m, r):
        self.anchor = (m, r)
        self.table[self.shown(m)] = phase(r)


def read_rise(run, plan, label):
    """Runs past cycle plan.n's predicted ck0 rise and reads it; returns the rise and 1 if it
    was not found near its prediction (the prediction then stands for it)."""
    n = plan.n
    r_pred = plan.predict(n)
    run.to(r_pred + PROBE)
    r = run.last_rise()
    if abs(r - r_pred) > LOST:
        run.report(f"{label}: ck0 rise of cycle {n} not found near {r_pred * 1e9:.4f} ns "
                   f"(last rise {r * 1e9:.4f} ns)")
        return r_pred, 1
    plan.read(n, r)
    return r, 0


def drive(run, plan, entries, records):
    """Steps the bus through schedule entries (index, kind, (code, cycles held, per-bit offsets
    or None for the middle of the window)). Returns the number of ck0 rises not found near
    their prediction."""
    lost = 0
    for j, (index, kind, (code, hold, offsets)) in enumerate(entries):
        n = plan.n
        r, missed = read_rise(run, plan, kind)
        lost += missed
        new = bits_of(code)
        offs = offsets or [MID] * 7
        changing = [i for i in range(7) if new[i] != run.bits[i]]
        for off in sorted({offs[i] for i in changing}):
            run.to(r + off - BUS_LAG)
            for i in changing:
                if offs[i] == off:
                    run.set_bit(i, new[i])
        records.append(dict(index=index, kind=kind, code=code, n=n, hold=hold, rise=r,
                            offsets=offsets, changed=changing))
        plan.changes.append((n, code))
        plan.n += hold
        if j % PROGRESS_EVERY == PROGRESS_EVERY - 1 or j == len(entries) - 1:
            run.report(f"{kind}: code {code:3d} from {r * 1e9:8.3f} ns, phase of the last "
                       f"rise {phase(r) * 1e12:6.1f} ps, ngspice {run.cpu():.0f} CPU s")
    return lost


def jump(run, plan, entry, records):
    """Changes every bit of the bus at once, so that it crosses half supply at the code flops'
    clock edge one cycle after the ck0 rise read. Returns 1 if that rise was not found."""
    index, kind, (code, hold, _) = entry

    # Read a rise of the code before the jump at least two cycles after it shows, so that the
    # flop clock edge read is its own
    plan.n += 2
    n = plan.n
    before = plan.shown(n)
    r, lost = read_rise(run, plan, kind)
    run.to(r + T / 2)
    edge = run.last_rise(FLOP_CLOCK)
    if not 0 <= edge - r < T / 2:
        raise MeasureError(f"flop clock rise at {edge * 1e9:.4f} ns, not in the half period after "
                           f"the ck0 rise at {r * 1e9:.4f} ns")
    run.to(edge + T - BUS_LAG)
    t_change = run.now
    new = bits_of(code)
    changing = [i for i in range(7) if new[i] != run.bits[i]]
    for i in changing:
        run.set_bit(i, new[i])
    records.append(dict(index=index, kind=kind, code=code, n=n, hold=hold, rise=r, offsets=None,
                        changed=changing, t_change=t_change))
    plan.changes.append((n, code))
    plan.n += hold
    run.report(f"jump: {before} -> {code} at "
               f"{t_change * 1e9:.4f} ns, the flop clock {(edge - r) * 1e12:.1f} ps after ck0, "
               f"ngspice {run.cpu():.0f} CPU s")
    return lost


def static_schedule(codes):
    seq = list(range(1, codes)) + [0]
    return [(c, SEAM_HOLD if c % 32 == 0 else HOLD, None) for c in seq]


def dynamic_schedule(seams):
    """Per seam: a jump to the code below it, then below -> seam -> above -> seam -> below twice,
    one code a cycle. Bits alternate between the window's ends from bit to bit and from step
    to step, and the second pass swaps them, so every bit crosses every seam both ways at both
    ends."""
    out = []
    for s in seams:
        below, above = (s - 1) % 128, (s + 1) % 128
        out.append((below, JUMP_HOLD, None))
        for j, code in enumerate([s, above, s, below] * 2):
            out.append((code, 1, [WINDOW[(i + j + j // 4) % 2] for i in range(7)]))
    return out


def whole_schedule(codes, seams, jump_at_end=True):
    """Every entry of the bench in order, as (index, kind, (code, hold, offsets)): the static
    sweep, the dynamic section and the jump from JUMP_FROM to JUMP_TO. A short sweep ends on
    a jump back to 0, which is not judged."""
    static = static_schedule(codes)
    kinds = ["static"] * len(static)
    if codes != 128:
        kinds[-1] = "return"
    entries = list(zip(kinds, static)) + [("dynamic", e) for e in dynamic_schedule(seams)]
    if jump_at_end:
        if entries[-1][1][0] != JUMP_FROM:
            entries.append(("dynamic", (JUMP_FROM, JUMP_HOLD, None)))
        entries.append(("jump", (JUMP_TO, JUMP_WATCH, None)))
    return [(i, kind, e) for i, (kind, e) in enumerate(entries)]


def split(entries, parts):
    """Cuts the schedule into parts of about equal simulated time. Each part powers up at the
    code that the part before it ends on, so every step is taken in one of them."""
    if not 1 <= parts <= len(entries):
        raise SystemExit(f"{parts} parts for {len(entries)} schedule entries")
    cycles = np.cumsum([hold for _, _, (_, hold, _) in entries])
    cuts = [0] + [int(np.searchsorted(cycles, cycles[-1] * k / parts)) + 1
                  for k in range(1, parts)] + [len(entries)]
    out = []
    for k in range(parts):
        if cuts[k + 1] <= cuts[k]:
            raise SystemExit(f"part {k + 1} of {parts} would be empty")
        start = 0 if k == 0 else entries[cuts[k] - 1][2][0]
        out.append(dict(number=k + 1, start_code=start, entries=entries[cuts[k]:cuts[k + 1]]))
    return out


def simulate(env, part, report, max_step, sim, halt=None):
    """Runs one part's transient and fills sim: the start, the waveforms and the records of every
    code change. A static sweep's waveforms are kept before a dynamic section runs, so that a
    run lost there still leaves them (sim["complete"] stays unset)."""
    entries = part["entries"]
    cycles = sum(hold for _, _, (_, hold, _) in entries)
    t_max = START_LIMIT + (cycles + TAIL_CYCLES + 20) * T
    folder = env.dir / f"part{part['number']}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((env.dir / ".spiceinit").read_text())
    text = deck_text(env, t_max, max_step, part["start_code"])
    run = Run(folder, f"pi_part{part['number']}", text, env.vdd, report, part["start_code"], halt)
    sim.update(deck=run.name, start_code=part["start_code"])
    try:
        # Hold the first code from the supply ramp until both phases run
        t = 1e-9
        while True:
            run.to(t)
            tw, y = run.wrdata("start.txt")
            r0 = crossings(tw, y[:, 0], run.th)
            r180 = crossings(tw, y[:, 1], run.th)
            start = start_time(r0, r180)
            report(f"start: {t * 1e9:.0f} ns, {len(r0)} ck0 rises, "
                   + ("running from " + f"{start * 1e9:.3f} ns" if start else "not running yet")
                   + f", ngspice {run.cpu():.0f} CPU s")
            if start is not None and t >= T_DRIFT + DRIFT_CYCLES * T:
                break
            if t >= START_LIMIT:
                raise MeasureError(f"start: ck0 and ck180 not running by {t * 1e9:.0f} ns")
            t += 1e-9
        sim["start"] = start

        # Capture the first code DRIFT_CYCLES periods after 2 ns and after the start
        plan = Plan(float(r0[-1]), part["start_code"])
        first_capture = max(T_DRIFT, start) + DRIFT_CYCLES * T
        while plan.predict(plan.n + 1) < first_capture or plan.predict(plan.n) < t:
            plan.n += 1

        records, lost = [], 0
        for kind, group in itertools.groupby(entries, key=lambda e: e[1]):
            group = list(group)

            # Keep a static sweep through its last judged rise, then wait two cycles
            if kind not in STATIC and records and records[-1]["kind"] in STATIC:
                t_static = plan.predict(plan.n + 1) + T / 4
                run.to(t_static)
                tw, y = run.wrdata("static.txt")
                sim.update(t=tw, y=y, records=list(records), lost=lost, t_end=t_static,
                           alters={i: list(v) for i, v in run.alters.items()}, static_done=True)
                plan.n += 2
            if kind == "jump":
                for entry in group:
                    lost += jump(run, plan, entry, records)
            else:
                lost += drive(run, plan, group, records)

        # End a part half a period after its last judged rise, or after the watch of the jump
        tail = TAIL_CYCLES if entries[-1][1] == "jump" else 1
        t_end = plan.predict(plan.n + tail) + T / 2
        run.to(t_end)
        usage = run.session.cmd("rusage all")
        counts = [f"{m.group(2)} {m.group(1)}" for m in
                  re.finditer(r"^Transient (timepoints|iterations) = (\d+)", usage, re.M)]
        report(f"end: {t_end * 1e9:.3f} ns, ngspice {run.cpu():.0f} CPU s, " + ", ".join(counts))
        tw, y = run.wrdata("pi.txt")
        if tw[-1] < t_end * 0.999:
            raise MeasureError(f"waveform ends at {tw[-1] * 1e9:.3f} ns, not {t_end * 1e9:.3f}")
        sim.update(t=tw, y=y, records=records, lost=lost, t_end=t_end, alters=run.alters,
                   complete=True, static_done=True)
    finally:
        run.close()


# ---------------------------------------------------------------- figures

def part_figures(sim, vdd):
    """The measurements of one part, before they are put together with the other parts'."""
    t, y = sim["t"], sim["y"]
    th = vdd / 2
    r0, f0 = crossings(t, y[:, 0], th), crossings(t, y[:, 0], th, rising=False)
    r180, f180 = crossings(t, y[:, 1], th), crossings(t, y[:, 1], th, rising=False)
    recs = sim["records"]
    if not recs:
        raise MeasureError("no code change recorded")
    static = [rec for rec in recs if rec["kind"] in STATIC]
    dynamic = [rec for rec in recs if rec["kind"] == "dynamic"]
    jumps = [rec for rec in recs if rec["kind"] == "jump"]
    start = sim["start"]
    res = dict(start=start, sim_ns=sim["t_end"] * 1e9, lost=sim["lost"],
               complete=bool(sim.get("complete")), static=[], held=[])

    # Count edges after the start, up to the jump
    if res["complete"]:
        stop = jumps[0]["t_change"] if jumps else sim["t_end"] - T / 4
        missing, narrowest = 0, np.inf
        for rises, falls in ((r0, f0), (r180, f180)):
            m, w = edge_figures(rises, falls, start - T / 4, stop)
            missing += m
            narrowest = min(narrowest, w)
        res.update(edges=missing, narrowest=narrowest)

        # Take the period that first shows each one-code step (jumps between seams left out)
        steps = [rec["rise"] for rec in dynamic if rec["offsets"]]
        res["period_devs"] = list(np.abs(first_periods(r0, steps) - T)) if steps else []

    # Judge drift on the power-up code, held until its capture
    res["drift"] = drift(r0, T_DRIFT, recs[0]["rise"] + 5 * T / 4)

    # Take static phases: the power-up code at the first capture, then each code's held cycles
    caps = []
    for rec in static:
        near = r0[(r0 > rec["rise"] + T / 2) & (r0 <= rec["rise"] + 3 * T / 2)]
        if len(near) != 1:
            raise MeasureError(f"{len(near)} ck0 rises at the capture of code {rec['code']} "
                               f"(cycle {rec['n']}), one expected")
        caps.append(near[0])
    if static and static[0] is recs[0]:
        res["power_up_phase"] = phase(caps[0])
        res["power_up_code"] = sim.get("start_code", 0)
    for rec, cap in zip(static, caps):
        if rec["kind"] == "return":
            continue
        ph = held_phases(r0, cap, rec["hold"])
        errors = cycle_errors(ph)

        # Judge ck180 after the second held rise, the cycle that steps are judged on. The ones
        # after the capture rise and the first held rise still carry the change's first-cycle
        # error, so they are printed apart.
        gaps = spacing_errors(r0, r180, [cap + T, cap + 2 * T])
        res["static"].append(dict(index=rec["index"], code=rec["code"], second=ph[1],
                                  first=errors[0], late=errors[1], settle=errors[2:],
                                  spacing=gaps[1], first_spacing=gaps[0],
                                  at_capture=spacing_errors(r0, r180, [cap])))
        res["held"].append((rec["index"], [rec["code"], cap * 1e9]
                            + [x * 1e12 for x in ph[:3] + errors[:2] + gaps]))

    # Integrate the supply current over whole periods of the static sweep
    if caps:
        a = caps[0]
        b = a + int((caps[-1] - a) / T) * T
        w = (t >= a) & (t <= b)
        if b > a:
            res["charge"] = np.trapezoid(y[w, 9], t[w])
            res["span"] = b - a

    # Check the bus last, static changes mid-window and dynamic ones at its ends. A lost ck0
    # rise puts the dynamic changes off their ends, and the figures above must still print.
    changes = {id(rec): [] for rec in recs}
    for i in range(7):
        queue = list(sim["alters"][i])
        for rec in recs:
            if i in rec["changed"]:
                changes[id(rec)].append((i, queue.pop(0)))
    res["mids"], res["ends"] = [], []
    for rec in recs:
        if rec["kind"] == "jump":
            continue
        for i, (t_alter, level) in changes[id(rec)]:
            off = bus_offsets(t, y[:, 2 + i], th, [(t_alter, level)], r0)[0]
            if rec["offsets"]:
                res["ends"].append((off, rec["offsets"][i]))
            else:
                res["mids"].append(off)

    # Count the cycles until ck0 runs again after the jump, and place its bus against the flop
    # clock that takes it
    if jumps and res["complete"]:
        rec = jumps[0]
        res["jump_cycles"], res["jump_ran"] = restart_cycles(r0, r180, rec["t_change"],
                                                             sim["t_end"] - T / 4)
        i, (t_alter, level) = changes[id(rec)][0]
        c = crossings(t, y[:, 2 + i], th, rising=bool(level))
        c = c[(c >= t_alter) & (c < t_alter + 50e-12)]
        edges = crossings(t, y[:, 10], th)
        if not len(c) or not len(edges):
            raise MeasureError("jump: no bus crossing or no flop clock rise after the change")
        res["jump_bus_to_flop_ps"] = (c[0] - edges[np.argmin(np.abs(edges - c[0]))]) * 1e12
    return res


def combine(results, codes, vdd, out, held=None):
    """Fills out with the figures of every part together, in order, and held (if given) with a
    row for each code of the static sweep. Returns the static path."""
    out["start_ns"] = max(r["start"] - T_RAMP for r in results) * 1e9
    out["sim_ns"] = sum(r["sim_ns"] for r in results)
    if all(r["complete"] for r in results):
        out["dyn_missing_edges"] = sum(r["edges"] for r in results)
        out["dyn_min_pulse_ps"] = min(r["narrowest"] for r in results) * 1e12
        out["rises_lost_while_running"] = sum(r["lost"] for r in results)
        devs = np.array([d for r in results for d in r["period_devs"]] or [np.nan])
        if np.any(np.isfinite(devs)):
            out["dyn_max_period_dev_ps"] = float(np.nanmax(devs)) * 1e12
    out["drift_ps_per_cycle"] = max(r["drift"] for r in results) * 1e12

    # Put the static codes in schedule order behind the first part's power-up code
    rows = sorted((e for r in results for e in r["static"]), key=lambda e: e["index"])
    if not rows:
        raise MeasureError("no static code judged")
    if "power_up_phase" not in results[0]:
        raise MeasureError("the first part does not start on the static sweep")
    path = [results[0]["power_up_phase"]] + [e["second"] for e in rows]
    out.update(step_figures(path))
    if codes != 128:
        del out["turn_ps"]
    else:
        out["inl_ps"] = inl(path) * 1e12

    # Compare each later part's power-up phase with the code's phase in the part before it
    seams = []
    for before, after in zip(results, results[1:]):
        if ("power_up_phase" in after and before["static"]
                and before["static"][-1]["code"] == after["power_up_code"]):
            seams.append(wrap(after["power_up_phase"] - before["static"][-1]["second"]))
    if seams:
        out["part_seam_err_ps"] = abs(worst(seams)) * 1e12

    out["first_cycle_err_ps"] = abs(worst([e["first"] for e in rows])) * 1e12
    out["second_cycle_err_ps"] = abs(worst([e["late"] for e in rows])) * 1e12
    settle = [x for e in rows for x in e["settle"]]
    out["settle_err_ps"] = abs(worst(settle)) * 1e12 if settle else float("nan")
    out["spacing_err_ps"] = abs(worst([e["spacing"] for e in rows])) * 1e12
    out["first_spacing_err_ps"] = abs(worst([e["first_spacing"] for e in rows])) * 1e12
    out["capture_spacing_err_ps"] = abs(worst([x for e in rows for x in e["at_capture"]])) * 1e12
    spans = [r["span"] for r in results if "span" in r]
    if spans:
        charge = sum(r["charge"] for r in results if "span" in r)
        out["power_mw"] = abs(charge / sum(spans)) * vdd * 1e3
    if held is not None:
        held += [row for _, row in sorted((x for r in results for x in r["held"]),
                                          key=lambda x: x[0])]

    # Judge the jump: cycles until ck0 runs again, and the bus against the flop clock
    for r in results:
        if "jump_cycles" in r:
            out["jump_cycles"] = r["jump_cycles"]
            out["jump_bus_to_flop_ps"] = r["jump_bus_to_flop_ps"]
            if not r["jump_ran"]:
                print("# ck0 did not run again before the end of the watch after the jump",
                      flush=True)

    # Check the bus last
    mids = [x for r in results for x in r["mids"]]
    ends = [x for r in results for x in r["ends"]]
    if mids:
        lo, hi = min(mids), max(mids)
        out["bus_mid_earliest_ps"], out["bus_mid_latest_ps"] = lo * 1e12, hi * 1e12
        if lo < WINDOW[0] + MID_MARGIN or hi > WINDOW[1] - MID_MARGIN:
            raise MeasureError(f"static bus changes at {lo * 1e12:.0f} to {hi * 1e12:.0f} ps "
                               "after a ck0 rise, outside the middle of the window")
    if ends:
        out["dyn_bus_earliest_ps"] = min(o for o, _ in ends) * 1e12
        out["dyn_bus_latest_ps"] = max(o for o, _ in ends) * 1e12
        off_by = max(abs(o - want) for o, want in ends)
        out["dyn_bus_placement_err_ps"] = off_by * 1e12
        # A lost ck0 rise moves the later changes off their ends; the run has then failed
        # pi_dynamic_edges already, and the other rows keep their figures.
        if off_by > BUS_TOL and out.get("dyn_missing_edges", 0) > 0:
            print(f"# dynamic bus changes up to {off_by * 1e12:.1f} ps off their window ends "
                  f"after {out['dyn_missing_edges']} lost or extra ck0 edges", flush=True)
        elif off_by > BUS_TOL:
            raise MeasureError(f"a dynamic bus change lands {off_by * 1e12:.1f} ps from its "
                               "window end")
    return np.unwrap(np.asarray(path), period=T)


def figures(sim, vdd, codes, out, held=None):
    """The figures of a single run (one part), as combine gives them."""
    return combine([part_figures(sim, vdd)], codes, vdd, out, held)


def write_tables(folder, path, held):
    np.savetxt(folder / "held.txt", np.array(held).reshape(-1, 9),
               fmt="%.4f", header="code capture_ns phase1_ps phase2_ps phase3_ps first_err_ps "
               "second_err_ps spacing1_ps spacing2_ps (phases after i_p's rise, errors against "
               "the third cycle)")
    if path is None:
        return
    np.savetxt(folder / "transfer.txt", np.c_[np.arange(len(path)), path * 1e12], fmt="%.4f",
               header="code second_cycle_phase_ps (ck0 rise after i_p's, unwrapped)")
    coarse = coarse_steps(path)
    np.savetxt(folder / "coarse.txt", np.c_[np.arange(len(coarse)), coarse * 1e12], fmt="%.4f",
               header="code advance_to_code_plus_2_ps")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--view", default="blocks", help="folder that holds pi.sp")
    ap.add_argument("--build", default="pi", help="folder under build/ for runs by hand")
    ap.add_argument("--max-step", type=float, default=2.0, help="time step limit, ps")
    ap.add_argument("--codes", type=int, default=128,
                    help="static sweep over codes 0..N-1 (even N; 128 is the whole turn)")
    ap.add_argument("--seams", default=",".join(map(str, SEAMS)),
                    help="seams of the dynamic section, comma-separated (empty for none)")
    ap.add_argument("--parts", type=int, default=PARTS,
                    help="ngspice runs that share the schedule, each from its own power-up")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("PI_JOBS", 0)) or None,
                    help="parts run at once (default: $PI_JOBS, else every part)")
    a = ap.parse_args()
    if a.codes % 2 or not 4 <= a.codes <= 128:
        raise SystemExit("--codes must be even, 4 to 128")
    seams = [int(s) % 128 for s in a.seams.split(",") if s.strip()]
    env = Env(a.build, a.corner, view=a.view, cells=["pi"])
    wall = time.time()

    def reporter(label):
        def report(msg):
            print(f"[pi {env.corner}{label} {time.strftime('%H:%M:%S')}] {msg}", flush=True)
        return report

    report = reporter("")
    parts = split(whole_schedule(a.codes, seams), a.parts)
    report(f"run folder {env.dir}; codes 0..{a.codes - 1}, seams {seams}, jump {JUMP_FROM} -> "
           f"{JUMP_TO}; {len(parts)} parts, {a.jobs or len(parts)} at a time")
    for part in parts:
        codes = [code for _, _, (code, _, _) in part["entries"]]
        cycles = sum(hold for _, _, (_, hold, _) in part["entries"])
        kinds = sorted({kind for _, kind, _ in part["entries"]})
        report(f"part {part['number']}: power-up at code {part['start_code']}, then codes "
               f"{codes[0]} .. {codes[-1]} ({', '.join(kinds)}), {cycles} cycles")

    # Stop every part once one has failed, since the bench has then failed
    halt = threading.Event()

    def one(part):
        sim = {}
        try:
            simulate(env, part, reporter(f" part {part['number']}"), a.max_step * 1e-12, sim, halt)
        except Halted:
            return sim, None
        except SystemExit as e:
            halt.set()
            return sim, str(e)
        return sim, None

    with ThreadPoolExecutor(a.jobs or len(parts)) as pool:
        runs = list(pool.map(one, parts))
    failures = [f"part {part['number']}: {msg}" for part, (_, msg) in zip(parts, runs) if msg]
    stopped = [str(part["number"]) for part, (sim, msg) in zip(parts, runs)
               if not msg and not sim.get("complete")]
    if stopped:
        failures.append(f"part {', '.join(stopped)} stopped after that")

    # Put the parts' figures together
    out, held, path = {}, [], None
    if all("t" in sim for sim, _ in runs):
        complete = all(sim.get("complete") for sim, _ in runs)
        if not complete:
            report("a part was lost after its static sweep: figures of the static sweep only")
        try:
            results = [part_figures(sim, env.vdd) for sim, _ in runs]
            path = combine(results, a.codes, env.vdd, out, held)
            if out["settle_err_ps"] > SETTLED * 1e12:
                report(f"third cycle not settled within {SETTLED * 1e12} ps at the seams")
        except SystemExit as e:
            failures.append(str(e))
        finally:
            write_tables(env.dir, path, held)
        if not complete:
            out = {k: v for k, v in out.items() if not k.startswith(("dyn_", "jump_"))}
    else:
        starts = [sim["start"] for sim, _ in runs if "start" in sim]
        if starts:
            out["start_ns"] = (max(starts) - T_RAMP) * 1e9

    # Book each part's ngspice CPU time and the whole bench's
    for part, (sim, _) in zip(parts, runs):
        spent = sum(c for name, c in CPU if name == sim.get("deck"))
        out[f"part{part['number']}_cpu_s"] = spent
        report(f"part {part['number']}: {sim.get('t_end', float('nan')) * 1e9:.1f} simulated ns, "
               f"{spent:.0f} CPU s")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    out["cpu_s"] = usage.ru_utime + usage.ru_stime
    if "sim_ns" in out:
        out["cpu_s_per_ns"] = out["cpu_s"] / out["sim_ns"]
    out["wall_s"] = time.time() - wall
    for k, v in out.items():
        print(f"{k} = {v}" if isinstance(v, (int, np.integer)) else f"{k} = {v:.4g}")
    if failures:
        print("pi bench failed: " + "; ".join(failures), file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
