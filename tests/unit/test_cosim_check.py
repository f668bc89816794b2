"""cosim_check's measurement code on made-up waveforms whose answers are known by construction."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.cosim import cosim_check as cc   # noqa: E402
from benches.cosim.cosim import prbs_bits   # noqa: E402

VDD = 0.7
DT = 1e-12
T2 = cc.T2
FIRST = 8            # 2 GHz cycle that carries bit 0 of the first word
CYCLES = 48


def ramp_wave(t, changes, v0):
    """0/VDD wave with 15 ps linear edges starting at each (time, value)."""
    v = np.full_like(t, VDD * v0)
    for tc, val in changes:
        target = VDD * val
        sel = t >= tc
        frac = np.clip((t[sel] - tc) / 15e-12, 0, 1)
        v[sel] = v[sel] + (target - v[sel]) * frac
    return v


def lane(tco=65e-12, flip=None, late_d0=False):
    """ck0, ck180, word_clk and d[7:0] of an ideal 16:8 carrying PRBS7 from cycle FIRST."""
    t = np.arange(0, (CYCLES + 2) * T2, DT)
    r0 = cc.T_CK0 + np.arange(CYCLES + 2) * T2
    ck0 = ((t - cc.T_CK0) % T2 < T2 / 2) & (t >= cc.T_CK0)
    ck180 = ((t - cc.T_CK0 - T2 / 2) % T2 < T2 / 2) & (t >= cc.T_CK0 + T2 / 2)
    bits = prbs_bits(8 * (CYCLES + 2 - FIRST), 7)
    if flip is not None:
        bits[flip] ^= 1
    w = {"ck0": ck0 * VDD, "ck180": ck180 * VDD}
    for i in range(8):
        changes = []
        for k in range(FIRST, CYCLES + 2):
            b = bits[8 * (k - FIRST) + i]
            launch = r0[k] - T2 / 2 if i < 4 else r0[k]
            if late_d0 and i == 0:
                launch += T2 / 2
            changes.append((launch + tco, b))
        w[f"d{i}"] = ramp_wave(t, changes, 0)
    wclk = [(r0[k] + tco, (k - FIRST) % 2 == 0) for k in range(CYCLES + 2)]
    w["wclk"] = ramp_wave(t, wclk, 0)
    return t, w


def run_checks(t, w):
    half = VDD / 2
    r0 = cc.crossings(t, w["ck0"], half, True)
    r180 = cc.crossings(t, w["ck180"], half, True)
    fail = []
    n, errors, launch = cc.data_checks(t, w, VDD, r0, r180, fail, "test")
    return n, errors, launch, fail


def test_crossings_pick_the_edge_asked_for():
    t = np.arange(0, 100e-12, 1e-12)
    v = np.where(t < 30e-12, 0.0, np.where(t < 60e-12, 0.7, 0.0))
    up = cc.crossings(t, v, 0.35, True)
    down = cc.crossings(t, v, 0.35, False)
    assert len(up) == 1 and len(down) == 1
    assert 29e-12 <= up[0] <= 30e-12 and 59e-12 <= down[0] <= 60e-12


def test_clean_prbs7_passes():
    n, errors, launch, fail = run_checks(*lane())
    assert errors == 0 and fail == [], fail
    assert n >= 2 * 127
    assert min(launch) == pytest.approx(65e-12 + 7.5e-12, abs=1.5e-12)


def test_one_wrong_bit_fails():
    n, errors, launch, fail = run_checks(*lane(flip=40))
    assert errors == 1 and fail


def test_launch_on_the_wrong_clock_fails():
    n, errors, launch, fail = run_checks(*lane(late_d0=True))
    assert errors > 0 and fail


def test_launch_delay_follows_the_clock_to_output():
    _, _, fast, _ = run_checks(*lane(tco=30e-12))
    _, _, slow, _ = run_checks(*lane(tco=90e-12))
    assert min(fast) == pytest.approx(37.5e-12, abs=1.5e-12)
    assert min(slow) == pytest.approx(97.5e-12, abs=1.5e-12)


def test_bus_value_bit_order():
    t = np.arange(0, 1e-9, 1e-12)
    nets = [f"c{i}" for i in range(7)]
    w = {n: np.full_like(t, VDD * ((37 >> i) & 1)) for i, n in enumerate(nets)}
    at = np.array([0.5e-9])
    assert cc.bus_value(t, w, nets, at, VDD / 2)[0] == 37
    assert cc.bus_value(t, w, nets[::-1], at, VDD / 2)[0] == 82
    w["c3"] = np.full_like(t, VDD / 2)
    assert cc.bus_value(t, w, nets, at, VDD / 2)[0] == -1


def test_missing_net_fails():
    t, w = lane()
    del w["d5"]
    with pytest.raises(KeyError):
        run_checks(t, w)


def code_bus(tco):
    """ck0 and a one-bit code that changes tco after every other ck0 rise."""
    t = np.arange(0, 12 * T2, DT)
    r0 = cc.T_CK0 + np.arange(12) * T2
    w = {"ck0": (((t - cc.T_CK0) % T2 < T2 / 2) & (t >= cc.T_CK0)) * VDD,
         "c0": ramp_wave(t, [(r0[k] + tco, k % 4 == 0) for k in range(0, 12, 2)], 0)}
    return t, w


@pytest.mark.parametrize("tco, inside", [(75e-12, False), (90e-12, True), (163e-12, True),
                                         (405e-12, False), (30e-12, False)])
def test_code_window(tco, inside):
    t, w = code_bus(tco)
    r0 = cc.crossings(t, w["ck0"], VDD / 2, True)
    arrival = cc.code_arrivals(t, w, r0, ["c0"], VDD / 2, 0.0)
    assert len(arrival) >= 4
    assert min(arrival) == pytest.approx(tco + 7.5e-12, abs=1.5e-12)
    assert (cc.window_miss(arrival) is None) == inside


def test_window_floor_and_ceiling():
    assert cc.CODE_WINDOW == (85e-12, 410e-12)
    assert cc.window_miss([]) is not None
    assert cc.window_miss([85e-12, 410e-12]) is None
    assert cc.window_miss([84.9e-12]) is not None
    assert cc.window_miss([410.1e-12]) is not None
