#!/usr/bin/env python3
"""Interpolator steps plot"""
import argparse
import sys
from pathlib import Path

import numpy as np

LIMIT_PS = 6.0
COARSE_WINDOW_PS = (6.0, 9.5)


def read_transfer(folder):
    """Second-cycle phases of codes 0..127 and 0 again, from a pi bench run folder."""
    path = Path(folder) / "transfer.txt"
    if not path.is_file():
        raise SystemExit(f"pi_steps: {path} is missing")
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape != (129, 2) or not np.all(np.isfinite(table)):
        raise SystemExit(f"pi_steps: {path} does not hold the whole turn (129 codes)")
    return table[:, 1]


def main():
    ap = argparse.ArgumentParser(description="plots every step of the pi bench at each corner")
    ap.add_argument("runs", nargs="+", help="CORNER=FOLDER, a pi bench run folder for each corner")
    ap.add_argument("--label", required=True, help="the runs, as named under the plot")
    ap.add_argument("--out", default="doc/pi_steps.png")
    a = ap.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7.0, 5.0), sharex=True)
    for run in a.runs:
        corner, _, folder = run.partition("=")
        if not folder:
            raise SystemExit(f"pi_steps: `{run}` is not CORNER=FOLDER")
        path = read_transfer(folder)
        steps = np.diff(path)
        coarse = np.append(path[2:], path[1] + 500.0) - path[:-1]
        top.plot(np.arange(128), steps, ".-", ms=3, lw=0.6, label=corner)
        bottom.plot(np.arange(128), coarse[:128], ".-", ms=3, lw=0.6, label=corner)
        print(f"pi_steps: {corner}: one-code steps {steps.min():.2f} to {steps.max():.2f} ps, "
              f"two-code steps {coarse.min():.2f} to {coarse.max():.2f} ps")

    # Mark the limits
    top.axhline(LIMIT_PS, color="k", lw=0.8, ls="--")
    top.axhline(0.0, color="k", lw=0.8)
    for level in COARSE_WINDOW_PS:
        bottom.axhline(level, color="k", lw=0.8, ls="--")
    for seam in (32, 64, 96):
        for ax in (top, bottom):
            ax.axvline(seam, color="0.8", lw=0.6)
    top.set_ylabel("step to code + 1, ps")
    bottom.set_ylabel("step to code + 2, ps")
    bottom.set_xlabel("code")
    top.legend(ncol=4, fontsize=8, loc="lower center")
    fig.text(0.01, 0.005, f"doc/pi_steps.py, {a.label}", fontsize=7, color="0.4")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    fig.savefig(a.out, dpi=90, metadata={"Software": "doc/pi_steps.py", "Source": a.label})
    print(f"pi_steps: {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
