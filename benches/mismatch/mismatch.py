#!/usr/bin/env python3
"""Mismatch bench"""
import argparse
import copy
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

# named fixed seeds of numpy's default_rng, sigma 10 mV of delvtrand a device line
SEEDS = {"mm_s1": 5101, "mm_s2": 5209, "mm_s3": 5303, "mm_s4": 5407, "mm_s5": 5501,
         "mm_s6": 5623, "mm_s7": 5701, "mm_s8": 5807}
BENCH_SEEDS = 2
LANE_CORNER = "ss_cold"
LANE_SEED = "mm_s1"


# The lane instance that a deck's own placement of a cell stands for: the mux deck's mux4, latch
# and cmlmux are mux E and what loads it, the duty deck's clkbuf8, bbpd and drive path are the
# lane's, so the duty table and the lane carry one draw.
LANE = "tx_lane"
STANDS_FOR = {"align_path": ("xa",), "drive_path": ("xd",), "clkbuf8": ("xa", "xck8"),
              "pi": ("xa", "xpi"), "bbpd": ("xa", "xpd"), "mux4": ("xmuxe",),
              "rtlatch": ("xd", "xe1"), "cmlmux": ("xd", "xdrv"), "bias": ("xd", "xbias"),
              "sampler": ("xsmp",)}


def levels_text(name=LANE, seen=None):
    """A level above the leaves from top/, with the levels it includes written in place."""
    seen = set() if seen is None else seen
    if name in seen:
        raise SystemExit(f"top/{name}.sp is included twice")
    seen.add(name)
    out = []
    for line in (ROOT / "top" / f"{name}.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith(".inc"):
            if len(words) != 2 or not words[1].endswith(".sp") or "/" in words[1]:
                raise SystemExit(f"top/{name}.sp: include not of a level beside it: {line}")
            out.append(levels_text(words[1][:-3], seen))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def per_instance(cells_text, seed=None):
    """The lane with a copy of every subcircuit for each instance (R29), delvtrand drawn on it in
    the copies' order when a seed is given, and each cell a deck can place under its own name
    as the lane instance it stands for. Returns the text, the copies' device count and the
    lane's device count from the hierarchy."""
    from benches.common.mismatch import (with_mismatch, expand, expanded_device_count,
                                         device_count, renamed)
    from benches.common.spice import CELLS
    missing = [c for c in CELLS if c not in STANDS_FOR]
    if missing:
        raise SystemExit(f"no lane instance for a deck's own {', '.join(missing)}")
    text = cells_text + "\n" + levels_text()
    try:
        lane, names = expand(text, LANE)
        counted, lane_count = device_count(lane), expanded_device_count(text, LANE)
        drawn = lane if seed is None else with_mismatch(lane, seed)
        aliases = [renamed(drawn, names[path], cell) for cell, path in STANDS_FOR.items()]
    except (ValueError, KeyError) as e:
        raise SystemExit(f"per-instance netlist: {e!r}")
    return drawn + "".join(aliases), counted, lane_count


def check_decks(env):
    """Every deck of a seed places each cell at most once at its top level: a second placement
    would share the first one's copy and draw."""
    from benches.common.mismatch import top_instances
    from benches.lane import analysis as an
    for deck in sorted(env.dir.glob("*.sp")):
        placed = top_instances(deck.read_text())
        twice = sorted({c for c in placed if placed.count(c) > 1 and c in STANDS_FOR})
        if twice:
            raise an.MeasureError(f"{deck.name} places {', '.join(twice)} twice at its top level")


def seed_env(base, name, seed):
    """The corner's run environment with its own folder and a per-instance netlist whose every
    device line carries delvtrand from the seed. The seedless netlist has the same copies, as
    the duty run starts from its operating point."""
    from benches.common.mismatch import SIGMA_VT
    from benches.lane import paths
    cells = base.netlist.read_text()
    text, counted, lane_count = per_instance(cells, seed)
    paths.progress(f"{name}: {counted} devices in the per-instance copies, {lane_count} in the "
                   f"lane's hierarchy")
    if counted != lane_count or counted == 0:
        raise SystemExit(f"{name}: {counted} devices drawn against the lane's {lane_count}")
    env = copy.copy(base)
    env.dir = base.dir / name
    env.dir.mkdir(parents=True, exist_ok=True)
    (env.dir / ".spiceinit").write_text((base.dir / ".spiceinit").read_text())
    env.levels_in_netlist = True
    env.netlist = env.dir / "cells.spice"
    env.netlist.write_text(f"* tx_lane's copies with delvtrand from seed {seed}, sigma "
                           f"{SIGMA_VT * 1e3:.0f} mV\n" + text)
    env.seedless_netlist = env.dir / "cells_seedless.spice"
    env.seedless_netlist.write_text("* tx_lane's copies without mismatch\n"
                                    + per_instance(cells)[0])
    return env, counted


def one_seed(env, name, command, with_lane):
    """Transistor runs and training at one seed, then the lane when asked; returns the seed's
    figures."""
    from benches.lane import lane
    from benches.lane import paths
    from benches.lane import analysis as an
    from benches.mismatch import measure as ms

    cpu0 = lane.cpu_now()
    m = lane.model_part(env, command, 1)
    if not m["train"]["reached"]:
        raise an.MeasureError(f"training stopped without mission ({m['train']['reason']})")
    f = dict(pi_code=m["pi_code"], dcc=m["dcc"], training_start_code=m["start_code"],
             sampler_offset_mv=float(m["smp"]["sampler_offset_mv"]))
    if lane.align_failures(m["align"]):
        raise an.MeasureError("; ".join(lane.align_failures(m["align"])))
    if m["turn"] is None:
        raise an.MeasureError("the alignment table has no early-to-late turn")
    f["turn_code"] = float(m["turn"])
    t = m["align"]
    for c, frac, phase in zip(t["codes"], t["early"], t["phase_ps"]):
        f[f"align_code_{c % 128}_early_fraction"] = float(frac)
        f[f"align_code_{c % 128}_phase_ps"] = float(phase)

    # offset and distance from the table
    f["bbpd_offset_ps"] = ms.bbpd_offset_ps(m["turn"], t["codes"], t["phase_ps"])
    f["trained_code_distance"] = an.code_distance(m["pi_code"], m["turn"])
    duty = m["duty"]
    f["even_minus_odd_ps"] = ms.even_minus_odd_at(duty["duty_codes"],
                                                  duty["even_minus_odd_ps"], m["dcc"])
    f["model_cpu_s"] = lane.cpu_now() - cpu0
    paths.progress(f"{name}: turn {f['turn_code']:.2f}, bbpd offset {f['bbpd_offset_ps']:+.2f} ps, "
                   f"pi_code {m['pi_code']} ({f['trained_code_distance']:.2f} from the turn), "
                   f"dcc {m['dcc']} even - odd {f['even_minus_odd_ps']:+.2f} ps, "
                   f"{f['model_cpu_s']:.0f} CPU s")

    # whole lane at the trained codes
    if with_lane:
        cpu1 = lane.cpu_now()
        t, w = lane.lane_part(env, m)
        lf = lane.lane_figures(t, w, env.vdd, m)[0]
        if lf["lane_pi_code_changes"] or lf["lane_dcc_changes"]:
            raise an.MeasureError(f"tx_core drove codes other than pi_code {m['pi_code']}, "
                                  f"dcc {m['dcc']} in the lane")
        f.update(lane_far_eye_height_mv=lf["far_eye_height_mv"],
                 lane_far_eye_width_ui=lf["far_eye_width_ui"], lane_errors=int(lf["errors"]),
                 lane_bits_checked=int(lf["bits_checked"]),
                 lane_even_minus_odd_ps=lf["even_minus_odd_ps"],
                 lane_even_odd_table_gap_ps=lf["even_odd_table_gap_ps"],
                 lane_replica_phase_ps=lf["lane_replica_phase_ps"],
                 lane_cpu_s=lane.cpu_now() - cpu1)
        paths.progress(f"{name}: lane far eye {lf['far_eye_height_mv']:.1f} mV "
                       f"{lf['far_eye_width_ui']:.3f} UI, {lf['errors']} errors, even - odd "
                       f"{lf['even_minus_odd_ps']:+.2f} ps, {f['lane_cpu_s']:.0f} CPU s")
    f["cpu_s"] = lane.cpu_now() - cpu0
    return f


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--seeds", type=int, default=BENCH_SEEDS, help="the first N named seeds")
    ap.add_argument("--lane", choices=("auto", "none"), default="auto",
                    help=f"auto: the whole lane at seed {LANE_SEED} when the corner is {LANE_CORNER}")
    ap.add_argument("--build", default="mismatch", help="run folder under build/ by hand")
    ap.add_argument("--jobs", type=int, default=1, choices=(1, 2),
                    help="seeds at once (2 by hand; CPU seconds are then given for the whole run only)")
    a = ap.parse_args()
    from benches.lane import lane
    from benches.lane import paths
    from benches.lane import analysis as an
    from benches.common.spice import Env
    from benches.mismatch import measure as ms

    lane.check_setup(False)
    names = list(SEEDS)[:a.seeds]
    if len(names) < a.seeds or a.seeds < 1:
        raise SystemExit(f"{a.seeds} seeds asked, {len(SEEDS)} named")
    base = Env(a.build, a.corner)
    with_lane = a.lane == "auto" and base.corner == LANE_CORNER
    command = " ".join(["python3 benches/mismatch/mismatch.py"] + sys.argv[1:])
    cpu0 = lane.cpu_now()
    paths.progress(f"mismatch at {base.corner}: seeds " + ", ".join(f"{n} ({SEEDS[n]})" for n in names)
                   + ", delvtrand sigma 10 mV a device line"
                   + (f"; whole lane at {LANE_SEED}" if with_lane else "; no lane"))

    # every seed, its failure kept and the next one run
    results, fails = {}, []

    def attempt(k, name):
        env, devices = seed_env(base, name, SEEDS[name])
        paths.progress(f"{name}: seed {SEEDS[name]} on {devices} devices ({k} of {len(names)})")
        try:
            figures = one_seed(env, name, command, with_lane and name == LANE_SEED)
            check_decks(env)
            results[name] = figures
        except (an.MeasureError, SystemExit, Exception) as e:
            fails.append(f"{name}: {e}")
            paths.progress(f"{name} failed: {e}")

    if a.jobs == 1:
        for k, name in enumerate(names, 1):
            attempt(k, name)
    else:
        from concurrent.futures import ThreadPoolExecutor
        with ThreadPoolExecutor(a.jobs) as pool:
            list(pool.map(attempt, range(1, len(names) + 1), names))
        # CPU seconds of one seed mix with the other's while two run at once
        for f in results.values():
            for key in ("cpu_s", "model_cpu_s", "lane_cpu_s"):
                f.pop(key, None)
    results = {n: results[n] for n in names if n in results}

    # figures a seed
    for name, f in results.items():
        for key, value in f.items():
            lane.emit(f"{name}_{key}", value)

    # devices drawn, against the lane's own count
    _, counted, lane_count = per_instance(base.netlist.read_text())
    lane.emit("mm_devices", counted)
    lane.emit("mm_lane_devices", lane_count)

    # worst over the seeds
    lane.emit("mm_seeds", len(names))
    lane.emit("mm_seeds_measured", len(results))
    if not fails:
        res = list(results.values())
        lane.emit("mm_bbpd_offset_ps_worst", ms.worst(f["bbpd_offset_ps"] for f in res))
        lane.emit("mm_trained_code_distance_worst", ms.worst(f["trained_code_distance"] for f in res))
        eo = [f["even_minus_odd_ps"] for f in res] + [f["lane_even_minus_odd_ps"] for f in res
                                                      if "lane_even_minus_odd_ps" in f]
        lane.emit("mm_even_odd_ps_worst", ms.worst(eo))
        lane.emit("mm_sampler_offset_mv_worst", ms.worst(f["sampler_offset_mv"] for f in res))
        if with_lane:
            f = results[LANE_SEED]
            lane.emit("mm_far_eye_height_mv", float(f["lane_far_eye_height_mv"]))
            lane.emit("mm_far_eye_width_ui", float(f["lane_far_eye_width_ui"]))
            lane.emit("mm_errors", int(f["lane_errors"]))
    lane.emit("cpu_s", lane.cpu_now() - cpu0)
    if fails:
        raise SystemExit("mismatch: " + "; ".join(fails))


if __name__ == "__main__":
    main()
