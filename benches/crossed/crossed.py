#!/usr/bin/env python3
"""Block benches at the crossed corners"""
import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.common.spice import PDK, ROOT, netlist_text  # noqa: E402

# Process, supply and temperature crossed against each other and against the passives. The
# locked corners stay as they are; each case writes its own header in their form.
CASES = {
    "ff_hot_low": dict(process="ff", vdd=0.665, temp=105, res_scale=0.85, cap_scale=0.85),
    "ss_cold_high": dict(process="ss", vdd=0.735, temp=-40, res_scale=1.15, cap_scale=1.15),
    "ss_fast_rc": dict(process="ss", vdd=0.665, temp=25, res_scale=0.85, cap_scale=0.85),
    "ff_slow_rc": dict(process="ff", vdd=0.735, temp=25, res_scale=1.15, cap_scale=1.15),
}


def at_most(limit):
    return lambda x: x <= limit


def at_least(limit):
    return lambda x: x >= limit


def magnitude_at_most(limit):
    return lambda x: abs(x) <= limit


def equal(value):
    return lambda x: x == value


# Each block's shortest bench, its cells and the figures judged against the block's budget
# ("tickcleantx: architecture", Blocks and Budgets). Other printed figures are kept in the log.
BENCHES = {
    "clkbuf8": dict(
        command=["benches/clkbuf8/clkbuf8.py"], cells=["clkbuf8", "rtlatch", "cmlmux"],
        judge={"step_min_ps": ("> 0", at_least(1e-3)),
               "step_max_ps": ("<= 1.4", at_most(1.4)),
               "trim_range_ps": (">= 16", at_least(16.0)),
               "code31_minus_code16_ps": ("within ±0.1", magnitude_at_most(0.1)),
               "supply_jitter_pp_ps": ("<= 3", at_most(3.0)),
               "power_mw": ("<= 3", at_most(3.0))},
        show=["even_odd_untrimmed_ps"]),
    "tail": dict(
        command=["benches/tail/tail_bench.py"], cells=["bias", "cmlmux"],
        judge={"tail_ma_3sigma_low": (">= 7.36", at_least(7.36)),
               "swing_mvppd_3sigma_low": (">= 337", at_least(337.0)),
               "bias_mw": ("<= 1", at_most(1.0))},
        show=["tail_ma_nominal", "swing_mvppd_nominal", "edge_20_80_ps", "cmlmux_mw"]),
    "retime": dict(
        command=["benches/retime/retime.py", "--no-sweep"], cells=["mux4", "rtlatch", "cmlmux"],
        judge={"bits_ok_at_ck8_rise": ("= 1", equal(1)),
               "margin_e_ps": (">= 20", at_least(20.0)),
               "margin_o_ps": (">= 20", at_least(20.0)),
               "hold_e_ps": (">= 20", at_least(20.0)),
               "hold_o_ps": (">= 20", at_least(20.0)),
               "ready_e_ps": ("> 0", at_least(1e-3)),
               "ready_o_ps": ("> 0", at_least(1e-3)),
               "latch_swing_v": (">= 0.3", at_least(0.3)),
               "p_mux4_mw": ("<= 0.5", at_most(0.5))},
        show=["mux_tcq_ps", "mux_tcq_max_ps"]),
    "driver": dict(
        command=["benches/driver/driver_bench.py"], cells=["bias", "rtlatch", "cmlmux"],
        judge={"far_errors": ("= 0", equal(0)),
               "far_eye_height_mv": (">= 70", at_least(70.0)),
               "far_eye_width_ui": (">= 0.55", at_least(0.55)),
               "near_swing_mvppd": (">= 300", at_least(300.0)),
               "edge_20_80_max_ps": ("<= 20", at_most(20.0))},
        show=["near_jitter_pp_ps", "tail_settled_ma", "cmlmux_mw", "bias_mw"]),
    "bbpd": dict(
        command=["benches/bbpd/bbpd_tb.py"], cells=["bbpd"],
        judge={"offset_ps": ("within ±3", magnitude_at_most(3.0)),
               "bbpd_pass": ("= 1", equal(1))},
        show=["hysteresis_ps", "ckr_to_early_max_ps"]),
    "sampler": dict(
        command=["benches/sampler/sampler_tb.py"], cells=["sampler"],
        judge={"errors_20mv": ("= 0", equal(0)),
               "errors_100mv": ("= 0", equal(0)),
               "sampler_pass": ("= 1", equal(1))},
        show=["offset_mv", "clk_to_q_20mv_ps"]),
    "pi": dict(
        command=["benches/pi/pi_bench.py"], cells=["pi"],
        judge={"max_step_ps": ("<= 6", at_most(6.0)),
               "reversals": ("= 0", equal(0)),
               "dyn_missing_edges": ("= 0", equal(0)),
               "jump_cycles": ("<= 2", at_most(2))},
        show=["dyn_min_pulse_ps", "first_cycle_err_ps", "drift_ps_per_cycle", "power_mw"]),
}
ORDER = ["clkbuf8", "tail", "retime", "driver", "bbpd", "sampler"]


def header(case):
    c = CASES[case]
    return "\n".join([
        f"* {case}",
        f".include {PDK}/models/ngspice/7nm_{c['process'].upper()}.pm",
        ".option seed=1",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        f".param res_scale={c['res_scale']}",
        f".param cap_scale={c['cap_scale']}",
        ".param wire_scale=1.0",
        ".param wire_scale_group=1.0"]) + "\n"


def figures(text):
    out = {}
    for m in re.finditer(r"^([A-Za-z_][\w]*) = ([-+0-9.eE]+|nan|inf)\b", text, re.M):
        out[m.group(1)] = float(m.group(2))
    return out


def run_one(case, bench, jobs=2):
    spec = BENCHES[bench]
    folder = ROOT / "build" / "crossed" / case / bench
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(case))
    (folder / "cells.spice").write_text(netlist_text(spec["cells"]))
    env = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
               SIGNOFF_VDD=str(CASES[case]["vdd"]), SIGNOFF_CORNER=case)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    extra = ["--jobs", str(jobs)] if bench in ("clkbuf8", "bbpd", "pi") else []
    proc = subprocess.run([sys.executable] + spec["command"] + extra, cwd=ROOT, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (folder / "bench.log").write_text(proc.stdout)
    figs = figures(proc.stdout)
    verdicts, missing = {}, []
    for name, (rule, check) in spec["judge"].items():
        if name not in figs:
            missing.append(name)
        else:
            verdicts[name] = check(figs[name])
    if proc.returncode != 0 or missing:
        status = "failed"
    elif all(verdicts.values()):
        status = "pass"
    else:
        status = "miss"
    last = proc.stdout.strip().splitlines()[-1:] if proc.stdout.strip() else [""]
    return dict(case=case, bench=bench, status=status, figs=figs, verdicts=verdicts,
                missing=missing, rc=proc.returncode, cpu=cpu, wall=time.time() - start,
                last=last[0], folder=folder)


def row(r):
    spec = BENCHES[r["bench"]]
    parts = []
    for name, (rule, _) in spec["judge"].items():
        if name in r["figs"]:
            mark = "" if r["verdicts"][name] else " (miss)"
            parts.append(f"{name} {r['figs'][name]:.4g} [{rule}]{mark}")
    for name in spec["show"]:
        if name in r["figs"]:
            parts.append(f"{name} {r['figs'][name]:.4g}")
    if r["status"] == "failed":
        parts.append(f"run failed (exit {r['rc']}): {r['last'][:120]}")
    command = f"`python3 benches/crossed/crossed.py --case {r['case']} --bench {r['bench']}`"
    return (f"| {r['case']} | {r['bench']} | {'; '.join(parts)} | {r['status']} | "
            f"{command}, {r['cpu']:.0f} CPU s |")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--case", action="append", choices=list(CASES), help="default: every case")
    ap.add_argument("--bench", action="append", choices=list(BENCHES),
                    help="default: every block bench but pi")
    ap.add_argument("--pi", action="store_true", help="run the pi bench last in each case")
    ap.add_argument("--jobs", type=int, default=2,
                    help="ngspice runs at a time inside the clkbuf8, bbpd and pi benches")
    a = ap.parse_args()
    cases = a.case or list(CASES)
    benches = a.bench or ORDER + (["pi"] if a.pi else [])

    results = []
    summary = ROOT / "build" / "crossed" / "summary.md"
    summary.parent.mkdir(parents=True, exist_ok=True)
    for case in cases:
        for bench in benches:
            print(f"crossed: {case} {bench} ...", flush=True)
            r = run_one(case, bench, a.jobs)
            results.append(r)
            print(f"crossed: {case} {bench} {r['status']} in {r['cpu']:.0f} CPU s", flush=True)
            print(row(r), flush=True)
            with summary.open("a") as f:
                f.write(row(r) + "\n")

    bad = [r for r in results if r["status"] != "pass"]
    print(f"crossed: {len(results) - len(bad)} of {len(results)} runs pass; "
          f"{sum(r['cpu'] for r in results):.0f} CPU s in all", flush=True)
    for r in bad:
        print(f"crossed: {r['status']}: {r['case']} {r['bench']}", flush=True)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
