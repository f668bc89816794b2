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


# the whole analysis on made-up clocks, mux outputs and latches

VDD = 0.7
TCQ = 25 * PS
T = np.arange(0.0, rt.T0 + rt.NCYC * rt.T2 + 100 * PS, 0.5 * PS)
RISES = rt.T0 + TCQ + np.arange(4 * rt.NCYC + 1) * T8       # ck_p's rises, window n at RISES[n]


def clock(first_rise, period, ramp=10 * PS):
    phase = np.mod(T - first_rise + ramp / 2, period)
    return np.interp(phase, [0, ramp, period / 2, period / 2 + ramp, period], [0, VDD, VDD, 0, 0])


def stream(changes, first, swing=VDD, ramp=4 * PS):
    """A differential level of +-swing that takes each (time, bit) at its time."""
    points, level = [(T[0], first)], first
    for x, b in changes:
        if b != level:
            points += [(x - ramp / 2, level), (x + ramp / 2, b)]
            level = b
    points.append((T[-1], level))
    return (2 * np.interp(T, *zip(*points)) - 1) * swing


def bench_waves(e1_bits=None, e1_swing=VDD, e_delay=5 * PS, o_delay=12 * PS):
    n = np.arange(4 * rt.NCYC)
    bits = {mux: [rt.bit(mux, *divmod(int(k), 4)) for k in n] for mux in "EO"}
    e1 = bits["E"] if e1_bits is None else e1_bits
    w = {f"ck{d}": clock(rt.T0 + i * T8, rt.T2) for i, d in enumerate((0, 90, 180, 270))}
    w["ckp"] = clock(RISES[0], T8)
    for name, changes, first, swing in (
            ("em", zip(RISES[n] + e_delay, bits["E"]), bits["E"][0], VDD),
            ("om", zip(RISES[n] + o_delay, bits["O"]), bits["O"][0], VDD),
            ("e1", zip(RISES[n] + T8 / 2 - 20 * PS, e1), e1[0], e1_swing),
            ("o1", zip(RISES[n] + T8 / 2, bits["O"]), bits["O"][0], VDD),
            ("o2", zip(RISES[n + 1] - 30 * PS, bits["O"]), bits["O"][0], VDD)):
        d = stream(list(changes), first, swing)
        q, qb = (f"{name}q", f"{name}q_b") if name in ("em", "om") else (f"{name}q", f"{name}qb")
        w[q], w[qb] = VDD / 2 + d / 2, VDD / 2 - d / 2
    return w


class Bench:
    vdd = VDD


def analyse(w):
    return rt.analyse(Bench(), T, w, RISES[0])


def test_analyse_known_margins_and_bits():
    out, ok = analyse(bench_waves())
    for k, v in out.items():
        print(f"{k} = {v:.4g}")
    assert ok
    assert out["mux_tcq_ps"] == pytest.approx(30.0, abs=0.05)
    assert out["margin_e_ps"] == pytest.approx(57.5, abs=0.05)
    assert out["hold_e_ps"] == pytest.approx(67.5, abs=0.05)
    assert out["margin_o_ps"] == pytest.approx(50.5, abs=0.05)
    assert out["hold_o_ps"] == pytest.approx(74.5, abs=0.05)
    assert out["ready_e_ps"] == pytest.approx(20.0, abs=0.05)
    assert out["ready_o_ps"] == pytest.approx(30.0, abs=0.05)
    assert out["latch_swing_v"] == pytest.approx(VDD)


def test_analyse_catches_a_wrong_bit_a_late_window_and_an_inverted_latch():
    n = 4 * rt.NCYC
    right = [rt.bit("E", *divmod(k, 4)) for k in range(n)]
    wrong = list(right)
    wrong[10] = 1 - wrong[10]
    assert not analyse(bench_waves(e1_bits=wrong))[1]
    late = [right[0]] + right[:-1]
    assert not analyse(bench_waves(e1_bits=late))[1]
    assert not analyse(bench_waves(e1_bits=[1 - b for b in right]))[1]
    small, ok = analyse(bench_waves(e1_swing=0.25))
    assert not ok and small["latch_swing_v"] == pytest.approx(0.25)


def test_analyse_fails_without_a_clock():
    w = bench_waves()
    w["ckp"] = np.full(len(T), VDD)
    with pytest.raises(SystemExit):
        analyse(w)
