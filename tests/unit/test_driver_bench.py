"""Driver bench figures on made-up pad, far-end, clock and supply waveforms"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.cosim.cosim import prbs7_bits   # noqa: E402
from benches.driver import driver_bench as db   # noqa: E402

PS = 1e-12
MA = 1e-3
VDD = 0.7
UI = db.UI
T = np.arange(0.0, db.T_STOP, 0.5 * PS)
EDGE = 20 * PS                    # linear 0-100 %, so 12 ps from 20 % to 80 %


def nrz(amp, delay=0.0, jitter=None, edge=EDGE):
    """Differential PRBS7 NRZ of +-amp, bit j in UI j, linear edges centred on the UI
    boundaries (each moved by its jitter)."""
    n = int(T[-1] / UI) + 2
    bits = np.array(prbs7_bits(127))[np.arange(n) % 127]
    level = np.where(bits == 1, amp, -amp)
    points = [(T[0], level[0])]
    for j in range(1, n):
        if bits[j] != bits[j - 1]:
            x = j * UI + delay + (jitter[j] if jitter is not None else 0.0)
            points += [(x - edge / 2, level[j - 1]), (x + edge / 2, level[j])]
    points.append((T[-1] + UI, level[-1]))
    return np.interp(T, *zip(*points))


def waves(near_amp=0.2, far_amp=0.06, tail_ma=8.0, jitter_ps=1.0, edge=EDGE):
    rng = np.random.default_rng(11)
    jitter = rng.choice([-jitter_ps, jitter_ps], int(T[-1] / UI) + 2) * PS
    vn = nrz(near_amp, jitter=jitter, edge=edge)
    vf = nrz(far_amp, delay=150 * PS, edge=3 * edge)
    ck = np.where(np.mod(T, 2 * UI) < UI, 0.5, -0.5) * VDD
    # the pairs' current: 7 mA through the loads and 1 mA out of the pins, one dip and one peak
    dip = np.interp(T, [5.0e-9, 5.01e-9, 5.02e-9], [0.0, 1.0, 0.0])
    peak = np.interp(T, [7.0e-9, 7.01e-9, 7.02e-9], [0.0, 1.0, 0.0])
    flat = np.ones(len(T))
    i_load = (tail_ma - 1.0) * MA * flat - 0.6 * MA * dip + 0.3 * MA * peak
    w = {"v(out_p)": 0.5 + vn / 2, "v(out_n)": 0.5 - vn / 2,
         "v(far_p)": 0.45 + vf / 2, "v(far_n)": 0.45 - vf / 2,
         "v(ck_p)": VDD / 2 + ck / 2, "v(ck_n)": VDD / 2 - ck / 2,
         "v(vbn)": 0.45 + 5e-3 * np.sin(2 * np.pi * T / 1e-9),
         "i(Vdda_m)": -i_load, "i(Vmp)": 0.5 * MA * flat, "i(Vmn)": 0.5 * MA * flat,
         "i(Vdda_b)": -0.2 * MA * flat, "i(Vrx)": -2.0 * MA * flat, "i(Vddd)": -1.0 * MA * flat}
    return T, w


def test_driver_figures_of_known_waves():
    t, w = waves()
    f = db.figures(t, w, VDD)[0]
    for k, v in f.items():
        print(f"{k} = {v:.4g}")
    assert f["near_swing_mvppd"] == pytest.approx(400.0, abs=0.5)
    assert f["near_eye_height_mv"] == pytest.approx(400.0, abs=0.5)
    assert f["far_eye_height_mv"] == pytest.approx(120.0, abs=0.5)
    assert f["far_errors"] == 0 and f["bits_checked"] == db.N_BITS - 1
    # +-1 ps of jitter on every near-end crossing
    assert f["near_jitter_pp_ps"] == pytest.approx(2.0, abs=0.05)
    assert f["edge_20_80_ps"] == pytest.approx(12.0, abs=0.05)
    assert f["edge_20_80_max_ps"] == pytest.approx(12.0, abs=0.05)
    assert f["tail_settled_ma"] == pytest.approx(8.0, abs=1e-6)
    assert f["tail_min_ma"] == pytest.approx(7.4, abs=1e-3)
    assert f["tail_max_ma"] == pytest.approx(8.3, abs=1e-3)
    assert f["cmlmux_mw"] == pytest.approx(0.7 * 9.0, abs=0.01)
    assert f["bias_mw"] == pytest.approx(0.7 * 0.3)
    assert f["latch_mw"] == pytest.approx(0.7)
    assert f["vbn_mean_v"] == pytest.approx(0.45, abs=1e-4)
    assert f["vbn_pp_mv"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("near_amp, edge_ps", [(0.1, 10.0), (0.25, 30.0)])
def test_driver_swing_and_edge_follow_the_wave(near_amp, edge_ps):
    t, w = waves(near_amp=near_amp, edge=edge_ps * PS)
    f = db.figures(t, w, VDD)[0]
    assert f["near_swing_mvppd"] == pytest.approx(2000 * near_amp, abs=0.5)
    assert f["edge_20_80_ps"] == pytest.approx(0.6 * edge_ps, abs=0.05)


def test_driver_pad_inverted_is_every_bit_wrong():
    t, w = waves()
    w["v(far_p)"], w["v(far_n)"] = w["v(far_n)"], w["v(far_p)"]
    f = db.figures(t, w, VDD)[0]
    assert f["far_errors"] > 20


def test_driver_fails_on_missing_waves():
    t, w = waves()
    flat = dict(w, **{"v(out_p)": np.full(len(t), 0.5), "v(out_n)": np.full(len(t), 0.5)})
    with pytest.raises(db.an.MeasureError):
        db.figures(t, flat, VDD)
    no_clock = dict(w, **{"v(ck_p)": np.full(len(t), 0.35), "v(ck_n)": np.full(len(t), 0.35)})
    with pytest.raises(db.an.MeasureError):
        db.figures(t, no_clock, VDD)
    with pytest.raises(KeyError):
        db.figures(t, {k: v for k, v in w.items() if k != "i(Vrx)"}, VDD)
    bad = dict(w, **{"v(far_p)": np.r_[w["v(far_p)"][:-1], np.nan]})
    with pytest.raises(db.an.MeasureError):
        db.figures(t, bad, VDD)
