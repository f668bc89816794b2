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
