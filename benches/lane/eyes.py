#!/usr/bin/env python3
"""Far-end eyes and margin scan"""
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from benches.lane import analysis as an   # noqa: E402

UI = an.UI
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
FIGURE_LINE = re.compile(r"([A-Za-z_]\w*) = (\S+)")


def progress(msg):
    print(msg, flush=True)


def read_figures(path):
    """The `name = number` lines of a command.log; every other line is progress."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no such command.log")
    figures = {}
    for line in path.read_text().splitlines():
        m = FIGURE_LINE.fullmatch(line.strip())
        if not m:
            continue
        try:
            figures[m[1]] = float(m[2])
        except ValueError:
            raise SystemExit(f"{path}: figure {m[1]} is not a number ({m[2]})")
    return figures


def run_commit(folder, given=None):
    """The commit named on the command line, else the HEAD of the clone that holds the run."""
    if given:
        return given
    r = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise SystemExit(f"{folder}: no git clone around the run, so its commit is unknown; "
                         "give --commit")
    return r.stdout.strip()


def worst_corner(figures_by_corner):
    """Corner of the smallest far-end eye height (the smaller width breaks a tie)."""
    if not figures_by_corner:
        raise SystemExit("no corner to choose from")
    keys = {}
    for corner, f in figures_by_corner.items():
        if "far_eye_height_mv" not in f or "far_eye_width_ui" not in f:
            raise SystemExit(f"{corner}: far-end eye figures missing from its command.log")
        keys[corner] = (f["far_eye_height_mv"], f["far_eye_width_ui"])
    return min(keys, key=keys.get)


def load_lane(run_dir):
    """Waveforms of a lane run folder as the lane bench saved them, its vdd and model part."""
    from benches.lane import lane
    from benches.common.spice import read_wrdata
    run_dir = Path(run_dir)
    for name in ("lane.txt", "model_part.json", "header.spice", "command.log"):
        if not (run_dir / name).is_file():
            raise SystemExit(f"{run_dir}: {name} missing")
    m = json.loads((run_dir / "model_part.json").read_text())
    vdd = [line.split("=", 1)[1] for line in (run_dir / "header.spice").read_text().splitlines()
           if line.startswith(".param vdd=")]
    if not vdd:
        raise SystemExit(f"{run_dir}: header.spice gives no vdd")
    t, y = read_wrdata(run_dir / "lane.txt")
    names = lane.LANE_VECS.split()
    if y.shape[1] != len(names):
        raise SystemExit(f"{run_dir}: lane.txt holds {y.shape[1]} vectors, the bench saves "
                         f"{len(names)}")
    return t, {n: y[:, i] for i, n in enumerate(names)}, float(vdd[0]), m


def far_end(run_dir):
    """Far-end waveform and eye of a lane run folder, measured again as the lane bench does."""
    from benches.lane import lane
    t, w, vdd, m = load_lane(run_dir)
    try:
        f, far, tt, vf = lane.lane_figures(t, w, vdd, m)
    except an.MeasureError as e:
        raise SystemExit(f"{run_dir}: {e}")

    # the waveform must give the figures that the run printed
    logged = read_figures(run_dir / "command.log")
    for k in ("far_eye_height_mv", "far_eye_width_ui"):
        if k not in logged:
            raise SystemExit(f"{run_dir}: {k} missing from command.log")
        if f"{f[k]:.4g}" != f"{logged[k]:.4g}":
            raise SystemExit(f"{run_dir}: {k} is {f[k]:.4g} from lane.txt, {logged[k]:.4g} "
                             "in command.log")
    return f, far, tt, vf


def phase_matrix(t, v, far, phases):
    """Samples of every bit of the eye at each phase after the eye's own start (phases x bits)."""
    k = np.arange(far["bits"])
    return np.array([an.sample(t, v, far["t0"] + k * UI + p) for p in phases])


def phase_scan(t, v, far, step=0.25e-12):
    """Eye height (lowest one - highest zero) at each sampling phase from the eye's centre,
    over one UI (-UI/2 to UI/2); negative where the eye is closed."""
    offsets = np.arange(-UI / 2, UI / 2 - step / 2, step)
    centre = far["centre_abs"] - far["t0"]
    S = phase_matrix(t, v, far, (centre + offsets) % UI)
    lab = np.asarray(far["labels"], bool)
    return offsets, S[:, lab].min(axis=1) - S[:, ~lab].max(axis=1)


def longest_open(is_open):
    """Longest run of True on a circle."""
    is_open = np.asarray(is_open, bool)
    if is_open.all():
        return len(is_open)
    if not is_open.any():
        return 0
    rolled = np.roll(is_open, -int(np.argmin(is_open)))
    best = run = 0
    for x in rolled:
        run = run + 1 if x else 0
        best = max(best, run)
    return best


def threshold_scan(t, v, far, levels, step=0.25e-12):
    """Eye width in UI at each threshold: the longest span of phases over which every one lies
    above the threshold and every zero below it."""
    phases = np.arange(0, UI, step)
    S = phase_matrix(t, v, far, phases)
    lab = np.asarray(far["labels"], bool)
    ones_min, zeros_max = S[:, lab].min(axis=1), S[:, ~lab].max(axis=1)
    widths = [longest_open((ones_min > x) & (zeros_max < x)) * step / UI for x in levels]
    return np.asarray(levels, float), np.array(widths)


def check_scan(far, heights, widths_at_zero):
    """The scans must give the eye's own height and width at their best phase and at 0 V."""
    if abs(heights.max() - far["height"]) > 1e-6:
        raise SystemExit(f"phase scan peaks at {heights.max()*1e3:.2f} mV, the eye is "
                         f"{far['height']*1e3:.2f} mV")
    if abs(widths_at_zero - far["width_ui"]) > 1e-9:
        raise SystemExit(f"threshold scan gives {widths_at_zero:.3f} UI at 0 V, the eye "
                         f"{far['width_ui']:.3f} UI")


# ---------------------------------------------------------------- plots

def draw_eye(ax, tt, vf, far):
    t0 = far["centre_abs"] - UI
    for k in range(far["bits"] - 2):
        a = t0 + k * UI
        sel = (tt >= a) & (tt <= a + 2 * UI)
        ax.plot((tt[sel] - a) * 1e12, vf[sel] * 1e3, color="C0", lw=0.4)
    ax.set_xlim(0, 2 * UI * 1e12)
    ax.grid(alpha=0.3)


def save_small(fig, path, limit_kb):
    import io
    from PIL import Image
    # a palette of 64 colours keeps the antialiased traces and stays small
    buf = io.BytesIO()
    fig.savefig(buf, format="png")
    buf.seek(0)
    Image.open(buf).convert("RGB").quantize(64).save(path, optimize=True)
    size = Path(path).stat().st_size / 1e3
    progress(f"wrote {path} ({size:.0f} kB)")
    if size > limit_kb:
        raise SystemExit(f"{path} is {size:.0f} kB, more than {limit_kb} kB")


def plot_eyes(path, runs, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(2, 2, figsize=(8, 5.6), dpi=72, sharex=True, sharey=True)
    for ax, corner in zip(axes.flat, CORNERS):
        f, far, tt, vf = runs[corner]
        draw_eye(ax, tt, vf, far)
        ax.set_title(f"{corner}: {f['far_eye_height_mv']:.0f} mV, "
                     f"{f['far_eye_width_ui']:.2f} UI, {f['errors']:.0f} errors", fontsize=9)
    for ax in axes[1]:
        ax.set_xlabel("time (ps), centre at 62.5")
    for ax in axes[:, 0]:
        ax.set_ylabel("far-end differential (mV)")
    fig.suptitle(f"far-end eyes, PRBS7, pi_code and dcc as trained; {label}", fontsize=9)
    fig.tight_layout()
    save_small(fig, path, 150)


def plot_scan(path, corner, offsets, heights, levels, widths, far, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=72)
    a1.plot(offsets / UI, heights * 1e3, color="C0")
    a1.axhline(0, color="k", lw=0.6)
    a1.set_xlabel("sampling phase from the eye centre (UI)")
    a1.set_ylabel("eye height (mV)")
    a1.set_title(f"height against phase, {far['height']*1e3:.0f} mV at best", fontsize=9)
    a2.plot(levels * 1e3, widths, color="C1")
    a2.set_xlabel("threshold (mV, differential)")
    a2.set_ylabel("eye width (UI)")
    a2.set_title(f"width against threshold, {far['width_ui']:.2f} UI at 0 V", fontsize=9)
    for ax in (a1, a2):
        ax.grid(alpha=0.3)
    fig.suptitle(f"far-end margin scan at {corner} (smallest far eye); {label}", fontsize=9)
    fig.tight_layout()
    save_small(fig, path, 100)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("spec", help="a sign-off run's spec folder (holds lane/CORNER/)")
    ap.add_argument("--eyes", default="doc/eyes.png")
    ap.add_argument("--scan", default="doc/margin_scan.png")
    ap.add_argument("--commit", default=None, help="commit of the run (default: the clone's HEAD)")
    a = ap.parse_args()
    spec = Path(a.spec).resolve()
    label = f"sign-off run at {run_commit(spec, a.commit)}"

    # far eyes at the four corners
    runs = {}
    for corner in CORNERS:
        progress(f"reading {spec / 'lane' / corner}")
        runs[corner] = far_end(spec / "lane" / corner)
        f = runs[corner][0]
        progress(f"{corner}: far eye {f['far_eye_height_mv']:.1f} mV, "
                 f"{f['far_eye_width_ui']:.3f} UI")
    plot_eyes(a.eyes, runs, label)

    # margin scan at the smallest far eye
    corner = worst_corner({c: r[0] for c, r in runs.items()})
    f, far, tt, vf = runs[corner]
    progress(f"margin scan at {corner}")
    offsets, heights = phase_scan(tt, vf, far)
    top = 0.5 * (np.abs(vf).max())
    levels = np.linspace(-top, top, 81)
    levels[40] = 0.0
    levels, widths = threshold_scan(tt, vf, far, levels)
    check_scan(far, heights, widths[40])
    open_phases = offsets[heights > 0]
    if not len(open_phases):
        raise SystemExit(f"{corner}: the far eye is closed at every phase")
    progress(f"{corner}: open over {open_phases.min()/UI:+.3f} to {open_phases.max()/UI:+.3f} UI "
             f"of the centre; width {widths[40]:.3f} UI at 0 V")
    plot_scan(a.scan, corner, offsets, heights, levels, widths, far, label)


if __name__ == "__main__":
    main()
