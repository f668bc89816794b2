"""Link model's eye on made-up step responses with known answers"""
import dataclasses
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import channel  # noqa: E402
from model.checks import ParamsError, load  # noqa: E402
from model.link import StepResponses, far_eye, lane_responses  # noqa: E402


def need_ngspice():
    # fail, never skip: a test that cannot run has not passed
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so this test cannot run")


SYNTHETIC = ROOT / "tests" / "cases" / "params_synthetic.json"
RAMP_PS = 20.0
DELAY_PS = 100.0


def flat_duty(value):
    return dict(duty_codes=list(range(17)), even_minus_odd_ps=[value] * 17)


@pytest.fixture
def params():
    # made-up set (its note field says so), with a quiet clock path and no duty error
    p = load(SYNTHETIC)
    return dataclasses.replace(p, clock_sens_ps_per_mv=0.0, **flat_duty(0.0))


def ramp(t):
    return np.clip(0.5 + t / RAMP_PS, 0, 1)


def responses(main=1.0, post=0.0):
    """Pad: a linear 20 ps ramp. Far end: main cursor now, post cursor one UI later."""
    t = np.arange(-50.0, 1500.0, 0.5)
    far = main * ramp(t - DELAY_PS) + post * ramp(t - DELAY_PS - 62.5)
    return StepResponses(t, ramp(t), far)


def eye(p, r, dcc=8, n_bits=130):
    out = far_eye(p, pi_code=12, dcc=dcc, seed=1, n_bits=n_bits, responses=r)
    print({k: out[k] for k in ("height_mv", "width_ui", "errors", "near_swing_mvppd",
                               "near_jitter_pp_ps", "even_odd_ps")})
    return out


def test_clean_eye_is_the_swing(params):
    out = eye(params, responses())
    assert out["errors"] == 0 and out["bits"] == 129
    assert out["height_mv"] == pytest.approx(params.swing_mvppd, rel=0.01)
    assert out["width_ui"] > 0.99
    assert out["near_swing_mvppd"] == pytest.approx(params.swing_mvppd, rel=0.01)
    assert out["near_jitter_pp_ps"] < 0.1


def test_post_cursor_closes_the_eye(params):
    # levels +-A(main + post), worst bits A(main - post): height = swing * (main - post)
    out = eye(params, responses(0.7, 0.3))
    assert out["height_mv"] == pytest.approx(params.swing_mvppd * 0.4, rel=0.02)
    doubled = eye(dataclasses.replace(params, swing_mvppd=2 * params.swing_mvppd),
                  responses(0.7, 0.3))
    assert doubled["height_mv"] == pytest.approx(2 * out["height_mv"], rel=0.01)


def test_duty_error_narrows_the_eye_with_its_sign(params):
    # crossings spread by half the even-to-odd difference
    plus = eye(dataclasses.replace(params, **flat_duty(8.0)), responses())
    minus = eye(dataclasses.replace(params, **flat_duty(-8.0)), responses())
    assert plus["even_odd_ps"] == pytest.approx(8.0, abs=0.3)
    assert minus["even_odd_ps"] == pytest.approx(-8.0, abs=0.3)
    for out in (plus, minus):
        assert out["width_ui"] == pytest.approx((62.5 - 4.0) / 62.5, abs=0.01)


def test_duty_follows_the_trim_code(params):
    # the made-up table falls 1 ps a code, so codes 2 and 14 give opposite signs
    p = load(SYNTHETIC)
    p = dataclasses.replace(p, clock_sens_ps_per_mv=0.0)
    low, high = eye(p, responses(), dcc=2), eye(p, responses(), dcc=14)
    assert low["even_odd_ps"] == pytest.approx(p.even_minus_odd_ps[2], abs=0.3)
    assert high["even_odd_ps"] == pytest.approx(p.even_minus_odd_ps[14], abs=0.3)


def test_supply_noise_jitters_the_edges(params):
    # 0.5 ps/mV against +-10 mV moves an edge by at most +-5 ps
    out = eye(dataclasses.replace(params, clock_sens_ps_per_mv=0.5), responses())
    assert 4.0 < out["near_jitter_pp_ps"] <= 10.0
    assert 1 - 10.0 / 62.5 - 0.01 <= out["width_ui"] < 0.95


def test_garbled_or_short_input_fails(params):
    with pytest.raises(ParamsError):
        far_eye(dataclasses.replace(params, swing_mvppd=-1.0), 12, 8, 1, 130,
                responses=responses())
    with pytest.raises(ValueError):
        far_eye(params, 12, 8, 1, 10, responses=responses())
    with pytest.raises(RuntimeError):
        StepResponses([0.0, 1.0], [0.0, 1.0], [0.0, 0.0])


def test_channel_transfer_from_ngspice(tmp_path, params):
    need_ngspice()
    f, near, far = channel.transfer(tmp_path, "tt")
    print(f"DC pad-to-far {far[0] / near[0]:.4f}")
    # 2 ohm per side of DC resistance into 50 ohm
    assert far[0] / near[0] == pytest.approx(50 / 52, rel=0.002)
    k = int(round(8e9 / channel.DF))
    loss = -20 * np.log10(abs(far[k] / near[k]))
    print(f"pad-to-far loss at 8 GHz {loss:.2f} dB")
    assert 5.0 < loss < 8.0

    # the far end's step settles at the DC transfer, after the channel's delay
    r = lane_responses(params, tmp_path)
    assert r.far_dc / r.near_dc == pytest.approx(50 / 52, rel=0.001)
    assert r.far[-1] / r.near[-1] == pytest.approx(50 / 52, rel=0.01)
    assert 120 < r.far_delay_ps < 220


def test_swing_is_read_where_the_bench_read_it(params):
    from model.link import swing_level
    # a pad step that overshoots to 1.1 from 200 to 800 ps and settles at 1.0
    t = np.arange(-50.0, 1500.0, 0.5)
    near = ramp(t) + 0.1 * ramp(t - 200.0) - 0.1 * ramp(t - 800.0)
    r = StepResponses(t, near, ramp(t - DELAY_PS))
    assert swing_level(r, 0) == pytest.approx(1.0)
    assert swing_level(r, 500.0) == pytest.approx(1.1)
    at_dc = eye(params, r)
    at_500 = eye(dataclasses.replace(params, swing_settle_ps=500.0), r)
    assert at_500["height_mv"] == pytest.approx(at_dc["height_mv"] / 1.1, rel=0.005)
    with pytest.raises(ValueError):
        swing_level(r, 5000.0)


def test_measured_step_sets_the_swing(tmp_path, params):
    need_ngspice()
    # the same edge read from -0.2 with a swing of 350 mV, or from 0 with 420 mV
    t = np.arange(0.0, 261.0)
    clean = np.clip((t - 10.0) / 20.0, 0, 1)
    offset = dataclasses.replace(params, near_step=list(-0.2 + 1.2 * clean), swing_mvppd=350.0)
    plain = dataclasses.replace(params, near_step=list(clean), swing_mvppd=420.0)
    a = far_eye(offset, 12, 8, 1, 130, run_dir=tmp_path)
    b = far_eye(plain, 12, 8, 1, 130, run_dir=tmp_path)
    print(f"heights {a['height_mv']:.1f} / {b['height_mv']:.1f} mV")
    assert a["height_mv"] == pytest.approx(b["height_mv"], rel=0.002)
    assert a["near_swing_mvppd"] == pytest.approx(b["near_swing_mvppd"], rel=0.002)
    assert 380 < b["near_swing_mvppd"] < 470
