"""The lane's measurement code on made-up waveforms whose answers are known by construction."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.lane import analysis as an   # noqa: E402

UI = an.UI


def prbs7(n, state=0x7F):
    out = []
    for _ in range(n):
        b = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | b) & 0x7F
        out.append(b)
    return np.array(out)


def nrz(bits, t0, edge_shift, amp=0.2, tr=8e-12, dt=0.25e-12):
    """Differential NRZ with each transition at t0 + k*UI + edge_shift[k], linear edges."""
    t = np.arange(t0 - 2 * UI, t0 + (len(bits) + 2) * UI, dt)
    v = np.full_like(t, amp if bits[0] else -amp)
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            tc = t0 + k * UI + edge_shift[k]
            lvl = amp if bits[k] else -amp
            ramp = np.clip((t - tc) / tr + 0.5, 0, 1)
            v = np.where(t >= tc - tr / 2, -lvl + 2 * lvl * ramp, v)
    return t, v


def test_eye_clean():
    ref = prbs7(127)
    bits = np.tile(ref, 2)[5:5 + 200]
    t, v = nrz(bits, 1e-9, np.zeros(200))
    e = an.eye(t, v, 1e-9, 200, ref)
    assert e["errors"] == 0
    assert e["height"] == pytest.approx(0.4, abs=0.01)
    # linear 8 ps edges that cross zero at the boundary: open everywhere but the crossing point
    assert 0.95 < e["width_ui"] <= 1.0


def test_eye_counts_inverted_bits_as_errors():
    ref = prbs7(127)
    bits = 1 - np.tile(ref, 2)[:150]
    t, v = nrz(bits, 1e-9, np.zeros(150))
    e = an.eye(t, v, 1e-9, 150, ref)
    assert e["errors"] > 20


def test_grid_jitter_and_even_odd():
    ref = prbs7(127)
    bits = np.tile(ref, 2)[:200]
    rng = np.random.default_rng(3)
    shift = rng.uniform(-2e-12, 2e-12, 200)
    # even UIs 3 ps longer than odd UIs: odd starts (odd k) come 1.5 ps late
    shift += np.where(np.arange(200) % 2 == 1, 1.5e-12, 0.0)
    t0 = 1e-9
    t, v = nrz(bits, t0, shift)
    tc = an.crossings(t, v, 0.0)
    pp, _ = an.grid_jitter(tc)
    assert 4.5e-12 < pp < 7.0e-12          # 4 ps uniform plus the 1.5 ps even/odd offset
    # ck_p falls 10 ps before each even UI starts (k even)
    tfall = t0 + np.arange(0, 200, 2) * UI - 10e-12
    eo, _ = an.even_odd(tc, tfall)
    assert eo == pytest.approx(3e-12, abs=0.3e-12)


@pytest.mark.parametrize("odd_late_ps, want_ps", [(1.5, 3.0), (-1.5, -3.0), (0.6, 1.2)])
def test_even_odd_takes_the_sign_of_the_longer_ui(odd_late_ps, want_ps):
    ref = prbs7(127)
    bits = np.tile(ref, 2)[:200]
    shift = np.where(np.arange(200) % 2 == 1, odd_late_ps * 1e-12, 0.0)
    t0 = 1e-9
    t, v = nrz(bits, t0, shift)
    tc = an.crossings(t, v, 0.0)
    tfall = t0 + np.arange(0, 200, 2) * UI - 10e-12
    eo, (n_even, n_odd) = an.even_odd(tc, tfall)
    print(f"odd starts {odd_late_ps:+.1f} ps late: even - odd {eo*1e12:+.3f} ps, "
          f"{n_even} even and {n_odd} odd crossings")
    assert eo == pytest.approx(want_ps * 1e-12, abs=0.05e-12)
    # the rise of ck_p (a UI later) marks the odd UIs instead, so the sign turns over
    eo_rise, _ = an.even_odd(tc, tfall + UI)
    assert eo_rise == pytest.approx(-want_ps * 1e-12, abs=0.05e-12)


@pytest.mark.parametrize("holds_ps", [[40, 90, 55, 20, 60, 70, 45, 35],
                                      [35, 45, 70, 60, 20, 55, 90, 40]])
def test_retiming_margins_pick_the_worst_of_unequal_margins(holds_ps):
    # a transition a hold after closing edge k leaves 125 ps less that hold to edge k + 1
    close = np.arange(12) * 125e-12 + 62.5e-12
    holds = np.array(holds_ps) * 1e-12
    trans = close[2:2 + len(holds)] + holds
    su, ho = an.retiming_margins(trans, close)
    print(f"holds {holds_ps} ps: setup {su*1e12:.1f} ps, hold {ho*1e12:.1f} ps")
    assert su == pytest.approx(35e-12)
    assert ho == pytest.approx(20e-12)


def test_retiming_margins_fail_without_an_ordered_clock():
    close = np.arange(12) * 125e-12 + 62.5e-12
    trans = close[2:9] + 30e-12
    with pytest.raises(an.MeasureError):
        an.retiming_margins(trans, close[::-1])
    with pytest.raises(an.MeasureError):
        an.retiming_margins(trans, close[:3])
    # every transition after the last closing edge: nothing to measure
    with pytest.raises(an.MeasureError):
        an.retiming_margins(close[-1] + np.arange(1, 7) * 1e-12, close)
    with pytest.raises(an.MeasureError):
        an.retiming_margins(np.r_[trans[:-1], np.nan], close)


def test_too_few_crossings_fail():
    with pytest.raises(an.MeasureError):
        an.grid_jitter(np.arange(5) * UI)


def test_eye_independent_of_scan_start():
    """The eye must not depend on where its scan starts against the data's crossings."""
    ref = prbs7(127)
    bits = np.tile(ref, 2)[:200]
    t, v = nrz(bits, 1e-9, np.zeros(200))
    widths = [an.eye(t, v, 1e-9 + f * UI, 190, ref)["width_ui"] for f in (0.0, 0.3, 0.5, 0.8)]
    assert min(widths) > 0.95
    assert max(widths) - min(widths) < 0.02


def test_crossings_known_times_and_directions():
    t = np.arange(9.0)
    v = np.array([-1, 1, 1, -1, -1, 1, 1, -1, -1], dtype=float)
    assert an.crossings(t, v, 0.0, +1) == pytest.approx([0.5, 4.5])
    assert an.crossings(t, v, 0.0, -1) == pytest.approx([2.5, 6.5])
    assert an.crossings(t, v, 0.0) == pytest.approx([0.5, 2.5, 4.5, 6.5])
    assert an.crossings(t, v, 0.5, +1) == pytest.approx([0.75, 4.75])
    assert an.crossings(t, v, 0.5, -1) == pytest.approx([2.25, 6.25])


def test_crossings_fail_on_a_garbled_waveform():
    t = np.linspace(0, 1e-9, 50)
    v = np.sin(2e10 * t)
    with pytest.raises(an.MeasureError):
        an.crossings(t, v[:-1])
    with pytest.raises(an.MeasureError):
        an.crossings(t, np.r_[v[:-1], np.nan])
    with pytest.raises(an.MeasureError):
        an.crossings(t[::-1], v)
    with pytest.raises(an.MeasureError):
        an.crossings([], [])


def test_sample_reads_inside_the_waveform_only():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.0, -1.0])
    assert an.sample(t, v, [0.5e-9, 1.5e-9]) == pytest.approx([0.5, 0.0])
    with pytest.raises(an.MeasureError):
        an.sample(t, v, [2.5e-9])
    with pytest.raises(an.MeasureError):
        an.sample(t, v, [-0.1e-9])
    with pytest.raises(an.MeasureError):
        an.sample(t, v, [np.nan])


def test_align_finds_the_rotation():
    ref = prbs7(127)
    lab = ref[(np.arange(100) + 17) % 127]
    assert an.align(lab, ref) == 17
    noisy = lab.copy()
    noisy[[3, 40, 77]] ^= 1
    assert an.align(noisy, ref) == 17
    assert an.align(ref[(np.arange(100) + 90) % 127], ref) == 90


def test_align_fails_without_bits():
    ref = prbs7(127)
    with pytest.raises(an.MeasureError):
        an.align([], ref)
    with pytest.raises(an.MeasureError):
        an.align(ref[:20], [])
    with pytest.raises(an.MeasureError):
        an.align(2 * ref[:20], ref)


def test_eye_height_follows_the_swing_and_its_sign():
    ref = prbs7(127)
    bits = np.tile(ref, 2)[5:5 + 200]
    t, v = nrz(bits, 1e-9, np.zeros(200), amp=0.1)
    e = an.eye(t, v, 1e-9, 200, ref)
    assert e["height"] == pytest.approx(0.2, abs=0.005)
    assert e["errors"] == 0
    # the same wave upside down is every bit wrong, never a clean eye
    flipped = an.eye(t, -v, 1e-9, 200, ref)
    assert flipped["errors"] > 20


def test_eye_fails_on_a_missing_or_garbled_wave():
    ref = prbs7(127)
    bits = np.tile(ref, 2)[:200]
    t, v = nrz(bits, 1e-9, np.zeros(200))
    with pytest.raises(an.MeasureError):
        an.eye(t, np.full(len(t), 0.2), 1e-9, 200, ref)      # no crossing
    with pytest.raises(an.MeasureError):
        an.eye(t, v[:-3], 1e-9, 200, ref)
    bad = v.copy()
    bad[len(bad) // 2] = np.nan
    with pytest.raises(an.MeasureError):
        an.eye(t, bad, 1e-9, 200, ref)
    with pytest.raises(an.MeasureError):
        an.eye(t, v, 1e-9, 200, np.array([], dtype=int))
    # a window running past the waveform's end
    with pytest.raises(an.MeasureError):
        an.eye(t, v, 1e-9 + 150 * UI, 200, ref)


def test_even_odd_fails_without_an_ordered_clock():
    ref = prbs7(127)
    bits = np.tile(ref, 2)[:200]
    t, v = nrz(bits, 1e-9, np.zeros(200))
    tc = an.crossings(t, v, 0.0)
    tfall = 1e-9 + np.arange(0, 200, 2) * UI - 10e-12
    with pytest.raises(an.MeasureError):
        an.even_odd(tc, tfall[:2])
    with pytest.raises(an.MeasureError):
        an.even_odd(tc, tfall[::-1])
    with pytest.raises(an.MeasureError):
        an.even_odd(tc[:5], tfall)


def test_wrap_folds_and_fails_on_nonsense():
    assert an.wrap(130e-12) == pytest.approx(5e-12)
    assert an.wrap(-70e-12) == pytest.approx(55e-12)
    assert an.wrap(62.5e-12) == pytest.approx(62.5e-12)
    assert an.wrap(-62.5e-12) == pytest.approx(62.5e-12)
    with pytest.raises(an.MeasureError):
        an.wrap(np.nan)
    with pytest.raises(an.MeasureError):
        an.wrap(10e-12, 0.0)


def test_decisions_after_read_late_and_inside_the_wave():
    t = np.arange(0, 2e-9, 1e-12)
    v = np.where((t > 0.5e-9) & (t < 1.0e-9), 0.7, 0.0)
    events = np.array([0.4e-9, 0.6e-9, 0.9e-9])
    assert list(an.decisions_after(t, v, events, 0.2e-9, 0.35)) == [1, 1, 0]
    assert list(an.decisions_after(t, v, events, 0.0, 0.35)) == [0, 1, 1]
    with pytest.raises(an.MeasureError):
        an.decisions_after(t, v, [1.9e-9], 0.2e-9, 0.35)
    with pytest.raises(an.MeasureError):
        an.decisions_after(t, v[:-1], events, 0.2e-9, 0.35)


def test_code_distance_on_the_circle():
    assert an.code_distance(3, 125) == 6
    assert an.code_distance(125, 3) == 6
    assert an.code_distance(10, 70) == 60
    assert an.code_distance(70, 10) == 60
    assert an.code_distance(60.5, 62) == 1.5
    with pytest.raises(an.MeasureError):
        an.code_distance(np.nan, 3)
    with pytest.raises(an.MeasureError):
        an.code_distance(3, 5, turn=0)


def test_run_of_needs_its_code():
    codes = [3, 4, 5, 9, 10]
    assert an._run_of(codes, 4) == [3, 4, 5]
    assert an._run_of(codes, 10) == [9, 10]
    with pytest.raises(an.MeasureError):
        an._run_of(codes, 7)


# near-end swing, glitch share and energy of the lane

def swing_case(one=0.2, zero=-0.2, after_edge=0.6):
    """Labels of a PRBS7 with samples at the given levels when settled, a share of them right
    after an edge."""
    lab = prbs7(127).astype(bool)
    settled = np.r_[False, lab[1:] == lab[:-1]]
    level = np.where(lab, one, zero)
    return lab, np.where(settled, level, after_edge * level)


def test_settled_swing_counts_settled_bits_only():
    lab, smp = swing_case(0.25, -0.15)
    assert an.settled_swing(lab, smp) == pytest.approx(0.40)
    # the sign of the wave shows in the swing
    assert an.settled_swing(lab, -smp) == pytest.approx(-0.40)
    assert an.settled_swing(lab.astype(int), 0.5 * smp) == pytest.approx(0.20)


def test_settled_swing_fails_on_missing_bits():
    lab, smp = swing_case()
    with pytest.raises(an.MeasureError):
        an.settled_swing(lab[:8], smp[:8])                   # too few settled bits
    with pytest.raises(an.MeasureError):
        an.settled_swing(lab, smp[:-1])
    with pytest.raises(an.MeasureError):
        an.settled_swing(lab, np.r_[smp[:-1], np.nan])
    with pytest.raises(an.MeasureError):
        an.settled_swing(2 * lab.astype(int), smp)


def test_glitch_pct():
    assert an.glitch_pct(12.0, 400.0) == pytest.approx(3.0)
    assert an.glitch_pct(0.0, 400.0) == 0.0
    assert an.glitch_pct(40.0, 200.0) == pytest.approx(20.0)
    for glitch, swing in ((12.0, 0.0), (12.0, -400.0), (-1.0, 400.0), (np.nan, 400.0)):
        with pytest.raises(an.MeasureError):
            an.glitch_pct(glitch, swing)


def test_supply_power_and_energy_per_bit():
    t = np.linspace(0.0, 100 * UI, 2001)
    ramp = 20e-3 * t / t[-1]                  # 0 to 20 mW, 10 mW on average
    powers, total, per_bit = an.supply_power(t, {"vdda": np.full(len(t), 5e-3), "vddd": ramp})
    assert powers["vdda"] == pytest.approx(5e-3)
    assert powers["vddd"] == pytest.approx(10e-3)
    assert total == pytest.approx(15e-3)
    # 15 mW for one 62.5 ps UI
    assert per_bit == pytest.approx(0.9375e-12)


def test_supply_power_fails_on_missing_or_reversed_supplies():
    t = np.linspace(0.0, 100 * UI, 2001)
    p = np.full(len(t), 5e-3)
    with pytest.raises(an.MeasureError):
        an.supply_power(t, {})
    with pytest.raises(an.MeasureError):
        an.supply_power(t, {"vdda": p[:-1]})
    with pytest.raises(an.MeasureError):
        an.supply_power(t, {"vdda": -p})                      # a current's sign swapped
    with pytest.raises(an.MeasureError):
        an.supply_power(t[:3], {"vdda": p[:3]})               # shorter than a UI
    with pytest.raises(an.MeasureError):
        an.supply_power(t, {"vdda": np.r_[p[:-1], np.nan]})
