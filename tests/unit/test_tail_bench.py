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


# tail current change for a vdda step

def test_step_is_high_less_low_in_ma():
    print("8.050 mA at vdd, 8.030 mA 10 mV lower: +0.020 mA expected")
    assert tb.per_step(8.050e-3, 8.030e-3, "case") == pytest.approx(0.020, abs=1e-9)


def test_step_sign_follows_the_current():
    print("current rising as vdda falls: -0.020 mA expected")
    assert tb.per_step(8.030e-3, 8.050e-3, "case") == pytest.approx(-0.020, abs=1e-9)


@pytest.mark.parametrize("high, low", [(None, 8e-3), (8e-3, np.nan), (8.0, 8.0), (0.0, 8e-3)])
def test_step_without_a_tail_current_fails(high, low):
    print(f"tail currents {high} and {low} A: no figure expected")
    with pytest.raises(ValueError):
        tb.per_step(high, low, "case")


class FakeEnv:
    corner = "tt"
    vdd = 0.7
    header = Path("header.spice")


def test_step_deck_moves_only_the_cells_vdda(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt cmlmux a b\nNt01 x vbn t01 vss nmos_lvt l=20n nfin=20\n.ends cmlmux\n")
    text = tb.step_deck(FakeEnv(), cells)
    levels = [float(l.split("=")[1]) for l in text.splitlines() if l.startswith("alter Vdd_m")]
    print(f"cmlmux vdda levels {levels}: 0.700 then 0.690 V expected")
    assert levels == pytest.approx([0.700, 0.690], abs=1e-9)
    bias = [float(l.split("=")[1]) for l in text.splitlines() if l.startswith("alter Vdd_b")]
    assert bias == pytest.approx(levels, abs=1e-9)
    assert not [l for l in text.splitlines() if l.startswith("alter") and "Vdd_" not in l]
    assert "Vterm vterm 0 0.7" in text and "Vap a_p 0 0.7" in text and "Vckp ck_p 0 0\n" in text
    assert "let x_hi = v(xm.x) - v(xm.t01)" in text


# the tail line's own drain and source

def test_tail_line_of_a_stack_is_measured_across_itself():
    text = (".subckt cmlmux a b\nNt01 x vbn t01 vss nmos_lvt l=20n nfin=20\n"
            "Ns01 t01 vbn vss vss nmos_lvt l=20n nfin=20\n.ends cmlmux\n")
    print("stacked tail line: v(xm.x) and v(xm.t01) expected")
    assert tb.tail_line_nodes(text) == ("v(xm.x)", "v(xm.t01)")


def test_tail_line_on_the_rail_reads_ground():
    text = ".subckt cmlmux a b\nNt01 x vbn vss vss nmos_lvt l=20n nfin=10 m=4\n.ends cmlmux\n"
    print("single tail line: v(xm.x) and ground (0) expected")
    assert tb.tail_line_nodes(text) == ("v(xm.x)", "0")


def test_missing_tail_line_fails():
    with pytest.raises(SystemExit):
        tb.tail_line_nodes(".subckt cmlmux a b\nNt02 x vbn vss vss nmos_lvt nfin=1\n.ends cmlmux\n")
