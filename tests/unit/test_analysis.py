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


def test_retiming_margins():
    close = np.arange(20) * 125e-12 + 62.5e-12
    trans = np.arange(1, 19) * 125e-12 + 5e-12
    su, ho = an.retiming_margins(trans, close)
    assert su == pytest.approx(57.5e-12)
    assert ho == pytest.approx(67.5e-12)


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
