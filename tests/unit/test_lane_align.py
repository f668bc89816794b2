"""Alignment run's code sweep, contract, data pins and judged cycles, on made-up edges"""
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


# the table's sweep: a replica 3.9 ps a code, turn at 73.5 unless said

STEP = 500 / 128


def bbpd(code, turn=73.5, offset_ps=0.0):
    """(early fraction, phase ps) of a made-up settled replica."""
    phase = (turn - code) * STEP
    return (1.0 if phase > offset_ps else 0.0), phase


def sweep(start, turn=73.5, count=5, most=8):
    """Codes that the table's sweep holds from its first code, each read as bbpd() says."""
    held, code = [], start
    while True:
        nxt = an.next_table_code(held + [(code, bbpd(code, turn)[0])], count, most)
        held.append((code, bbpd(code, turn)[0]))
        if nxt is None:
            return [c for c, _ in held]
        code = nxt


def test_sweep_from_a_good_estimate_holds_five_codes_up():
    codes = sweep(71)
    assert codes == [71, 72, 73, 74, 75]
    assert an.turn_code(codes, [bbpd(c)[0] for c in codes]) == pytest.approx(73.5)


def test_sweep_goes_on_until_two_codes_read_late():
    assert sweep(71, turn=74.5) == [71, 72, 73, 74, 75, 76]
    assert sweep(71, turn=72.5) == [71, 72, 73, 74, 75]


def test_sweep_runs_down_when_its_first_code_reads_late():
    assert sweep(71, turn=69.5) == [71, 70, 69, 68, 67]
    assert sweep(71, turn=70.5) == [71, 70, 69, 68, 67]


def test_sweep_stops_at_its_most_codes_without_a_turn():
    assert sweep(71, turn=90.5) == list(range(71, 79))
    assert sweep(71, turn=90.5, most=6) == list(range(71, 77))


def test_sweep_takes_the_first_rise_of_a_tie_as_early():
    assert an.next_table_code([(71, 0.5)]) == 72
    assert an.next_table_code([(71, 0.0)]) == 70
    assert an.next_table_code([(71, 1.0), (72, 0.0)]) == 73


def test_sweep_refuses_codes_that_jump_or_turn_back():
    with pytest.raises(an.MeasureError):
        an.next_table_code([])
    with pytest.raises(an.MeasureError):
        an.next_table_code([(71, 1.0), (73, 1.0)])
    with pytest.raises(an.MeasureError):
        an.next_table_code([(71, 1.0), (72, 1.0), (71, 1.0)])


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
    p4 = src.data_points(lv, 4, launch=61e-12, edge=15e-12)
    assert p4[1] == (pytest.approx(61e-12), 0) and p4[2] == (pytest.approx(76e-12), 1)
    assert p4[3] == (pytest.approx(561e-12), 1) and p4[4][1] == 0
    # d0 (window 0) launches at ck180's rise, half a cycle earlier
    p0 = src.data_points(lv, 0, launch=61e-12, edge=15e-12)
    assert p0[1] == (pytest.approx(-189e-12), 0) and p0[2][1] == 1
    # a pin that never rises has only its starting level
    assert src.data_points(lv, 1) == [(pytest.approx(-750e-12), 0)]


def test_data_launches_as_the_lane_does():
    # 1 ps of adc_bridge and the routed slow clock-to-output (185 ps), with the bench's 20 ps edge
    assert src.DATA_LAUNCH == pytest.approx(186e-12)
    assert src.DATA_EDGE == pytest.approx(25e-12)


def pwl_sources(text):
    """{pin: [(t, v), ...]} and {pin: ohms} from data_sources' text."""
    import re
    pwl, res = {}, {}
    for m in re.finditer(r"^Vd(\d) d\d_s 0 PWL\(([^)]*)\)", text, re.M):
        words = m.group(2).replace("+", " ").split()
        pwl[int(m.group(1))] = [(float(words[i]), float(words[i + 1]))
                                for i in range(0, len(words), 2)]
    for m in re.finditer(r"^Rd(\d) d\d_s d(\d) (\S+)$", text, re.M):
        assert m.group(1) == m.group(2)
        res[int(m.group(1))] = float(m.group(3))
    return pwl, res


def test_data_sources_through_the_bench_impedance_timed_from_ck0():
    pwl, res = pwl_sources(src.data_sources(0.7, 3e-9, t_ck0=1.43e-9))
    assert sorted(pwl) == list(range(8)) and res == {k: 50.0 for k in range(8)}
    assert "B" not in [line[:1] for line in src.data_sources(0.7, 3e-9, 1.43e-9).splitlines()]
    for pts in pwl.values():
        times = [t for t, _ in pts]
        assert times[0] >= 0 and all(b > a for a, b in zip(times, times[1:]))
        assert {v for _, v in pts} <= {0.0, 0.7}
    # PRBS7 from all ones: d0..d6 rise in the first cycle, d7 stays low; ck0 at 0.43 ns of its
    # cycle, the first launch a cycle later, d[7:4] at ck0 and d[3:0] at ck180
    rise4 = next(t for t, v in pwl[4] if v == 0.7)
    assert rise4 == pytest.approx(0.93e-9 + 186e-12 + 25e-12)
    rise0 = next(t for t, v in pwl[0] if v == 0.7)
    assert rise0 == pytest.approx(0.93e-9 - 250e-12 + 186e-12 + 25e-12)
    assert all(v == 0.0 for t, v in pwl[7] if t < 1.4e-9)
    # a ck0 a whole cycle later times the data alike
    assert pwl_sources(src.data_sources(0.7, 3e-9, t_ck0=0.93e-9))[0][4][:6] == pwl[4][:6]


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
    high only between them. The cycle judged starts at the third ck0 rise."""
    from benches.lane import paths
    t = np.arange(0, t_end, 1e-12)
    r = np.array([1.125e-9 - first_ps * 1e-12, 1.375e-9 - second_ps * 1e-12])
    early = np.where((t >= r[0]) & (t < r[1]), vdd, 0.0)
    ck0 = np.arange(0, 2e-9, paths.T2)
    ck0[2:] += ck0_shift_ps * 1e-12
    e = dict(t=t, early=early, r_rise=r, ck_rise=np.arange(0, 2e-9, an.T8), ck0_rise=ck0)
    return paths.judge_code(e, ck0[2], vdd)


def test_judge_code_reads_each_rise_and_their_split():
    frac, phase, split = judged(10, -5)
    assert (frac, phase, split) == pytest.approx((0.5, 2.5, 15), abs=1e-6)
    frac, phase, split = judged(-5, 10)
    assert (frac, phase, split) == pytest.approx((0.5, 2.5, -15), abs=1e-6)


def test_judge_code_ends_the_cycle_at_the_next_ck0_rise():
    # a code step moved ck0 60 ps early: the cycle runs from that rise to the next
    frac, phase, split = judged(10, -5, ck0_shift_ps=-60)
    assert (frac, phase, split) == pytest.approx((0.5, 2.5, 15), abs=1e-6)


def test_judge_code_fails_on_a_decision_past_the_waveform():
    from benches.lane import analysis
    with pytest.raises(analysis.MeasureError):
        judged(10, -5, t_end=1.5e-9)


def test_judge_code_fails_without_both_rises():
    from benches.lane import analysis
    with pytest.raises(analysis.MeasureError):
        judged(10, -5, ck0_shift_ps=-200)


# code changes on the interpolator's pins

def code_pins(t, segments, vdd=0.7, nbits=7, skew=None):
    """Pin voltages (MSB first) of a code that holds each (start time, code) from its start;
    skew moves each pin's own changes by that many seconds."""
    pins = np.zeros((len(t), nbits))
    for k in range(nbits):
        shift = skew[k] if skew else 0.0
        for start, code in segments:
            bit = (code >> (nbits - 1 - k)) & 1
            pins[t >= start + (shift if start > 0 else 0.0), k] = bit * vdd
    return pins


T = np.arange(0, 5e-9, 1e-12)


def test_code_changes_known_answer_msb_first():
    pins = code_pins(T, [(0, 63), (1.3e-9, 64), (2.3e-9, 65)])
    changes = an.code_changes(T, pins, 0.35)
    assert [(round(t * 1e12), a, b) for t, a, b in changes] == [(1300, 63, 64), (2300, 64, 65)]
    # a single low bit is code 1, not 64
    assert an.code_changes(T, code_pins(T, [(0, 0), (1e-9, 1)]), 0.35)[0][1:] == (0, 1)


def test_code_changes_merge_pins_that_cross_together():
    skew = [0, 10e-12] + [5e-12] * 5
    changes = an.code_changes(T, code_pins(T, [(0, 63), (1.3e-9, 64)], skew=skew), 0.35)
    assert [(a, b) for _, a, b in changes] == [(63, 64)]
    skew = [0] + [50e-12] * 6
    changes = an.code_changes(T, code_pins(T, [(0, 63), (1.3e-9, 64)], skew=skew), 0.35)
    assert [(a, b) for _, a, b in changes] == [(63, 127), (127, 64)]


def test_code_changes_fail_on_garbled_pins():
    pins = code_pins(T, [(0, 63)])
    with pytest.raises(an.MeasureError):
        an.code_changes(T[:-1], pins, 0.35)
    pins[10, 2] = np.nan
    with pytest.raises(an.MeasureError):
        an.code_changes(T, pins, 0.35)
    with pytest.raises(an.MeasureError):
        an.code_changes(T, np.zeros(len(T)), 0.35)


CK0 = 0.45e-9 + np.arange(20) * 500e-12


def steps(*pairs):
    """(time, old, new) changes, each at a ck0 rise index plus ps."""
    return [(CK0[k] + ps * 1e-12, a, b) for k, ps, a, b in pairs]


def test_contract_met_by_one_code_every_two_cycles():
    ok = steps((2, 300, 47, 48), (4, 300, 48, 49), (6, 300, 49, 50))
    assert an.contract_breaks(ok, CK0) == []
    # the wrap is one code, either way
    assert an.contract_breaks(steps((2, 300, 127, 0), (4, 300, 0, 127)), CK0) == []
    # the window's ends hold
    assert an.contract_breaks(steps((2, 81, 47, 48), (4, 409, 48, 49)), CK0) == []


def test_contract_broken_by_a_jump():
    breaks = an.contract_breaks(steps((2, 300, 64, 49)), CK0)
    assert len(breaks) == 1 and "15 codes" in breaks[0]
    breaks = an.contract_breaks(steps((2, 300, 64, 66)), CK0)
    assert len(breaks) == 1 and "2 codes" in breaks[0]


def test_contract_broken_outside_the_capture_window():
    for ps in (50, 450, -20):
        breaks = an.contract_breaks(steps((2, ps, 47, 48)), CK0)
        assert len(breaks) == 1 and "capture window" in breaks[0]


def test_contract_broken_by_a_short_hold():
    breaks = an.contract_breaks(steps((2, 300, 47, 48), (3, 300, 48, 49)), CK0)
    assert len(breaks) == 1 and "held 1 ck0 cycles" in breaks[0]
    # from the power-up the first code needs two ck0 rises too
    breaks = an.contract_breaks(steps((0, 300, 47, 48)), CK0)
    assert len(breaks) == 1 and "held 1 ck0 cycles" in breaks[0]
    breaks = an.contract_breaks([(0.3e-9, 47, 48)], CK0)
    assert any("no ck0 rise" in b for b in breaks) and any("held 0" in b for b in breaks)


def test_contract_refuses_changes_out_of_order():
    with pytest.raises(an.MeasureError):
        an.contract_breaks(steps((4, 300, 48, 49), (2, 300, 47, 48)), CK0)
