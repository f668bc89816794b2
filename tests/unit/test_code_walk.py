"""Code walk measurements on made-up clocks and code buses"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.code_walk import code_walk as cw   # noqa: E402
from benches.code_walk import measure as ms     # noqa: E402

T = 500e-12
VDD = 0.7
DT = 1e-12


def regular(phase, n, start=0.0):
    return start + phase + T * np.arange(n)


# ---------------------------------------------------------------- clock rises

def test_phase_of_a_regular_clock():
    assert ms.clock_phase(regular(130e-12, 12), 0, 7e-9) == pytest.approx(130e-12, abs=1e-15)


def test_phase_across_the_period_end():
    rises = np.array([0.996e-9, 1.504e-9, 1.996e-9, 2.504e-9])
    phase = ms.clock_phase(rises, 0, 3e-9)
    assert min(phase, T - phase) == pytest.approx(0, abs=1e-15)


def test_regular_clock_loses_nothing():
    rises = regular(130e-12, 20)
    expected, lost, extra = ms.rise_slots(rises, 130e-12, 0.2e-9, 9.0e-9)
    assert (lost, extra) == (0, 0)
    assert expected == 17


def test_one_missing_rise():
    rises = np.delete(regular(130e-12, 20), 9)
    assert ms.rise_slots(rises, 130e-12, 0.2e-9, 9.0e-9)[1:] == (1, 0)


def test_runt_rise_is_extra():
    rises = np.sort(np.r_[regular(130e-12, 20), 4.78e-9])
    assert ms.rise_slots(rises, 130e-12, 0.2e-9, 9.0e-9)[1:] == (0, 1)


def test_late_rise_is_not_lost():
    rises = regular(130e-12, 20)
    rises[8] += 50e-12
    assert ms.rise_slots(rises, 130e-12, 0.2e-9, 9.0e-9)[1:] == (0, 0)


def test_half_rate_clock_loses_half():
    rises = 130e-12 + 2 * T * np.arange(10)
    assert ms.rise_slots(rises, 130e-12, 0.2e-9, 9.0e-9) == (17, 9, 0)


def test_short_period_in_either_order():
    early = regular(130e-12, 12)
    early[6] -= 30e-12
    late = regular(130e-12, 12)
    late[6] += 30e-12
    assert ms.periods(early, 0, 7e-9) == pytest.approx((470e-12, 530e-12), abs=1e-15)
    assert ms.periods(late, 0, 7e-9) == pytest.approx((470e-12, 530e-12), abs=1e-15)


def test_garbled_rises_fail():
    rises = regular(130e-12, 12)
    with pytest.raises(ms.MeasureError):
        ms.periods(rises[::-1], 0, 7e-9)
    with pytest.raises(ms.MeasureError):
        ms.rise_slots(np.r_[rises, np.nan], 130e-12, 0, 7e-9)
    with pytest.raises(ms.MeasureError):
        ms.clock_phase(rises[:1], 0, 7e-9)
    with pytest.raises(ms.MeasureError):
        ms.periods([], 0, 7e-9)
    with pytest.raises(ms.MeasureError):
        ms.rise_slots(rises, 130e-12, 2e-9, 2.2e-9)


# ---------------------------------------------------------------- code bus

def bus_bits(t, steps, nbits=7):
    """Bit waveforms, MSB first, of a bus that takes each (time, code) in steps."""
    code = np.zeros(len(t), dtype=int)
    for t_step, c in steps:
        code[t >= t_step] = c
    return [VDD * ((code >> (nbits - 1 - i)) & 1) for i in range(nbits)]


def test_bus_reads_msb_first():
    t = np.arange(0, 3e-9, DT)
    bits = bus_bits(t, [(0, 66), (1.719e-9, 62)])
    times = np.arange(0.3e-9, 3e-9 - DT, 25e-12)
    changes = ms.bus_changes(times, ms.bus_codes(t, bits, VDD, times))
    assert [c for _, c in changes] == [66, 62]
    assert changes[1][0] == pytest.approx(1.725e-9, abs=1e-15)


def test_largest_step_both_ways_and_round_the_turn():
    assert ms.largest_step([66, 62]) == 4
    assert ms.largest_step([62, 66]) == 4
    assert ms.largest_step([66, 65, 64, 63, 62]) == 1
    assert ms.largest_step([1, 0, 127, 126]) == 1
    assert ms.largest_step([126, 3]) == 5
    assert ms.largest_step([66]) == 0


def test_shortest_hold_in_either_order():
    assert ms.shortest_hold([(0.3e-9, 66), (5e-9, 65), (7e-9, 64), (8e-9, 63)]) == \
        pytest.approx(1e-9)
    assert ms.shortest_hold([(0.3e-9, 66), (5e-9, 65), (6e-9, 64), (8e-9, 63)]) == \
        pytest.approx(1e-9)
    assert ms.shortest_hold([(0.3e-9, 66), (5e-9, 62)]) is None
    with pytest.raises(ms.MeasureError):
        ms.shortest_hold([(0.3e-9, 66), (5e-9, 65), (4e-9, 64)])


def test_garbled_bus_fails():
    t = np.arange(0, 1e-9, DT)
    bits = bus_bits(t, [(0, 66)])
    with pytest.raises(ms.MeasureError):
        ms.bus_codes(t, bits[:3] + [bits[3][:-5]] + bits[4:], VDD, [0.5e-9])
    with pytest.raises(ms.MeasureError):
        ms.bus_codes(t, [], VDD, [0.5e-9])
    with pytest.raises(ms.MeasureError):
        ms.bus_codes(t, bits, VDD, [2e-9])
    with pytest.raises(ms.MeasureError):
        ms.bus_changes([], [])


# ---------------------------------------------------------------- the bench's figures

def square(t, rises, high=T / 2):
    v = np.zeros(len(t))
    for r in rises:
        v[(t >= r) & (t < r + high)] = VDD
    return v


def waves(ck0_rises, ck90_rises, steps, t_stop=8e-9):
    t = np.arange(0, t_stop, DT)
    w = {"v(ck0)": square(t, ck0_rises), "v(xl.ck90)": square(t, ck90_rises)}
    for name, b in zip(cw.lane.PI_NODES, bus_bits(t, steps)):
        w[f"v({name})"] = b
    return t, w


def test_figures_of_a_clean_walk():
    ck0 = regular(630e-12, 15)
    t, w = waves(ck0, ck0 + T / 4, [(0, 66), (5.2e-9, 62)])
    f = {}
    cw.figures(t, w, VDD, 66, 62, f)
    assert f["bus_largest_step_codes"] == 4 and f["bus_changes"] == 1
    assert (f["ck0_lost_rises"], f["ck90_lost_rises"]) == (0, 0)
    assert (f["ck0_extra_rises"], f["ck90_extra_rises"]) == (0, 0)
    assert f["ck0_period_min_ps"] == pytest.approx(500, abs=1.5)
    assert f["ck0_rises_expected"] == 13


def test_figures_catch_a_lost_ck90_rise_and_a_short_ck0_period():
    ck0 = regular(630e-12, 19)
    ck0[11:] -= 40e-12
    ck90 = np.delete(ck0 + T / 4, 11)
    t, w = waves(ck0, ck90, [(0, 66), (5.2e-9, 65), (7.2e-9, 64)], t_stop=10e-9)
    f = {}
    with pytest.raises(ms.MeasureError):
        cw.figures(t, w, VDD, 66, 62, f)
    assert f["bus_last_code"] == 64
    f = {}
    cw.figures(t, w, VDD, 66, 64, f)
    assert f["bus_largest_step_codes"] == 1
    assert f["bus_shortest_hold_ns"] == pytest.approx(2.0, abs=0.03)
    assert (f["ck0_lost_rises"], f["ck90_lost_rises"]) == (0, 1)
    assert f["ck0_period_min_ps"] == pytest.approx(460, abs=1.5)
    assert f["ck0_phase_moved_ps"] == pytest.approx(-40, abs=1.5)


def test_figures_read_rising_edges():
    ck0 = regular(630e-12, 15)
    falls = ck0 + T / 2
    ck0[10] += 40e-12
    t = np.arange(0, 8e-9, DT)
    w = {"v(ck0)": np.zeros(len(t)), "v(xl.ck90)": square(t, regular(630e-12, 15) + T / 4)}
    for r, x in zip(ck0, falls):
        w["v(ck0)"][(t >= r) & (t < x)] = VDD
    for name, b in zip(cw.lane.PI_NODES, bus_bits(t, [(0, 66), (5.2e-9, 62)])):
        w[f"v({name})"] = b
    f = {}
    cw.figures(t, w, VDD, 66, 62, f)
    assert f["ck0_period_min_ps"] == pytest.approx(460, abs=1.5)
    assert f["ck0_period_max_ps"] == pytest.approx(540, abs=1.5)


def test_figures_fail_when_the_bus_starts_elsewhere():
    ck0 = regular(630e-12, 15)
    t, w = waves(ck0, ck0 + T / 4, [(0, 67), (5.2e-9, 62)])
    with pytest.raises(ms.MeasureError):
        cw.figures(t, w, VDD, 66, 62, {})
