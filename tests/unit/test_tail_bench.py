"""Tail bench: the tail's spare Vds"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.tail import tail_bench as tb   # noqa: E402


def traces(dip_at, depth, dt=0.5e-12):
    """Vds 0.20 V with a 2 ps dip of `depth` at each time in dip_at; vdsat 0.15 V."""
    t = np.arange(0, 6e-9, dt)
    vds = np.full_like(t, 0.20)
    for when, d in zip(dip_at, depth):
        vds[(t >= when) & (t < when + 2e-12)] -= d
    return t, vds, np.full_like(t, 0.15)


# known answer

def test_spare_is_vds_less_vdsat():
    t, vds, vdsat = traces([], [])
    print("flat traces: spare 50 mV expected")
    assert tb.spare_vds(t, vds, vdsat, tb.windows()) == pytest.approx(0.05, abs=1e-9)


def test_spare_goes_negative_below_the_knee():
    (a, b), _ = tb.windows()
    t, vds, vdsat = traces([a + 30e-12], [0.08])
    print("one 80 mV dip: spare -30 mV expected")
    assert tb.spare_vds(t, vds, vdsat, tb.windows()) == pytest.approx(-0.03, abs=1e-9)


def test_dip_outside_the_windows_does_not_count():
    (a, _), _ = tb.windows()
    t, vds, vdsat = traces([a - 100e-12], [0.08])
    print("dip before the window: spare 50 mV expected")
    assert tb.spare_vds(t, vds, vdsat, tb.windows()) == pytest.approx(0.05, abs=1e-9)


# worst of the two runs, in both orders

@pytest.mark.parametrize("first, second", [(0.03, 0.07), (0.07, 0.03)])
def test_worst_of_both_runs(first, second):
    (a1, _), (a2, _) = tb.windows()
    t, vds, vdsat = traces([a1 + 40e-12, a2 + 40e-12], [first, second])
    print(f"dips {first * 1e3:.0f} and {second * 1e3:.0f} mV: spare -20 mV expected")
    assert tb.spare_vds(t, vds, vdsat, tb.windows()) == pytest.approx(-0.02, abs=1e-9)


# the windows lie in the runs of equal bits

def test_windows_cover_the_ones_run_then_the_zeros_run():
    seq = tb.bits()
    for (a, b), level in zip(tb.windows(), (1, 0)):
        ui = [seq[k] for k in range(int(round(a / tb.UI)), int(round(b / tb.UI)))]
        print(f"window {a * 1e9:.3f}-{b * 1e9:.3f} ns: {len(ui)} UIs of {level}")
        assert len(ui) == 8 and set(ui) == {level}


# missing or garbled input

def test_empty_window_fails():
    t, vds, vdsat = traces([], [])
    with pytest.raises(ValueError):
        tb.spare_vds(t, vds, vdsat, [(7e-9, 8e-9)])


def test_unequal_traces_fail():
    t, vds, vdsat = traces([], [])
    with pytest.raises(ValueError):
        tb.spare_vds(t, vds[:-5], vdsat, tb.windows())


def test_nan_fails():
    t, vds, vdsat = traces([], [])
    vdsat[100] = np.nan
    with pytest.raises(ValueError):
        tb.spare_vds(t, vds, vdsat, tb.windows())


def test_no_window_fails():
    t, vds, vdsat = traces([], [])
    with pytest.raises(ValueError):
        tb.spare_vds(t, vds, vdsat, [])
