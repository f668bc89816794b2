#!/usr/bin/env python3
"""Routed logic flow"""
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
D_PORTS = [f"d[{bit}]" for bit in range(8)]
CODE_PORTS = [f"pi_code[{bit}]" for bit in range(7)] + [f"dcc[{bit}]" for bit in range(5)]

# The routed layout is extracted again in the timing session. The clock tree's buffers are named
# after the bus bit (clkbuf_0_ck2[0]), and read_spef does not find them again under the names that
# write_spef gives them, so their nets would keep no wire parasitics: they are renamed first.
# Drivers of no load (the tree's dummy loads, unused cell outputs) have no wire to extract and
# are counted apart.
STA_TCL = r"""
foreach lib {{{libs}}} {{ read_liberty $lib }}
read_db {odb}
read_sdc {sdc}
foreach inst [[ord::get_db_block] getInsts] {{
  set name [$inst getName]
  if {{[string match {{clkbuf_*\[*}} $name]}} {{ $inst rename [string map {{[ _ ] _}} $name] }}
}}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {spef}
read_spef {spef}
set_propagated_clock [all_clocks]

# Annotation, and drivers with no load
with_output_to_variable annotation {{ report_parasitic_annotation -report_unannotated }}
puts $annotation
set unloaded 0
foreach line [split $annotation "\n"] {{
  if {{![regexp {{^ (\S+)$}} $line -> driver]}} {{ continue }}
  set pin [get_pins -quiet $driver]
  if {{$pin eq ""}} {{ set pin [get_ports $driver] }}
  set net [get_nets -quiet -of_objects $pin]
  if {{$net eq "" || $net eq "NULL"}} {{ incr unloaded; continue }}
  set loads [llength [get_pins -quiet -of_objects $net -filter "direction==input"]]
  incr loads [llength [get_ports -quiet -of_objects $net -filter "direction==output"]]
  if {{$loads == 0}} {{ incr unloaded }}
}}
puts "unloaded_drivers $unloaded"

# Clocks, slack and clock-to-output
set clocked [dict create]
foreach clock [all_clocks] {{
  foreach reg [all_registers -clock $clock] {{ dict set clocked [get_full_name $reg] 1 }}
}}
puts "unclocked_registers [expr {{[llength [all_registers]] - [dict size $clocked]}}]"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
foreach port {{{ports}}} {{
  foreach kind {{max min}} {{
    puts "clock_to_output $kind $port"
    report_checks -path_delay $kind -to [get_ports $port] -format full -digits 3
  }}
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


def clock_to_output(text, kind="max"):
    """{port: data arrival minus launching clock edge} in ps, from report_checks -to each port."""
    out = {}
    for block in re.split(r"^clock_to_output ", text, flags=re.M)[1:]:
        head = block.split("\n", 1)[0].split()
        if len(head) != 2:
            raise ReportError(f"clock_to_output {' '.join(head)}: expected a kind and a port")
        if head[0] != kind:
            continue
        port = head[1]
        launch = re.search(r"^\s*\S+\s+(-?[\d.]+)\s+clock \S+ \((rise|fall) edge\)", block, re.M)
        arrival = re.search(r"^\s*(-?[\d.]+)\s+data arrival time", block, re.M)
        if not launch or not arrival:
            raise ReportError(f"{port}: no launching edge or arrival in its {kind} path report")
        out[port] = float(arrival.group(1)) - float(launch.group(1))
    if not out:
        raise ReportError(f"no {kind} clock_to_output paths in the report")
    return out


def pick(tco, ports):
    missing = [port for port in ports if port not in tco]
    if missing:
        raise ReportError(f"no clock-to-output path for {' '.join(missing)}")
    return [tco[port] for port in ports]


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
    """(drivers left without parasitics, wholly or in part, though they drive a load;
    drivers of no load)."""
    found = re.findall(r"^Found (\d+) (?:partially )?unannotated drivers", text, re.M)
    if len(found) != 2:
        raise ReportError("no parasitic annotation report")
    m = re.search(r"^unloaded_drivers\s+(\d+)\s*$", text, re.M)
    if not m:
        raise ReportError("no unloaded_drivers line")
    total, unloaded = sum(int(n) for n in found), int(m.group(1))
    if unloaded > total:
        raise ReportError(f"{unloaded} unloaded drivers of {total} unannotated")
    return total - unloaded, unloaded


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


def stage_name(line):
    """The flow step that a make output line starts, or None."""
    m = re.match(r"^Running \S+, stage (\S+)\s*$", line)
    return m.group(1) if m else None


def step_cpu(line):
    """CPU seconds of a finished flow step from its 'Elapsed time' line, or 0."""
    m = re.search(r"CPU time: user ([\d.]+) sys ([\d.]+)", line)
    return float(m.group(1)) + float(m.group(2)) if m else 0.0


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run(cmd, log, start, **kw):
    """Run cmd with its output in log, printing each flow step as it starts. Children's CPU
    time is known only once make ends, so the steps' own CPU lines are summed meanwhile."""
    print("# " + " ".join(str(c) for c in cmd), flush=True)
    steps = 0.0
    with open(log, "w") as f, subprocess.Popen(cmd, stdout=subprocess.PIPE,
                                               stderr=subprocess.STDOUT, text=True,
                                               errors="replace", **kw) as proc:
        for line in proc.stdout:
            f.write(line)
            steps += step_cpu(line)
            stage = stage_name(line)
            if stage:
                print(f"# {stage} at {time.monotonic() - start:.0f} s, "
                      f"{steps:.0f} CPU s in the steps before", flush=True)
        return proc.wait()


def main():
    ap = argparse.ArgumentParser(description="tx_core through OpenROAD-flow-scripts, timed at "
                                             "the slow and fast corners alone")
    ap.add_argument("--keep", action="store_true",
                    help="time the results already in the run folder, without running the flow")
    args = ap.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        sys.exit("flow: FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    for tool in ("openroad", "yosys"):
        if not shutil.which(tool):
            sys.exit(f"flow: {tool} is not on PATH")
    rules = Path(flow_home) / "platforms" / "asap7" / "rcx_patterns.rules"
    if not rules.is_file():
        sys.exit(f"flow: no extraction rules at {rules}")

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
                  f"NUM_CORES={NUM_CORES}"], work / "flow.log", start)
        if rc != 0:
            print(open(work / "flow.log").read()[-3000:])
            sys.exit(f"flow: make failed with exit code {rc} (log {work / 'flow.log'})")
    for name in ("6_final.odb", "6_final.sdc", "6_final.v", "6_final.gds"):
        if not (results / name).is_file():
            sys.exit(f"flow: {name} is missing after the flow")
    print(f"# flow done at {time.monotonic() - start:.0f} s, {cpu_seconds():.0f} CPU s",
          flush=True)

    # Time the routed layout at each corner alone
    libs = sorted(Path(flow_home, "platforms", "asap7", "lib", "NLDM").glob("asap7sc7p5t_*_LVT_*"))
    setup, hold, tco_max, tco_min, unannotated = {}, {}, {}, {}, {}
    for corner, tag in CORNERS.items():
        corner_libs = [str(p) for p in libs if f"_LVT_{tag}_nldm_2" in p.name]
        if len(corner_libs) != 5:
            sys.exit(f"flow: expected five LVT {tag} libraries, found {len(corner_libs)}")
        tcl = work / f"sta_{corner}.tcl"
        rpt = work / f"sta_{corner}.rpt"
        tcl.write_text(STA_TCL.format(libs=" ".join(corner_libs), odb=results / "6_final.odb",
                                      sdc=results / "6_final.sdc", rules=rules,
                                      spef=work / f"sta_{corner}.spef",
                                      ports=" ".join("{%s}" % p for p in D_PORTS + CODE_PORTS)))
        rpt.unlink(missing_ok=True)
        rc = run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], rpt, start)
        try:
            text = read_report(rpt)
            if rc != 0 or "sta_done" not in text or re.search(r"^\[?ERROR", text, re.M):
                raise ReportError(f"openroad exited {rc} or stopped early")
            unannotated[corner] = unannotated_drivers(text)
            if unclocked_registers(text):
                raise ReportError(f"{unclocked_registers(text)} register pins have no clock")
            setup[corner], hold[corner] = worst_slacks(text)
            tco_max[corner] = clock_to_output(text, "max")
            tco_min[corner] = clock_to_output(text, "min")
            if corner == "slow":
                area, util = design_area(text)
        except ReportError as e:
            sys.exit(f"flow: timing at {corner}: {e} ({rpt})")
        print(f"# {corner}: setup {setup[corner]:.1f} ps, hold {hold[corner]:.1f} ps, "
              f"{time.monotonic() - start:.0f} s", flush=True)

    # Routing and size
    try:
        drc = route_violations(read_report(logs / "5_2_route.log"))
        cells = cell_count(read_report(results / "6_final.v"))
        d_slow = max(pick(tco_max["slow"], D_PORTS))
        d_fast = min(pick(tco_min["fast"], D_PORTS))
        code_slow = max(pick(tco_max["slow"], CODE_PORTS))
        code_fast = min(pick(tco_min["fast"], CODE_PORTS))
    except ReportError as e:
        sys.exit(f"flow: {e}")

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ps = {setup[corner]:.2f}")
        print(f"hold_slack_{corner}_ps = {hold[corner]:.2f}")
    print(f"d_clock_to_output_slow_ps = {d_slow:.2f}")
    print(f"d_clock_to_output_fast_min_ps = {d_fast:.2f}")
    print(f"code_clock_to_output_slow_ps = {code_slow:.2f}")
    print(f"code_clock_to_output_fast_min_ps = {code_fast:.2f}")
    print(f"unannotated_drivers = {max(u[0] for u in unannotated.values())}")
    print(f"unloaded_drivers = {max(u[1] for u in unannotated.values())}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"utilisation_pct = {util:.1f}")
    print(f"setup_slack_ps = {min(setup.values()):.2f}")
    print(f"hold_slack_ps = {min(hold.values()):.2f}")
    print(f"drc_violations = {drc}")
    wall, cpu = time.monotonic() - start, cpu_seconds()
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")
    print(f"# cpu_s {cpu:.0f} wall_s {wall:.0f}", flush=True)


if __name__ == "__main__":
    main()
