#!/usr/bin/env python3
"""Generates doc/channel_loss.png: SDD21 of benches/channel/channel.sp against frequency,
from the channel bench's own ac run (ngspice, 100 ohm differential ports), 8 GHz marked.

Run folder build/channel/plot/ (never the bench's own).
    python3 benches/channel/plot_channel.py
"""
import os
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
import channel_bench as cb  # noqa: E402

OUT = ROOT / "doc" / "channel_loss.png"


def main():
    os.environ["SIGNOFF_DIR"] = str(ROOT / "build" / "channel" / "plot")
    d = cb.run_dir()
    m, f, h = cb.run_ac(d)
    sel = f <= 40e9
    s21 = 20 * np.log10(np.abs(2 * h[sel]))
    loss8 = -m["sdd21_db"]
    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    ax.plot(f[sel] / 1e9, s21, lw=1.4, color="tab:blue", label="SDD21 (ngspice ac)")
    ax.axvline(8, color="gray", ls="--", lw=0.8)
    ax.axhspan(-6.3, -6.0, color="tab:green", alpha=0.25, lw=0, label="row: 6.0-6.3 dB at 8 GHz")
    ax.plot([8], [-loss8], "o", color="tab:red", ms=4)
    ax.annotate(f"8 GHz: -{loss8:.2f} dB", (8, -loss8), xytext=(12, -4.5), fontsize=8,
                arrowprops=dict(arrowstyle="-", lw=0.6))
    ax.set_xlim(0, 40)
    ax.set_ylim(-25, 0.5)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("SDD21 (dB)")
    ax.set_title("tickcleantx channel: package + board trace, 100 ohm diff.", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(OUT, dpi=100, metadata={"Software": "benches/channel/plot_channel.py"})
    print(f"wrote {OUT} ({OUT.stat().st_size // 1024} kB); loss_db = {loss8:.4f}")


if __name__ == "__main__":
    main()
