"""Near-end jitter terms on made-up crossings"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.lane import analysis as an   # noqa: E402
from benches.lane import budget   # noqa: E402
from benches.cosim.cosim import prbs7_bits   # noqa: E402

UI = an.UI
PS = 1e-12


def made_up(odd_shift=2 * PS / 2, step_per_bit=0.3 * PS, rise_offset=0.2 * PS, noise=0.0):
    """PRBS7 edges on the grid (10 ps after ck_p's fall for even UIs), the odd ones later by
    odd_shift, each later by step_per_bit for every bit of the run it ends beyond the first
    (up to 4), rising ones later by rise_offset, plus seeded uniform noise of +-noise."""
    bits = np.array(prbs7_bits(127) * 2, dtype=int)
    k = np.nonzero(bits[1:] != bits[:-1])[0] + 1
    run = np.diff(np.r_[0, k])
    rising = bits[k] == 1
    tc = k * UI + 10 * PS
    tc = tc + np.where(k % 2 == 1, odd_shift, 0.0)
    tc = tc + np.minimum(run - 1, 3) * step_per_bit + rising * rise_offset
    tc = tc + np.random.default_rng(5).uniform(-noise, noise, len(tc))
    t_fall = np.arange(-1, len(bits) // 2 + 2) * 2 * UI
    return tc, rising, t_fall


def test_known_terms():
    print("duty, pattern and rest on made-up crossings")
    j = budget.jitter_terms(*made_up())
    assert j["duty"] == pytest.approx(1.0 * PS, abs=1e-15)
    assert j["pattern"] == pytest.approx(1.1 * PS, abs=1e-15)
    assert j["rest"] == pytest.approx(0.0, abs=1e-15)
    assert j["groups"] == 8
    assert j["total"] > j["pattern"]


def test_duty_either_way_and_noise():
    print("odd UIs shorter instead of longer, and noise left in the rest")
    j = budget.jitter_terms(*made_up(odd_shift=-1.0 * PS, noise=0.2 * PS))
    assert j["duty"] == pytest.approx(1.0 * PS, abs=0.05 * PS)
    assert j["pattern"] == pytest.approx(1.1 * PS, abs=0.1 * PS)
    assert 0.25 * PS < j["rest"] < 0.5 * PS


def test_no_duty_no_pattern():
    print("crossings on the grid give no terms")
    j = budget.jitter_terms(*made_up(odd_shift=0.0, step_per_bit=0.0, rise_offset=0.0))
    assert j["duty"] == pytest.approx(0.0, abs=1e-15)
    assert j["pattern"] == pytest.approx(0.0, abs=1e-15)
    assert j["total"] == pytest.approx(0.0, abs=1e-15)


def test_parity_follows_the_clock():
    print("a crossing less than a UI after ck_p's fall starts an even UI")
    tc = np.array([10, 80, 140, 200]) * PS
    assert list(budget.parity(tc, np.array([0.0, 125 * PS]))) == [True, False, True, False]
    assert list(budget.parity(tc, np.array([70 * PS]))) == [None, True, False, True]


def test_bad_inputs_fail():
    print("too few crossings or ragged inputs must fail")
    tc, rising, t_fall = made_up()
    with pytest.raises(an.MeasureError):
        budget.jitter_terms(tc[:10], rising[:10], t_fall)
    with pytest.raises(an.MeasureError):
        budget.jitter_terms(tc, rising[:-1], t_fall)


def test_missing_run_fails(tmp_path):
    print("a lane folder without its waveforms must fail")
    with pytest.raises(SystemExit):
        budget.near_crossings(tmp_path)
