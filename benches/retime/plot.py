#!/usr/bin/env python3
"""Plots one retime run (waves_align1.txt of a corner's run folder) to a small PNG:
the phases and ck_p, mux E and O outputs, E1 and O2 outputs with ck_p marked.
Usage: plot.py build/retime/<corner> out.png"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.common.spice import read_wrdata  # noqa: E402

names = "ck0 ck90 ck180 ck270 ckp emq emq_b omq omq_b e1q e1qb o1q o1qb o2q o2qb".split()
t, v = read_wrdata(Path(sys.argv[1]) / "waves_align1.txt")
w = dict(zip(names, v.T))
s = (t > 1.1e-9) & (t < 2.1e-9)
ps = t[s] * 1e12
fig, ax = plt.subplots(3, 1, figsize=(7, 5), sharex=True)
for n in ("ck0", "ck90", "ck180", "ck270"):
    ax[0].plot(ps, w[n][s], lw=0.8, label=n)
ax[0].plot(ps, w["ckp"][s], "k", lw=1.2, label="ck_p (8 GHz)")
for n, lab in (("emq", "mux E q"), ("emq_b", "mux E qb"), ("omq", "mux O q"), ("omq_b", "mux O qb")):
    ax[1].plot(ps, w[n][s], lw=0.9, label=lab)
for n, lab in (("e1q", "E1 q"), ("e1qb", "E1 qb"), ("o2q", "O2 q"), ("o2qb", "O2 qb")):
    ax[2].plot(ps, w[n][s], lw=0.9, label=lab)
for a in ax:
    a.grid(alpha=0.3)
    a.legend(fontsize=6, loc="upper right", ncol=5)
    a.set_ylabel("V")
ax[2].set_xlabel("time (ps)")
ax[0].set_title(f"retime bench, {Path(sys.argv[1]).name}: mux transitions at ck_p's rise", fontsize=9)
fig.tight_layout()
fig.savefig(sys.argv[2], dpi=80, metadata={"Software": "benches/retime/plot.py",
                                           "Source": f"retime bench run {Path(sys.argv[1]).name}"})
