"""bbpd bench measurements on a made-up vernier sweep"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.bbpd import bbpd_tb as bb   # noqa: E402

PS = 1e-12
VDD = 0.7
T8 = 125 * PS
RAMP = 10 * PS


def pwl(t, points):
    pt, pv = zip(*points)
    return np.interp(t, pt, pv)


def square(t, rises, period):
    """Rail-to-rail clock with 50 % points of its rises at `rises`, high for half a period."""
    points = [(t[0], 0.0)]
    for r in rises:
        points += [(r - RAMP / 2, 0.0), (r + RAMP / 2, VDD),
                   (r + period / 2 - RAMP / 2, VDD), (r + period / 2 + RAMP / 2, 0.0)]
    points.append((t[-1], 0.0))
    return pwl(t, points)


def sweep(direction=+1, offset_ps=1.25, delay_ps=30.0, step_ps=0.5, span_ps=6.0,
          sense=+1, spike_at=None, supply_ua=50.0):
    """ckr rises walking against ck_p's rises by step_ps each; early goes high delay_ps after a
    rise that leads ck_p's by more than the offset, low after one that lags it."""
    n = int(round(2 * span_ps / step_ps)) + 1
    t0 = 100 * PS
    ck_rises = t0 + np.arange(2 * n + 12) * T8
    rel = np.r_[0.0, 0.0, (-span_ps + step_ps * np.arange(n)) * direction] * PS
    ckr_rises = ck_rises[4:4 + 2 * len(rel):2] + rel
    t = np.arange(0.0, ckr_rises[-1] + 400 * PS, 0.5 * PS)
    points, level = [(t[0], 0.0)], 0.0
    for tr, r in zip(ckr_rises, rel):
        new = VDD if sense * (r - offset_ps * PS) < 0 else 0.0
        x = tr + delay_ps * PS
        points += [(x - RAMP / 2, level), (x + RAMP / 2, new)]
        level = new
    points.append((t[-1], level))
    early = pwl(t, points)
    if spike_at is not None:
        # early runs to the other rail and back, 230-240 ps after a rise
        x = ckr_rises[spike_at] + 230 * PS
        spike = np.interp(t, [x, x + 5 * PS, x + 10 * PS], [0.0, 1.0, 0.0])
        early = early + (VDD - 2 * np.interp(x, t, early)) * spike
    ivdd = np.full(len(t), -supply_ua * 1e-6)
    return t, square(t, ckr_rises, 2 * T8), square(t, ck_rises, T8), early, ivdd


@pytest.mark.parametrize("direction, offset_ps, delay_ps",
                         [(+1, 1.25, 30.0), (-1, 1.25, 30.0), (+1, -2.25, 45.0),
                          (-1, -2.25, 45.0)])
def test_flip_point_delay_and_sense(direction, offset_ps, delay_ps):
    r = bb.sweep_figures(*sweep(direction, offset_ps, delay_ps), VDD)
    print(f"direction {direction:+d}: flip {r['flip']/PS:+.3f} ps, delay {r['delay']/PS:.2f} ps")
    assert r["flip"] == pytest.approx(offset_ps * PS, abs=0.01 * PS)
    assert r["delay"] == pytest.approx(delay_ps * PS, abs=0.1 * PS)
    assert r["flips"] == 1 and r["glitch"] == 0
    # the up sweep starts leading (early) and ends lagging; the down sweep the other way
    assert (r["first"], r["last"]) == ((1, 0) if direction > 0 else (0, 1))
    assert r["power"] == pytest.approx(VDD * 50e-6, rel=1e-6)


def test_a_reversed_detector_reads_the_other_way():
    r = bb.sweep_figures(*sweep(+1, sense=-1), VDD)
    assert (r["first"], r["last"]) == (0, 1)


def test_a_spike_while_early_holds_is_a_glitch():
    r = bb.sweep_figures(*sweep(+1, spike_at=8), VDD)
    assert r["glitch"] == 1


def test_sweep_fails_on_missing_or_garbled_waves():
    t, ckr, ckp, early, ivdd = sweep(+1)
    with pytest.raises(SystemExit):
        bb.sweep_figures(t, ckr, ckp, np.zeros(len(t)), ivdd, VDD)      # early never flips
    with pytest.raises(SystemExit):
        bb.sweep_figures(t, np.zeros(len(t)), ckp, early, ivdd, VDD)    # no ckr
    with pytest.raises(SystemExit):
        bb.sweep_figures(t, ckr, ckp, early, -ivdd, VDD)                # supply sign swapped
    with pytest.raises(SystemExit):
        bb.sweep_figures(t, ckr[:-1], ckp, early, ivdd, VDD)
    bad = early.copy()
    bad[100] = np.nan
    with pytest.raises(SystemExit):
        bb.sweep_figures(t, ckr, ckp, bad, ivdd, VDD)


def result(flip_ps, delay_ps, first, last, flips=1, glitch=0, power_uw=40.0):
    return dict(flip=flip_ps * PS, flips=flips, glitch=glitch, first=first, last=last,
                delay=delay_ps * PS, power=power_uw * 1e-6)


@pytest.mark.parametrize("delays", [(31.0, 44.0), (44.0, 31.0)])
def test_summary_of_the_two_sweeps(delays):
    up = result(1.5, delays[0], 1, 0, power_uw=40.0)
    down = result(0.5, delays[1], 0, 1, power_uw=30.0)
    f = bb.summary(up, down)
    print(f)
    assert f["offset_ps"] == pytest.approx(1.0)
    assert f["offset_up_ps"] == pytest.approx(1.5)
    assert f["offset_down_ps"] == pytest.approx(0.5)
    assert f["hysteresis_ps"] == pytest.approx(1.0)
    assert f["ckr_to_early_max_ps"] == pytest.approx(44.0)
    assert f["power_uw"] == pytest.approx(35.0)
    assert (f["early_flips"], f["early_sense_errors"], f["early_glitches"]) == (2, 0, 0)
    assert f["bbpd_pass"] == 1


def test_summary_fails_the_bbpd_on_sense_offset_or_glitch():
    down = result(0.5, 30.0, 0, 1)
    swapped = bb.summary(result(1.5, 30.0, 0, 1), down)
    assert swapped["early_sense_errors"] == 1 and swapped["bbpd_pass"] == 0
    far = bb.summary(result(-5.0, 30.0, 1, 0), result(-3.0, 30.0, 0, 1))
    assert far["offset_ps"] == pytest.approx(-4.0) and far["bbpd_pass"] == 0
    assert bb.summary(result(1.5, 30.0, 1, 0, glitch=1), down)["bbpd_pass"] == 0
    assert bb.summary(result(1.5, 30.0, 1, 0, flips=3), down)["bbpd_pass"] == 0
