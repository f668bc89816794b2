"""Supply noise and the bbpd and sampler stand-ins"""
import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model.checks import ParamsError, load  # noqa: E402
from model.standins import AlignStandin, SamplerStandin, even_minus_odd_ps, wrap_phase  # noqa: E402
from model.supply import SupplyNoise  # noqa: E402

SYNTHETIC = ROOT / "tests" / "cases" / "params_synthetic.json"


@pytest.fixture
def params():
    # made-up set (its note field says so)
    return load(SYNTHETIC)


def quiet(p, **changes):
    return dataclasses.replace(p, **changes)


# supply noise

def test_noise_repeats_with_its_seed():
    t = np.linspace(0, 5e4, 3001)
    a = SupplyNoise(11).mv(t)
    b = SupplyNoise(11).mv(t[::-1])[::-1]
    c = SupplyNoise(12).mv(t)
    print("noise: seed 11 twice, seed 12 once")
    assert np.array_equal(a, b)
    assert not np.allclose(a, c)


def test_noise_range_and_steps():
    n = SupplyNoise(5, mvpp=20.0)
    points = n.mv(np.arange(20000) * 20.0)
    print(f"noise range {points.min():.2f} .. {points.max():.2f} mV")
    assert points.min() >= -10 and points.max() <= 10
    assert points.min() < -9.5 and points.max() > 9.5
    assert abs(points.mean()) < 0.3

    # linear between the 20 ps points
    mid = n.mv(np.array([30.0]))[0]
    assert mid == pytest.approx((n.mv(20.0) + n.mv(40.0)) / 2)


def test_drift_is_five_percent_of_vdd_over_its_period():
    from model.supply import drift_mv
    quarter = 250e6                       # ps: a quarter of 1 ms
    assert drift_mv(0.0, 0.7) == pytest.approx(0.0)
    assert drift_mv(quarter, 0.7) == pytest.approx(35.0)
    assert drift_mv(3 * quarter, 0.7) == pytest.approx(-35.0)
    assert drift_mv(2 * quarter, 0.7, pct=2.0, period_us=4000.0) == pytest.approx(14 * 2 ** -0.5)


def test_noise_refuses_negative_time():
    with pytest.raises(ValueError):
        SupplyNoise(1).mv(-5.0)


# alignment stand-in

def test_phase_wraps_into_one_period():
    assert wrap_phase(62.5) == pytest.approx(62.5)
    assert wrap_phase(-62.5) == pytest.approx(62.5)
    assert wrap_phase(70.0) == pytest.approx(-55.0)


def test_early_turns_where_the_phase_crosses_zero(params):
    # phases 9.86, 5.96, 2.06, -1.84, -5.74 ps at codes 10..14: the turn lies between 12 and 13
    standin = AlignStandin(params, seed=1, noise_mvpp=0.0, drift_pct=0.0)
    up = [standin.early(c, 100.0) for c in range(8, 18)]
    down = [standin.early(c, 100.0) for c in range(17, 7, -1)]
    print("early, codes 8..17:", up)
    assert up == [1, 1, 1, 1, 1, 0, 0, 0, 0, 0]
    assert down == up[::-1]


def test_early_follows_a_turn_with_its_sign(params):
    # a replica whose phase rises with code (a sign swap) turns from late to early
    swapped = quiet(params, align_phase_ps=[-x for x in params.align_phase_ps],
                    align_early_fraction=[0.0, 0.0, 1.0, 1.0, 1.0])
    standin = AlignStandin(swapped, seed=1, noise_mvpp=0.0, drift_pct=0.0)
    assert [standin.early(c, 50.0) for c in range(10, 15)] == [0, 0, 0, 1, 1]


def test_codes_outside_the_table_follow_the_interpolator(params):
    standin = AlignStandin(params, seed=1, noise_mvpp=0.0, drift_pct=0.0)
    step = params.pi_step_ps
    assert standin.phase_ps(20) == pytest.approx(-5.74 - 6 * step)
    assert standin.phase_ps(4) == pytest.approx(9.86 + 6 * step)

    # 32 codes are one ck8 period, so the decision repeats
    assert [standin.early(c, 50.0) for c in range(40, 50)] == \
           [standin.early(c, 50.0) for c in range(8, 18)]


def test_supply_moves_the_turn(params):
    # 10 ps/mV against -35 mV of drift at a quarter period moves the replica 350 ps: wraps, so
    # use 0.1 ps/mV (3.5 ps, about one code) and look at codes 12 and 13
    sens = quiet(params, replica_sens_ps_per_mv=0.1)
    standin = AlignStandin(sens, seed=1, noise_mvpp=0.0, drift_pct=5.0, drift_period_us=4.0)
    peak = 1.0e3            # ns: a quarter of the 4 us period, +35 mV
    trough = 3.0e3
    assert standin.early(13, peak) == 1          # -1.84 + 3.5 > 0
    assert standin.early(12, trough) == 0        # 2.06 - 3.5 < 0


# sampler stand-in

def ones_fraction(standin, pattern, n=2000):
    # sample every 0.25 ps over four ck8 periods, so the count resolves a fraction of a ps
    times = 1.0 + np.arange(n) * 0.25e-3
    return np.mean([standin.decide(t, pattern) for t in times])


def one_zero(n):
    return 1 if n % 2 == 0 else 0


def zero_one(n):
    return 1 - one_zero(n)


@pytest.mark.parametrize("dcc", [2, 8, 14])
def test_sampler_counts_give_the_even_to_odd_difference(params, dcc):
    standin = SamplerStandin(params, seed=4, noise_mvpp=0.0, dcc=dcc)
    f1010 = ones_fraction(standin, one_zero)
    f0101 = ones_fraction(standin, zero_one)
    measured = (f1010 - f0101) * 125.0
    expected = even_minus_odd_ps(params, dcc)
    print(f"dcc {dcc}: 1010 {f1010:.4f} 0101 {f0101:.4f} -> {measured:.2f} ps, table {expected:.2f}")
    assert measured == pytest.approx(expected, abs=0.5)


def test_sampler_offset_cancels_in_the_difference(params):
    low = SamplerStandin(quiet(params, sampler_offset_mv=-40.0), seed=4, noise_mvpp=0.0, dcc=2)
    high = SamplerStandin(quiet(params, sampler_offset_mv=40.0), seed=4, noise_mvpp=0.0, dcc=2)
    diffs, sums = [], []
    for s in (low, high):
        a, b = ones_fraction(s, one_zero), ones_fraction(s, zero_one)
        diffs.append(a - b)
        sums.append(a + b)
    print(f"offset -40/+40 mV: differences {diffs}, sums {sums}")

    # the offset moves both counts the same way (fewer ones for a positive offset)
    assert sums[0] > sums[1] + 0.05
    assert diffs[0] == pytest.approx(diffs[1], abs=0.004)
    assert diffs[0] * 125 == pytest.approx(even_minus_odd_ps(params, 2), abs=0.5)


def test_sampler_trim_clamps_above_16(params):
    assert even_minus_odd_ps(params, 31) == even_minus_odd_ps(params, 16)


def test_sampler_swing_scale(params):
    full = SamplerStandin(params, seed=4, noise_mvpp=0.0)
    half = SamplerStandin(params, seed=4, noise_mvpp=0.0, swing_scale=0.5)
    times = np.arange(10, 400) * 31.3
    v_full = np.array([full.pad_mv(t, one_zero) for t in times])
    v_half = np.array([half.pad_mv(t, one_zero) for t in times])
    print(f"pad swing {np.ptp(v_full):.1f} mV at scale 1, {np.ptp(v_half):.1f} mV at 0.5")
    assert np.ptp(v_full) > 100
    assert v_half == pytest.approx(v_full / 2)


@pytest.mark.parametrize("offset_mv, answer", [(-3.0, 1), (4.0, 0)])
def test_sampler_with_no_swing_answers_its_offset_sign(params, offset_mv, answer):
    # no swing at the pad: every decision is the sign of the offset, whatever is sent
    dead = SamplerStandin(quiet(params, sampler_offset_mv=offset_mv), seed=4, swing_scale=0.0)
    decisions = {dead.decide(t, pattern) for t in np.arange(1, 300) * 1.031
                 for pattern in (one_zero, zero_one)}
    print(f"offset {offset_mv} mV, no swing: decisions {decisions}")
    assert decisions == {answer}


@pytest.mark.parametrize("scale", [-0.5, float("nan"), "1", None])
def test_sampler_garbled_swing_scale_fails(params, scale):
    with pytest.raises(ValueError):
        SamplerStandin(params, seed=4, swing_scale=scale)


# garbled or missing parameters

def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load(tmp_path / "none.json")


@pytest.mark.parametrize("change", [
    dict(align_phase_ps=[1.0, 2.0]),
    dict(align_codes=[10, 12, 11, 13, 14]),
    dict(even_minus_odd_ps=[]),
    dict(swing_mvppd=0.0),
    dict(near_step=[], edge_2080_ps=0.0),
    dict(clock_sens_ps_per_mv=float("nan")),
    dict(align_early_fraction=[1.0, 1.0, 2.0, 0.0, 0.0]),
    dict(near_step=[0.0, 0.5, 1.0]),
])
def test_garbled_params_fail(params, change):
    with pytest.raises(ParamsError):
        AlignStandin(quiet(params, **change), seed=1)


def test_unknown_field_fails(tmp_path):
    text = SYNTHETIC.read_text().replace('"swing_mvppd"', '"swing_mv"')
    path = tmp_path / "garbled.json"
    path.write_text(text)
    with pytest.raises(ParamsError):
        load(path)


def test_edge_from_a_step_or_from_its_2080_time(params):
    from model.driver import EdgeShape
    # a linear step sampled every ps gives the same edge as the ramp made from its 20-80 % time
    ramp_ps = 20.0
    tau = np.arange(-20.0, 261.0) - 10.0
    sampled = quiet(params, near_step=list(np.clip(0.5 + (tau + 10.0) / ramp_ps, 0, 1)),
                    near_step_dt_ps=1.0)
    from_time = quiet(params, near_step=[], edge_2080_ps=0.6 * ramp_ps)
    t = np.linspace(-30, 30, 121)
    a, b = EdgeShape(sampled)(t), EdgeShape(from_time)(t)
    print(f"largest difference {np.max(np.abs(a - b)):.4f}")
    assert np.max(np.abs(a - b)) < 0.01
    assert EdgeShape(from_time)(0.0) == pytest.approx(0.5)
    assert EdgeShape(from_time)(-6.0) == pytest.approx(0.2)


def test_measured_step_with_an_offset_start_and_select_dips(params):
    from model.driver import EdgeShape, pad_swing_mvppd
    # a 20 ps ramp from -0.2 to 1.0 (swing units), with a 10 % dip at every later UI boundary
    t = np.arange(0.0, 261.0)
    y = -0.2 + 1.2 * np.clip((t - 10.0) / 20.0, 0, 1)
    for k in range(1, 4):
        y -= 0.1 * np.exp(-((t - 20.0 - 62.5 * k) / 4.0) ** 2)
    p = quiet(params, near_step=list(y), near_step_dt_ps=1.0, swing_mvppd=350.0)
    shape = EdgeShape(p)
    print(f"step {shape.step:.3f} of the swing, span {shape.span_ps}")

    # the step is the rise from its own first sample, the dips are left out
    assert shape.step == pytest.approx(1.2, abs=0.01)
    assert pad_swing_mvppd(p) == pytest.approx(420.0, rel=0.01)
    assert shape(0.0) == pytest.approx(0.5, abs=0.01)
    assert shape(62.5) == 1.0 and shape(-15.0) == 0.0

    # the sampler sees the whole step: 210 mV a side
    s = SamplerStandin(p, seed=1, noise_mvpp=0.0)
    assert s.pad_mv(500.0, lambda n: 1) == pytest.approx(210.0, rel=0.01)
