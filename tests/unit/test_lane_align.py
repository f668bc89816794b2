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


# next code of the alignment run: a replica 3.9 ps a code, turn at 73.5 unless said

STEP = 500 / 128


def bbpd(code, turn=73.5, offset_ps=0.0):
    """(early fraction, phase ps) of a made-up settled replica."""
    phase = (turn - code) * STEP
    return (1.0 if phase > offset_ps else 0.0), phase


def walk(estimate, turn=73.5, count=5):
    """Codes an alignment run holds from the estimate, each judged as bbpd() says."""
    e = {}
    while (c := an.next_align_code(e, estimate, STEP, count)) is not None:
        e[c] = bbpd(c, turn)
    return e


def test_first_code_is_the_estimate_rounded():
    assert an.next_align_code({}, 73.2, STEP) == 73
    assert an.next_align_code({}, 73.5, STEP) == 74
    assert an.next_align_code({}, 72.8, STEP) == 73


def test_walk_from_a_good_estimate_brackets_the_turn():
    e = walk(73.2)
    assert list(e) == [73, 74, 75, 76, 72]
    codes, probes = an.table_run(e)
    assert codes == [72, 73, 74, 75, 76] and probes == []
    assert an.turn_code(codes, [e[c][0] for c in codes]) == pytest.approx(73.5)


@pytest.mark.parametrize("estimate", [71.2, 75.6, 69.6, 76.4])
def test_walk_from_a_wrong_estimate_still_gives_both_neighbours(estimate):
    # a trained code within one code of the turn (73 or 74) needs 72..75
    e = walk(estimate)
    assert len(e) == 5
    codes, _ = an.table_run(e)
    assert set(range(72, 76)) <= set(codes)


def test_walk_from_four_codes_high_keeps_the_turn_but_not_the_margin():
    e = walk(77.4)
    assert list(e) == [77, 76, 75, 74, 73]
    codes, _ = an.table_run(e)
    assert an.turn_code(codes, [e[c][0] for c in codes]) == pytest.approx(73.5)
    assert 72 not in codes


def test_walk_from_two_codes_low_steps_one_code_at_a_time():
    e = walk(71.2)
    assert list(e) == [71, 72, 73, 74, 75]


def test_turn_guess_from_phase_is_kept_beyond_the_codes_read():
    # 76 lies 2 ps early by its phase, but read late: the turn lies below 75.5
    e = {70: (1.0, 20.0), 76: (0.0, 2.0)}
    assert an.turn_guess(e, 60.0, STEP) == pytest.approx(75.5)
    # an early code above the phase's guess moves it up
    e = {70: (1.0, -1.0), 71: (1.0, 0.5)}
    assert an.turn_guess(e, 60.0, STEP) == pytest.approx(71.5)


def test_turn_guess_takes_the_early_fractions_turn():
    e = {73: (1.0, 12.0), 74: (0.0, 11.0)}
    assert an.turn_guess(e, 60.0, STEP) == pytest.approx(73.5)


def test_next_code_stops_at_the_count():
    e = walk(73.2)
    assert an.next_align_code(e, 73.2, STEP) is None
    assert len(walk(73.2, count=3)) == 3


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


# table entries for the lane's checks

def test_table_entry_reads_the_table_only():
    from benches.lane import lane
    m = dict(align=dict(codes=[126, 127, 128, 129], early=[1, 1, 0, 0],
                        phase_ps=[6, 2, -2, -6]))
    assert lane.table_entry(m, 0) == (0.0, -2.0)
    assert lane.table_entry(m, 127) == (1.0, 2.0)
    assert lane.table_entry(m, 2) is None


# split between a cycle's two replica rises

def launched(after_ck0_ps, spacing_ps, t0=2e-9):
    """ck0 rises every 500 ps, and one cycle's replica rises: the first after_ck0_ps after the
    ck0 rise at t0, the second spacing_ps after the first."""
    ck0 = np.arange(0, 4e-9, 500e-12)
    first = t0 + after_ck0_ps * 1e-12
    return ck0, np.array([first, first + spacing_ps * 1e-12])


def test_rise_split_known_answer_and_sign():
    ck0, r = launched(40, 262.5)
    assert an.rise_split(ck0, r) * 1e12 == pytest.approx(12.5, abs=1e-6)
    ck0, r = launched(40, 230)
    assert an.rise_split(ck0, r) * 1e12 == pytest.approx(-20, abs=1e-6)


def test_rise_split_needs_the_ck0_launched_rise_first():
    ck0, r = launched(290, 250)
    with pytest.raises(an.MeasureError):
        an.rise_split(ck0, r)
    ck0, r = launched(40, 250)
    with pytest.raises(an.MeasureError):
        an.rise_split(ck0, r[:1])
    with pytest.raises(an.MeasureError):
        an.rise_split(ck0, np.r_[r, r[-1] + 250e-12])
    with pytest.raises(an.MeasureError):
        an.rise_split(ck0[ck0 > r[0]], r)


def judged(first_ps, second_ps, vdd=0.7, t_end=2e-9, ck0_shift_ps=0.0):
    """Edges of a made-up alignment run: ck0 every 500 ps (from the second on moved by
    ck0_shift_ps, as a code step moves it), ck8 every 125 ps, the judged cycle's two replica
    rises first_ps and second_ps ahead of ck8 rises at 1.125 and 1.375 ns, and an early output
    high only between them."""
    from benches.lane import paths
    t = np.arange(0, t_end, 1e-12)
    r = np.array([1.125e-9 - first_ps * 1e-12, 1.375e-9 - second_ps * 1e-12])
    early = np.where((t >= r[0]) & (t < r[1]), vdd, 0.0)
    ck0 = np.arange(0, 2e-9, paths.T2)
    ck0[2:] += ck0_shift_ps * 1e-12
    e = dict(t=t, early=early, r_rise=r, ck_rise=np.arange(0, 2e-9, an.T8), ck0_rise=ck0)
    return paths.judge_code(e, 0.3e-9, vdd)


def test_judge_code_reads_each_rise_and_their_split():
    frac, phase, split = judged(10, -5)
    assert (frac, phase, split) == pytest.approx((0.5, 2.5, 15), abs=1e-6)
    frac, phase, split = judged(-5, 10)
    assert (frac, phase, split) == pytest.approx((0.5, 2.5, -15), abs=1e-6)


def test_judge_code_takes_the_cycle_from_the_ck0_rises_seen():
    # a code step moved ck0 60 ps early: the judged cycle starts at the ck0 rise itself
    frac, phase, split = judged(10, -5, ck0_shift_ps=-60)
    assert (frac, phase, split) == pytest.approx((0.5, 2.5, 15), abs=1e-6)


def test_judge_code_fails_on_a_decision_past_the_waveform():
    from benches.lane import analysis
    with pytest.raises(analysis.MeasureError):
        judged(10, -5, t_end=1.5e-9)
