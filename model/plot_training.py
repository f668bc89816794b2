#!/usr/bin/env python3
"""Training trace plot"""
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

MISSION, ALIGNED = 0x01, 0x02


def first_time(events, bit):
    return next((t for t, status in events if status & bit), None)


def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t, code, dcc, _ = zip(*result["trace"])
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 3.6), dpi=90)
    top.step(t, code, where="post", lw=0.8)
    top.set_ylabel("pi_code")
    bottom.step(t, dcc, where="post", lw=0.8, color="C1")
    bottom.set_ylabel("dcc")
    bottom.set_xlabel("time from reset release (µs)")

    # mark the sequencer's steps
    for bit, label in ((ALIGNED, "aligned"), (MISSION, "mission")):
        when = first_time(result["events"], bit)
        if when is not None:
            for ax in (top, bottom):
                ax.axvline(when, color="0.5", lw=0.6, ls="--")
            top.annotate(label, (when, max(code)), fontsize=7, ha="right", va="top", rotation=90)
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
    made_up = " (made-up parameters)" if "made-up" in result.get("note", "").lower() else ""
    start = result.get("start_code")
    start = f", from code {start}" if start is not None else ""
    top.set_title(f"tx_core on the stand-ins, corner {result['corner']}{made_up}, seed "
                  f"{result['seed']}{start}\nmission at {result['lock_time_us']:.2f} µs, "
                  f"pi_code {result['pi_code']}, dcc {result['dcc']}", fontsize=8)
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": "model/plot_training.py",
                                "Source": result.get("note", "")})
    print(f"wrote {path}", flush=True)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--params", help="CornerParams JSON: train on it first")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--start-code", type=int, default=None, help="interpolator code to start from")
    ap.add_argument("--result", help="train_result.json of an earlier run, instead of training")
    ap.add_argument("--run-dir", default=None)
    ap.add_argument("--out", default=str(ROOT / "doc" / "training_trace.png"))
    a = ap.parse_args()

    # train, or read a stored run
    if a.result:
        result = json.loads(Path(a.result).read_text())
        if not result.get("reached"):
            raise SystemExit(f"{a.result}: that run did not reach mission")
    elif a.params:
        from model.checks import load
        from model.train import train
        params = load(a.params)
        result = train(params, seed=a.seed, start_code=a.start_code, run_dir=a.run_dir)
        print(f"lock_time_us = {result['lock_time_us']:.3f}")
        print(f"pi_code = {result['pi_code']}")
        print(f"dcc = {result['dcc']}")
    else:
        raise SystemExit("give --params or --result")
    plot(result, a.out)


if __name__ == "__main__":
    main()
