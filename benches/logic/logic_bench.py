#!/usr/bin/env python3
"""Logic bench: the cocotb tests of rtl/ on Icarus.

Prints `tests = T` and `failures = N`. A declared test without a result counts as a failure,
and the bench then exits non-zero, as it does when a tool is missing or a run crashes.

    python3 benches/logic/logic_bench.py [name ...]
"""
import os
import re
import resource
import shutil
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TESTS = ROOT / "tests" / "logic"
RTL = ROOT / "rtl"
# test name: (toplevel, sources, parameters)
CORE = ["sync.sv", "prbs.sv", "ser16to8.sv", "regs.sv", "seq.sv", "align_loop.sv",
        "dcc_cal.sv", "smp_pack.sv", "tx_core.sv"]
MODULES = {
    "prbs": ("prbs", ["prbs.sv"], {}),
    "ser16to8": ("ser16to8", ["ser16to8.sv"], {}),
    "sync": ("sync_tb", ["sync.sv", "../tests/logic/sync_tb.sv"], {}),
    "regs": ("regs", ["regs.sv"], {}),
    "seq": ("seq", ["seq.sv"], {}),
    "align_loop": ("align_loop", ["align_loop.sv"], {}),
    "dcc_cal": ("dcc_cal", ["dcc_cal.sv"], {}),
    "smp_pack": ("smp_pack", ["sync.sv", "smp_pack.sv"], {}),
    "tx_core": ("tx_core", CORE, {}),
    "code_slew": ("tx_core", CORE, {}),
    "tx_core_manual": ("tx_core", CORE,
                       {"MANUAL": 1, "MAN_PI": 45, "MAN_DCC": 3, "PRBS_ORDER": 15,
                        "BIAS_WAIT": 40}),
    "tx_cosim": ("tx_cosim", CORE + ["tx_cosim.sv"], {"BIAS_WAIT": 8}),
    "tx_cosim_manual": ("tx_cosim", CORE + ["tx_cosim.sv"],
                        {"MANUAL": 1, "MAN_PI": 37, "MAN_DCC": 5, "TCO_D_PS": 150,
                         "TCO_CODE_PS": 120}),
    "tx_cosim_walk": ("tx_cosim_walk", CORE + ["tx_cosim.sv", "tx_cosim_walk.sv"],
                      {"MAN_PI": 66, "WRITE_PI": 62, "WRITE_WORDS": 1}),
}


def declared(test_file):
    """Names of the cocotb tests a file declares."""
    src = test_file.read_text()
    return re.findall(r"@cocotb\.test\([^)]*\)\s*\n\s*async\s+def\s+(\w+)", src)


def results(xml_path):
    """{test name: passed} from a cocotb results file."""
    out = {}
    for tc in ET.parse(xml_path).getroot().iter("testcase"):
        bad = tc.find("failure") is not None or tc.find("error") is not None
        out[tc.get("name")] = not bad
    return out


def main():
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            print("tests = 0\nfailures = 1")
            sys.exit(f"{tool} not on PATH: the logic tests cannot run")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as e:
        print("tests = 0\nfailures = 1")
        sys.exit(f"cocotb runner not importable: {e}")

    base = Path(os.environ["SIGNOFF_DIR"]) / "logic" if os.environ.get("SIGNOFF_DIR") \
        else ROOT / "build" / "logic"
    # the runner passes sys.path to the simulator's Python as PYTHONPATH
    sys.path[:0] = [str(TESTS), str(ROOT)]
    env = {"COCOTB_RANDOM_SEED": "1"}
    total = failed = 0
    broken = []
    only = sys.argv[1:]
    unknown = [m for m in only if m not in MODULES]
    if unknown:
        sys.exit(f"no such module: {' '.join(unknown)}")
    for name, (top, srcs, params) in MODULES.items():
        if only and name not in only:
            continue
        tf = TESTS / f"test_{name}.py"
        want = declared(tf) if tf.exists() else []
        if not want:
            broken.append(f"{name}: no tests declared in {tf.relative_to(ROOT)}")
            total += 1
            failed += 1
            continue
        print(f"# {name}: {len(want)} tests", flush=True)
        bdir = base / name
        xml = bdir / "results.xml"
        xml.unlink(missing_ok=True)
        try:
            r = get_runner("icarus")
            r.build(sources=[RTL / s for s in srcs], hdl_toplevel=top, build_dir=bdir,
                    parameters=params, always=True, build_args=["-g2012"],
                    log_file=bdir / "build.log")
            r.test(test_module=f"test_{name}", hdl_toplevel=top, build_dir=bdir,
                   test_dir=bdir, results_xml=str(xml), extra_env=env, seed=1,
                   log_file=bdir / "test.log")
        except Exception as e:                     # build or simulator crash
            broken.append(f"{name}: {type(e).__name__}: {e}")
        got = results(xml) if xml.exists() else {}
        if not xml.exists():
            broken.append(f"{name}: no results file")
        for test in want:
            total += 1
            ok = got.get(test)
            if ok is None:
                broken.append(f"{name}.{test}: no result")
            if not ok:
                failed += 1
                print(f"# FAIL {name}.{test}", flush=True)
            else:
                print(f"# pass {name}.{test}", flush=True)
        for extra in set(got) - set(want):
            broken.append(f"{name}.{extra}: result for an undeclared test")
    print(f"tests = {total}")
    print(f"failures = {failed}")
    used = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"# cpu_s {sum(u.ru_utime + u.ru_stime for u in used):.1f}", flush=True)
    if broken:
        for b in broken:
            print("# " + b)
        sys.exit("logic bench: some tests did not run")


if __name__ == "__main__":
    main()
