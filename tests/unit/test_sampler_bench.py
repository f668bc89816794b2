"""sampler bench measurements on made-up staircases and decisions"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.sampler import sampler_tb as sb   # noqa: E402

PS = 1e-12
MV = 1e-3
VDD = 0.7


def staircase_levels():
    """The bench's staircase: up from -7.875 mV in 0.5 mV steps and back down."""
    up = [-sb.OFF_RANGE + (k + 0.25) * sb.OFF_STEP for k in range(33)]
    return up + up[::-1]


def comparator(levels, offset, hysteresis=0.0, sense=1):
    """Decisions (+1 / -1) of a comparator whose switching point moves by the hysteresis
    against the direction of travel."""
    out, state = [], -sense
    for lv in levels:
        if lv > offset + hysteresis / 2:
            state = sense
        elif lv < offset - hysteresis / 2:
            state = -sense
        out.append(state)
    return np.array(out)


@pytest.mark.parametrize("offset_mv, hysteresis_mv, want_offset, want_hysteresis",
                         [(1.1, 0.0, 0.875, 0.0), (1.1, 1.0, 0.875, 1.0),
                          (-2.1, 0.0, -2.125, 0.0), (-2.1, 1.0, -2.125, 1.0)])
def test_staircase_offset_and_hysteresis(offset_mv, hysteresis_mv, want_offset, want_hysteresis):
    lv = staircase_levels()
    st = sb.staircase(lv, comparator(lv, offset_mv * MV, hysteresis_mv * MV))
    print(st)
    assert st["offset_mv"] == pytest.approx(want_offset)
    assert st["hysteresis_mv"] == pytest.approx(want_hysteresis)
    assert st["flips"] == 2 and st["sense_ok"]


def test_staircase_sees_an_inverted_sampler():
    lv = staircase_levels()
    st = sb.staircase(lv, comparator(lv, 1.1 * MV, sense=-1))
    assert not st["sense_ok"]


def test_staircase_fails_without_a_flip_or_with_ragged_input():
    lv = staircase_levels()
    with pytest.raises(SystemExit):
        sb.staircase(lv, comparator(lv, 20 * MV))               # beyond the staircase
    with pytest.raises(SystemExit):
        sb.staircase(lv, comparator(lv, 0.0)[:-1])
    with pytest.raises(SystemExit):
        sb.staircase([], [])


def test_decisions_read_late_in_each_cycle():
    rises = sb.ck_rises(5)
    t = np.arange(0.0, rises[-1] + sb.TCK, 1 * PS)
    # q high from 0.5 to 0.95 of cycles 1 and 3
    q = np.zeros(len(t))
    for k in (1, 3):
        q[(t > rises[k] + 0.5 * sb.TCK) & (t < rises[k] + 0.95 * sb.TCK)] = VDD
    assert list(sb.decisions(t, q, rises, VDD, 4)) == [-1, 1, -1, 1]
    with pytest.raises(SystemExit):
        sb.decisions(t[:len(t) // 2], q[:len(t) // 2], rises, VDD, 4)   # run stopped early
    with pytest.raises(SystemExit):
        sb.decisions(t, q, rises[:2], VDD, 4)


def speed_levels():
    lv = [m * s for m in (20 * MV, 100 * MV) for s in sb.PATTERN]
    return [lv[0]] + lv


def test_speed_errors_count_each_amplitude_apart():
    want = np.sign(speed_levels()[1:])
    dec = want.copy()
    dec[[3, 9, 20]] *= -1
    assert sb.speed_errors(dec, speed_levels()[1:]) == (2, 1)
    dec = want.copy()
    dec[[5, 18, 25]] *= -1
    assert sb.speed_errors(dec, speed_levels()[1:]) == (1, 2)
    with pytest.raises(SystemExit):
        sb.speed_errors(dec[:-1], speed_levels()[1:])


def speed_waves(delay_of, stuck_after=None):
    """ck at the bench's rises and q following the sign of each level delay_of(k) after ck."""
    lv = speed_levels()
    rises = sb.ck_rises(len(lv) + 1)
    t = np.arange(0.0, rises[-1], 0.5 * PS)
    ck_points, q_points = [(0.0, 0.0)], [(0.0, VDD if lv[0] > 0 else 0.0)]
    for k, r in enumerate(rises):
        ck_points += [(r - sb.TR / 2, 0.0), (r + sb.TR / 2, VDD),
                      (r + sb.TCK / 2 - sb.TR / 2, VDD), (r + sb.TCK / 2 + sb.TR / 2, 0.0)]
    level = q_points[0][1]
    for k in range(1, len(lv)):
        new = VDD if lv[k] > 0 else 0.0
        if stuck_after is not None and k >= stuck_after:
            new = level
        if new != level:
            x = rises[k] + delay_of(k)
            q_points += [(x - 5 * PS, level), (x + 5 * PS, new)]
            level = new
    q_points.append((t[-1], level))
    ck = np.interp(t, *zip(*ck_points))
    q = np.interp(t, *zip(*q_points))
    return t, ck, q, lv, rises


@pytest.mark.parametrize("slow_at", ["first", "last"])
def test_clock_to_q_takes_the_slowest_at_each_amplitude(slow_at):
    lv = speed_levels()
    changes = [k for k in range(1, len(lv)) if np.sign(lv[k]) != np.sign(lv[k - 1])]
    low = [k for k in changes if k <= 16]
    high = [k for k in changes if k > 16]
    slow = {low[0] if slow_at == "first" else low[-1]: 55 * PS,
            high[0] if slow_at == "first" else high[-1]: 47 * PS}

    def delay(k):
        return slow.get(k, 48 * PS if k <= 16 else 40 * PS)

    t, ck, q, lv, rises = speed_waves(delay)
    c20, c100 = sb.clock_to_q(t, ck, q, lv, rises, VDD)
    print(f"slow one {slow_at}: {c20/PS:.2f} and {c100/PS:.2f} ps")
    assert c20 == pytest.approx(55 * PS, abs=0.05 * PS)
    assert c100 == pytest.approx(47 * PS, abs=0.05 * PS)


def test_clock_to_q_of_a_stuck_q_is_never_finite():
    t, ck, q, lv, rises = speed_waves(lambda k: 45 * PS, stuck_after=20)
    c20, c100 = sb.clock_to_q(t, ck, q, lv, rises, VDD)
    assert np.isfinite(c20) and c100 == np.inf
    with pytest.raises(SystemExit):
        sb.clock_to_q(t, np.zeros(len(t)), q, lv, rises, VDD)          # ck missing


def test_glitches_and_kickback():
    t, ck, q, lv, rises = speed_waves(lambda k: 45 * PS)
    n = len(lv)
    assert sb.q_glitches(t, q, rises, n, VDD) == 0
    # q dips to mid-rail late in cycle 7
    dip = np.interp(t, [rises[7] + 0.6 * sb.TCK + d * PS for d in (0, 5, 10)], [0, 1, 0])
    assert sb.q_glitches(t, q + (VDD / 2) * dip * np.where(q > VDD / 2, -1, 1), rises, n, VDD) == 1

    vd = np.zeros(len(t))
    bump = np.interp(t, [rises[9] + d * PS for d in (15, 18, 22, 25)], [0, 3 * MV, 3 * MV, 0])
    late = np.interp(t, [rises[9] + d * PS for d in (90, 95, 100)], [0, 9 * MV, 0])
    vp, vn = 0.6 + bump / 2 + late / 2, 0.6 - bump / 2 - late / 2
    assert sb.kickback(t, vp, vn, vd, rises, n) == pytest.approx(3 * MV, rel=1e-3)
    assert sb.kickback(t, vn, vp, vd, rises, n) == pytest.approx(3 * MV, rel=1e-3)
    with pytest.raises(SystemExit):
        sb.kickback(t[:100], vp[:100], vn[:100], vd[:100], rises, n)


def test_supply_power():
    assert sb.supply_power(-1.9e-6, 0.7) == pytest.approx(1.33e-6)
    assert sb.supply_power(-3.8e-6, 0.7) == pytest.approx(2.66e-6)
    for current in (1.9e-6, 0.0, float("nan")):
        with pytest.raises(SystemExit):
            sb.supply_power(current, 0.7)


def test_input_capacitance():
    assert sb.input_cap(-5.2e-18) == pytest.approx(0.26e-15)
    assert sb.input_cap(1.64e-18) == pytest.approx(0.082e-15)
    for charge in (0.0, float("nan")):
        with pytest.raises(SystemExit):
            sb.input_cap(charge)


def test_crossings_fail_on_garbled_waves():
    t = np.arange(0.0, 1e-9, 1 * PS)
    v = np.sin(2e10 * t)
    with pytest.raises(SystemExit):
        sb.crossings(t, v[:-1], 0.0)
    v[10] = np.nan
    with pytest.raises(SystemExit):
        sb.crossings(t, v, 0.0)
