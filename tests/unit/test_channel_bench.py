"""Channel bench measurements on made-up transfers"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.channel import channel_bench as cb   # noqa: E402

PS = 1e-12
F = np.arange(1, int(round(cb.FMAX / cb.DF)) + 1) * cb.DF
CENTRE = cb.T0 + cb.TR / 2 + cb.UI / 2


def test_loss_is_sdd21_turned_over():
    assert cb.loss(-6.15) == pytest.approx(6.15)
    assert cb.loss(-12.3) == pytest.approx(12.3)
    for sdd21 in (0.5, float("nan")):
        with pytest.raises(SystemExit):
            cb.loss(sdd21)


def test_source_spectrum_is_the_pulse_area_at_dc():
    assert abs(cb.source_spectrum(np.array([0.0]))[0]) == pytest.approx(cb.UI)
    # the UI's sinc has its first null at 16 GHz
    assert abs(cb.source_spectrum(np.array([16e9]))[0]) < 1e-6 * cb.UI


def test_a_flat_transfer_gives_back_the_source_pulse():
    t, y = cb.ifft_pulse(F, np.ones(len(F)), 1.0)
    print(f"flat transfer: {np.interp(CENTRE, t, y):.4f} V at the centre")
    assert np.interp(CENTRE, t, y) == pytest.approx(1.0, abs=0.01)
    assert np.interp(cb.T0 - 10 * PS, t, y) == pytest.approx(0.0, abs=0.01)
    assert np.interp(cb.T0 + cb.UI + cb.TR + 10 * PS, t, y) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("gain, delay_ps", [(0.5, 100.0), (0.35, 157.5)])
def test_gain_and_delay_of_the_transfer_show_in_the_pulse(gain, delay_ps):
    # a gaussian low-pass rounds the pulse to one peak at its centre, then a pure delay
    h = gain * np.exp(-(F / 12e9) ** 2) * np.exp(-2j * np.pi * F * delay_ps * PS)
    t, y = cb.ifft_pulse(F, h, gain)
    grid = t[t <= cb.TSTOP]
    yt = y[:len(grid)]
    print(f"gain {gain}, delay {delay_ps} ps: area {yt.sum() * cb.DT / PS:.3f} V ps, "
          f"delay {cb.pulse_delay(grid, yt) / PS:.2f} ps")
    assert yt.sum() * cb.DT == pytest.approx(gain * cb.UI, rel=1e-3)
    assert cb.pulse_delay(grid, yt) == pytest.approx(delay_ps * PS, abs=0.5 * PS)
    assert yt.min() > -0.01 * gain                 # no part of it wrapped round the period


def test_ifft_fails_on_a_garbled_transfer():
    with pytest.raises(SystemExit):
        cb.ifft_pulse(F, np.r_[np.ones(len(F) - 1), np.nan], 1.0)
    with pytest.raises(SystemExit):
        cb.ifft_pulse(F, np.ones(60000), 1.0)
    with pytest.raises(SystemExit):
        cb.ifft_pulse(F, np.array([]), 1.0)
    with pytest.raises(SystemExit):
        cb.ifft_pulse(F, np.ones(len(F)), float("nan"))


def transient(scale=1.0, stop=cb.TSTOP):
    """The flat transfer's pulse as a transient on its own coarser grid."""
    t, y = cb.ifft_pulse(F, np.ones(len(F)), 1.0)
    tt = np.arange(0.0, stop + 0.1 * PS, 0.25 * PS)
    return tt, scale * np.interp(tt, t, y), t, y


def test_pulse_error_is_relative_to_the_transient_peak():
    tt, v, ti, yi = transient()
    assert cb.pulse_compare(tt, v, ti, yi)[4] == pytest.approx(0.0, abs=1e-9)
    # the transient 10 % high: 0.1 of its own 1.1 peak; 10 % low against the ac pulse: 0.1 of 0.9
    high = cb.pulse_compare(tt, 1.1 * v, ti, yi)
    low = cb.pulse_compare(tt, 0.9 * v, ti, yi)
    print(f"errors {high[4]:.3f} % and {low[4]:.3f} %")
    assert high[3] == pytest.approx(1.1, rel=0.01)
    assert high[4] == pytest.approx(100 * 0.1 / 1.1, rel=0.01)
    assert low[4] == pytest.approx(100 * 0.1 / 0.9, rel=0.01)
    # a pulse 2 ps late against the ac one differs by the edge's slope over 2 ps
    late = cb.pulse_compare(tt + 2 * PS, v, ti, yi)[4]
    assert late == pytest.approx(100 * 2 / 12.5, rel=0.05)


def test_pulse_compare_fails_on_a_missing_transient():
    tt, v, ti, yi = transient()
    with pytest.raises(SystemExit):
        cb.pulse_compare(tt, np.zeros(len(tt)), ti, yi)
    with pytest.raises(SystemExit):
        cb.pulse_compare(tt[: len(tt) // 2], v[: len(tt) // 2], ti, yi)    # stopped early
    with pytest.raises(SystemExit):
        cb.pulse_compare(tt, v[:-1], ti, yi)
    with pytest.raises(SystemExit):
        cb.pulse_compare(tt, np.r_[v[:-1], np.nan], ti, yi)
