#!/usr/bin/env python3
"""Retiming bench: mux4 E/O into rtlatch E1, O1 -> O2, loaded as by the cmlmux input pair.

Prints `name = number` lines (tickcleantx: design review, R1 and R2):
  mux_tcq_ps         mux E clock-to-q, ck_k rise (50 %) to the q/qb crossing, mean over the run
  mux_tcq_max_ps     the same, largest
  margin_e_ps        E: min over bits of (E1 closing edge - mux E transition), transition at ck8 rise
  margin_o_ps        O: the same for mux O and O1
  hold_e_ps, hold_o_ps  min over bits of (next mux transition - closing edge)
  late_ps, early_ps  how far the mux transitions may move late / early against ck8 (bisection,
                     1 ps) with every retimed bit still right (E and O together)
  ready_e_ps, ready_o_ps  min over bits of (start of the interval the cmlmux passes E1 / O2 -
                     that latch's last output crossing before it): the output is settled in time
  p_ck2_equiv_mw     gate charge the mux drew from the four 2 GHz phase sources on their rises,
                     as C*V^2*f for one mux (what a CMOS phase driver would spend on it)
  c_rtlatch_ck_ff, c_rtlatch_ckb_ff  charge one latch draws on its ck (ckb) pin's rise / vdd
  p_rtlatch_ck_equiv_mw  that charge as C*V^2*f on both clock pins of one latch
  latch_swing_v      min |q - qb| of E1 and O2 at the middle of the interval the cmlmux passes them
  latch_se_swing_v   single-ended q swing of E1 (max - min over the checked interval)
  p_mux4_mw, p_rtlatch_mw   supply power of mux E and the mean of E1, O1, O2 (mW)
A bit counts as right when the latch's |q - qb| >= 0.3 V with the right sign at the middle of the
interval the cmlmux passes it (E1: ck8 low; O2: ck8 high).
Usage: retime.py [--corner C] [--beh] [--no-sweep] [--at param=value ...]
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.common.spice import Env, ROOT, run, measures, read_wrdata  # noqa: E402

HERE = Path(__file__).resolve().parent
T0 = 100e-12          # first ck0 rise (50 %)
T2 = 500e-12          # 2 GHz period
T8 = 125e-12          # 8 GHz period
NCYC = 6              # 2 GHz cycles simulated; the first is not checked
LAUNCH = 60e-12       # 16:8 clock-to-output at the slow corner (design review R2)
RAMP = 25e-12         # 0-100 % ramp of a 20 ps 10-90 % edge
CML_PAIR_F = 3e-15    # the cmlmux input pair, per side, while blocks/cmlmux.sp is absent
VSW_MIN = 0.3         # latch swing the cmlmux input pair needs


def prbs7(n, seed=0x7F):
    s, out = seed, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return out


BITS = prbs7(8 * NCYC)          # bit 8m + i of cycle m; even bits on E, odd bits on O


def bit(mux, m, k):
    """Bit on mux E (or O) in window k of 2 GHz cycle m."""
    return BITS[8 * m + 2 * k + (mux == "O")]


def pwl(name, node, changes, vdd):
    """A PWL source holding level v from time t on, with 25 ps ramps centred on t."""
    pts = [(0.0, changes[0][1])]
    for t, v in changes[1:]:
        prev = pts[-1][1]
        if v != prev:
            pts += [(t - RAMP / 2, prev), (t + RAMP / 2, v)]
    txt = " ".join(f"{t:.4e} {v * vdd:.4g}" for t, v in pts)
    return f"V{name} {node} 0 PWL({txt})"


def data_sources(vdd):
    lines = []
    for mux, pre in (("E", "de"), ("O", "do")):
        for k in range(4):
            # windows 0-1: launched at ck180's rise of the cycle before + 60 ps; 2-3: ck0's + 60 ps
            ch = [(0.0, bit(mux, 0, k))]
            for m in range(1, NCYC):
                t = T0 + m * T2 + (-T2 + 250e-12 if k < 2 else 0.0) + LAUNCH
                ch.append((t, bit(mux, m, k)))
            lines.append(pwl(f"{pre}{k}", f"{pre}{k}", ch, vdd))
    return "\n".join(lines)


USE_CML = (ROOT / "blocks" / "cmlmux.sp").exists()   # decided once, at start


def load_text():
    if USE_CML:
        return ("Vvbn vbn 0 {vbn_bench}\n"
                "Xcml e1q e1qb o2q o2qb ckp ckn vbn outp outn vdda 0 cmlmux\n")
    f = f"{CML_PAIR_F:.3e}"
    return "\n".join(f"Ccml_{n} {n} 0 {{{f}*cap_scale}}" for n in ("e1q", "e1qb", "o2q", "o2qb"))


def crossings(t, y, level=0.0):
    """Times where y crosses level (linear interpolation), and the direction (+1 rising)."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if t.shape != y.shape or t.ndim != 1 or len(t) < 2:
        raise SystemExit(f"waveform missing or ragged ({t.shape} against {y.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))) or np.any(np.diff(t) < 0):
        raise SystemExit("waveform garbled: a value is not a number or time runs backwards")
    s = y >= level                      # a sample exactly on the level counts as above
    idx = np.nonzero(s[:-1] != s[1:])[0]
    tc = t[idx] - (y[idx] - level) * (t[idx + 1] - t[idx]) / (y[idx + 1] - y[idx])
    return tc, np.sign(y[idx + 1] - y[idx])


def simulate(env, tag, shift, tcq, vbn=0.45):
    td8 = (T0 + tcq + shift - RAMP / 2) % T8
    t8r = td8 + T8 * np.ceil((T0 + T2 - td8) / T8)    # a ck_p rise (start of ramp) after 600 ps
    ph = {f"td{d}": f"{T0 + i * T8 - RAMP / 2:.4e}" for i, d in enumerate((0, 90, 180, 270))}
    deck = Template((HERE / "retime.cir").read_text()).substitute(
        includes=env.includes(), vbn=vbn, td8=f"{td8:.4e}", data=data_sources(env.vdd),
        load=load_text(), tstop=f"{T0 + NCYC * T2 + 100e-12:.4e}",
        tcr0=f"{t8r - 5e-12:.4e}", tcr1=f"{t8r + RAMP + 5e-12:.4e}",
        tcf0=f"{t8r + T8 / 2 - 5e-12:.4e}", tcf1=f"{t8r + T8 / 2 + RAMP + 5e-12:.4e}",
        tq0=f"{T0 + T2 - RAMP:.4e}", tq1=f"{T0 + T2 + RAMP:.4e}",
        tp0=f"{T0 + T2:.4e}", tp1=f"{T0 + (NCYC - 1) * T2:.4e}", waves=f"waves_{tag}.txt", **ph)
    path = env.dir / f"retime_{tag}.cir"
    path.write_text(deck)
    log = run(path, env.dir)
    meas = measures(log, ["i_muxe", "i_muxo", "i_le1", "i_lo1", "i_lo2", "q_ck0", "q_ck90",
                          "q_ck180", "q_ck270", "q_cklp", "q_ckln", "retime_done"])
    t, v = read_wrdata(env.dir / f"waves_{tag}.txt")
    names = "ck0 ck90 ck180 ck270 ckp emq emq_b omq omq_b e1q e1qb o1q o1qb o2q o2qb".split()
    return meas, t, dict(zip(names, v.T)), td8


def clock_to_q(tc, ck_rise):
    """Each transition less the latest phase rise before it (s), for the transitions that have
    one."""
    ck_rise = np.asarray(ck_rise, dtype=float)
    tcq = [x - ck_rise[ck_rise < x][-1] for x in tc if np.any(ck_rise < x)]
    if not tcq:
        raise SystemExit("clock-to-q: no mux transition after a phase rise")
    return np.array(tcq)


def window_margins(tc, closing, period=T8):
    """Smallest setup (closing edge less the last transition within a period before it) and
    smallest hold (first transition within a period after it less the edge), in seconds."""
    setup, hold = [], []
    for f in closing:
        before, after = tc[tc < f], tc[tc > f]
        # a transition stands for a bit slot: the last one within a period before f
        if len(before) and f - before[-1] < period:
            setup.append(f - before[-1])
        if len(after) and after[0] - f < period:
            hold.append(after[0] - f)
    if not setup or not hold:
        raise SystemExit(f"margins: {len(setup)} setup and {len(hold)} hold sides found")
    return min(setup), min(hold)


def ready_margin(lc, pass_start, period=T8):
    """Smallest time (s) from a latch's last output crossing to the start of the interval the
    cmlmux passes it, over the crossings from a period before to half a period after."""
    ready = []
    for p in pass_start:
        b = lc[(lc < p + period / 2) & (lc > p - period)]
        if len(b):
            ready.append(p - b[-1])
    if not ready:
        raise SystemExit("ready: no latch output crossing near a pass start")
    return min(ready)


def power_figures(meas, vdd):
    """Supply power of the muxes and latches and the clock pins' charge as power (mW) and
    capacitance (fF); the latch figures are the mean of E1, O1 and O2."""
    need = ["i_muxe", "i_muxo", "i_le1", "i_lo1", "i_lo2", "q_ck0", "q_ck90", "q_ck180",
            "q_ck270", "q_cklp", "q_ckln"]
    missing = [k for k in need if k not in meas or not np.isfinite(meas[k])]
    if missing:
        raise SystemExit(f"power: measures {missing} missing")
    f = {"p_mux4_mw": -1e3 * vdd * meas["i_muxe"], "p_mux4_o_mw": -1e3 * vdd * meas["i_muxo"],
         "p_rtlatch_mw": -1e3 * vdd * (meas["i_le1"] + meas["i_lo1"] + meas["i_lo2"]) / 3}
    qck = sum(-meas[f"q_ck{d}"] for d in (0, 90, 180, 270)) / 2   # two muxes on the phases
    f["p_ck2_equiv_mw"] = 1e3 * qck * vdd / T2
    # per latch, each clock pin: charge on its rise as a capacitance, and C*V^2*f for both pins
    qp, qn = -meas["q_cklp"] / 3, -meas["q_ckln"] / 3
    f["c_rtlatch_ck_ff"] = 1e15 * qp / vdd
    f["c_rtlatch_ckb_ff"] = 1e15 * qn / vdd
    f["p_rtlatch_ck_equiv_mw"] = 1e3 * (qp + qn) * vdd / T8
    return f


def analyse(env, t, w, topen):
    """topen: the ck8 rise (50 %) meant to sit on the opening of window 0 of cycle 0."""
    vdd = env.vdd
    half = vdd / 2
    out = {}
    # clock edges (50 %) of the four phases and of ck_p
    ck_rise = np.sort(np.concatenate([crossings(t, w[n], half)[0][crossings(t, w[n], half)[1] > 0]
                                      for n in ("ck0", "ck90", "ck180", "ck270")]))
    c8, d8 = crossings(t, w["ckp"], half)
    r8, f8 = c8[d8 > 0], c8[d8 < 0]
    tmin = T0 + T2                     # checked interval: 2 GHz cycles 1 .. NCYC-1
    tmax = T0 + NCYC * T2 - 20e-12
    res = {"E": ("emq", "emq_b", "e1q", "e1qb", f8), "O": ("omq", "omq_b", "o2q", "o2qb", r8)}
    ok_all, sw_all = True, []
    for mux, (q, qb, lq, lqb, pass_start) in res.items():
        tc, _ = crossings(t, w[q] - w[qb])
        tc = tc[(tc > tmin - T8) & (tc < tmax)]
        if mux == "E":
            tcq = clock_to_q(tc, ck_rise)
            out["mux_tcq_ps"] = 1e12 * float(np.mean(tcq))
            out["mux_tcq_max_ps"] = 1e12 * float(np.max(tcq))
        # margins: every closing edge (ck_p fall) against the mux transitions around it
        setup, hold = window_margins(tc, f8[(f8 > tmin) & (f8 < tmax)])
        out[f"margin_{mux.lower()}_ps"] = 1e12 * setup
        out[f"hold_{mux.lower()}_ps"] = 1e12 * hold
        # ready: the latch's output crossing to the start of the interval the cmlmux passes it
        lc, _ = crossings(t, w[lq] - w[lqb])
        out[f"ready_{mux.lower()}_ps"] = 1e12 * ready_margin(
            lc, pass_start[(pass_start > tmin) & (pass_start < tmax)])
        # bits: sample the latch at the middle of the interval the cmlmux passes it
        for p in pass_start[(pass_start > tmin) & (pass_start < tmax - T8 / 2)]:
            ts = p + T8 / 4
            dv = np.interp(ts, t, w[lq] - w[lqb])
            # the expected bit: the mux window whose opening sits at the ck8 rise that began
            # this bit's latch cycle (E1: the rise before f; O2: the rise half a period before
            # the pass start, minus one period)
            r_open = p - T8 / 2 if mux == "E" else p - T8
            # window n opens at T0 + n*T8 (+ tcq at q); its ck8 rise is topen + n*T8
            n = int(round((r_open - topen) / T8))
            m, k = divmod(n, 4)
            want = bit(mux, m, k)
            sw_all.append(abs(dv))
            if (dv > 0) != bool(want) or abs(dv) < VSW_MIN:
                ok_all = False
    # no bit checked is no result: a check with nothing to judge must not pass
    if not sw_all:
        raise SystemExit("retime: no retimed bit inside the checked interval")
    out["latch_swing_v"] = float(min(sw_all))
    sel = (t > tmin) & (t < tmax)
    out["latch_se_swing_v"] = float(w["e1q"][sel].max() - w["e1q"][sel].min())
    return out, ok_all


def bits_ok(env, tag, shift, tcq):
    meas, t, w, td8 = simulate(env, tag, shift, tcq)
    return analyse(env, t, w, T0 + tcq + shift)[1]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--beh", action="store_true", help="behavioural views (blocks/beh)")
    ap.add_argument("--no-sweep", action="store_true")
    ap.add_argument("--at", action="append", default=[],
                    help="param=value over the corner's (e.g. wire_scale_group=2); by hand only")
    a = ap.parse_args()
    at = {k: float(v) for k, v in (x.split("=", 1) for x in a.at)}
    cells = ["mux4", "rtlatch"] + (["cmlmux"] if USE_CML else [])
    env = Env("retime", a.corner, view="blocks/beh" if a.beh else "blocks", cells=cells,
              **at)
    # run 1: place ck8 on a guessed clock-to-q; run 2: on the measured one (transition at ck8 rise)
    tcq = 25e-12
    for it in range(2):
        meas, t, w, td8 = simulate(env, f"align{it}", 0.0, tcq)
        fig, ok = analyse(env, t, w, T0 + tcq)
        tcq = fig["mux_tcq_ps"] * 1e-12
    # the last run was placed with the previous estimate; report its own figures
    for k in ("mux_tcq_ps", "mux_tcq_max_ps", "margin_e_ps", "margin_o_ps", "hold_e_ps",
              "hold_o_ps", "ready_e_ps", "ready_o_ps", "latch_swing_v", "latch_se_swing_v"):
        print(f"{k} = {fig[k]:.4g}")
    print(f"bits_ok_at_ck8_rise = {int(ok)}")
    print(f"load_is_cmlmux = {int(USE_CML)}")
    for k, v in power_figures(meas, env.vdd).items():
        print(f"{k} = {v:.4g}")
    if a.no_sweep:
        return 0 if ok else 1
    # early / late tolerance: bisection on the ck8 shift to 1 ps; a transition moving late
    # against ck8 is ck8 moving early (shift < 0)

    def edge(sign):
        good, bad = 0.0, 80e-12
        i = 0
        while bad - good > 1e-12:
            mid = (good + bad) / 2
            if bits_ok(env, f"{'late' if sign < 0 else 'early'}{i}", sign * mid, tcq):
                good = mid
            else:
                bad = mid
            i += 1
        return good
    with ThreadPoolExecutor(2) as ex:
        late, early = ex.map(edge, (-1, +1))
    # the bisection never ran at its 80 ps bound: an edge that reached it found no failing run,
    # and then the bit check could not fail; that is an error, not a figure
    if max(late, early) > 78e-12:
        raise SystemExit("bisection reached its bound: no failing run, check the bit check")
    print(f"late_ps = {1e12 * late:.4g}")
    print(f"early_ps = {1e12 * early:.4g}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
