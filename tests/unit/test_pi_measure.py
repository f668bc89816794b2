"""Interpolator bench measurements"""
import numpy as np
import pytest

from benches.pi.next import pi_bench as pb

T_PS = 500.0


def clock(rises_ps, width_ps=250.0, dt=0.25e-12, stop=None):
    """A rail-to-rail clock with 10 ps ramps, rising at the given times (ps)."""
    stop = stop or (max(rises_ps) + 600.0) * 1e-12
    t = np.arange(0, stop, dt)
    v = np.zeros_like(t)
    for r in rises_ps:
        r *= 1e-12
        w = width_ps * 1e-12
        v = np.maximum(v, np.clip((t - r + 5e-12) / 10e-12, 0, 1) * np.clip((r + w + 5e-12 - t) / 10e-12, 0, 1))
    return t, 0.7 * v


def test_crossings_rising_and_falling():
    t, v = clock([100.0, 600.0])
    r = pb.crossings(t, v, 0.35) * 1e12
    f = pb.crossings(t, v, 0.35, rising=False) * 1e12
    assert np.allclose(r, [100.0, 600.0], atol=0.05)
    assert np.allclose(f, [350.0, 850.0], atol=0.05)


def test_steps_of_an_ideal_transfer():
    phi = np.arange(128) * T_PS / 128
    f = pb.step_figures(phi)
    assert f["max_step_ps"] == pytest.approx(3.90625)
    assert f["reversals"] == 0
    assert f["coarse_step_min_ps"] == pytest.approx(7.8125)
    assert f["coarse_step_max_ps"] == pytest.approx(7.8125)


@pytest.mark.parametrize("late", [5, 6])
def test_a_reversal_and_unequal_coarse_steps(late):
    phi = np.arange(128) * T_PS / 128
    phi[late] += 9.0          # one code 9 ps late: the step after it goes back
    f = pb.step_figures(phi)
    assert f["reversals"] == 1
    assert f["max_step_ps"] == pytest.approx(3.90625 + 9.0)
    assert f["min_step_ps"] == pytest.approx(3.90625 - 9.0)
    if late % 2 == 0:
        assert f["coarse_step_max_ps"] == pytest.approx(7.8125 + 9.0)
        assert f["coarse_step_min_ps"] == pytest.approx(7.8125 - 9.0)
    else:
        assert f["fine_step_max_ps"] == pytest.approx(3.90625 + 9.0)


def test_the_wrap_is_a_step():
    phi = np.arange(128) * T_PS / 128
    phi[127] += 5.0           # 127 -> 0 then steps back
    f = pb.step_figures(phi)
    assert f["reversals"] == 1
    assert f["min_step_ps"] == pytest.approx(3.90625 - 5.0)


def test_garbled_transfer_fails():
    with pytest.raises(SystemExit):
        pb.step_figures(np.arange(100) * 3.9)
    phi = np.arange(128) * 3.9
    phi[3] = np.nan
    with pytest.raises(SystemExit):
        pb.step_figures(phi)


def test_transfer_from_four_outputs():
    true = 30.0 + np.arange(128) * T_PS / 128
    true[40] += 1.0
    phases = [{} for _ in range(4)]
    for k in range(4):
        for c in range(32):
            settled = (true[c + 32 * k] - 125.0 * k) % T_PS
            phases[k][c] = [settled - 4.0, settled]       # first cycle 4 ps early
    phi, first = pb.transfer(phases)
    assert np.allclose(phi - phi[0], true - true[0], atol=1e-9)
    assert np.allclose(phi - first, 4.0)
    phases[2][5] = [10.0]
    with pytest.raises(SystemExit):
        pb.transfer(phases)


def test_held_phases_and_a_missing_or_extra_rise():
    cap = 1000.0
    rises = np.array([cap, cap + 503.0, cap + 1003.5, cap + 1503.0]) * 1e-12
    got = pb.held_phases(rises, 0, [(7, cap * 1e-12, 3)])
    assert np.allclose(got[7], [(503.0 - 100.0) % 500, (1003.5 - 100.0) % 500, (1503.0 - 100.0) % 500])
    with pytest.raises(SystemExit):
        pb.held_phases(np.delete(rises, 2), 0, [(7, cap * 1e-12, 3)])
    with pytest.raises(SystemExit):
        pb.held_phases(np.sort(np.append(rises, (cap + 700.0) * 1e-12)), 0, [(7, cap * 1e-12, 3)])


def test_drift_and_a_lost_edge():
    r = (np.arange(10) * 500.2 + 100.0) * 1e-12
    assert pb.drift(r, 0, 1e-8) == pytest.approx(0.2, abs=1e-6)
    r2 = r.copy()
    r2[5:] += 0.6e-12
    assert pb.drift(r2, 0, 1e-8) == pytest.approx(0.8, abs=1e-6)
    assert pb.drift(np.delete(r, 4), 0, 1e-8) >= 500.0 - 1e-6
    with pytest.raises(SystemExit):
        pb.drift(r[:2], 0, 1e-8)


def test_edges_clean_missing_and_runt():
    clean = [100.0 + 500.0 * n for n in range(8)]
    t, v = clock(clean)
    r, f = pb.crossings(t, v, 0.35), pb.crossings(t, v, 0.35, rising=False)
    e = pb.edge_figures(r, f, 0, 4e-9)
    assert e["missing"] == 0
    assert e["narrowest_ps"] == pytest.approx(250.0, abs=0.1)

    t, v = clock(clean[:3] + clean[4:])
    r, f = pb.crossings(t, v, 0.35), pb.crossings(t, v, 0.35, rising=False)
    assert pb.edge_figures(r, f, 0, 4e-9)["missing"] == 1

    # a 20 ps runt between two rises
    t, v = clock([x for x in clean if x < 2000] + [2100.0, 2600.0, 3100.0])
    _, runt = clock([2400.0], width_ps=20.0, stop=t[-1] + 1e-13)
    v = np.maximum(v, runt[:len(v)])
    r, f = pb.crossings(t, v, 0.35), pb.crossings(t, v, 0.35, rising=False)
    e = pb.edge_figures(r, f, 0, 3.5e-9)
    assert e["narrowest_ps"] < 40.0
    assert e["missing"] >= 1


def test_no_edges_at_all_fails():
    t = np.arange(0, 4e-9, 1e-12)
    v = np.zeros_like(t)
    e = pb.edge_figures(pb.crossings(t, v, 0.35), pb.crossings(t, v, 0.35, rising=False), 0, 4e-9)
    assert e["missing"] >= 1
    assert e["narrowest_ps"] == 0.0


def test_bus_changes_skewed_per_bit():
    pts = pb.bus_pwl(0.7, 0b0011111, [(1e-9, 0b0100000, [80e-12] * 7)])
    moved = [p for p in pts if len(p) > 1]
    assert len(moved) == 6
    assert all(abs(p[1][0] - 1.08e-9) < 1e-15 for p in moved)
    assert pts[5][1][1] == 0.0 and pts[5][2][1] == pytest.approx(0.7)
