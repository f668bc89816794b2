#!/usr/bin/env python3
"""logic bench: the logic's cocotb tests on Icarus (no corners).

Runs tests/logic/test_<module>.py against rtl/ for each module below, each in its own build
folder (build/logic/<module>/, or $SIGNOFF_DIR/logic/<module>/ under signoff), and reads the
results files. Prints `tests = T` and `failures = N`. A test that is declared in a test file
but has no result counts as a failure, and the bench then exits non-zero, as it does when a
tool is missing, a run crashes or a results file is absent: tests that did not run never
count as passed.

    python3 benches/logic/logic_bench.py
"""
import os
import re
import shutil
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TESTS = ROOT / "tests" / "logic"
RTL = ROOT / "rtl"
# toplevel: the sources it needs
MODULES = {
    "prbs": ["prbs.sv"],
    "ser16to8": ["ser16to8.sv"],
    "tx_cosim": ["prbs.sv", "ser16to8.sv", "tx_cosim.sv"],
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
    for top, srcs in MODULES.items():
        tf = TESTS / f"test_{top}.py"
        want = declared(tf) if tf.exists() else []
        if not want:
            broken.append(f"{top}: no tests declared in {tf.relative_to(ROOT)}")
            total += 1
            failed += 1
            continue
        bdir = base / top
        xml = bdir / "results.xml"
        xml.unlink(missing_ok=True)
        try:
            r = get_runner("icarus")
            r.build(sources=[RTL / s for s in srcs], hdl_toplevel=top, build_dir=bdir,
                    always=True, build_args=["-g2012"], log_file=bdir / "build.log")
            r.test(test_module=f"test_{top}", hdl_toplevel=top, build_dir=bdir,
                   test_dir=bdir, results_xml=str(xml), extra_env=env, seed=1,
                   log_file=bdir / "test.log")
        except Exception as e:                     # build or simulator crash
            broken.append(f"{top}: {type(e).__name__}: {e}")
        got = results(xml) if xml.exists() else {}
        if not xml.exists():
            broken.append(f"{top}: no results file")
        for name in want:
            total += 1
            ok = got.get(name)
            if ok is None:
                broken.append(f"{top}.{name}: no result")
            if not ok:
                failed += 1
                print(f"# FAIL {top}.{name}")
            else:
                print(f"# pass {top}.{name}")
        for extra in set(got) - set(want):
            broken.append(f"{top}.{extra}: result for an undeclared test")
    print(f"tests = {total}")
    print(f"failures = {failed}")
    if broken:
        for b in broken:
            print("# " + b)
        sys.exit("logic bench: some tests did not run")


if __name__ == "__main__":
    main()
