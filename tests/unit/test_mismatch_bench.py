"""Mismatch bench measures on made-up tables"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.lane import analysis as an      # noqa: E402
from benches.mismatch import measure as ms   # noqa: E402


# bbpd offset: replica phase at the turn

def test_offset_interpolates_between_the_codes_around_the_turn():
    # turn a quarter of the way from 40 to 41: 6 + 0.25 * (2 - 6) = 5 ps
    assert ms.bbpd_offset_ps(40.25, [39, 40, 41, 42], [10.0, 6.0, 2.0, -2.0]) == pytest.approx(5.0)


def test_offset_keeps_its_sign():
    # replica lagging at the turn gives a negative offset
    assert ms.bbpd_offset_ps(40.5, [40, 41], [-1.0, -5.0]) == pytest.approx(-3.0)


def test_offset_on_a_held_code():
    assert ms.bbpd_offset_ps(41.0, [40, 41, 42], [4.0, 1.5, -2.0]) == pytest.approx(1.5)


def test_offset_across_the_code_wrap():
    # turn at 127.5 between codes 127 and 128 (= 0)
    assert ms.bbpd_offset_ps(127.5, [126, 127, 128], [6.0, 2.0, -2.0]) == pytest.approx(0.0)
    assert ms.bbpd_offset_ps(127.75, [126, 127, 0], [6.0, 2.0, -2.0]) == pytest.approx(-1.0)


def test_offset_across_the_phase_wrap():
    # 60 ps to -62 ps is a 3 ps step across the 125 ps wrap: half way is 61.5 ps
    assert ms.bbpd_offset_ps(10.5, [10, 11], [60.0, -62.0]) == pytest.approx(61.5)


def test_offset_without_a_table_fails():
    with pytest.raises(an.MeasureError):
        ms.bbpd_offset_ps(40.5, [], [])
    with pytest.raises(an.MeasureError):
        ms.bbpd_offset_ps(None, [40, 41], [1.0, -1.0])


def test_offset_without_codes_around_the_turn_fails():
    with pytest.raises(an.MeasureError):
        ms.bbpd_offset_ps(44.5, [40, 41, 42], [4.0, 1.5, -2.0])
    with pytest.raises(an.MeasureError):
        ms.bbpd_offset_ps(40.5, [40, 41], [1.0])


# even-to-odd at the trained dcc

def test_even_odd_at_the_trained_code():
    assert ms.even_minus_odd_at([0, 1, 2], [3.0, -1.5, 0.5], 1) == -1.5


def test_even_odd_missing_table_fails():
    with pytest.raises(an.MeasureError):
        ms.even_minus_odd_at([], [], 8)
    with pytest.raises(an.MeasureError):
        ms.even_minus_odd_at(None, None, 8)
    with pytest.raises(an.MeasureError):
        ms.even_minus_odd_at([0, 1], [1.0, 2.0], 8)


# worst over seeds

def test_worst_is_the_largest_magnitude_in_either_order():
    assert ms.worst([1.0, -2.5, 2.0]) == 2.5
    assert ms.worst([2.0, -2.5, 1.0][::-1]) == 2.5
    assert ms.worst([0.5, 3.0]) == 3.0
    assert ms.worst([3.0, 0.5]) == 3.0


def test_worst_fails_on_a_missing_seed():
    with pytest.raises(an.MeasureError):
        ms.worst([])
    with pytest.raises(an.MeasureError):
        ms.worst([1.0, None])
    with pytest.raises(an.MeasureError):
        ms.worst([float("nan"), 1.0])


# sampler staircase moved towards an offset beyond it

def test_staircase_moves_down_when_the_sampler_always_says_one():
    from benches.lane import paths
    assert paths.next_staircase_centre(0.0, [1] * 48) == pytest.approx(-11.5e-3)
    assert paths.next_staircase_centre(-11.5e-3, [1] * 48) == pytest.approx(-23e-3)


def test_staircase_moves_up_when_the_sampler_always_says_zero():
    from benches.lane import paths
    assert paths.next_staircase_centre(0.0, [0] * 48) == pytest.approx(11.5e-3)


def test_staircase_stays_when_the_sampler_switches_on_it():
    from benches.lane import paths
    assert paths.next_staircase_centre(0.0, [0, 0, 1, 1, 1, 0]) is None
    with pytest.raises(an.MeasureError):
        paths.next_staircase_centre(0.0, [])


# per-instance netlist of the lane (R29)

def lane_netlist(seed=5101):
    from benches.common.spice import netlist_text
    from benches.mismatch import mismatch as mm
    return mm.per_instance(netlist_text(), seed)


def test_lane_copies_hold_the_lane_device_count():
    text, counted, lane_count = lane_netlist()
    assert counted == lane_count > 1000


def test_lane_instances_of_one_cell_draw_differently():
    import re
    text, _, _ = lane_netlist()
    first = {}
    for name, body in re.findall(r"^\.subckt (\S+)[^\n]*\n(.*?)^\.ends", text, re.M | re.S):
        first[name] = re.findall(r"delvtrand=(\S+)", body)[:4]
    for a, b in (("mux4__xmuxe", "mux4__xmuxo"), ("mux4__xmuxe", "mux4__xa_xmuxr"),
                 ("rtlatch__xd_xe1", "rtlatch__xd_xo1"), ("rtlatch__xd_xo1", "rtlatch__xd_xo2"),
                 ("pi_slice__xa_xpi_xsi", "pi_slice__xa_xpi_xsq"),
                 ("pi_node__xa_xpi_xsi_xm", "pi_node__xa_xpi_xsi_xmb")):
        assert first[a] and first[b] and first[a] != first[b], (a, b)


def test_deck_placements_share_the_lane_instance_draw():
    import re
    text, _, _ = lane_netlist()
    bodies = {name: body for name, body in
              re.findall(r"^\.subckt (\S+)[^\n]*\n(.*?)^\.ends", text, re.M | re.S)}
    assert bodies["drive_path"] == bodies["drive_path__xd"]
    assert bodies["mux4"] == bodies["mux4__xmuxe"]
    assert bodies["rtlatch"] == bodies["rtlatch__xd_xe1"]
    assert "XE1 e e_b ck_p ck_n e1 e1_b vddd vss rtlatch__xd_xe1" in bodies["drive_path"]


def test_seedless_lane_has_the_same_copies():
    import re
    drawn, _, _ = lane_netlist()
    bare, _, _ = lane_netlist(None)
    assert "delvtrand" not in bare
    words = lambda text: [line.split() for line in text.splitlines()]
    assert words(re.sub(r" delvtrand=\S+", "", drawn)) == words(bare)


def test_a_deck_placing_a_cell_twice_fails(tmp_path):
    from types import SimpleNamespace
    from benches.mismatch import mismatch as mm
    env = SimpleNamespace(dir=tmp_path)
    (tmp_path / "ok.sp").write_text("* ok\nXm 1 2 mux4\nXL 3 4 rtlatch\n.end\n")
    mm.check_decks(env)
    (tmp_path / "twice.sp").write_text("* twice\nXm 1 2 mux4\nXm2 3 4 mux4\n.end\n")
    with pytest.raises(an.MeasureError):
        mm.check_decks(env)


def test_broken_cells_fail_the_lane_netlist():
    from benches.common.spice import netlist_text
    from benches.mismatch import mismatch as mm
    with pytest.raises(SystemExit):
        mm.per_instance(netlist_text().replace(".ends mux4", ""), 5101)
    with pytest.raises(SystemExit):
        mm.per_instance(netlist_text(cells=[c for c in
                                            ("bias", "clkbuf8", "pi", "rtlatch", "cmlmux",
                                             "bbpd", "sampler")]), 5101)


# seeded duty start: the deck's circuit and nodesets from an operating point

DUTY_DECK = """* duty path, tt
.include /cells.spice
V1 a 0 0.7
R1 a b 1k
.tran 0.5p 6n 0 1p
.save v(a) v(b)
.control
run
wrdata duty.txt v(a)
.endc
.end
"""


def test_circuit_keeps_the_elements_and_drops_the_analysis():
    from benches.lane import paths
    out = paths.circuit_lines(DUTY_DECK)
    assert out.splitlines() == ["* duty path, tt", ".include /cells.spice", "V1 a 0 0.7",
                                "R1 a b 1k"]


def test_nodeset_takes_every_node_and_no_branch(tmp_path):
    from benches.lane import paths
    nodes = tmp_path / "op_nodes.txt"
    nodes.write_text("xd.vbn = 4.365795e-01\nb = -2.5e-03\nv1#branch = -1.0e-04\n"
                     "l.xch.ln0#branch = -7.97341e-08\n")
    text = paths.nodeset_file(nodes, tmp_path / "ns.sp").read_text()
    assert text == ".nodeset v(xd.vbn)=0.43658\n+ v(b)=-0.0025\n"


def test_nodeset_from_an_empty_operating_point_fails(tmp_path):
    from benches.lane import paths
    nodes = tmp_path / "op_nodes.txt"
    nodes.write_text("op simulation(s) aborted\n")
    with pytest.raises(SystemExit):
        paths.nodeset_file(nodes, tmp_path / "ns.sp")
    with pytest.raises(FileNotFoundError):
        paths.nodeset_file(tmp_path / "missing.txt", tmp_path / "ns.sp")


def test_seeded_start_needs_the_seeded_netlist_in_the_deck(tmp_path):
    from types import SimpleNamespace
    from benches.lane import paths
    env = SimpleNamespace(dir=tmp_path, netlist=Path("/other/cells.spice"),
                          seedless_netlist=Path("/cells.spice"))
    with pytest.raises(SystemExit):
        paths.seeded_duty_start(env, DUTY_DECK)
