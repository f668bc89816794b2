"""Path-run measurements on made-up waveforms"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.lane import analysis as an   # noqa: E402

UI = an.UI
T8 = an.T8


# replica phase

def test_replica_phase_sign_and_size():
    ck = np.arange(40) * T8 + 3e-12
    # replica 10 ps before a clock rise: it leads, so the phase is +10 ps
    assert an.replica_phase(ck, ck[[8, 10]] - 10e-12) == pytest.approx(10e-12, abs=1e-15)
    assert an.replica_phase(ck, ck[[8, 10]] + 20e-12) == pytest.approx(-20e-12, abs=1e-15)


def test_replica_phase_wraps_to_half_period():
    ck = np.arange(40) * T8
    # 70 ps early is 55 ps late against the clock rise before
    assert an.replica_phase(ck, ck[[9]] - 70e-12) == pytest.approx(-55e-12, abs=1e-15)
    assert an.replica_phase(ck, ck[[9]] - 62.5e-12) == pytest.approx(62.5e-12, abs=1e-15)


def test_replica_phase_needs_edges():
    with pytest.raises(an.MeasureError):
        an.replica_phase(np.arange(10) * T8, [])
    with pytest.raises(an.MeasureError):
        an.replica_phase(np.arange(3) * T8, [5e-9])


# turn of the alignment table

def test_turn_between_codes():
    assert an.turn_code([10, 11, 12, 13, 14], [1, 1, 1, 0, 0]) == pytest.approx(12.5)
    assert an.turn_code([10, 11, 12, 13, 14], [1, 1, 0.5, 0, 0]) == pytest.approx(12.0)


def test_turn_not_a_late_to_early_step():
    # late to early as the code rises is the wrap of the phase, not a lock point
    with pytest.raises(an.MeasureError):
        an.turn_code([10, 11, 12, 13, 14], [0, 0, 0, 1, 1])
    with pytest.raises(an.MeasureError):
        an.turn_code([10, 11, 12, 13, 14], [1, 1, 1, 1, 1])


def test_turn_across_the_wrap():
    assert an.turn_code([126, 127, 0, 1, 2], [1, 1, 1, 0, 0]) == pytest.approx(0.5)
    with pytest.raises(an.MeasureError):
        an.turn_code([10, 12, 13], [1, 1, 0])


def test_code_distance_wraps():
    assert an.code_distance(127, 1) == 2
    assert an.code_distance(1, 127) == 2
    assert an.code_distance(12, 12.5) == pytest.approx(0.5)


# duty from a 1010 pattern

def square(t_first_rise, even, odd, n=6):
    rises, falls = [], []
    t = t_first_rise
    for _ in range(n):
        rises.append(t)
        falls.append(t + even)
        t += even + odd
    return np.array(rises), np.array(falls)


def test_square_wave_duty_sign():
    r, f = square(1e-9, 64e-12, 61e-12)
    assert an.square_wave_duty(r, f) == pytest.approx(3e-12, abs=1e-16)
    r, f = square(1e-9, 60e-12, 65e-12)
    assert an.square_wave_duty(r, f) == pytest.approx(-5e-12, abs=1e-16)


def test_square_wave_duty_rejects_other_patterns():
    with pytest.raises(an.MeasureError):
        an.square_wave_duty(np.array([1e-9]), np.array([1.06e-9]))
    r, f = square(1e-9, 125e-12, 125e-12)     # 1100 at the pad
    with pytest.raises(an.MeasureError):
        an.square_wave_duty(r, f)


# driver step

def step_wave(t50, swing, t2080):
    t = np.arange(0, 1e-9, 0.25e-12)
    ramp = t2080 / 0.6
    v = -swing / 2 + swing * np.clip((t - t50) / ramp + 0.5, 0, 1)
    return t, v


def test_step_response_swing_edge_shape():
    t, v = step_wave(400e-12, 0.4, 15e-12)
    s = an.step_response(t, v, 100e-12, 900e-12, 1e-12, 260e-12)
    assert s["swing"] == pytest.approx(0.4, rel=1e-3)
    assert s["edge_2080"] == pytest.approx(15e-12, rel=0.02)
    assert s["t50"] == pytest.approx(400e-12, abs=0.3e-12)
    assert s["shape"][0] == pytest.approx(0.0, abs=1e-6)
    assert s["shape"][20] == pytest.approx(0.5, abs=0.02)
    assert s["shape"][-1] == pytest.approx(1.0, abs=1e-6)


def test_step_response_falling_or_short_fails():
    t, v = step_wave(400e-12, 0.4, 15e-12)
    with pytest.raises(an.MeasureError):
        an.step_response(t, -v, 100e-12, 900e-12, 1e-12, 260e-12)
    with pytest.raises(an.MeasureError):
        an.step_response(t, v, 100e-12, 500e-12, 1e-12, 260e-12)


# supply sensitivity

def test_crossing_shift_sign():
    before = np.arange(4) * T8 + 10e-12
    assert an.crossing_shift(before, before[:2] + 10 * T8 + 2e-12) == pytest.approx(2e-12)
    assert an.crossing_shift(before, before[:2] + 10 * T8 - 3e-12) == pytest.approx(-3e-12)
    with pytest.raises(an.MeasureError):
        an.crossing_shift(before, [])


# sampler offset

def comparator(levels, offset):
    return (np.asarray(levels) > offset).astype(int)


def test_staircase_offset_both_signs():
    up = list(np.arange(-6e-3, 6e-3, 0.5e-3) + 0.25e-3)
    lv = up + up[::-1]
    off, hyst = an.staircase_offset(lv, comparator(lv, 2.1e-3))
    assert off == pytest.approx(2.0e-3, abs=0.26e-3)
    assert hyst == pytest.approx(0.0, abs=1e-9)
    off, _ = an.staircase_offset(lv, comparator(lv, -3.4e-3))
    assert off == pytest.approx(-3.5e-3, abs=0.26e-3)


def test_staircase_offset_out_of_range_or_garbled_fails():
    up = list(np.arange(-6e-3, 6e-3, 0.5e-3) + 0.25e-3)
    lv = up + up[::-1]
    with pytest.raises(an.MeasureError):
        an.staircase_offset(lv, comparator(lv, 9e-3))
    with pytest.raises(an.MeasureError):
        an.staircase_offset(lv[:-1], comparator(lv[:-1], 0.0))
    with pytest.raises(an.MeasureError):
        an.staircase_offset(up + up, comparator(up + up, 0.0))


# glitch at the select edges in runs of equal bits

def test_select_glitch_finds_the_deepest_dip():
    labels = np.array([1, 0, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 1], bool)
    t = np.arange(0, len(labels) * UI, 0.25e-12)
    k = np.minimum((t / UI).astype(int), len(labels) - 1)
    v = np.where(labels[k], 0.2, -0.2)
    v = v - 0.03 * ((t > 4 * UI + 2e-12) & (t < 4 * UI + 8e-12))     # dip in the ones' run
    v = v + 0.05 * ((t > 9 * UI + 2e-12) & (t < 9 * UI + 8e-12))     # larger, in the zeros' run
    edges = np.arange(len(labels)) * UI
    worst, n = an.select_glitch(t, v, 0.0, labels, edges)
    assert worst == pytest.approx(0.05, abs=1e-6)
    assert n == 6
    # a slow drift toward zero across the run is not a glitch
    drift = v - 0.04 * np.clip((t - 2 * UI) / (5 * UI), 0, 1) * labels[k]
    worst, _ = an.select_glitch(t, drift, 0.0, labels, edges)
    assert worst < 0.06
    with pytest.raises(an.MeasureError):
        an.select_glitch(t, v, 0.0, np.array([1, 0, 1, 0], bool), edges)


def test_clocked_duty_follows_the_clock_edges():
    # ck_p falls at k*T8, rises 60 ps later (low time 60 ps, so even UIs are 60 ps)
    ck_fall = np.arange(20) * T8
    ck_rise = ck_fall + 60e-12
    pad_rise = ck_fall + 17e-12
    pad_fall = ck_rise + 19e-12
    # even 62 ps, odd 63 ps at the pad
    assert an.clocked_duty(ck_rise, ck_fall, pad_rise, pad_fall, 3.1 * T8, 6 * T8) \
        == pytest.approx(-1e-12, abs=1e-16)
    # a longer low time gives the other sign: even 66 ps, odd 59 ps
    ck_rise = ck_fall + 64e-12
    assert an.clocked_duty(ck_rise, ck_fall, ck_fall + 17e-12, ck_rise + 19e-12, 3.1 * T8, 6 * T8) \
        == pytest.approx(7e-12, abs=1e-16)


def test_clocked_duty_needs_a_whole_cycle():
    ck_fall = np.arange(20) * T8
    ck_rise = ck_fall + 60e-12
    with pytest.raises(an.MeasureError):
        an.clocked_duty(ck_rise, ck_fall, ck_fall + 17e-12, ck_rise + 19e-12, 3.1 * T8, 4.5 * T8)
    with pytest.raises(an.MeasureError):
        an.clocked_duty(ck_rise, ck_fall, np.array([]), ck_rise + 19e-12, 3.1 * T8, 6 * T8)


def test_wrap_and_decisions():
    assert an.wrap(70e-12) == pytest.approx(-55e-12)
    assert an.wrap(-70e-12) == pytest.approx(55e-12)
    assert an.wrap(62.5e-12) == pytest.approx(62.5e-12)
    t = np.arange(0, 1e-9, 1e-12)
    early = np.where(t < 0.5e-9, 0.7, 0.0)
    assert list(an.decisions_after(t, early, [0.1e-9, 0.6e-9], 0.2e-9, 0.35)) == [1, 0]


# mux4's output as a source

def test_drop_resistance_both_ways():
    # 10 uA pulls a high output from 0.700 to 0.682 V: 1.8 kohm
    assert an.drop_resistance(0.700, 0.682, 10e-6) == pytest.approx(1800.0)
    # 10 uA pushed into a low output lifts it 13.2 mV: 1.32 kohm
    assert an.drop_resistance(0.0, 0.0132, -10e-6) == pytest.approx(1320.0)


def test_drop_resistance_refuses_a_wrong_sign_or_missing_value():
    with pytest.raises(an.MeasureError):
        an.drop_resistance(0.0, 0.0132, 10e-6)
    with pytest.raises(an.MeasureError):
        an.drop_resistance(0.7, float("nan"), 10e-6)
    with pytest.raises(an.MeasureError):
        an.drop_resistance(0.7, 0.69, 0.0)


def trapezoid(rise_1090, fall_1090, period=250e-12, vdd=0.7, n=8):
    """A square wave between 0 and vdd with linear edges of the given 10-90 % times."""
    t = np.arange(0, n * period, 0.1e-12)
    x = t % period
    ramp_up, ramp_down = rise_1090 / 0.8, fall_1090 / 0.8
    half = period / 2
    v = np.where(x < ramp_up, x / ramp_up,
                 np.where(x < half, 1.0,
                          np.where(x < half + ramp_down, 1 - (x - half) / ramp_down, 0.0)))
    return t, v * vdd


def test_edge_1090_known_rise_and_fall():
    t, v = trapezoid(16e-12, 24e-12)
    rise, fall = an.edge_1090(t, v, 0.0, 0.7)
    assert rise == pytest.approx(16e-12, abs=0.2e-12)
    assert fall == pytest.approx(24e-12, abs=0.2e-12)
    rise, fall = an.edge_1090(t, v[::-1], 0.0, 0.7)
    assert rise == pytest.approx(24e-12, abs=0.2e-12)


def test_edge_1090_fails_on_slow_or_missing_edges():
    t, v = trapezoid(16e-12, 24e-12)
    with pytest.raises(an.MeasureError):
        an.edge_1090(t, v, 0.0, 0.7, most=20e-12)
    with pytest.raises(an.MeasureError):
        an.edge_1090(t, np.full(len(t), 0.7), 0.0, 0.7)
    with pytest.raises(an.MeasureError):
        an.edge_1090(t, v, 0.7, 0.0)
