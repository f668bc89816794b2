#!/usr/bin/env python3
"""Margin moves under doubled wire loads"""
import argparse
import math
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from benches.lane.eyes import CORNERS, progress, read_figures, run_commit   # noqa: E402

GROUP_BLOCKS = ("rtlatch", "cmlmux", "clkbuf8")
# one-part runs at tt: each block's own wire loads, then the nets between the blocks alone
PARTS = [(b, f"tt_{b}_wires2") for b in GROUP_BLOCKS] + [
    ("nets", "tt_wire_scale_group2_" + "_".join(f"{b}_wires0.5" for b in GROUP_BLOCKS))]
VARIANTS = (("", "plain"), ("_wire_scale_group_2", "group ×2"), ("_wire_scale_2", "all ×2"))
# `make group-wires`: the lane at each corner with wire_scale_group = 2, outside CI
GROUP_FOLDER = "{corner}_wire_scale_group2"

# (figure, label, unit, margin: +1 larger is better, -1 smaller is better, 0 not a margin)
FIGURES = [
    ("far_eye_height_mv", "far eye height, transistors", "mV", +1),
    ("model_far_eye_height_mv", "far eye height, model", "mV", +1),
    ("far_eye_width_ui", "far eye width, transistors", "UI", +1),
    ("model_far_eye_width_ui", "far eye width, model", "UI", +1),
    ("near_jitter_pp_ps", "near jitter, peak to peak", "ps", -1),
    ("near_swing_mvppd", "near swing", "mVppd", +1),
    ("even_odd_ps", "even-to-odd, trimmed", "ps", -1),
    ("even_odd_untrimmed_ps", "even-to-odd, trim at middle code", "ps", -1),
    ("e_setup_margin_ps", "E retiming setup margin", "ps", +1),
    ("e_hold_margin_ps", "E retiming hold margin", "ps", +1),
    ("o_setup_margin_ps", "O retiming setup margin", "ps", +1),
    ("o_hold_margin_ps", "O retiming hold margin", "ps", +1),
    ("pi_code", "trained pi_code", "code", 0),
    ("dcc", "trained dcc", "code", 0),
    ("energy_pj_per_bit", "energy", "pJ/bit", -1),
]


def number(figures, key):
    """A figure of a run, or None when the run did not print it (never zero)."""
    if figures is None or key not in figures or not math.isfinite(figures[key]):
        return None
    return figures[key]


def cell(x):
    return "missing" if x is None else f"{x:.4g}"


def move(x, base):
    if x is None or base is None:
        return "missing"
    d = x - base
    return "0" if d == 0 else f"{d:+.3g}"


def load(folder):
    """Figures of a run folder's command.log, or None with the reason it has none."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        return None, f"no command.log in {folder}"
    return read_figures(log), None


def run_failure(folder):
    """Why a run did not finish, from its own log: None when it printed its total CPU time and
    exited 0 (where the exit status was kept)."""
    folder = Path(folder)
    log = folder / "command.log"
    if not log.is_file():
        return "not run"
    lines = [line for line in log.read_text().splitlines() if line.strip()]
    figures = read_figures(log)
    status = folder / "exit"
    code = int(status.read_text().split()[0]) if status.is_file() else None
    if "cpu_s" in figures and code in (0, None):
        return None
    last = lines[-1] if lines else "empty log"
    return f"exit {code}: {last}" if code is not None else f"unfinished: {last}"


def group_folder(spec, corner, group_dir=None):
    """Run folder of the group ×2 lane at a corner: a `make group-wires` run under group_dir,
    or, without group_dir, the sign-off run's own wire_scale_group = 2 point (sign-off runs
    before the third review had one)."""
    if group_dir is None:
        return spec / "lane" / f"{corner}_wire_scale_group_2"
    return Path(group_dir) / GROUP_FOLDER.format(corner=corner)


def corner_table(spec, group_dir=None):
    rows = ["| figure | unit | corner | plain | group ×2 | move | all ×2 | move |",
            "|---|---|---|---|---|---|---|---|"]
    runs = {}
    for corner in CORNERS:
        for suffix, _ in VARIANTS:
            runs[corner + suffix], _ = load(spec / "lane" / (corner + suffix))
        runs[corner + "_wire_scale_group_2"], _ = load(group_folder(spec, corner, group_dir))
    for key, label, unit, _ in FIGURES:
        for corner in CORNERS:
            base = number(runs[corner], key)
            group = number(runs[corner + "_wire_scale_group_2"], key)
            every = number(runs[corner + "_wire_scale_2"], key)
            rows.append(f"| {label} | {unit} | {corner} | {cell(base)} | {cell(group)} | "
                        f"{move(group, base)} | {cell(every)} | {move(every, base)} |")
    return "\n".join(rows), runs


def group_text(spec, group_dir, commit):
    """Where the group ×2 columns come from, each run's commit and state, and whether the files
    that make the lane's figures match the sign-off run's."""
    out = [f"The plain and all ×2 columns come from the sign-off run at commit {commit} (the lane "
           "bench, `signoff sim signoff/tickcleantx.toml lane --corner CORNER`, with its `at` "
           "point). The group ×2 columns come from `make group-wires`, one lane run a corner "
           "outside CI (`python3 benches/lane/lane.py --bench lane --corner CORNER --at "
           f"wire_scale_group=2`, into {GROUP_FOLDER.format(corner='CORNER')}/). The model's eye "
           "is the link model's far-end eye at the same corner and trained codes, next to the "
           "transistor lane's own.", ""]
    missing = []
    for corner in CORNERS:
        folder = group_folder(spec, corner, group_dir)
        state = run_failure(folder)
        if state == "not run":
            missing.append(corner)
            continue
        f = folder / "commit"
        c = f.read_text().strip() if f.is_file() else None
        line = f"- {corner}: commit {c or 'unknown'}, {state or 'finished'}."
        diff = changed_files(commit, c)
        if diff is None:
            line += f" The files that make the lane's figures were not compared with {commit}."
        elif diff:
            line += f" The files that make the lane's figures differ from {commit} in {', '.join(diff)}."
        else:
            line += f" The files that make the lane's figures are the same as at {commit}."
        out.append(line)
    if missing:
        out.append(f"- {', '.join(missing)}: not in yet. `make group-wires` makes them (about "
                   "20 CPU-minutes a corner), and `make plots` reads them. Their columns read "
                   "missing until then.")
    return out + [""]


def largest_mover(moves):
    """Block whose own doubling moves a figure most, from {block: move or None}; None when a
    block is missing or nothing moves."""
    if any(m is None for m in moves.values()) or not moves:
        return None
    block = max(moves, key=lambda b: abs(moves[b]))
    return block if moves[block] != 0 else None


def block_table(spec, blocks_dir, plain_dir=None, group_dir=None):
    header = ("| figure | unit | plain | group ×2 | "
              + " | ".join(f"{name} ×2" for name, _ in PARTS) + " | moved most by |")
    rows = [header, "|" + "---|" * (header.count("|") - 1)]
    plain, _ = load(plain_dir or spec / "lane" / "tt")
    group, _ = load(group_folder(spec, "tt", group_dir))
    runs = {name: load(blocks_dir / folder)[0] for name, folder in PARTS}
    for key, label, unit, _ in FIGURES:
        base = number(plain, key)
        values = {name: number(runs[name], key) for name, _ in PARTS}
        moves = {n: None if v is None or base is None else v - base for n, v in values.items()}
        most = largest_mover(moves)
        text = "missing" if any(m is None for m in moves.values()) else (most or "none")
        rows.append(f"| {label} | {unit} | {cell(base)} | {cell(number(group, key))} | "
                    + " | ".join(f"{cell(values[n])} ({move(values[n], base)})"
                                 for n, _ in PARTS)
                    + f" | {text} |")
    runs["plain"] = plain
    return "\n".join(rows), runs


def block_commits(blocks_dir):
    out = {}
    for name, folder in PARTS:
        f = blocks_dir / folder / "commit"
        out[name] = f.read_text().strip() if f.is_file() else None
    return out


# lane.py is left out because it holds the one-block option itself
SAME_PATHS = ["blocks", "top", "rtl", "model", "benches/common", "benches/cosim",
              "benches/channel/channel.sp", "benches/lane/paths.py", "benches/lane/sources.py",
              "benches/lane/analysis.py"]


def changed_files(a, b):
    """Files among SAME_PATHS that differ between two commits; None when they cannot be
    compared (a commit unknown, dirty or not in this clone)."""
    if not a or not b or a.endswith("dirty") or b.endswith("dirty"):
        return None
    r = subprocess.run(["git", "-C", str(ROOT), "diff", "--name-only", a, b, "--"] + SAME_PATHS,
                       capture_output=True, text=True)
    if r.returncode != 0:
        return None
    return r.stdout.split()


def budget_table(spec, quiet_dir):
    """Near-end jitter terms at every corner of the sign-off run, and at ss_hot with quiet
    supplies when that run is given."""
    from benches.lane import budget
    from benches.lane import sources
    from benches.lane.analysis import MeasureError
    columns = [(c, spec / "lane" / c) for c in CORNERS]
    if quiet_dir is not None:
        columns.append(("ss_hot, quiet supplies", quiet_dir))
    terms, logs = {}, {}
    for name, folder in columns:
        progress(f"jitter terms of {folder}")
        try:
            tc, rising, t_fall, f = budget.near_crossings(folder)
            terms[name] = budget.jitter_terms(tc, rising, t_fall)
            logs[name] = f
        except (SystemExit, MeasureError) as e:
            progress(f"{name}: no jitter terms ({e})")
            terms[name], logs[name] = None, load(folder)[0]

    def term(name, key):
        return None if terms[name] is None else terms[name][key] * 1e12

    def logged(name, key, scale=1.0):
        x = number(logs[name], key)
        return None if x is None else abs(x) * scale

    noise_mvpp = 2 * sources.NOISE_AMP * 1e3
    rows = [
        ("near jitter, peak to peak (the lane's figure)", "ps",
         lambda n: logged(n, "near_jitter_pp_ps")),
        ("residual duty, step between even and odd crossings", "ps",
         lambda n: term(n, "duty")),
        ("half the lane's even-to-odd difference, for comparison", "ps",
         lambda n: logged(n, "even_minus_odd_ps", 0.5)),
        ("driver ISI and reflections, spread over direction and run length", "ps",
         lambda n: term(n, "pattern")),
        ("rest: supply noise through the clock path and driver, latch feedthrough", "ps",
         lambda n: term(n, "rest")),
        (f"clock path, estimate: the duty path's vddd sensitivity x {noise_mvpp:.0f} mVpp",
         "ps", lambda n: logged(n, "clock_sens_ps_per_mv", noise_mvpp)),
        ("select glitch at the pad inside runs (amplitude, not timing)", "mV",
         lambda n: logged(n, "near_glitch_mv")),
    ]
    header = "| term | unit | " + " | ".join(n for n, _ in columns) + " |"
    lines = [header, "|" + "---|" * (len(columns) + 2)]
    for label, unit, get in rows:
        lines.append(f"| {label} | {unit} | " + " | ".join(cell(get(n)) for n, _ in columns)
                     + " |")
    return "\n".join(lines), terms


def plot_moves(path, runs_by_corner, block_runs, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    from benches.lane.eyes import save_small
    panels = [("mV", ["far_eye_height_mv", "model_far_eye_height_mv", "near_swing_mvppd"]),
              ("ps", ["near_jitter_pp_ps", "even_odd_ps", "e_setup_margin_ps",
                      "e_hold_margin_ps", "o_setup_margin_ps", "o_hold_margin_ps"])]
    names = {k: lab for k, lab, _, _ in FIGURES}
    rows = [("group ×2, every corner", [(c, runs_by_corner[c],
                                         runs_by_corner[c + "_wire_scale_group_2"])
                                        for c in CORNERS])]
    if block_runs:
        rows.append(("one part ×2 at tt", [(n, block_runs["plain"], block_runs[n])
                                           for n, _ in PARTS]))
    fig, axes = plt.subplots(len(rows), 2, figsize=(9, 3.0 * len(rows)), dpi=72,
                             squeeze=False, gridspec_kw=dict(width_ratios=[1, 2]))
    for r, (title, sets) in enumerate(rows):
        for c, (unit, keys) in enumerate(panels):
            ax = axes[r][c]
            x = np.arange(len(keys))
            width = 0.8 / len(sets)
            for j, (name, base, run) in enumerate(sets):
                d = [None if number(run, k) is None or number(base, k) is None
                     else number(run, k) - number(base, k) for k in keys]
                y = [0 if v is None else v for v in d]
                bars = ax.bar(x + (j - (len(sets) - 1) / 2) * width, y, width, label=name)
                for bar, v in zip(bars, d):
                    if v is None:
                        bar.set_hatch("xx")
                        ax.annotate("missing", (bar.get_x(), 0), fontsize=6, rotation=90)
            ax.axhline(0, color="k", lw=0.6)
            ax.set_xticks(x, [names[k].replace(" margin", "").replace(", transistors", "")
                              for k in keys], rotation=30, ha="right", fontsize=7)
            ax.set_ylabel(f"move ({unit})")
            ax.grid(axis="y", alpha=0.3)
            ax.set_title(title, fontsize=9)
        axes[r][1].legend(fontsize=7, ncol=2)
    fig.suptitle(f"margin moves against the plain run; {label}", fontsize=9)
    fig.tight_layout()
    save_small(fig, path, 100)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("spec", help="a sign-off run's spec folder (holds lane/CORNER[_VAR]/)")
    ap.add_argument("--blocks", default=None,
                    help="folder of the `make group-blocks` runs (tt_BLOCK_wires2/)")
    ap.add_argument("--plain", default=None,
                    help="a by-hand plain run at tt (`make group-plain`) to set the one-part "
                         "runs against, instead of the sign-off run's")
    ap.add_argument("--group", default=None,
                    help="folder of the `make group-wires` runs (CORNER_wire_scale_group2/); "
                         "without it the group columns come from the sign-off run's own points")
    ap.add_argument("--quiet", default=None,
                    help="the `make jitter-quiet` run folder (ss_hot, supplies without noise)")
    ap.add_argument("--commit", default=None, help="commit of the sign-off run")
    ap.add_argument("--out", default="doc/margin_moves.md")
    ap.add_argument("--png", default="doc/margin_moves.png")
    a = ap.parse_args()
    spec = Path(a.spec).resolve()
    commit = run_commit(spec, a.commit)
    command = "python3 benches/lane/margin_moves.py " + " ".join(sys.argv[1:])

    progress(f"reading the lane runs under {spec / 'lane'}")
    group_dir = Path(a.group).resolve() if a.group else None
    table1, runs = corner_table(spec, group_dir)
    for name, figures in runs.items():
        if figures is None:
            progress(f"{name}: no command.log, its figures print as missing")

    text = ["# Margin moves under doubled wire loads", "",
            f"This file is generated by `{command}`. Do not edit it by hand.", "",
            "The retiming latches, the output mux and the 8 GHz clock buffer (rtlatch, cmlmux, "
            "clkbuf8 and the nets among them) form the lane's parasitic-sensitive group, whose "
            "wire loads wire_scale_group scales. The tables show how the lane's figures move when you double those wire loads "
            "(wire_scale_group = 2), when you double every wire load (wire_scale = 2), and when "
            "you double the wire loads inside one block of the group alone. A move is the "
            "figure less the plain run's figure at the same corner. A figure that a run did "
            "not print reads as missing.", "",
            "## Group and all wire loads doubled", ""]
    if group_dir is None:
        text += [f"Every column comes from the sign-off run at commit {commit} (the lane bench, "
                 "`signoff sim signoff/tickcleantx.toml lane --corner CORNER`, with its `at` "
                 "points). The model's eye is the link model's far-end eye at the same corner "
                 "and trained codes, next to the transistor lane's own.", ""]
    else:
        text += group_text(spec, group_dir, commit)
    text += [table1, ""]

    block_runs = None
    if a.blocks:
        blocks_dir = Path(a.blocks).resolve()
        progress(f"reading the one-block runs under {blocks_dir}")
        plain_dir = Path(a.plain).resolve() if a.plain else None
        table2, block_runs = block_table(spec, blocks_dir, plain_dir, group_dir)
        commits = block_commits(blocks_dir)
        failures = {name: run_failure(blocks_dir / folder) for name, folder in PARTS}
        text += ["## One part of the group doubled", "",
                 "Each run doubles the Cw_ wire loads inside one subcircuit only, at tt, with "
                 "`make group-block-BLOCK` (`python3 benches/lane/lane.py --bench lane --corner "
                 "tt --block-wires BLOCK=2`). The nets between the group's blocks keep their "
                 "nominal load in these runs, while wire_scale_group also doubles them. The "
                 "nets column doubles those nets alone, with `make group-nets` (`--at "
                 "wire_scale_group=2 --block-wires rtlatch=0.5 cmlmux=0.5 clkbuf8=0.5`).", ""]
        if plain_dir is None:
            text[-2] += (" Plain and group ×2 are the sign-off run's tt columns (commit "
                         f"{commit}).")
        else:
            pc = (plain_dir / "commit").read_text().strip() \
                if (plain_dir / "commit").is_file() else None
            commits["plain"] = pc
            failures["plain"] = run_failure(plain_dir)
            text[-2] += (" Plain is the run without any option, `make group-plain`, and group "
                         + (f"×2 the sign-off run's tt column (commit {commit})."
                            if group_dir is None else "×2 the `make group-wires` run at tt."))
        text[-2] += " Each cell gives the figure and its move from the plain run."
        used = sorted({c for c in commits.values() if c})
        for name in commits:
            state = failures[name] or "finished"
            label = name if name == "plain" else f"{name} ×2"
            text.append(f"- {label}: commit {commits[name] or 'unknown'}, {state}.")
        reference = commits.get("plain") if plain_dir is not None else commit
        text.append(f"- The files that make the lane's figures are {', '.join(SAME_PATHS)}.")
        for c in sorted(set(used) | {commit}):
            if c == reference:
                continue
            diff = changed_files(reference, c)
            if diff is None:
                text.append(f"- Those files at {c} were not compared with {reference}.")
            elif diff:
                text.append(f"- Those files at {c} differ from {reference} in "
                            f"{', '.join(diff)}.")
            else:
                text.append(f"- Those files at {c} are the same as at {reference}.")
        text += ["", table2, ""]
        for name, why in failures.items():
            progress(f"{name}: {why or 'finished'}")

    # near-end jitter terms
    quiet_dir = Path(a.quiet).resolve() if a.quiet else None
    table3, _ = budget_table(spec, quiet_dir)
    text += ["## Near-end jitter terms", "",
             "The near-end crossings of each lane run are fitted, by least squares, with a step "
             "between even and odd crossings (residual duty) and one level for each edge "
             "direction and length of the run the edge ends, up to 4 bits (the driver's ISI and "
             "its reflections). The rest is what neither explains. The terms are peak to peak "
             "and do not add. The corner columns come from the sign-off run at commit "
             f"{commit}."]
    if quiet_dir is not None:
        qc = (quiet_dir / "commit").read_text().strip() if (quiet_dir / "commit").is_file() \
            else "unknown"
        state = run_failure(quiet_dir) or "finished"
        text += ["", f"The quiet column is the lane at ss_hot with vdda and vddd held at their "
                 f"nominal value, `make jitter-quiet` (`python3 benches/lane/lane.py --bench lane "
                 f"--corner ss_hot --quiet-supplies`) at commit {qc}, {state}."]
        diff = changed_files(commit, qc)
        if diff == []:
            text[-1] += " Its rest, set against the ss_hot column's, gives the supply noise's share."
        else:
            text[-1] += (f" The files that make the lane's figures differ between {commit} and "
                         f"{qc} ({', '.join(diff) if diff else 'not compared'}), so the two "
                         "ss_hot columns do not separate the supply noise's share.")
    else:
        text += ["", "No run with quiet supplies was given, so the supply noise's share is not "
                 "separated from the rest."]
    from benches.lane.paths import SUPPLY_STEP
    text += ["", "The clock path row is an estimate from the model part's duty path run (a "
             f"{SUPPLY_STEP * 1e3:.0f} mV vddd step), not a jitter measurement. The latch feedthrough is not measured "
             "as timing: the select glitch row gives its amplitude inside runs of equal bits, "
             "where no crossing lies.", "", table3, ""]

    Path(a.out).write_text("\n".join(text))
    progress(f"wrote {a.out}")
    plot_moves(a.png, runs, block_runs, f"sign-off run at {commit}"
               + (", one-block runs at " + ", ".join(sorted({c for c in block_commits(
                   Path(a.blocks).resolve()).values() if c})) if a.blocks else ""))


if __name__ == "__main__":
    main()
