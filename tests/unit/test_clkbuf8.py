"""clkbuf8 bench measurements on made-up clocks"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.clkbuf8 import clkbuf8 as cb   # noqa: E402

PS = 1e-12
T = np.arange(0.0, 1.0e-9, 0.25 * PS)


def clock(edges, low=-1.0, high=1.0, ramp=10 * PS, t=T):
    """A clock that starts low and toggles at each edge time (the ramp's middle)."""
    points = [(t[0], low)]
    level = low
    for x in edges:
        other = high if level == low else low
        points += [(x - ramp / 2, level), (x + ramp / 2, other)]
        level = other
    points.append((t[-1], level))
    pt, pv = zip(*points)
    return np.interp(t, pt, pv)


def duty_edges(high_ps, low_ps, first=20 * PS, count=14):
    """Rising then falling edges of a clock high for high_ps and low for low_ps."""
    edges, x = [], first
    for _ in range(count):
        edges += [x, x + high_ps * PS]
        x += (high_ps + low_ps) * PS
    return edges


@pytest.mark.parametrize("high_ps, low_ps", [(70.0, 55.0), (55.0, 70.0), (61.0, 64.0)])
def test_even_odd_is_low_time_less_high_time(high_ps, low_ps):
    d = clock(duty_edges(high_ps, low_ps))
    eo, high = cb.even_odd(T, d, 0.2e-9)
    print(f"high {high_ps} ps, low {low_ps} ps: even - odd {eo:+.3f} ps, high time {high:.3f} ps")
    assert eo == pytest.approx(low_ps - high_ps, abs=0.01)
    assert high == pytest.approx(high_ps, abs=0.01)


def test_even_odd_fails_without_crossings():
    with pytest.raises(SystemExit):
        cb.even_odd(T, np.full(len(T), 0.3), 0.2e-9)
    with pytest.raises(SystemExit):
        cb.even_odd(T, clock(duty_edges(60, 65))[:-1], 0.2e-9)
    d = clock(duty_edges(60, 65))
    d[len(d) // 2] = np.nan
    with pytest.raises(SystemExit):
        cb.even_odd(T, d, 0.2e-9)


def test_edges_tell_rise_from_fall():
    vdd = 0.7
    edges = duty_edges(62.5, 62.5)
    # ck_p rises in 15 ps and falls in 22.5 ps (0-100 %): 12 and 18 ps at 10-90 %
    rise_ramp, fall_ramp = 15 * PS, 22.5 * PS
    points, level = [(T[0], 0.0)], 0.0
    for x in edges:
        ramp = rise_ramp if level == 0.0 else fall_ramp
        other = vdd if level == 0.0 else 0.0
        points += [(x - ramp / 2, level), (x + ramp / 2, other)]
        level = other
    points.append((T[-1], level))
    vp = np.interp(T, *zip(*points))
    d = vp - (vdd - vp)
    rise, fall, vx = cb.edges(T, vp, d, 0.2e-9, vdd)
    print(f"rise {rise:.3f} ps, fall {fall:.3f} ps, crossing at {vx:.4f} V")
    assert rise == pytest.approx(12.0, abs=0.01)
    assert fall == pytest.approx(18.0, abs=0.01)
    assert vx == pytest.approx(vdd / 2, abs=1e-3)


def test_edges_fail_without_whole_edges():
    vdd = 0.7
    d = clock(duty_edges(62.5, 62.5))
    # ck_p stuck between 10 % and 90 %: no edge to time
    with pytest.raises(SystemExit):
        cb.edges(T, np.full(len(T), 0.35), d, 0.2e-9, vdd)


@pytest.mark.parametrize("lag_ps", [13.0, 27.0])
def test_delay_from_the_pins_to_the_outputs(lag_ps):
    edges = duty_edges(62.5, 62.5)
    din = clock(edges)
    dout = clock([x + lag_ps * PS for x in edges])
    assert cb.delay(T, din, dout, 0.2e-9) == pytest.approx(lag_ps, abs=0.01)
    # an output of the other sense pairs with the input edge of its own sense, half a period back
    assert cb.delay(T, din, -dout, 0.2e-9) == pytest.approx(lag_ps + 62.5, abs=0.01)


def test_delay_fails_without_an_input_edge_before():
    edges = duty_edges(62.5, 62.5, first=200 * PS)
    din = clock(edges)
    dout = clock([x - 150 * PS for x in edges])
    with pytest.raises(SystemExit):
        cb.delay(T, din, dout, 0.0)
    with pytest.raises(SystemExit):
        cb.delay(T, din, din, 2e-9)                      # nothing after t0


def trim_table(steps, start=8.5, high=62.5):
    """Even-to-odd falling by each step from code 0, and code 31 a little past code 16."""
    eo = {0: (start, high)}
    for c, s in enumerate(steps):
        eo[c + 1] = (eo[c][0] - s, high)
    eo[31] = (eo[16][0] - 0.25, high)
    return eo


@pytest.mark.parametrize("steps", [[1.0] * 5 + [0.6] + [1.0] * 7 + [1.7] + [1.0] * 2,
                                   [1.0] * 2 + [1.7] + [1.0] * 7 + [0.6] + [1.0] * 5])
def test_trim_figures_pick_the_smallest_and_largest_step(steps):
    eo = trim_table(steps)
    f = cb.trim_figures(eo)
    print({k: round(v, 3) for k, v in f.items()})
    assert f["step_min_ps"] == pytest.approx(0.6)
    assert f["step_max_ps"] == pytest.approx(1.7)
    assert f["trim_range_ps"] == pytest.approx(sum(steps))
    assert f["even_odd_untrimmed_ps"] == pytest.approx(8.5 - sum(steps[:8]))
    assert f["code31_minus_code16_ps"] == pytest.approx(-0.25)


def test_trim_figures_need_every_code():
    eo = trim_table([1.0] * 16)
    del eo[31]
    with pytest.raises(SystemExit):
        cb.trim_figures(eo)
    eo = trim_table([1.0] * 16)
    del eo[9]
    with pytest.raises(SystemExit):
        cb.trim_figures(eo)


def test_supply_jitter_is_the_spread_of_the_shifts():
    t = np.arange(0.0, 3e-9, 0.25 * PS)
    edges = duty_edges(62.5, 62.5, count=23)
    rng = np.random.default_rng(7)
    shifts = rng.uniform(-1.0, 1.0, len(edges)) * PS
    after = np.array(edges) > 0.5e-9
    shifts[np.nonzero(after)[0][10]] = -2.0 * PS
    shifts[np.nonzero(after)[0][30]] = 3.0 * PS
    clean = clock(edges, t=t)
    noisy = clock(np.array(edges) + shifts, t=t)
    pp, n = cb.supply_jitter(t, clean, noisy)
    print(f"supply jitter {pp:.3f} ps over {n} crossings")
    assert pp == pytest.approx(5.0, abs=0.01)
    assert n == int(np.sum(after))


def test_supply_jitter_fails_on_unpaired_crossings():
    t = np.arange(0.0, 3e-9, 0.25 * PS)
    edges = duty_edges(62.5, 62.5, count=23)
    clean = clock(edges, t=t)
    with pytest.raises(SystemExit):
        cb.supply_jitter(t, clean, clock(edges[:-3], t=t))          # a copy stopped
    with pytest.raises(SystemExit):
        cb.supply_jitter(t, clean, -clean)                         # the other sense
    with pytest.raises(SystemExit):
        cb.supply_jitter(t, clean, clean[:-1])


def test_supply_power():
    assert cb.supply_power_mw(-2.5e-3, 0.7) == pytest.approx(1.75)
    assert cb.supply_power_mw(-5e-3, 0.7) == pytest.approx(3.5)
    for current in (2.5e-3, 0.0, float("nan")):
        with pytest.raises(SystemExit):
            cb.supply_power_mw(current, 0.7)
