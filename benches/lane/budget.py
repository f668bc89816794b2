#!/usr/bin/env python3
"""Near-end jitter terms"""
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from benches.lane import analysis as an   # noqa: E402
from benches.lane.eyes import load_lane, progress, read_figures   # noqa: E402

UI = an.UI
T8 = 2 * UI
RUN_CAP = 4          # runs of this many equal bits or more share one group


def parity(tc, t_ck_fall):
    """True for a crossing that starts an even UI (less than a UI after ck_p's last fall), as
    analysis.even_odd classes them; crossings before the first fall are left out (None)."""
    j = np.searchsorted(t_ck_fall, tc) - 1
    out = np.full(len(tc), None, dtype=object)
    ok = j >= 0
    out[ok] = ((tc[ok] - t_ck_fall[j[ok]]) % T8) < UI
    return out


def jitter_terms(tc, rising, t_ck_fall):
    """Peak-to-peak terms of the near-end crossing jitter against the 62.5 ps grid, fitted
    together by least squares over the crossings that end a run and have a ck_p fall before them.

    duty: the step between the even and the odd crossings (half the even-to-odd difference).
    pattern: the spread over groups of edge direction and the length of the run that the edge
    ends (1 to RUN_CAP bits): the driver's ISI, its reflections within RUN_CAP UI, and any
    rise-to-fall offset. rest: the peak to peak of what neither explains."""
    tc = np.asarray(tc, float)
    rising = np.asarray(rising, bool)
    if len(tc) != len(rising):
        raise an.MeasureError("crossings and their directions differ in number")
    total, r = an.grid_jitter(tc)

    # classes: parity, and direction with the run before each edge
    even = parity(tc, np.asarray(t_ck_fall, float))
    runs = np.minimum(np.rint(np.diff(tc) / UI).astype(int), RUN_CAP)
    if np.any(runs < 1):
        raise an.MeasureError("two crossings less than half a UI apart")
    keep = np.array([e is not None for e in even])
    keep[0] = False
    odd = np.array([e is False for e in even])[keep]
    key = (np.r_[0, runs] * 2 + rising.astype(int))[keep]
    groups = np.unique(key)
    if odd.sum() < 5 or (~odd).sum() < 5:
        raise an.MeasureError("too few even or odd crossings")
    if len(groups) < 2:
        raise an.MeasureError("a single pattern group")

    # joint fit: one step for odd crossings, one level a group
    X = np.column_stack([odd.astype(float)] + [(key == g).astype(float) for g in groups])
    coef, *_ = np.linalg.lstsq(X, r[keep], rcond=None)
    rest = r[keep] - X @ coef
    return dict(total=float(total), duty=float(abs(coef[0])),
                pattern=float(coef[1:].max() - coef[1:].min()),
                rest=float(rest.max() - rest.min()), groups=len(groups),
                crossings=int(keep.sum()))


def near_crossings(run_dir):
    """Near-end crossings of a lane run in its judged window, as the lane bench takes them,
    with their directions and ck_p's falls; the run's own jitter figure must come out again."""
    t, w, vdd, m = load_lane(run_dir)
    f = read_figures(Path(run_dir) / "command.log")
    for k in ("data_start_ns", "bits_checked", "near_jitter_pp_ps", "near_crossings"):
        if k not in f:
            raise SystemExit(f"{run_dir}: {k} missing from command.log")
    t_near = f["data_start_ns"] * 1e-9 + 2 * UI
    n_bits = int(f["bits_checked"]) + 1
    m_ = t >= t_near - UI
    tt = t[m_]
    vn = (w["v(out_p)"] - w["v(out_n)"])[m_]
    ck = (w["v(xl.ck_p)"] - w["v(xl.ck_n)"])[m_]
    mt = (tt >= t_near) & (tt <= t_near + n_bits * UI)
    tc = an.crossings(tt[mt], vn[mt], 0.0)
    rise = an.crossings(tt[mt], vn[mt], 0.0, +1)
    rising = np.isin(tc, rise)
    t_fall = an.crossings(tt, ck, 0.0, -1)
    pp = an.grid_jitter(tc)[0] * 1e12
    if len(tc) != int(f["near_crossings"]) or f"{pp:.4g}" != f"{f['near_jitter_pp_ps']:.4g}":
        raise SystemExit(f"{run_dir}: {len(tc)} crossings and {pp:.4g} ps from lane.txt, "
                         f"{f['near_crossings']:.0f} and {f['near_jitter_pp_ps']:.4g} ps in "
                         "command.log")
    return tc, rising, t_fall, f
