"""Interpolator bench measurements"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.pi import pi_bench as pb   # noqa: E402

T_PS = 500.0
STEP_PS = T_PS / 128
VDD = 0.7


def clock(rises_ps, width_ps=250.0, dt=0.25e-12, stop=None):
    """A rail-to-rail clock with 10 ps ramps, rising at the given times (ps)."""
    stop = stop or (max(rises_ps) + 600.0) * 1e-12
    t = np.arange(0, stop, dt)
    v = np.zeros_like(t)
    for r in rises_ps:
        r *= 1e-12
        w = width_ps * 1e-12
        v = np.maximum(v, np.clip((t - r + 5e-12) / 10e-12, 0, 1)
                       * np.clip((r + w + 5e-12 - t) / 10e-12, 0, 1))
    return t, VDD * v


def edges(t, v):
    return pb.crossings(t, v, VDD / 2), pb.crossings(t, v, VDD / 2, rising=False)


def ideal_path(offset_ps=0.0):
    """Phases of codes 0..127 and the wrap back to 0, mod one period, in seconds."""
    p = (offset_ps + np.arange(129) * STEP_PS) % T_PS
    return p * 1e-12


# crossings and phase

def test_crossings_rising_and_falling():
    t, v = clock([100.0, 600.0])
    r, f = edges(t, v)
    assert np.allclose(r * 1e12, [100.0, 600.0], atol=0.05)
    assert np.allclose(f * 1e12, [350.0, 850.0], atol=0.05)


def test_phase_against_i_p():
    assert pb.phase(pb.T_I0 + 7 * pb.T + 3.9e-12) == pytest.approx(3.9e-12, abs=1e-16)
    assert pb.phase(pb.T_I0 - 2e-12) == pytest.approx(498e-12, abs=1e-16)
    assert pb.wrap(480e-12) == pytest.approx(-20e-12, abs=1e-16)
    assert pb.wrap(-260e-12) == pytest.approx(240e-12, abs=1e-16)


# start

def quadrature(first_ps, cycles, spacing_ps=250.0):
    r0 = (first_ps + np.arange(cycles) * T_PS) * 1e-12
    return r0, r0 + spacing_ps * 1e-12


def test_start_of_clean_clocks():
    r0, r180 = quadrature(300.0, 8)
    assert pb.start_time(r0, r180) == pytest.approx(300e-12)


def test_start_after_a_bad_spacing():
    r0, r180 = quadrature(300.0, 12)
    r180[3] += 32e-12             # 32 ps off at cycle 3: the run starts at cycle 4
    assert pb.start_time(r0, r180) == pytest.approx(r0[4])
    r180[3] -= 3e-12              # 29 ps off is within the 30 ps allowed
    assert pb.start_time(r0, r180) == pytest.approx(r0[0])
    r180[3] -= 58e-12             # 29 ps early is within too
    assert pb.start_time(r0, r180) == pytest.approx(r0[0])


def test_a_short_first_cycle_is_not_running():
    r0, r180 = quadrature(300.0, 10)
    r0[0] += 76e-12               # a first cycle of 424 ps with ck180 at its middle, as at tt
    r180[0] = r0[0] + 212e-12
    assert pb.start_time(r0, r180) == pytest.approx(r0[1])
    r0[0] -= 50e-12               # 26 ps short is running
    r180[0] = r0[0] + 237e-12
    assert pb.start_time(r0, r180) == pytest.approx(r0[0])


def test_no_start_at_half_rate_or_too_early():
    r0, r180 = quadrature(300.0, 12)
    assert pb.start_time(r0[::2], r180[::2]) is None
    assert pb.start_time(r0[:4], r180[:4]) is None      # three whole cycles, four needed
    assert pb.start_time(r0[:5], r180[:5]) == pytest.approx(r0[0])
    assert pb.start_time(r0, np.array([])) is None


# drift

def test_drift_and_a_lost_edge():
    r = (np.arange(10) * 500.2 + 100.0) * 1e-12
    assert pb.drift(r, 0, 1e-8) == pytest.approx(0.2e-12, abs=1e-18)
    r2 = r.copy()
    r2[5:] += 0.6e-12
    assert pb.drift(r2, 0, 1e-8) == pytest.approx(0.8e-12, abs=1e-18)
    r3 = r.copy()
    r3[5:] -= 1.1e-12             # a move back counts by its size
    assert pb.drift(r3, 0, 1e-8) == pytest.approx(0.9e-12, abs=1e-18)
    assert pb.drift(np.delete(r, 4), 0, 1e-8) >= 500e-12 - 1e-15
    with pytest.raises(SystemExit):
        pb.drift(r[:2], 0, 1e-8)


# held phases

def test_held_phases_and_a_missing_or_extra_rise():
    cap = 1000e-12
    rises = np.array([cap, cap + 503e-12, cap + 1003.5e-12, cap + 1503e-12])
    got = np.array(pb.held_phases(rises, cap, 3)) * 1e12
    assert np.allclose(got, [(1503.0 - 100.0) % 500, (2003.5 - 100.0) % 500,
                             (2503.0 - 100.0) % 500])
    with pytest.raises(SystemExit):
        pb.held_phases(np.delete(rises, 2), cap, 3)
    with pytest.raises(SystemExit):
        pb.held_phases(np.sort(np.append(rises, cap + 700e-12)), cap, 3)


# steps

def test_steps_of_an_ideal_turn():
    f = pb.step_figures(ideal_path(30.0))
    assert f["max_step_ps"] == pytest.approx(STEP_PS)
    assert f["min_step_ps"] == pytest.approx(STEP_PS)
    assert f["reversals"] == 0
    assert f["min_coarse_step_ps"] == pytest.approx(2 * STEP_PS)
    assert f["max_coarse_step_ps"] == pytest.approx(2 * STEP_PS)
    assert f["min_fine_step_ps"] == pytest.approx(STEP_PS)
    assert f["turn_ps"] == pytest.approx(T_PS)


@pytest.mark.parametrize("late", [5, 6])
def test_a_reversal_and_unequal_steps(late):
    p = ideal_path(490.0)         # phases wrap past 500 ps at code 3
    p[late] += 9e-12
    f = pb.step_figures(p)
    assert f["reversals"] == 1
    assert f["max_step_ps"] == pytest.approx(STEP_PS + 9.0)
    assert f["min_step_ps"] == pytest.approx(STEP_PS - 9.0)
    assert f["max_coarse_step_ps"] == pytest.approx(2 * STEP_PS + 9.0)
    assert f["min_coarse_step_ps"] == pytest.approx(2 * STEP_PS - 9.0)
    assert f["max_coarse_step_code"] == late - 2
    assert f["min_coarse_step_code"] == late
    if late % 2 == 0:
        assert f["min_fine_step_ps"] == pytest.approx(STEP_PS - 9.0)
        assert f["max_fine_step_ps"] == pytest.approx(STEP_PS)
    else:
        assert f["max_fine_step_ps"] == pytest.approx(STEP_PS + 9.0)
        assert f["min_fine_step_ps"] == pytest.approx(STEP_PS)


def test_every_coarse_step_of_the_turn():
    p = ideal_path(490.0)
    c = pb.coarse_steps(p) * 1e12
    assert len(c) == 128
    assert c == pytest.approx(np.full(128, 2 * STEP_PS))

    # Code 1 late: 127 -> 1 across the wrap grows, 1 -> 3 shrinks
    p[1] += 3e-12
    c = pb.coarse_steps(p) * 1e12
    assert c[127] == pytest.approx(2 * STEP_PS + 3.0)
    assert c[1] == pytest.approx(2 * STEP_PS - 3.0)
    assert c[0] == pytest.approx(2 * STEP_PS)

    # Code 0 again short of a turn: 126 -> 0 shrinks
    p = ideal_path()
    p[128] -= 2e-12
    assert pb.coarse_steps(p)[126] * 1e12 == pytest.approx(2 * STEP_PS - 2.0)
    assert len(pb.coarse_steps(p[:20])) == 18


def test_the_wrap_is_a_step():
    p = ideal_path()
    p[127] += 5e-12               # 127 -> 0 then goes back
    f = pb.step_figures(p)
    assert f["reversals"] == 1
    assert f["min_step_ps"] == pytest.approx(STEP_PS - 5.0)
    p = ideal_path()
    p[128] -= 4e-12               # code 0 again, 4 ps short of a whole turn
    f = pb.step_figures(p)
    assert f["turn_ps"] == pytest.approx(T_PS - 4.0)
    assert f["reversals"] == 1


def test_a_flat_step_is_a_reversal():
    p = ideal_path()
    p[40] = p[39]
    assert pb.step_figures(p)["reversals"] == 1


def test_garbled_steps_fail():
    with pytest.raises(SystemExit):
        pb.step_figures([1e-12, 2e-12])
    p = ideal_path()
    p[3] = np.nan
    with pytest.raises(SystemExit):
        pb.step_figures(p)


def test_cycle_errors_against_the_third():
    ph = [x * 1e-12 for x in (100.0, 101.5, 101.0, 100.8, 101.2)]
    got = np.array(pb.cycle_errors(ph)) * 1e12
    assert got == pytest.approx([-1.0, 0.5, -0.2, 0.2])

    # Across the period's end the error stays small
    ph = [499.0e-12, 0.4e-12, 0.1e-12]
    assert np.array(pb.cycle_errors(ph)) * 1e12 == pytest.approx([-1.1, 0.3])
    with pytest.raises(SystemExit):
        pb.cycle_errors(ph[:2])


def test_spacing_of_ck180():
    r0 = np.array([100.0, 600.0, 1100.0]) * 1e-12
    r180 = np.array([353.0, 846.5, 1353.0]) * 1e-12
    got = np.array(pb.spacing_errors(r0, r180, [610e-12, 95e-12])) * 1e12
    assert got == pytest.approx([-3.5, 3.0])
    with pytest.raises(SystemExit):
        pb.spacing_errors(r0, r180, [1900e-12])          # no ck0 rise there
    with pytest.raises(SystemExit):
        pb.spacing_errors(r0, r180[:2], [1100e-12])       # no ck180 after it


def test_inl():
    p = ideal_path(100.0)
    assert pb.inl(p) == pytest.approx(0.0, abs=1e-18)
    p[10] += 3e-12
    assert pb.inl(p) * 1e12 == pytest.approx(3.0 - 3.0 / 128)
    # a 4 ps bow: codes 0 and 127 sit furthest from the mean
    bow = ideal_path(100.0) + 4e-12 * np.sin(np.pi * np.arange(129) / 128)
    mean = 4.0 * np.mean(np.sin(np.pi * np.arange(128) / 128))
    assert pb.inl(bow) * 1e12 == pytest.approx(max(mean, 4.0 - mean), abs=1e-6)
    with pytest.raises(SystemExit):
        pb.inl(p[:100])


def test_worst_keeps_the_sign_in_either_order():
    assert pb.worst([-5.0, 3.0]) == -5.0
    assert pb.worst([3.0, -5.0]) == -5.0
    assert pb.worst([5.0, -3.0]) == 5.0
    assert pb.worst([-3.0, 5.0]) == 5.0
    with pytest.raises(SystemExit):
        pb.worst([])


# edges

CLEAN = [100.0 + 500.0 * n for n in range(10)]


def test_edges_of_a_clean_clock():
    r, f = edges(*clock(CLEAN))
    count, narrowest = pb.edge_figures(r, f, 0, 4.9e-9)
    assert count == 0
    assert narrowest * 1e12 == pytest.approx(250.0, abs=0.1)


def test_edges_with_a_lost_cycle():
    r, f = edges(*clock(CLEAN[:4] + CLEAN[5:]))
    assert pb.edge_figures(r, f, 0, 4.9e-9)[0] == 2          # one rise and one fall
    r, f = edges(*clock(CLEAN[:4] + CLEAN[6:]))
    assert pb.edge_figures(r, f, 0, 4.9e-9)[0] == 4


def test_edges_lost_at_either_end():
    r, f = edges(*clock(CLEAN[2:]))
    assert pb.edge_figures(r, f, 0, 4.9e-9)[0] == 4          # rises at 100, 600, falls at 350, 850
    r, f = edges(*clock(CLEAN[:7]))
    assert pb.edge_figures(r, f, 0, 4.9e-9)[0] == 6          # three rises, three falls


def test_a_runt_is_an_extra_edge_and_a_narrow_pulse():
    t, v = clock(CLEAN)
    _, runt = clock([2400.0], width_ps=20.0, stop=t[-1] + 1e-13)
    v = np.maximum(v, runt[:len(v)])
    r, f = edges(t, v)
    count, narrowest = pb.edge_figures(r, f, 0, 4.9e-9)
    assert count == 2
    assert narrowest * 1e12 == pytest.approx(20.0, abs=0.5)


def test_a_short_low_pulse_is_narrowest():
    t, v = clock(CLEAN, width_ps=440.0)
    r, f = edges(t, v)
    assert pb.edge_figures(r, f, 0, 4.9e-9)[1] * 1e12 == pytest.approx(60.0, abs=0.1)


def test_no_edges_at_all():
    t = np.arange(0, 4e-9, 1e-12)
    r, f = edges(t, np.zeros_like(t))
    count, narrowest = pb.edge_figures(r, f, 0, 4e-9)
    assert count == 16
    assert narrowest == 0.0


# bus

def test_bus_offsets_against_the_ck0_rise_before():
    ck0 = np.array([100e-12, 600e-12, 1100e-12])
    t = np.arange(0, 1.5e-9, 0.5e-12)
    # a bit rising through 0.35 V at 680 ps, one falling at 1010 ps
    up = VDD * np.clip((t - 675e-12) / 10e-12, 0, 1)
    down = VDD * (1 - np.clip((t - 1005e-12) / 10e-12, 0, 1))
    assert pb.bus_offsets(t, up, VDD / 2, [(676e-12, 1)], ck0)[0] == pytest.approx(80e-12)
    assert pb.bus_offsets(t, down, VDD / 2, [(1006e-12, 0)], ck0)[0] == pytest.approx(410e-12)
    with pytest.raises(SystemExit):
        pb.bus_offsets(t, up, VDD / 2, [(676e-12, 0)], ck0)     # it rose, a fall was set
    with pytest.raises(SystemExit):
        pb.bus_offsets(t, up, VDD / 2, [(900e-12, 1)], ck0)     # no change after the step


# schedules and cycle bookkeeping

def test_static_schedule():
    s = pb.static_schedule(128)
    assert [c for c, _, _ in s] == list(range(1, 128)) + [0]
    assert {c for c, h, _ in s if h == pb.SEAM_HOLD} == {32, 64, 96, 0}
    assert all(h == pb.HOLD == 3 for c, h, _ in s if c % 32)
    assert all(o is None for _, _, o in s)


def test_dynamic_schedule_covers_each_seam_both_ways_at_both_ends():
    s = pb.dynamic_schedule([32, 0])
    prev = 0
    seen = {}
    for code, hold, offsets in s:
        if offsets is None:
            assert hold == pb.JUMP_HOLD
        else:
            assert hold == 1
            assert set(offsets) <= set(pb.WINDOW)
            assert (code - prev) % 128 in (1, 127)
            direction = 1 if (code - prev) % 128 == 1 else -1
            for i in range(7):
                if pb.bits_of(code)[i] != pb.bits_of(prev)[i]:
                    seen.setdefault((min(code, prev, key=lambda c: c % 32 != 0), direction, i),
                                    set()).add(offsets[i])
            assert len(set(offsets)) == 2                        # half-changed codes
        prev = code
    assert [c for c, _, _ in s][:9] == [31, 32, 33, 32, 31, 32, 33, 32, 31]
    assert [c for c, _, _ in s][9:11] == [127, 0]
    # bits 0..5 change between 31 and 32, bit 6 and all others between 127 and 0
    crossing = {k: v for k, v in seen.items() if k[0] in (32, 0)}
    assert len(crossing) == 2 * 6 + 2 * 7
    assert all(v == set(pb.WINDOW) for v in crossing.values())


def test_plan_shows_a_code_two_cycles_after_its_change():
    plan = pb.Plan(10e-9)
    plan.changes.append((3, 8))
    assert plan.shown(4) == 0 and plan.shown(5) == 8
    # nominal move of 8 codes from cycle 5 on
    assert plan.predict(4) == pytest.approx(10e-9 + 4 * pb.T)
    assert plan.predict(5) == pytest.approx(10e-9 + 5 * pb.T + 8 * pb.STEP)
    # measured phases take over from the nominal ones
    plan.read(5, 12.5e-9 + 40e-12)
    plan.table[0] = 10e-12
    assert plan.predict(6) == pytest.approx(12.5e-9 + 40e-12 + pb.T)
    plan.changes.append((6, 0))
    assert plan.predict(8) == pytest.approx(12.5e-9 + 40e-12 + 3 * pb.T
                                            + pb.wrap(10e-12 - plan.table[8]))


def test_deck_needs_the_slice_and_its_decode(tmp_path):
    class FakeEnv:
        vdd = VDD
        netlist = tmp_path / "cells.spice"

        def includes(self):
            return f".include {self.netlist}\n"

    env = FakeEnv()
    env.netlist.write_text(".subckt pi i_p i_n q_p q_n c6 c5 c4 c3 c2 c1 c0 ck0 ck90 ck180 "
                           "ck270 vddd vss\n.ends pi\n")
    with pytest.raises(SystemExit):
        pb.deck_text(env, 10e-9)
    env.netlist.write_text(".subckt pi_slice a b\n.ends pi_slice\n")
    with pytest.raises(SystemExit):
        pb.deck_text(env, 10e-9)
    env.netlist.write_text(".subckt pi_slice a b\n.ends pi_slice\n.subckt pi_ctl c6\n.ends pi_ctl\n")
    text = pb.deck_text(env, 10e-9)
    assert str(pb.ISLICE) in text and " pi_islice\n" in text
    assert ".subckt mux4_x3 " in text and text.count(" mux4_x3\n") == 1


def test_one_mux4_stands_for_three_in_parallel():
    net = (".subckt mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 q qb vddd vss\n* stack\n"
           "Nno0 bus ck0 nb0 vss nmos_lvt l=20n\n+ nfin=3\nCw_bus bus vss {0.15f*cap_scale}\n"
           ".ends mux4\n")
    text = pb.parallel_mux4(net, 3)
    assert text.splitlines()[0].startswith(".subckt mux4_x3 d0 ")
    assert "Nno0 bus ck0 nb0 vss nmos_lvt l=20n  nfin=3 m=3" in text
    assert "Cw_bus bus vss {0.15f*cap_scale} m=3" in text
    with pytest.raises(SystemExit):
        pb.parallel_mux4(net.replace("* stack", "Xinv a b inv"), 3)
    with pytest.raises(SystemExit):
        pb.parallel_mux4(net.replace("nfin=3", "nfin=3 m=2"), 3)
    listed = pb.parallel_mux4("", 3)
    assert listed.count(" m=3") == 24 + 17
    assert "Nno0 " in listed and "Npd3 " in listed and "Cw_bus " in listed
    assert "Ntgn " not in listed and "Nkq_n " not in listed and "Cw_s1 " not in listed


def test_splitter_left_out_of_the_load():
    net = (".subckt mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 q qb vddd vss\n"
           "Nno0 bus ck0 nb0 vss nmos_lvt l=20n nfin=3\n"
           "Ns2_n s2 bus vss vss nmos_lvt l=20n nfin=2\n"
           "Cw_bus bus vss 1f\nCw_s2 s2 vss 1f\n.ends mux4\n")
    text = pb.parallel_mux4(net, 2)
    assert "Nno0 bus ck0 nb0 vss nmos_lvt l=20n nfin=3 m=2" in text
    assert "Cw_bus bus vss 1f m=2" in text
    assert "Ns2_n" not in text and "Cw_s2" not in text


def test_slice_wrapper_uses_the_cell():
    text = pb.ISLICE.read_text()
    assert ".subckt pi_islice i_p i_n q_p q_n c6 c5 c4 c3 c2 c1 c0 ck0 ck180 vddd vss" in text
    assert " pi_slice\n" in text and " pi_ctl\n" in text
    assert ".subckt pi_slice " not in text and ".subckt pi_ctl " not in text


def test_first_periods_show_each_step():
    rises = (100.0 + 500.0 * np.arange(10)) * 1e-12
    rises[4:] += 3.9e-12           # a change after rise 2 shows at rise 4
    rises[6:] -= 7.8e-12           # a change after rise 4 shows at rise 6
    got = pb.first_periods(rises, rises[[2, 4]]) - pb.T
    assert np.allclose(got * 1e12, [3.9, -7.8])
    got = pb.first_periods(np.delete(rises, 3), rises[[2, 4]])
    assert np.isnan(got[0]) and np.isfinite(got[1])


@pytest.mark.parametrize("at", [2375.0, 2465.0, 2475.0, 2560.0])
def test_a_runt_anywhere_in_the_low_half_counts_once_a_side(at):
    t, v = clock(CLEAN)
    _, runt = clock([at], width_ps=15.0, stop=t[-1] + 1e-13)
    v = np.maximum(v, runt[:len(v)])
    r, f = edges(t, v)
    count, narrowest = pb.edge_figures(r, f, 0, 4.9e-9)
    assert count == 2
    assert narrowest * 1e12 == pytest.approx(15.0, abs=0.5)


@pytest.mark.parametrize("at", [2130.0, 2220.0, 2320.0])
def test_a_dip_in_the_high_half_counts_once_a_side(at):
    t, v = clock(CLEAN)
    _, dip = clock([at], width_ps=15.0, stop=t[-1] + 1e-13)
    v = np.minimum(v, VDD - dip[:len(v)])
    r, f = edges(t, v)
    count, narrowest = pb.edge_figures(r, f, 0, 4.9e-9)
    assert count == 2
    assert narrowest * 1e12 == pytest.approx(15.0, abs=0.5)


# figures of a whole short sweep

def sweep(second_late_ps=0.0, spacing_ps=0.0, capture_spacing_ps=0.0):
    """A made-up static sweep over codes 0..3 (held three cycles, code 0 five), as the bench
    records it: code c shows from two rises after its bus change at 100 + 3.9 c ps. Code 2's
    second cycle is second_late_ps late, code 3's ck180 after its second rise spacing_ps late,
    and the ck180 after code 2's capture rise capture_spacing_ps late."""
    dt = 0.25e-12
    n0, cycles = 8, 28
    records, alters, shown = [], {i: [] for i in range(7)}, {}
    n, code = n0, 0
    for index, kind, (c, hold, _) in pb.whole_schedule(4, [], jump_at_end=False):
        rise = pb.T_I0 + n * pb.T + 3.9e-12 * code
        changed = [i for i in range(7) if (c >> i) & 1 != (code >> i) & 1]
        for i in changed:
            alters[i].append((rise + pb.MID - pb.BUS_LAG, (c >> i) & 1))
        records.append(dict(index=index, kind=kind, code=c, n=n, hold=hold, rise=rise,
                            offsets=None, changed=changed))
        for m in range(n + 2, n + 2 + hold):
            shown[m] = c
        n, code = n + hold, c
    r0, r180 = [], []
    for m in range(cycles):
        c = shown.get(m, 0 if m < n0 + 2 else code)
        r = pb.T_I0 + m * pb.T + 3.9e-12 * c
        if m == records[1]["n"] + 3:
            r += second_late_ps * 1e-12
        half = r + pb.T / 2
        if m == records[2]["n"] + 3:
            half += spacing_ps * 1e-12
        if m == records[1]["n"] + 1:
            half += capture_spacing_ps * 1e-12
        r0.append(r * 1e12)
        r180.append(half * 1e12)
    t, ck0 = clock(r0, dt=dt)
    _, ck180 = clock(r180, dt=dt, stop=t[-1] + dt / 2)
    y = np.zeros((len(t), 10))
    y[:, 0], y[:, 1] = ck0, ck180[:len(t)]
    for i in range(7):
        for t_alter, level in alters[i]:
            step = 1 - np.exp(-np.clip(t - t_alter, 0, None) / (pb.BUS_R * pb.BUS_C))
            y[:, 2 + i] += (VDD if level else -VDD) * step * (t >= t_alter)
    return dict(t=t, y=y, records=records, lost=0, start=r0[2] * 1e-12,
                t_end=pb.T_I0 + (cycles - 1) * pb.T, alters=alters, complete=True)


def test_figures_of_a_clean_sweep():
    out, held = {}, []
    pb.figures(sweep(), VDD, 4, out, held)
    assert out["max_step_ps"] == pytest.approx(3.9, abs=0.01)
    assert out["reversals"] == 0
    assert out["min_coarse_step_ps"] == pytest.approx(7.8, abs=0.01)
    assert out["second_cycle_err_ps"] == pytest.approx(0.0, abs=0.01)
    assert out["spacing_err_ps"] == pytest.approx(0.0, abs=0.01)
    assert out["drift_ps_per_cycle"] == pytest.approx(0.0, abs=0.01)
    assert out["dyn_missing_edges"] == 0
    assert [row[0] for row in held] == [1, 2, 3]
    assert out["bus_mid_latest_ps"] == pytest.approx(pb.MID * 1e12, abs=0.5)


def test_figures_catch_a_late_second_cycle_and_a_spacing_error():
    out = {}
    pb.figures(sweep(second_late_ps=1.2, spacing_ps=-5.0, capture_spacing_ps=9.0), VDD, 4, out)
    assert out["second_cycle_err_ps"] == pytest.approx(1.2, abs=0.01)
    assert out["max_step_ps"] == pytest.approx(3.9 + 1.2, abs=0.01)
    assert out["spacing_err_ps"] == pytest.approx(5.0, abs=0.01)
    assert out["capture_spacing_err_ps"] == pytest.approx(9.0, abs=0.01)


def test_figures_fail_on_a_lost_held_rise():
    sim = sweep()
    keep = pb.crossings(sim["t"], sim["y"][:, 0], VDD / 2)
    gone = keep[sim["records"][2]["n"] + 3]
    sim["y"][(sim["t"] > gone - 10e-12) & (sim["t"] < gone + 260e-12), 0] = 0.0
    with pytest.raises(SystemExit):
        pb.figures(sim, VDD, 4, {})


# the jump: cycles until ck0 runs again

def running(first_ps, cycles, moves=()):
    """ck0 and ck180 rises of a clock that moves by each (cycle, ps) in moves from that cycle on."""
    r0 = first_ps + np.arange(cycles) * T_PS
    for cycle, move in moves:
        r0[cycle:] += move
    return r0 * 1e-12, (r0 + T_PS / 2) * 1e-12


def test_a_clean_jump_costs_one_cycle_either_way():
    for move in (195.3, -200.0):
        r0, r180 = running(100.0, 20, [(9, move)])
        assert pb.restart_cycles(r0, r180, 3.7e-9, 9.9e-9) == (1, True)


def test_no_move_costs_nothing():
    r0, r180 = running(100.0, 20)
    assert pb.restart_cycles(r0, r180, 3.7e-9, 9.9e-9) == (0, True)


def test_a_torn_capture_and_a_lost_rise_count_their_cycles():
    r0, r180 = running(100.0, 20, [(9, 150.0), (10, 150.0)])
    assert pb.restart_cycles(r0, r180, 3.7e-9, 9.9e-9) == (2, True)
    r0, r180 = running(100.0, 20, [(9, 195.3)])
    r0, r180 = np.delete(r0, 10), np.delete(r180, 10)
    assert pb.restart_cycles(r0, r180, 3.7e-9, 9.9e-9) == (3, True)


def test_a_misplaced_ck180_delays_the_restart():
    r0, r180 = running(100.0, 20, [(9, 195.3)])
    r180[11] += 40e-12
    assert pb.restart_cycles(r0, r180, 3.7e-9, 9.9e-9) == (4, True)


def test_ck0_that_never_runs_again_counts_to_the_stop():
    r0, r180 = running(100.0, 12)
    assert pb.restart_cycles(r0[:9], r180[:9], 3.7e-9, 6.3e-9) == (4, False)
    with pytest.raises(SystemExit):
        pb.restart_cycles(r0, r180, 50e-12, 6.1e-9)         # no ck0 rise before the change


# schedule and parts

def test_whole_schedule_ends_on_the_jump_from_127():
    s = pb.whole_schedule(128, pb.SEAMS)
    assert [i for i, _, _ in s] == list(range(len(s)))
    assert s[-1][1] == "jump" and s[-1][2][0] == pb.JUMP_TO
    assert s[-2][2][0] == pb.JUMP_FROM
    assert [c for _, k, (c, _, _) in s if k == "static"] == list(range(1, 128)) + [0]
    short = pb.whole_schedule(8, [])
    assert [k for _, k, _ in short] == ["static"] * 7 + ["return", "dynamic", "jump"]
    assert [c for _, _, (c, _, _) in short][-3:] == [0, pb.JUMP_FROM, pb.JUMP_TO]


@pytest.mark.parametrize("parts", [1, 3, 4, 7])
def test_parts_cover_every_entry_once_and_chain_their_codes(parts):
    s = pb.whole_schedule(128, pb.SEAMS)
    split = pb.split(s, parts)
    assert [e for p in split for e in p["entries"]] == s
    assert split[0]["start_code"] == 0
    for before, after in zip(split, split[1:]):
        assert after["start_code"] == before["entries"][-1][2][0]
    cycles = [sum(h for _, _, (_, h, _) in p["entries"]) for p in split]
    assert max(cycles) - min(cycles) <= 2 * pb.SEAM_HOLD
    with pytest.raises(SystemExit):
        pb.split(s[:3], 4)


def part(index0, codes, phases_ps, power_up_ps=None):
    """A part's measurements as part_figures gives them: static codes with their second-cycle
    phases."""
    static = [dict(index=index0 + k, code=c, second=p * 1e-12, first=0.0, late=0.0, settle=[],
                   spacing=0.0, first_spacing=0.0, at_capture=[0.0])
              for k, (c, p) in enumerate(zip(codes, phases_ps))]
    res = dict(start=0.7e-9, sim_ns=60.0, lost=0, complete=True, edges=0, narrowest=230e-12,
               period_devs=[], drift=0.05e-12, static=static, held=[], mids=[], ends=[])
    if power_up_ps is not None:
        res["power_up_phase"] = power_up_ps * 1e-12
        res["power_up_code"] = (codes[0] - 1) % 128
    return res


def test_two_parts_give_the_whole_turn():
    p = (30.0 + np.arange(129) * STEP_PS) % T_PS
    first = part(0, list(range(1, 64)), p[1:64], power_up_ps=p[0])
    second = part(63, list(range(64, 128)) + [0], p[64:], power_up_ps=p[63] + 0.3)
    out = {}
    path = pb.combine([first, second], 128, VDD, out)
    assert len(path) == 129
    assert out["max_step_ps"] == pytest.approx(STEP_PS)
    assert out["reversals"] == 0
    assert out["turn_ps"] == pytest.approx(T_PS)
    assert out["part_seam_err_ps"] == pytest.approx(0.3)
    assert out["dyn_missing_edges"] == 0


def test_a_reversal_at_the_parts_boundary_is_caught():
    p = (30.0 + np.arange(129) * STEP_PS) % T_PS
    p[64] -= 5.0
    out = {}
    pb.combine([part(0, list(range(1, 64)), p[1:64], power_up_ps=p[0]),
                part(63, list(range(64, 128)) + [0], p[64:], power_up_ps=p[63])], 128, VDD, out)
    assert out["reversals"] == 1
    assert out["min_step_ps"] == pytest.approx(STEP_PS - 5.0)


def test_parts_need_their_power_up_and_every_part_for_the_edges():
    p = (30.0 + np.arange(129) * STEP_PS) % T_PS
    with pytest.raises(SystemExit):
        pb.combine([part(0, list(range(1, 128)) + [0], p[1:])], 128, VDD, {})
    lost = part(63, list(range(64, 128)) + [0], p[64:], power_up_ps=p[63])
    lost["complete"] = False
    out = {}
    pb.combine([part(0, list(range(1, 64)), p[1:64], power_up_ps=p[0]), lost], 128, VDD, out)
    assert "dyn_missing_edges" not in out and out["max_step_ps"] == pytest.approx(STEP_PS)


@pytest.mark.parametrize("swap", [False, True])
def test_the_worst_part_sets_drift_and_start_in_either_order(swap):
    p = (30.0 + np.arange(129) * STEP_PS) % T_PS
    first = part(0, list(range(1, 64)), p[1:64], power_up_ps=p[0])
    second = part(63, list(range(64, 128)) + [0], p[64:], power_up_ps=p[63])
    (first if swap else second)["drift"] = 0.25e-12
    (second if swap else first)["start"] = 1.4e-9
    out = {}
    pb.combine([first, second], 128, VDD, out)
    assert out["drift_ps_per_cycle"] == pytest.approx(0.25)
    assert out["start_ns"] == pytest.approx(1.3)
