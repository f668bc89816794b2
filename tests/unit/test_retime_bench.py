"""Retiming bench measurements on made-up edges"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.retime import retime as rt   # noqa: E402

PS = 1e-12
T8 = rt.T8


@pytest.mark.parametrize("order", [1, -1])
def test_clock_to_q_against_the_latest_phase_rise(order):
    phases = 100 * PS + np.arange(12) * T8 / 2
    delays = np.array([21, 24, 33, 22, 25, 23])[::order] * PS
    tc = phases[2:8] + delays
    tcq = rt.clock_to_q(tc, phases)
    assert tcq == pytest.approx(delays)
    assert tcq.max() == pytest.approx(33 * PS)
    with pytest.raises(SystemExit):
        rt.clock_to_q(tc, phases[9:])                       # no rise before any transition


@pytest.mark.parametrize("holds_ps", [[40, 90, 55, 20, 60, 70, 45],
                                      [45, 70, 60, 20, 55, 90, 40]])
def test_window_margins_pick_the_worst_of_unequal_sides(holds_ps):
    # a transition a hold after closing edge k is a setup of 125 ps less that hold to edge k + 1
    closing = 600 * PS + np.arange(len(holds_ps) + 1) * T8
    tc = closing[:-1] + np.array(holds_ps) * PS
    setup, hold = rt.window_margins(tc, closing)
    print(f"holds {holds_ps} ps: setup {setup/PS:.2f} ps, hold {hold/PS:.2f} ps")
    assert setup == pytest.approx(35 * PS)
    assert hold == pytest.approx(20 * PS)


def test_window_margins_ignore_transitions_beyond_a_period_and_fail_with_none():
    closing = 600 * PS + np.arange(4) * T8
    # one transition 150 ps before the first edge: a period away, so it stands for no bit slot
    tc = np.r_[closing[0] - 150 * PS, closing[:-1] + 50 * PS]
    setup, hold = rt.window_margins(tc, closing)
    assert (setup, hold) == (pytest.approx(75 * PS), pytest.approx(50 * PS))
    with pytest.raises(SystemExit):
        rt.window_margins(np.array([]), closing)
    with pytest.raises(SystemExit):
        rt.window_margins(closing + 200 * PS, closing[:1])


@pytest.mark.parametrize("order", [1, -1])
def test_ready_margin_is_the_smallest_time_to_the_pass_start(order):
    pass_start = 700 * PS + np.arange(6) * T8
    ready = np.array([30, 52, 18, 44, 61, 27])[::order] * PS
    lc = pass_start - ready
    assert rt.ready_margin(lc, pass_start) == pytest.approx(18 * PS)
    # a crossing up to half a period after the pass start is late, a negative margin
    late = lc.copy()
    late[3] = pass_start[3] + 10 * PS
    assert rt.ready_margin(late, pass_start) == pytest.approx(-10 * PS)
    with pytest.raises(SystemExit):
        rt.ready_margin(lc - 20 * T8, pass_start)          # no crossing near any pass start


def measures(**change):
    m = dict(i_muxe=-1.0e-3, i_muxo=-1.2e-3, i_le1=-0.3e-3, i_lo1=-0.45e-3, i_lo2=-0.6e-3,
             q_ck0=-2e-15, q_ck90=-4e-15, q_ck180=-6e-15, q_ck270=-8e-15,
             q_cklp=-3e-15, q_ckln=-6e-15)
    m.update(change)
    return m


def test_power_figures_from_the_measures():
    f = rt.power_figures(measures(), 0.7)
    print({k: round(v, 4) for k, v in f.items()})
    assert f["p_mux4_mw"] == pytest.approx(0.70)
    assert f["p_mux4_o_mw"] == pytest.approx(0.84)
    assert f["p_rtlatch_mw"] == pytest.approx(0.315)           # mean of three latches
    # 20 fC over the four phases is two muxes' worth: 10 fC x 0.7 V every 500 ps
    assert f["p_ck2_equiv_mw"] == pytest.approx(0.014)
    # 1 fC and 2 fC a latch on ck and ckb
    assert f["c_rtlatch_ck_ff"] == pytest.approx(1 / 0.7)
    assert f["c_rtlatch_ckb_ff"] == pytest.approx(2 / 0.7)
    assert f["p_rtlatch_ck_equiv_mw"] == pytest.approx(3e-15 * 0.7 / T8 * 1e3)


def test_power_figures_need_every_measure():
    m = measures()
    del m["q_ck90"]
    with pytest.raises(SystemExit):
        rt.power_figures(m, 0.7)
    with pytest.raises(SystemExit):
        rt.power_figures(measures(i_lo2=float("nan")), 0.7)


def test_crossings_with_direction_and_garbled_input():
    t = np.arange(9.0)
    y = np.array([-1, 1, 1, -1, -1, 1, 1, -1, -1], dtype=float)
    tc, sense = rt.crossings(t, y)
    assert tc == pytest.approx([0.5, 2.5, 4.5, 6.5])
    assert list(sense) == [1, -1, 1, -1]
    with pytest.raises(SystemExit):
        rt.crossings(t, y[:-1])
    with pytest.raises(SystemExit):
        rt.crossings(t, np.r_[y[:-1], np.nan])
