"""Flow report readers"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "flow"))
import flow   # noqa: E402

CASES = Path(__file__).resolve().parents[1] / "cases" / "flow"


def test_worst_slacks_setup_and_hold_apart():
    text = flow.read_report(CASES / "sta_slow.rpt")
    assert flow.worst_slacks(text) == (-12.5, 4.25)


def test_clock_to_output_counts_from_the_launching_edge():
    tco = flow.clock_to_output(flow.read_report(CASES / "sta_slow.rpt"))
    # d[0] launches on ck180 at 250 ps, d[4] on ck0 at 0
    assert tco["d[0]"] == pytest.approx(120.0)
    assert tco["d[4]"] == pytest.approx(132.5)


def test_area_and_unclocked():
    text = flow.read_report(CASES / "sta_slow.rpt")
    assert flow.design_area(text) == (478.0, 55.0)
    assert flow.unclocked_registers(text) == 0
    assert flow.unclocked_registers("unclocked_registers 12\n") == 12


def test_unannotated_drivers_counts_both_lines_less_the_unloaded():
    assert flow.unannotated_drivers(flow.read_report(CASES / "sta_slow.rpt")) == (2, 1)
    with pytest.raises(flow.ReportError):
        flow.unannotated_drivers("Found 0 unannotated drivers.\n")
    with pytest.raises(flow.ReportError):
        flow.unannotated_drivers("Found 0 unannotated drivers.\n"
                                 "Found 0 partially unannotated drivers.\n")
    with pytest.raises(flow.ReportError):
        flow.unannotated_drivers("Found 1 unannotated drivers.\n _1_/SN\n"
                                 "Found 0 partially unannotated drivers.\nunloaded_drivers 2\n")


def test_stage_lines():
    assert flow.stage_name("Running detail_route.tcl, stage 5_2_route\n") == "5_2_route"
    assert flow.stage_name("[INFO DRT-0195] Start 0th optimization iteration.\n") is None
    line = ("Elapsed time: 0:06.56[h:]min:sec. CPU time: user 6.35 sys 0.24 (100%). "
            "Peak memory: 167664KB.\n")
    assert flow.step_cpu(line) == pytest.approx(6.59)
    assert flow.step_cpu("Running floorplan.tcl, stage 2_1_floorplan\n") == 0.0


def test_every_port_needs_a_path():
    assert flow.pick({"d[0]": 1.0, "d[1]": 2.0}, ["d[1]", "d[0]"]) == [2.0, 1.0]
    with pytest.raises(flow.ReportError):
        flow.pick({"d[0]": 1.0}, ["d[0]", "d[1]"])


def test_route_violations_takes_the_last_iteration():
    assert flow.route_violations(flow.read_report(CASES / "route_messages.txt")) == 3


def test_cell_count():
    assert flow.cell_count(flow.read_report(CASES / "final.v")) == 3


def test_worst_of_two_corners_either_order():
    slow = "worst slack max -20.0\nworst slack min 8.0\n"
    fast = "worst slack max 15.0\nworst slack min -3.5\n"
    for pair in ((slow, fast), (fast, slow)):
        setups, holds = zip(*(flow.worst_slacks(t) for t in pair))
        assert (min(setups), min(holds)) == (-20.0, -3.5)


@pytest.mark.parametrize("name", ["sta_cut.rpt", "sta_inf.rpt"])
def test_cut_or_unconstrained_report_fails(name):
    with pytest.raises(flow.ReportError):
        flow.worst_slacks(flow.read_report(CASES / name))


def test_cut_route_log_fails():
    with pytest.raises(flow.ReportError):
        flow.route_violations(flow.read_report(CASES / "route_messages_cut.txt"))


def test_missing_or_empty_report_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.read_report(tmp_path / "sta_fast.rpt")
    (tmp_path / "empty.rpt").write_text("\n")
    with pytest.raises(flow.ReportError):
        flow.read_report(tmp_path / "empty.rpt")


def test_garbled_reports_fail():
    with pytest.raises(flow.ReportError):
        flow.clock_to_output("clock_to_output max d[0]\nno path\n")
    with pytest.raises(flow.ReportError):
        flow.clock_to_output("clock_to_output d[0]\n")
    with pytest.raises(flow.ReportError):
        flow.design_area("Design area about half\n")
    with pytest.raises(flow.ReportError):
        flow.cell_count("module tx_core;\nendmodule\n")


def test_routed_report():
    text = flow.read_report(CASES / "sta_fast_routed.rpt")
    assert flow.worst_slacks(text) == (121.753, 9.423)
    assert flow.unannotated_drivers(text) == (0, 26)
    assert flow.unclocked_registers(text) == 0
    fastest = flow.clock_to_output(text, "min")
    slowest = flow.clock_to_output(text, "max")
    assert fastest["d[4]"] == pytest.approx(74.423)
    assert fastest["pi_code[0]"] == pytest.approx(99.853)
    # d[0] launches on ck180's rise at 250 ps
    assert slowest["d[0]"] == pytest.approx(93.247)
    assert all(fastest[port] < slowest[port] for port in fastest)
