"""Alignment run's code choice and data pins, on made-up tables"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.lane import analysis as an   # noqa: E402
from benches.lane import sources as src   # noqa: E402

def held(pairs):
    """Entries {code: (early fraction, phase ps)} in the order given."""
    return {c: (f, p) for c, f, p in pairs}


# next code of the alignment run

def test_next_code_steps_towards_the_turn():
    # early one code from the turn: one up; late: one down
    assert an.next_align_code(held([(75, 1, 3.0)]), 1.5) == 76
    assert an.next_align_code(held([(75, 0, -3.0)]), 1.5) == 74


def test_next_code_fills_the_margin_then_stops():
    e = held([(75, 1, 2.0), (76, 0, -2.0)])
    assert an.next_align_code(e, 1.5) == 77
    e[77] = (0, -6.0)
    assert an.next_align_code(e, 1.5) == 74
    e[74] = (1, 6.0)
    assert an.next_align_code(e, 1.5) is None


def test_next_code_steps_one_code_however_far_the_turn():
    # 13 ps early is 3.3 codes, but a step of several codes leaves the phase moving
    assert an.next_align_code(held([(60, 1, 13.0)]), 1.5) == 61
    assert an.next_align_code(held([(60, 0, -13.0)]), 1.5) == 59


def test_next_code_after_ties():
    assert an.next_align_code(held([(60, 0.5, 0.3)]), 1.5) == 61
    # a run of ties with no turn goes on upward
    assert an.next_align_code(held([(76, 0.5, 4.1), (77, 0.5, 2.3), (78, 0.5, 1.4)]), 1.5) == 79


def test_next_code_follows_the_last_run():
    # the run around the last code held decides, not an earlier code apart from it
    e = held([(63, 0, -2.0), (60, 1, 13.0)])
    assert an.next_align_code(e, 1.5) == 61


def test_next_code_needs_entries():
    with pytest.raises(an.MeasureError):
        an.next_align_code({}, 1.5)


# table out of the codes held

def test_table_run_keeps_the_run_with_the_turn():
    e = held([(60, 1, 13.0), (63, 1, 1.0), (64, 0, -3.0), (62, 1, 5.0)])
    codes, probes = an.table_run(e)
    assert codes == [62, 63, 64]
    assert probes == [60]


def test_table_run_without_a_turn_takes_the_last_run():
    e = held([(70, 0, -9.0), (60, 1, 13.0), (61, 1, 9.0)])
    assert an.table_run(e) == ([60, 61], [70])
    with pytest.raises(an.MeasureError):
        an.table_run({})


def test_missing_neighbours_wrap():
    assert an.missing_neighbours(76, [73, 74, 75, 76]) == [77]
    assert an.missing_neighbours(74, [74, 75]) == [73]
    assert an.missing_neighbours(0, [126, 127, 128]) == [1]
    assert an.missing_neighbours(127, [0, 1]) == [126, 127]
    assert an.missing_neighbours(75, [74, 75, 76]) == []


# data pins

def test_data_levels_follow_the_serialiser():
    bits = list(range(16))
    bits = [b % 2 for b in bits]
    lv = src.data_levels(bits, 2)
    assert lv.shape == (2, 8)
    assert list(lv[0]) == [0, 1, 0, 1, 0, 1, 0, 1]
    with pytest.raises(ValueError):
        src.data_levels(bits, 3)
    with pytest.raises(ValueError):
        src.data_levels([0, 1, 2, 0, 1, 0, 1, 0], 1)


def test_data_points_launch_after_ck0_and_ck180():
    lv = np.array([[1, 0, 0, 0, 1, 0, 0, 0], [0, 0, 0, 0, 0, 0, 0, 0]])
    # d4 (mux E window 2) launches 61 ps after ck0's rise of its own cycle
    p4 = src.data_points(lv, 4)
    assert p4[1] == (pytest.approx(61e-12), 0) and p4[2] == (pytest.approx(76e-12), 1)
    assert p4[3] == (pytest.approx(561e-12), 1) and p4[4][1] == 0
    # d0 (window 0) launches at ck180's rise, half a cycle earlier
    p0 = src.data_points(lv, 0)
    assert p0[1] == (pytest.approx(-189e-12), 0) and p0[2][1] == 1
    # a pin that never rises has only its starting level
    assert src.data_points(lv, 1) == [(pytest.approx(-750e-12), 0)]


# codes held after training

def model_part(pi_code, extra_codes=(), turn=75.5):
    from benches.lane import lane
    extra = dict(codes=list(extra_codes), early=[0] * len(extra_codes),
                 phase_ps=[-10.0] * len(extra_codes))
    return lane, dict(pi_code=pi_code, dcc=9, turn=turn,
                      align=dict(codes=[73, 74, 75, 76, 77], early=[1, 1, 1, 0, 0],
                                 phase_ps=[9, 7, 2, -2, -6]),
                      align_extra=extra, eye=dict(height_mv=150.0, width_ui=0.66))


def figures():
    return dict(far_eye_height_mv=200.0, far_eye_width_ui=0.6, lane_pi_code_changes=0,
                lane_dcc_changes=0)


def test_further_codes_give_the_missing_neighbour():
    lane, m = model_part(77, extra_codes=[78])
    f = figures()
    assert lane.lane_checks(f, m) == []
    assert f["bbpd_early_code_plus_1"] == 0
    assert lane.table_entry(m, 78) == (0.0, -10.0)
    assert lane.table_entry(m, 75) == (1.0, 2.0)
    assert lane.table_entry(m, 79) is None


def test_no_turn_fails_the_checks():
    lane, m = model_part(75, turn=None)
    f = figures()
    fails = lane.lane_checks(f, m)
    assert any("no early-to-late turn" in x for x in fails)
    assert "trained_code_distance" not in f


def test_merged_turn_across_the_wrap():
    from benches.lane import lane
    align = dict(codes=[125, 126, 127], early=[1, 1, 1], phase_ps=[9, 5, 1])
    extra = dict(codes=[0, 1], early=[0, 0], phase_ps=[-3, -7])
    assert lane.merged_turn(align, extra) == pytest.approx(127.5)
    extra = dict(codes=[0], early=[1], phase_ps=[0.5])
    assert lane.merged_turn(align, extra) is None


# settling of the replica during the power-up

def rises(phases_ps, t0=2e-9):
    """Replica rises two a 2 GHz cycle, each phases_ps[k] ahead of a ck8 rise."""
    return np.array([t0 + k * 250e-12 - p * 1e-12 for k, p in enumerate(phases_ps)])


def test_rise_moves_known_answer():
    ck = np.arange(0, 4e-9, an.T8)
    r = rises([12, -15, 10, -9, 9, -8])
    moves = an.rise_moves(ck, r, r[-1] + 1e-12) * 1e12
    assert moves == pytest.approx([-2, 6, -1, 1], abs=1e-6)
    # settling in the other direction gives the same sizes
    r = rises([-12, 15, -10, 9, -9, 8])
    assert np.abs(an.rise_moves(ck, r, r[-1] + 1e-12) * 1e12) == pytest.approx([2, 6, 1, 1], abs=1e-6)


def test_rise_moves_needs_whole_cycles():
    ck = np.arange(0, 4e-9, an.T8)
    r = rises([1, 1, 1, 1, 1])
    with pytest.raises(an.MeasureError):
        an.rise_moves(ck, r, r[-1] + 1e-12)


# split between a cycle's two replica rises

def test_rise_split_sign_and_size():
    ck = np.arange(0, 4e-9, an.T8)
    assert an.rise_split(ck, rises([10, -5])) * 1e12 == pytest.approx(15, abs=1e-6)
    assert an.rise_split(ck, rises([-5, 10])) * 1e12 == pytest.approx(-15, abs=1e-6)


def test_rise_split_needs_the_two_rises():
    ck = np.arange(0, 4e-9, an.T8)
    with pytest.raises(an.MeasureError):
        an.rise_split(ck, rises([3]))
    with pytest.raises(an.MeasureError):
        an.rise_split(ck, rises([3, 1, 2]))


def judged(first_ps, second_ps, vdd=0.7):
    """Edges of a made-up alignment run: ck0 every 500 ps, ck8 every 125 ps, the judged cycle's
    two replica rises first_ps and second_ps ahead of ck8 rises at 1.125 and 1.375 ns, and an
    early output high only between them."""
    from benches.lane import paths
    t = np.arange(0, 2e-9, 1e-12)
    r = np.array([1.125e-9 - first_ps * 1e-12, 1.375e-9 - second_ps * 1e-12])
    early = np.where((t >= r[0]) & (t < r[1]), vdd, 0.0)
    e = dict(t=t, early=early, r_rise=r, ck_rise=np.arange(0, 2e-9, an.T8),
             ck0_rise=np.arange(0, 2e-9, paths.T2))
    return paths.judge_code(e, 0.3e-9, vdd)


def test_judge_code_reads_each_rise_and_their_split():
    frac, phase, split = judged(10, -5)
    assert (frac, phase, split) == pytest.approx((0.5, 2.5, 15), abs=1e-6)
    frac, phase, split = judged(-5, 10)
    assert (frac, phase, split) == pytest.approx((0.5, 2.5, -15), abs=1e-6)
