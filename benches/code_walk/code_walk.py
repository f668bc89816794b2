#!/usr/bin/env python3
"""Code walk bench"""
import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.code_walk import measure as ms      # noqa: E402
from benches.common.spice import Env, Session, read_wrdata, run   # noqa: E402
from benches.cosim import cosim                  # noqa: E402
from benches.lane import analysis as an          # noqa: E402
from benches.lane import lane, paths             # noqa: E402

# Walk down across the seam at 64: a step down shortens ck0's period, and a step down across a
# seam is the one that cuts a mixing node's restore window
START_CODE = 66
WRITE_CODE = 62
WRITE_WORDS = 0
DCC_CODE = 8

T2 = ms.T2
STEP = 0.5e-9            # stop, read the bus and report this often
T_MAX = 20e-9            # the deck's stop: a walk not over by then fails the bench
SETTLED = 4 * T2         # run on this long after the bus's last change
BUS_READ = 25e-12
T_JUDGE = lane.T_RST     # rises are counted from the reset's release
VECS = "v(ck0) v(xl.ck90) " + " ".join(f"v({n})" for n in lane.PI_NODES)


def bias_start(env):
    """Operating point of the duty path's circuit, which the lane's start takes its bias loop
    capacitors from."""
    text, _ = paths.duty_deck(env, paths.mux_source(env))
    deck = env.dir / "bias_op.sp"
    deck.write_text(paths.circuit_lines(text)
                    + ".control\nop\nprint all > bias_op_nodes.txt\n.endc\n.end\n")
    run(deck, env.dir)
    return paths.op_nodes(env.dir / "bias_op_nodes.txt")


def read_walk(env):
    t, y = read_wrdata(env.dir / "walk.txt")
    return t, {name: y[:, i] for i, name in enumerate(VECS.split())}


def bus(t, w, vdd):
    """(time, code) of the code bus's first value and of each change, read every BUS_READ."""
    times = np.arange(lane.T_CODES, t[-1], BUS_READ)
    times = times[times <= t[-1]]
    bits = [w[f"v({n})"] for n in lane.PI_NODES]
    return ms.bus_changes(times, ms.bus_codes(t, bits, vdd, times))


def walk(env, deck, write):
    """Runs the deck until the bus has held the written code for SETTLED, or to T_MAX."""
    session = Session(deck, env.dir)
    try:
        for k in range(1, int(round(T_MAX / STEP)) + 1):
            t_now = k * STEP
            session.run_to(t_now, first=(k == 1))
            session.cmd(f"wrdata walk.txt {VECS}")
            if t_now <= lane.T_CODES + BUS_READ:
                continue
            t, w = read_walk(env)
            changes = bus(t, w, env.vdd)
            held = t_now - changes[-1][0]
            paths.progress(f"code_walk: {t_now * 1e9:.1f} ns, pi_code {changes[-1][1]} on the "
                           f"bus for {held * 1e9:.2f} ns")
            if changes[-1][1] == write and len(changes) > 1 and held >= SETTLED:
                break
    finally:
        session.close()
    return read_walk(env)


def figures(t, w, vdd, start, write, f):
    """Figures of the walk into f; raises MeasureError where the run cannot give them."""
    # code bus
    changes = bus(t, w, vdd)
    codes = [c for _, c in changes]
    print("# pi_code on the bus: " + ", ".join(f"{c} from {x * 1e9:.3f} ns" for x, c in changes),
          flush=True)
    f["bus_first_code"] = codes[0]
    f["bus_last_code"] = codes[-1]
    f["bus_changes"] = len(codes) - 1
    f["bus_largest_step_codes"] = ms.largest_step(codes)
    hold = ms.shortest_hold(changes)
    if hold is not None:
        f["bus_shortest_hold_ns"] = hold * 1e9
    if codes[0] != start:
        raise ms.MeasureError(f"the bus starts at {codes[0]}, not at MAN_PI {start}")
    if len(codes) < 2:
        raise ms.MeasureError("the write never reached the bus")
    if codes[-1] != write:
        raise ms.MeasureError(f"the walk ends at {codes[-1]}, not at {write}, by "
                              f"{t[-1] * 1e9:.2f} ns")
    t_first, t_last = changes[1][0], changes[-1][0]

    # ck0 (slice I') and ck90 (slice Q') against one rise a period
    t_end = t[-1]
    for name, vec in (("ck0", "v(ck0)"), ("ck90", "v(xl.ck90)")):
        rises = an.crossings(t, w[vec], vdd / 2, +1)
        phase = ms.clock_phase(rises, T_JUDGE, t_first)
        expected, lost, extra = ms.rise_slots(rises, phase, T_JUDGE, t_end)
        f[f"{name}_rises_expected"] = expected
        f[f"{name}_lost_rises"] = lost
        f[f"{name}_extra_rises"] = extra
        if name == "ck0":
            shortest, longest = ms.periods(rises, T_JUDGE, t_end)
            f["ck0_period_min_ps"] = shortest * 1e12
            f["ck0_period_max_ps"] = longest * 1e12
            near = rises[(rises > t_first - 2 * T2) & (rises <= t_end)]
            if len(near) > 1:
                print(f"# ck0 periods from {near[0] * 1e9:.3f} ns (ps): "
                      + " ".join(f"{x * 1e12:.1f}" for x in np.diff(near)), flush=True)

            # phase moved by the walk, from the rises that the last code set
            try:
                after = ms.clock_phase(rises, t_last + 1.5 * T2, t_end)
                f["ck0_phase_moved_ps"] = float(an.wrap(after - phase, T2)) * 1e12
            except ms.MeasureError as e:
                print(f"# ck0's phase after the walk not measured: {e}", flush=True)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--start", type=int, default=START_CODE, help="MAN_PI from reset")
    ap.add_argument("--write", type=int, default=WRITE_CODE, help="code written to MAN_PI")
    ap.add_argument("--words", type=int, default=WRITE_WORDS,
                    help="word cycles from reset's release to the write's setup phase")
    ap.add_argument("--at", nargs="*", default=[],
                    help="param=value overrides by hand, e.g. wire_scale=2")
    a = ap.parse_args()
    tools = [x for x in ("ngspice", "iverilog", "vvp") if shutil.which(x) is None]
    if tools:
        raise SystemExit("code walk cannot start: not on PATH: " + ", ".join(tools))
    env = Env("code_walk", a.corner, **dict(x.split("=", 1) for x in a.at))
    cpu0 = lane.cpu_now()

    # bias loop's start, then tx_lane with tx_core taking one write
    paths.progress(f"code_walk: duty path's operating point at {env.corner}")
    op = bias_start(env)
    vvp = cosim.build(env.dir, manual=(a.start, DCC_CODE), write=(a.words, a.write))
    deck = env.dir / "walk.sp"
    deck.write_text(lane.lane_deck(env, vvp, op, t_stop=T_MAX, save=VECS))
    paths.progress(f"code_walk: tx_lane from pi_code {a.start}, MAN_PI {a.write} written "
                   f"{a.words} words after reset's release, at most {T_MAX * 1e9:.0f} ns")
    t, w = walk(env, deck, a.write)

    # figures
    f, failed = {"walk_sim_ns": t[-1] * 1e9}, None
    try:
        figures(t, w, env.vdd, a.start, a.write, f)
    except ms.MeasureError as e:
        failed = str(e)
    for name, value in f.items():
        lane.emit(name, value)
    lane.emit("cpu_s", lane.cpu_now() - cpu0)
    if failed:
        raise SystemExit(f"code walk measure failed: {failed}")


if __name__ == "__main__":
    main()
