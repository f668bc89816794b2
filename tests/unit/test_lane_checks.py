"""Lane checks against the model part, on made-up figures"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.lane import lane   # noqa: E402


def model_part(pi_code=75):
    return dict(pi_code=pi_code, dcc=9, turn=75.5,
                align=dict(codes=[73, 74, 75, 76, 77], early=[1, 1, 1, 0, 0],
                           phase_ps=[9, 7, 2, -2, -6]),
                eye=dict(height_mv=150.0, width_ui=0.66))


def figures(**kw):
    f = dict(far_eye_height_mv=200.0, far_eye_width_ui=0.6, lane_pi_code_changes=0,
             lane_dcc_changes=0)
    f.update(kw)
    return f


def test_errors_distance_and_straddle():
    f = figures()
    assert lane.lane_checks(f, model_part()) == []
    assert f["model_height_err_pct"] == pytest.approx(25.0)
    assert f["model_width_err_pct"] == pytest.approx(10.0)
    assert f["trained_code_distance"] == pytest.approx(0.5)
    assert f["bbpd_early_code_minus_1"] == 1
    assert f["bbpd_early_code_plus_1"] == 0


def test_model_error_is_symmetric():
    f = figures(far_eye_height_mv=120.0)
    lane.lane_checks(f, model_part())
    assert f["model_height_err_pct"] == pytest.approx(25.0)


def test_missing_neighbour_and_wrong_codes_fail():
    fails = lane.lane_checks(figures(), model_part(pi_code=77))
    assert any("78" in x for x in fails)
    fails = lane.lane_checks(figures(lane_dcc_changes=3), model_part())
    assert any("codes other than" in x for x in fails)


def unlocked_model_part():
    align = dict(first_code=64, first_phase_ps=9.0, first_read_ns=0.99, estimate=75.2,
                 table_start_code=73, ck0_start_ns=[0.45, 0.46],
                 codes=[73, 74, 75, 76, 77], early=[1, 1, 1, 0, 0], phase_ps=[9, 7, 2, -2, -6],
                 split_ps=[20.1, -18.2, 16.0, 15.1, 14.3], split_max_ps=20.1, broken={},
                 code_changes=4, contract_breaks=[], estimate_sim_ns=1.5, table_sim_ns=6.2,
                 sim_ns=7.7, cpu_s=350.0, replica_sens_ps_per_mv=0.2)
    duty = dict(duty_codes=list(range(17)),
                even_minus_odd_ps=[-8.3 + 1.05 * c for c in range(17)], sim_ns=5.0,
                clock_sens_ps_per_mv=0.1, swing_mvppd=390.0, edge_2080_ps=15.0)
    train = dict(reached=False, halted=True, status=0x42, dcc_pin=16, stop_us=9.25, cpu_s=8.0,
                 sim_us=1200.6,
                 watched_us=1200.5, reason="status 0x42: training failed at 11250 word cycles")
    return dict(align=align, duty=duty, train=train, eye=None, turn=75.5,
                pi_code=None, dcc=None, start_code=76,
                smp=dict(sampler_offset_mv=1.0, sampler_hysteresis_mv=0.5, sim_ns=50.8))


def test_unlocked_training_prints_its_watch_as_a_lower_bound(capsys):
    lane.print_model(unlocked_model_part())
    out = capsys.readouterr().out
    print(out)
    assert "lock_time_us = 1200\n" in out and "lock_time_is_lower_bound = 1\n" in out
    assert "# lock_time_us is a lower bound" in out
    assert "training_stop_us = 9.25\n" in out and "training_dcc = 16\n" in out
    assert "pi_code =" not in out and "model_far_eye" not in out
    assert "align_code_74_rise_split_ps = -18.2\n" in out
    assert "align_rise_split_ps_max = 20.1\n" in out and "align_sim_ns = 7.7\n" in out
    assert "align_contract_breaks = 0\n" in out and "training_start_code = 76\n" in out
    assert "align_table_start_code = 73\n" in out and "align_estimate_code = 75.2\n" in out
    assert "sampler_sim_ns = 50.8\n" in out and "training_sim_us = 1201\n" in out


def test_unlocked_training_without_fields_fails():
    m = unlocked_model_part()
    del m["train"]["watched_us"]
    with pytest.raises(Exception):
        lane.print_model(m)


def test_a_code_not_judged_is_printed_and_named():
    m = unlocked_model_part()
    m["align"]["broken"] = {51: "0 replica rises in the judged cycle"}
    assert lane.not_judged(m["align"]) == ("alignment: code 51 not judged (0 replica rises in "
                                           "the judged cycle)")


def test_a_broken_contract_fails_the_run():
    m = unlocked_model_part()
    assert lane.align_failures(m["align"]) == []
    m["align"]["contract_breaks"] = ["64 to 49 at 0.750 ns: 15 codes in one change"]
    m["align"]["broken"] = {49: "1 replica rises in the judged cycle"}
    fails = lane.align_failures(m["align"])
    assert len(fails) == 2 and any("15 codes" in x for x in fails)


def test_training_starts_at_the_tables_turn():
    align = dict(codes=[126, 127, 128, 129, 130])
    assert lane.training_start(align, 48.5) == 49
    assert lane.training_start(align, 48.4) == 48
    assert lane.training_start(align, 127.6) == 0
    # without a turn, the table's middle
    assert lane.training_start(align, None) == 0
    with pytest.raises(SystemExit):
        lane.training_start(dict(codes=[]), None)


DUTY = dict(duty_codes=list(range(17)), even_minus_odd_ps=[8.7 - 1.05 * c for c in range(17)])


def test_table_gap_known_answer_and_sign():
    table, gap = lane.table_gap(-1.09, DUTY, 9)
    assert table == pytest.approx(-0.75) and gap == pytest.approx(0.34)
    # the same size with the other sign lies the whole difference away
    assert lane.table_gap(1.09, DUTY, 9)[1] == pytest.approx(1.84)
    assert lane.table_gap(-0.75, DUTY, 9)[1] == pytest.approx(0.0, abs=1e-12)
    assert lane.table_gap(0.0, DUTY, 8)[1] == pytest.approx(0.3)


def test_table_gap_needs_the_trained_dcc_in_the_table():
    from benches.lane import analysis as an
    with pytest.raises(an.MeasureError):
        lane.table_gap(0.5, DUTY, 20)
    with pytest.raises(an.MeasureError):
        lane.table_gap(0.5, dict(duty_codes=[8, 9], even_minus_odd_ps=[0.1]), 9)
