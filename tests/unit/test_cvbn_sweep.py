"""vbn decoupling sweep: phase margin and netlist edits"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.tail import cvbn_sweep as sw   # noqa: E402

BIAS = """.subckt bias iref vbn vdda vss
Nrt1 xr vbn vss vss nmos_lvt l=20n nfin=1
Rt2 vt vss {5k*res_scale}
Cvbn vbn vss {5p*cap_scale}
Rzero iref izero {2k*res_scale}
Czero izero vss {1p*cap_scale}
Cw_izero izero vss {0.15f*cap_scale*wire_scale}
.ends bias
"""


# phase margin

def test_margin_of_one_pole_loop():
    f = np.logspace(3, 11, 4001)
    t = 1e3 / (1 + 1j * f / 1e6)
    fc, pm, dc = sw.margin(f, t)
    print(f"one pole at 1 MHz, gain 1000: crossover {fc:.4g} Hz, margin {pm:.2f} deg")
    assert fc == pytest.approx(1e9, rel=0.01)
    assert pm == pytest.approx(90.06, abs=0.2)


def test_margin_of_two_pole_loop():
    f = np.logspace(3, 11, 4001)
    s = 1j * f
    t = 1e3 / ((1 + s / 1e6) * (1 + s / 1e9))
    fc, pm, _ = sw.margin(f, t)
    print(f"poles at 1 MHz and 1 GHz: crossover {fc:.4g} Hz, margin {pm:.1f} deg")
    assert fc == pytest.approx(786e6, rel=0.02)
    assert pm == pytest.approx(51.8, abs=0.5)


def test_margin_fails_without_crossover():
    f = np.logspace(3, 6, 50)
    print("a loop gain above 1 over the whole sweep must fail")
    with pytest.raises(SystemExit):
        sw.margin(f, 1e3 / (1 + 1j * f / 1e9))


# netlist edits

def test_capacitor_value_replaced():
    text = sw.with_cvbn(BIAS, "2p")
    print(text)
    assert "Cvbn vbn vss {2p*cap_scale}" in text
    assert "{5p*cap_scale}" not in text


def test_series_resistor_moves_the_capacitor():
    text = sw.with_cvbn(BIAS, "10p", "10")
    print(text)
    assert "Rvbn vbn vbn_z {10*res_scale}" in text
    assert "Cvbn vbn_z vss {10p*cap_scale}" in text


def test_iref_zero_replaced_or_opened():
    swapped = sw.with_iref_rc(BIAS, "1k", "2p")
    opened = sw.with_iref_rc(BIAS, "open", None)
    print(swapped, opened)
    assert swapped.count("Rzero") == 1 and "{1k*res_scale}" in swapped
    assert swapped.count("izero") == 2
    assert "izero" not in opened


def test_loop_break_on_replica_gates_only():
    text = sw.with_loop_break(BIAS)
    print(text)
    assert "Nrt1 xr vbr vss vss" in text
    assert ".subckt bias_lg " in text and "Vinj vinj vss dc 0 ac 1" in text
