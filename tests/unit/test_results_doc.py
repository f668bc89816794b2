# Results tables of the datasheet
import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("results", Path(__file__).parents[2] / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


def test_figures_and_comments(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("# progress\nerrors = 0\nfar_eye_height_mv = 147.1\nfar_eye_height_mv 12\n# 231 CPU s in ngspice\n")
    figures = results.read_figures(log)
    assert figures == {"errors": 0.0, "far_eye_height_mv": 147.1}
    assert results.cpu_seconds(log) == 231.0


def test_missing_log_is_not_a_zero(tmp_path):
    assert results.read_figures(tmp_path / "none.log") is None
    assert results.cell(None, ["errors"], [0]) == "not run"
    assert results.cell({"errors": 0.0}, ["errors", "bits_checked"], [0, 0]) == "0 / —"


def test_block_replaced_and_missing_block_fails(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text("a\n" + results.BEGIN.format(name="lane") + "\nold\n" + results.END.format(name="lane") + "\nb\n")
    results.replace_block(doc, "lane", ["new"])
    assert "new" in doc.read_text() and "old" not in doc.read_text()
    with pytest.raises(SystemExit):
        results.replace_block(doc, "pi", ["x"])


def test_run_without_report_fails(tmp_path):
    with pytest.raises(SystemExit):
        results.Run(tmp_path)


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("errors = zero\n")
    with pytest.raises(SystemExit):
        results.read_figures(log)


def test_flow_table_names_its_run(tmp_path):
    (tmp_path / "spec" / "flow" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "flow" / "tt" / "command.log").write_text("drc_violations = 0\n")
    lines = results.single_table(results.Run(tmp_path), "flow", results.FLOW, "abc1234")
    assert lines[0] == "Bench `flow` of the sign-off run of `.ci/run` at commit abc1234:"
    assert "| detailed-router violations | 0 | 0 |" in lines
    assert "| flow wall time / CPU time, s | — / — |  |" in lines
