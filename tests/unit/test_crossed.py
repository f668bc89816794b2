"""Crossed-corner script: header, figures and verdicts"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.crossed import crossed   # noqa: E402
from benches.common import spice      # noqa: E402


def test_header_has_the_locked_form():
    mine = crossed.header("ss_cold_high").splitlines()
    locked = spice.header_text("ss_cold").splitlines()
    assert [x.split()[0] for x in mine[:5]] == [x.split()[0] for x in locked[:5]]
    assert mine[1].endswith("7nm_SS.pm")
    assert ".temp -40" in mine and ".param vdd=0.735" in mine
    assert ".param res_scale=1.15" in mine and ".param cap_scale=1.15" in mine
    fast = crossed.header("ff_hot_low").splitlines()
    assert fast[1].endswith("7nm_FF.pm") and ".temp 105" in fast and ".param vdd=0.665" in fast


def test_cases_cross_the_corners():
    c = crossed.CASES
    assert (c["ff_hot_low"]["process"], c["ff_hot_low"]["vdd"], c["ff_hot_low"]["temp"]) == ("ff", 0.665, 105)
    assert (c["ss_cold_high"]["process"], c["ss_cold_high"]["vdd"], c["ss_cold_high"]["temp"]) == ("ss", 0.735, -40)
    assert c["ss_fast_rc"]["res_scale"] == 0.85 and c["ss_fast_rc"]["process"] == "ss"
    assert c["ff_slow_rc"]["cap_scale"] == 1.15 and c["ff_slow_rc"]["process"] == "ff"


def test_figures_read_name_number_lines_only():
    text = ("real_loads = 1  # tt\nstep_max_ps = 1.047\n# seed s1: tail 8.1 mA\n"
            "power_mw = 3.2e-1\nnot a figure\ntrim_range_ps = -16.12\n")
    f = crossed.figures(text)
    assert f == {"real_loads": 1.0, "step_max_ps": 1.047, "power_mw": 0.32,
                 "trim_range_ps": -16.12}


def test_rules_pick_the_right_side():
    assert crossed.at_most(1.4)(1.4) and not crossed.at_most(1.4)(1.41)
    assert crossed.at_least(16)(16.5) and not crossed.at_least(16)(15.9)
    assert crossed.magnitude_at_most(3)(-2.9) and not crossed.magnitude_at_most(3)(-3.1)
    assert crossed.equal(0)(0) and not crossed.equal(0)(1)


def test_every_bench_judges_something():
    for name, spec in crossed.BENCHES.items():
        assert spec["judge"], name
        for cell in spec["cells"]:
            assert cell in spice.CELLS
