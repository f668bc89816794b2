"""Margin move tables from made-up command.logs"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.lane import margin_moves as mm   # noqa: E402


def write_run(folder, **figures):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["[12:00:00] lane: 1.5 of 15 ns"] + [f"{k} = {v}" for k, v in figures.items()]
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_missing_figure_is_missing_not_zero():
    print("a figure a run did not print reads as missing")
    assert mm.number({"far_eye_height_mv": 0.0}, "far_eye_height_mv") == 0.0
    assert mm.number({}, "far_eye_height_mv") is None
    assert mm.number(None, "far_eye_height_mv") is None
    assert mm.number({"cpu_s_lane": float("nan")}, "cpu_s_lane") is None
    assert mm.cell(None) == "missing"
    assert mm.move(None, 185.0) == "missing"
    assert mm.move(180.0, None) == "missing"
    assert mm.move(180.0, 185.0) == "-5"
    assert mm.move(185.0, 185.0) == "0"


def test_largest_mover_in_both_orders():
    print("the block that moves a figure most, blocks given in both orders")
    assert mm.largest_mover({"rtlatch": -0.5, "cmlmux": 2.0, "clkbuf8": 0.1}) == "cmlmux"
    assert mm.largest_mover({"clkbuf8": 0.1, "cmlmux": 2.0, "rtlatch": -0.5}) == "cmlmux"
    assert mm.largest_mover({"rtlatch": -3.0, "cmlmux": 2.0}) == "rtlatch"
    assert mm.largest_mover({"cmlmux": 2.0, "rtlatch": -3.0}) == "rtlatch"
    assert mm.largest_mover({"rtlatch": 0.0, "cmlmux": 0.0}) is None
    assert mm.largest_mover({"rtlatch": 1.0, "cmlmux": None}) is None


def test_corner_table_moves(tmp_path):
    print("corner table from made-up runs, one run without a figure")
    for corner in mm.CORNERS:
        write_run(tmp_path / "lane" / corner, far_eye_height_mv=185, near_jitter_pp_ps=2.0)
        write_run(tmp_path / "lane" / f"{corner}_wire_scale_group_2", far_eye_height_mv=180,
                  near_jitter_pp_ps=2.5)
        write_run(tmp_path / "lane" / f"{corner}_wire_scale_2", near_jitter_pp_ps=3.0)
    table, runs = mm.corner_table(tmp_path)
    row = next(r for r in table.splitlines() if r.startswith("| far eye height, transistors")
               and "| tt |" in r)
    assert row.rstrip(" |").split(" | ")[3:8] == ["185", "180", "-5", "missing", "missing"]
    row = next(r for r in table.splitlines() if r.startswith("| near jitter") and "ss_hot" in r)
    assert row.rstrip(" |").split(" | ")[3:8] == ["2", "2.5", "+0.5", "3", "+1"]


def test_run_failure(tmp_path):
    print("a run's state from its own log and exit status")
    assert mm.run_failure(tmp_path / "none") == "not run"
    write_run(tmp_path / "done", far_eye_height_mv=185, cpu_s=1200)
    (tmp_path / "done" / "exit").write_text("0\n")
    assert mm.run_failure(tmp_path / "done") is None
    write_run(tmp_path / "checks", far_eye_height_mv=185, cpu_s=1200)
    (tmp_path / "checks" / "exit").write_text("1\n")
    assert mm.run_failure(tmp_path / "checks").startswith("exit 1")
    write_run(tmp_path / "cut", far_eye_height_mv=185)
    assert mm.run_failure(tmp_path / "cut").startswith("unfinished")


def test_group_columns_from_group_wires_runs(tmp_path):
    print("group columns from `make group-wires` folders; a corner not run reads missing")
    spec = tmp_path / "spec"
    group = tmp_path / "lane"
    for corner in mm.CORNERS:
        write_run(spec / "lane" / corner, far_eye_height_mv=185)
        # a stale sign-off point that must not be read when the group folder is given
        write_run(spec / "lane" / f"{corner}_wire_scale_group_2", far_eye_height_mv=100)
    write_run(group / "tt_wire_scale_group2", far_eye_height_mv=183)
    table, runs = mm.corner_table(spec, group)
    rows = {c: next(r for r in table.splitlines()
                    if r.startswith("| far eye height, transistors") and f"| {c} |" in r)
            for c in mm.CORNERS}
    assert rows["tt"].rstrip(" |").split(" | ")[3:6] == ["185", "183", "-2"]
    assert rows["ss_hot"].rstrip(" |").split(" | ")[3:6] == ["185", "missing", "missing"]
    table, _ = mm.corner_table(spec)
    row = next(r for r in table.splitlines() if r.startswith("| far eye height, transistors")
               and "| tt |" in r)
    assert row.rstrip(" |").split(" | ")[3:6] == ["185", "100", "-85"]


def test_group_text_names_the_missing_corners(tmp_path):
    print("corners without a group-wires run are named, with the target that makes them")
    write_run(tmp_path / "tt_wire_scale_group2", far_eye_height_mv=183, cpu_s=1500)
    (tmp_path / "tt_wire_scale_group2" / "exit").write_text("0\n")
    lines = mm.group_text(tmp_path, tmp_path, "abc1234")
    assert any(l.startswith("- tt: commit unknown, finished.") for l in lines)
    last = [l for l in lines if l.startswith("- ss_hot, ss_cold, ff_cold: not in yet")]
    assert last and "`make group-wires`" in last[0]
