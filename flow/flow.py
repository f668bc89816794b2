#!/usr/bin/env python3
"""tx_core through OpenROAD-flow-scripts on asap7, then timing at each corner alone

    python3 flow/flow.py [--keep]

Prints setup_slack_ps, hold_slack_ps (worst over the slow and fast corners) and
drc_violations, and exits non-zero when a flow step or a timing run fails.
"""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
# Four threads: the routed result is the same as on two (every slack, the clock-to-output, the
# cell count and the router's violations), in about half the wall time
NUM_CORES = 4
CORNERS = {"slow": "SS", "fast": "FF"}
# d[3:0] launch on ck180 (rise at 250 ps), d[7:4] on ck0 (rise at 0)
D_BITS = range(8)

STA_TCL = """\
foreach lib {{{libs}}} {{ read_liberty $lib }}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
report_parasitic_annotation
set clocked [dict create]
foreach clock [all_clocks] {{
  foreach reg [all_registers -clock $clock] {{ dict set clocked [get_full_name $reg] 1 }}
}}
puts "unclocked_registers [expr {{[llength [all_registers]] - [dict size $clocked]}}]"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
foreach bit {{{bits}}} {{
  puts "clock_to_output d\\[$bit\\]"
  report_checks -path_delay max -to [get_ports "d\\[$bit\\]"] -format full -digits 3
}}
report_design_area
puts "sta_done"
"""


class ReportError(RuntimeError):
    """A report that is missing, cut short or not in the expected form."""


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"{path}: empty report")
    return text


def worst_slacks(text):
    """(setup, hold) worst slack in ps from report_worst_slack -max and -min."""
    found = {}
    for kind in ("max", "min"):
        hits = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", text, re.M)
        if len(hits) != 1:
            raise ReportError(f"expected one 'worst slack {kind}' line, found {len(hits)}")
        try:
            found[kind] = float(hits[0])
        except ValueError:
            raise ReportError(f"worst slack {kind} is not a number: {hits[0]}") from None
        if found[kind] != found[kind] or abs(found[kind]) == float("inf"):
            raise ReportError(f"worst slack {kind} is {hits[0]}: nothing constrained")
    return found["max"], found["min"]


def clock_to_output(text):
    """{port: data arrival minus launching clock edge} in ps, from report_checks -to each port."""
    out = {}
    for block in re.split(r"^clock_to_output ", text, flags=re.M)[1:]:
        port = block.split("\n", 1)[0].strip()
        launch = re.search(r"^\s*\S+\s+(-?[\d.]+)\s+clock \S+ \((rise|fall) edge\)", block, re.M)
        arrival = re.search(r"^\s*(-?[\d.]+)\s+data arrival time", block, re.M)
        if not launch or not arrival:
            raise ReportError(f"{port}: no launching edge or arrival in its path report")
        out[port] = float(arrival.group(1)) - float(launch.group(1))
    if not out:
        raise ReportError("no clock_to_output paths in the report")
    return out


def design_area(text):
    """(area in um^2, utilisation in %) from report_design_area."""
    m = re.search(r"^Design area\s+([\d.]+)\s+um\^2\s+([\d.]+)% utilization", text, re.M)
    if not m:
        raise ReportError("no 'Design area' line")
    return float(m.group(1)), float(m.group(2))


def unclocked_registers(text):
    m = re.search(r"^unclocked_registers\s+(\d+)\s*$", text, re.M)
    if not m:
        raise ReportError("no unclocked_registers line")
    return int(m.group(1))


def unannotated_drivers(text):
    """Drivers that the extraction left without parasitics, wholly or in part."""
    found = re.findall(r"^Found (\d+) (?:partially )?unannotated drivers", text, re.M)
    if len(found) != 2:
        raise ReportError("no parasitic annotation report")
    return sum(int(n) for n in found)


def route_violations(log_text):
    """Violations left by the detailed router: its last 'Number of violations' line."""
    hits = re.findall(r"Number of violations\s*=\s*(\d+)", log_text)
    if not hits:
        raise ReportError("no 'Number of violations' line in the detailed route log")
    if "Complete detail routing" not in log_text:
        raise ReportError("the detailed route log does not reach the end of routing")
    return int(hits[-1])


def cell_count(netlist_text):
    """Standard cells in the routed netlist (fillers and tap cells are not written to it)."""
    cells = re.findall(r"^\s*([A-Za-z]\w*_ASAP7_75t_[LRS]+)\s+\S+\s*\(", netlist_text, re.M)
    if not cells:
        raise ReportError("no asap7 cells in the netlist")
    return len(cells)


def run(cmd, log, **kw):
    print("# " + " ".join(str(c) for c in cmd), flush=True)
    with open(log, "w") as f:
        return subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, **kw).returncode


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--keep", action="store_true",
                    help="time the results already in the run folder, without running the flow")
    args = ap.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        sys.exit("flow: FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    for tool in ("openroad", "yosys"):
        if not shutil.which(tool):
            sys.exit(f"flow: {tool} is not on PATH")

    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = (base / "flow").resolve()
    results = work / "results" / "asap7" / "tx_core" / "base"
    logs = work / "logs" / "asap7" / "tx_core" / "base"

    # Run the stock flow from a clean folder
    start = time.monotonic()
    if not args.keep:
        for sub in ("results", "logs", "reports", "objects"):
            shutil.rmtree(work / sub, ignore_errors=True)
        work.mkdir(parents=True, exist_ok=True)
        rc = run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                  f"NUM_CORES={NUM_CORES}"], work / "flow.log")
        if rc != 0:
            print(open(work / "flow.log").read()[-3000:])
            sys.exit(f"flow: make failed with exit code {rc} (log {work / 'flow.log'})")
    wall = time.monotonic() - start
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.v", "6_final.gds"):
        if not (results / name).is_file():
            sys.exit(f"flow: {name} is missing after the flow")
    print(f"# flow done in {wall:.0f} s", flush=True)

    # Time the routed layout at each corner alone, on the flow's extraction. The clock tree's
    # nets with bracketed names (clkbuf_*_ck2[0]) do not match their SPEF entries and keep no wire
    # parasitics, so their count is printed.
    libs = sorted(Path(flow_home, "platforms", "asap7", "lib", "NLDM").glob("asap7sc7p5t_*_LVT_*"))
    setup, hold, tco, unannotated = {}, {}, {}, {}
    for corner, tag in CORNERS.items():
        corner_libs = [str(p) for p in libs if f"_LVT_{tag}_nldm_2" in p.name]
        if len(corner_libs) != 5:
            sys.exit(f"flow: expected five LVT {tag} libraries, found {len(corner_libs)}")
        tcl = work / f"sta_{corner}.tcl"
        rpt = work / f"sta_{corner}.rpt"
        tcl.write_text(STA_TCL.format(libs=" ".join(corner_libs), odb=results / "6_final.odb",
                                      sdc=results / "6_final.sdc",
                                      spef=results / "6_final.spef",
                                      bits=" ".join(str(b) for b in D_BITS)))
        rpt.unlink(missing_ok=True)
        rc = run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], rpt)
        try:
            text = read_report(rpt)
            if rc != 0 or "sta_done" not in text or re.search(r"^\[?ERROR", text, re.M):
                raise ReportError(f"openroad exited {rc} or stopped early")
            unannotated[corner] = unannotated_drivers(text)
            if unclocked_registers(text):
                raise ReportError(f"{unclocked_registers(text)} register pins have no clock")
            setup[corner], hold[corner] = worst_slacks(text)
            tco[corner] = clock_to_output(text)
            if corner == "slow":
                area, util = design_area(text)
        except ReportError as e:
            sys.exit(f"flow: timing at {corner}: {e} ({rpt})")
        print(f"# {corner}: setup {setup[corner]:.1f} ps, hold {hold[corner]:.1f} ps", flush=True)

    # Routing and size
    try:
        drc = route_violations(read_report(logs / "5_2_route.log"))
        cells = cell_count(read_report(results / "6_final.v"))
    except ReportError as e:
        sys.exit(f"flow: {e}")

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ps = {setup[corner]:.2f}")
        print(f"hold_slack_{corner}_ps = {hold[corner]:.2f}")
    print(f"d_clock_to_output_slow_ps = {max(tco['slow'].values()):.2f}")
    print(f"d_clock_to_output_fast_min_ps = {min(tco['fast'].values()):.2f}")
    print(f"unannotated_drivers = {max(unannotated.values())}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"utilisation_pct = {util:.1f}")
    print(f"setup_slack_ps = {min(setup.values()):.2f}")
    print(f"hold_slack_ps = {min(hold.values()):.2f}")
    print(f"drc_violations = {drc}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu_s {used.ru_utime + used.ru_stime:.0f} wall_s {time.monotonic() - start:.0f}",
          flush=True)


if __name__ == "__main__":
    main()
