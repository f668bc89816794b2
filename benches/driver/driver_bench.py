#!/usr/bin/env python3
"""tickcleantx: driver bench - retiming latches, bias and CML mux-driver into the channel.

Transistors: rtlatch E1, O1 -> O2 (blocks/rtlatch.sp), bias (blocks/bias.sp, iref = 100 uA into
its pin) and cmlmux (blocks/cmlmux.sp), as top/tx_lane.sp wires them ("tickcleantx: architecture",
Data path and clocks; Blocks). Sources, all ideal and noise-free:
  e, e_b / o, o_b  CMOS 8 Gb/s streams, the even and odd bits of one PRBS7 sequence (cosim's
                   prbs7_bits), each changing at ck8's rise (ck_p's 50 % point), 15 ps 0-100 %
                   ramps; output UI j carries bit j of the sequence (even UIs while ck_p = 0)
  ck_p, ck_n       ideal two-phase 8 GHz, rail to rail on {vdd}, 20 ps 10-90 % edges; or, with
                   --clkbuf, blocks/clkbuf8.sp (code 8) fed by a 50 ohm differential source
Loads: the pad's 150 fF per side x cap_scale; 1 fF x cap_scale x wire_scale on the nets between
blocks, x wire_scale_group too on the group's nets (ck_p, ck_n, e1, e1_b, o1, o1_b, o2, o2_b);
the channel (benches/channel/channel.sp) and the bench receiver (50 ohm per side to a clean
{vdd}, 150 fF per side). Supplies are clean: vdda for the cmlmux and the bias on separate
sources, vddd for the latches.

Printed figures (`name = number`), all from the simulated waveforms over the compared window
(N_BITS UIs after T_START of start-up):
  far_eye_height_mv, far_eye_width_ui  benches/lane/analysis.py eye(), PRBS7 labels
  far_errors                           ideal slicer at the far-end eye centre
  near_swing_mvppd                     settled ones minus settled zeros at the near-end eye centre
  near_eye_height_mv, near_eye_width_ui
  edge_20_80_ps, edge_20_80_max_ps     near-end differential 20-80 % of that swing, mean and
                                       largest over transitions with two equal bits either side
  near_jitter_pp_ps                    analysis.grid_jitter of the near-end zero crossings
  tail_settled_ma                      current the two pairs draw from the outputs (load
                                       resistors plus the out pins' external current), sampled
                                       15 ps before each select edge and averaged
  tail_min_ma, tail_max_ma             min and max of that current over the window (every select
                                       edge in it); it includes the drain and Cgd displacement
                                       currents of the pairs, so it is what the outputs see
  cmlmux_mw                            vdd x (cmlmux vdda pin + receiver termination current)
  bias_mw                              vdd x bias vdda pin + vdd x iref
  latch_mw                             vddd x the three latches' supply current (for reference)
  vbn_mean_v, vbn_pp_mv                the bias line over the window
Exits non-zero when a simulation or a measure fails.

Usage: driver_bench.py [--corner tt|ss_hot|ss_cold|ff_cold] [--clkbuf] [--at k=v ...]
                       [--plot PNG]
"""
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from benches.common.spice import Env, run_tran, read_wrdata   # noqa: E402
from benches.lane import analysis as an                       # noqa: E402
from benches.cosim.cosim import prbs7_bits                    # noqa: E402

UI = an.UI
T8 = 2 * UI
T_START = 2.0e-9          # start-up: bias loop with the clocks running, latches filling
N_BITS = 130
T_STOP = T_START + (N_BITS + 6) * UI
D_RAMP = 15e-12           # data ramps, 0-100 %
CK_RAMP = 20e-12 / 0.8    # 0-100 % ramp of a 20 ps 10-90 % edge
OPTIONS = (".options method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5 chgtol=1e-16\n"
           "* operating point by gmin stepping from the start: the direct Newton step fails at\n"
           "* the bias OTA's iref node at -40 C (as in the tail bench)\n.options noopiter\n"
           "* 1 Gohm from every node to ground, as in the lane: at ss, -40 C and 0.735 V the\n"
           "* operating point failed at the iref node without it\n.options rshunt=1e9\n")


def streams(n_ui):
    """Output bit j in UI j (even UIs while ck_p = 0). ck_p rises (50 %) at k*T8 - UI and falls
    at k*T8: E1 and O1 close on the fall at k*T8, so the even bit of UI 2k and the odd bit of UI
    2k+1 are presented from the rise at k*T8 - UI to the next rise."""
    b = np.array(prbs7_bits(127), dtype=int)
    seq = b[np.arange(n_ui) % 127]
    ev, od = seq[0::2], seq[1::2]
    t_change = [k * T8 - UI for k in range(len(ev))]
    return ev, od[:len(ev)], t_change


def pwl(levels, t_change, vdd):
    pts = [(0.0, levels[0] * vdd)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = t_change[k]
            pts.append((t - D_RAMP / 2, levels[k - 1] * vdd))
            pts.append((t + D_RAMP / 2, levels[k] * vdd))
    words = [f"{t:.5e} {v:.4g}" for t, v in pts]
    out = "pwl("
    for i in range(0, len(words), 8):
        out += "\n+ " + " ".join(words[i:i + 8])
    return out + " )"


def deck(env, clkbuf):
    vdd = env.vdd
    n_ui = int(T_STOP / UI) + 4
    ev, od, tc = streams(n_ui)
    s = f"* driver bench, {env.corner}\n"
    s += ".param res_scale=1 cap_scale=1 wire_scale=1 wire_scale_group=1\n"
    s += env.includes()
    s += f".include {ROOT}/benches/channel/channel.sp\n{OPTIONS}"
    s += ("Vdda_m vdda_m 0 {vdd}\nVdda_b vdda_b 0 {vdd}\nVddd vddd 0 {vdd}\n"
          "Iref vref_clean iref 100u\nVref_clean vref_clean 0 {vdd}\n")
    # data streams
    s += f"Ve e 0 {pwl(ev, tc, vdd)}\nVeb e_b 0 {pwl(1 - ev, tc, vdd)}\n"
    s += f"Vo o 0 {pwl(od, tc, vdd)}\nVob o_b 0 {pwl(1 - od, tc, vdd)}\n"
    # clocks: ck_p's 50 % rise at k*T8 - UI (k >= 1), fall at k*T8
    d0 = T8 - UI - CK_RAMP / 2
    pw = UI - CK_RAMP
    # Both phases start at vdd/2 and reach their levels 40 ps in, before the first edge: at
    # t = 0 every latch is then partly transparent. With ck_p = 0 at t = 0 the holding latches'
    # nodes float, and at -40 C the operating point failed (gmin and source stepping both).
    mid = f"pwl(0 {vdd / 2:.4g} 40p 0)"
    midn = f"pwl(0 {-vdd / 2:.4g} 40p 0)"
    if clkbuf:
        s += (f"Vckp ckin_p_s 0 PULSE(0 {vdd} {d0:.4e} {CK_RAMP:.4e} {CK_RAMP:.4e} {pw:.4e} "
              f"{T8:.4e})\nVckp0 ckin_p_t ckin_p_s {mid}\nRckp ckin_p_t ckin_p 50\n"
              f"Vckn ckin_n_s 0 PULSE({vdd} 0 {d0:.4e} {CK_RAMP:.4e} {CK_RAMP:.4e} {pw:.4e} "
              f"{T8:.4e})\nVckn0 ckin_n_t ckin_n_s {midn}\nRckn ckin_n_t ckin_n 50\n")
        s += "".join(f"Vdcc{i} dcc{i} 0 {vdd if i == 3 else 0}\n" for i in range(5))
        s += "Xck ckin_p ckin_n dcc4 dcc3 dcc2 dcc1 dcc0 ck_p ck_n vddd 0 clkbuf8\n"
    else:
        s += (f"Vckp ckp_s 0 PULSE(0 {vdd} {d0:.4e} {CK_RAMP:.4e} {CK_RAMP:.4e} {pw:.4e} "
              f"{T8:.4e})\nVckp0 ck_p ckp_s {mid}\n"
              f"Vckn ckn_s 0 PULSE({vdd} 0 {d0:.4e} {CK_RAMP:.4e} {CK_RAMP:.4e} {pw:.4e} "
              f"{T8:.4e})\nVckn0 ck_n ckn_s {midn}\n")
    s += """XE1 e e_b ck_p ck_n e1 e1_b vddd 0 rtlatch
XO1 o o_b ck_p ck_n o1 o1_b vddd 0 rtlatch
XO2 o1 o1_b ck_n ck_p o2 o2_b vddd 0 rtlatch
Xb iref vbn vdda_b 0 bias
Xm e1 e1_b o2 o2_b ck_p ck_n vbn mo_p mo_n vdda_m 0 cmlmux
* 0 V sources in the out pins: the pins' external current, for the pairs' current
Vmp out_p mo_p 0
Vmn out_n mo_n 0
* the pad, per side, ESD included
Cpad_p out_p 0 {150f*cap_scale}
Cpad_n out_n 0 {150f*cap_scale}
* 1 fF nets between blocks; the group's nets also x wire_scale_group
.param cw = {1f*cap_scale*wire_scale}
.param cwg = {1f*cap_scale*wire_scale*wire_scale_group}
Cw_e e 0 {cw}
Cw_eb e_b 0 {cw}
Cw_o o 0 {cw}
Cw_ob o_b 0 {cw}
Cw_vbn vbn 0 {cw}
Cw_outp out_p 0 {cw}
Cw_outn out_n 0 {cw}
Cw_ckp ck_p 0 {cwg}
Cw_ckn ck_n 0 {cwg}
Cw_e1 e1 0 {cwg}
Cw_e1b e1_b 0 {cwg}
Cw_o1 o1 0 {cwg}
Cw_o1b o1_b 0 {cwg}
Cw_o2 o2 0 {cwg}
Cw_o2b o2_b 0 {cwg}
Xch out_p out_n far_p far_n channel
* bench receiver: 50 ohm per side to a clean vdd, 150 fF per side
Vrx vrx 0 {vdd}
Rrx_p far_p vrx 50
Rrx_n far_n vrx 50
Crx_p far_p 0 150f
Crx_n far_n 0 150f
"""
    vecs = ("v(out_p) v(out_n) v(far_p) v(far_n) v(ck_p) v(ck_n) v(vbn) v(xm.ga_p) v(xm.gb_p) "
            "i(Vdda_m) i(Vdda_b) i(Vddd) i(Vrx) i(Vmp) i(Vmn)")
    s += f".tran 0.5p {T_STOP:.4e} 0 1p\n.save {vecs}\n"
    s += f".control\nrun\nwrdata driver.txt {vecs}\necho \"analysis done\"\n.endc\n.end\n"
    return s, vecs.split()


def edges(t, v, lo, hi, tc, lab_after, runs_ok):
    """20-80 % times of the transitions at crossings tc whose bit runs are settled."""
    sw = hi - lo
    out = []
    for k, c in enumerate(tc):
        if not runs_ok[k]:
            continue
        m = (t > c - UI) & (t < c + UI)
        tt, vv = t[m], v[m]
        if lab_after[k]:        # rising
            a = an.crossings(tt, vv, lo + 0.2 * sw, +1)
            b = an.crossings(tt, vv, lo + 0.8 * sw, +1)
        else:
            a = an.crossings(tt, vv, hi - 0.2 * sw, -1)
            b = an.crossings(tt, vv, hi - 0.8 * sw, -1)
        a, b = a[a <= c], b[b >= c]
        if len(a) and len(b):
            out.append(b[0] - a[-1])
    return np.array(out)


def figures(t, w, vdd):
    ref = np.array(prbs7_bits(127), dtype=int)
    m = t >= T_START - UI
    tt = t[m]
    W = {k: v[m] for k, v in w.items()}
    vn = W["v(out_p)"] - W["v(out_n)"]
    vf = W["v(far_p)"] - W["v(far_n)"]
    f = {}
    far = an.eye(tt, vf, T_START, N_BITS, ref)
    f["far_eye_height_mv"] = far["height"] * 1e3
    f["far_eye_width_ui"] = far["width_ui"]
    f["far_errors"] = far["errors"]
    f["bits_checked"] = far["bits"]
    near = an.eye(tt, vn, T_START, N_BITS, ref)
    lab = near["labels"]
    hi, lo = an.settled_levels(lab, near["samples"])
    f["near_swing_mvppd"] = (hi - lo) * 1e3
    f["near_eye_height_mv"] = near["height"] * 1e3
    f["near_eye_width_ui"] = near["width_ui"]
    mt = (tt >= T_START) & (tt <= T_START + N_BITS * UI)
    tcr = an.crossings(tt[mt], vn[mt], 0.0)
    jit, _ = an.grid_jitter(tcr)
    f["near_jitter_pp_ps"] = jit * 1e12
    # edges: the crossing between bit k-1 and k lies near t0 + centre + (k - 1/2) UI
    t_bit0 = near["centre_abs"]                       # centre of bit 0 of the window
    kk = np.round((tcr - t_bit0) / UI + 0.5).astype(int)   # the bit the crossing starts
    ok = (kk >= 2) & (kk < len(lab) - 1)
    kk_c = np.clip(kk, 2, len(lab) - 2)
    runs_ok = ok & (lab[kk_c - 2] == lab[kk_c - 1]) & (lab[kk_c] == lab[kk_c + 1]) \
        & (lab[kk_c] != lab[kk_c - 1])
    e = edges(tt, vn, lo, hi, tcr, lab[kk_c], runs_ok)
    if len(e) < 4:
        raise an.MeasureError(f"only {len(e)} settled transitions for the edge")
    f["edge_20_80_ps"] = float(e.mean()) * 1e12
    f["edge_20_80_max_ps"] = float(e.max()) * 1e12
    f["edges_measured"] = len(e)
    # the pairs' current: load resistors (vdda pin) plus the external current out of the pins
    itail = -W["i(Vdda_m)"] + W["i(Vmp)"] + W["i(Vmn)"]
    tck = an.crossings(tt[mt], (W["v(ck_p)"] - W["v(ck_n)"])[mt], 0.0)
    if len(tck) < 20:
        raise an.MeasureError("too few clock crossings")
    f["tail_settled_ma"] = float(np.interp(tck - 15e-12, tt, itail).mean()) * 1e3
    f["tail_min_ma"] = float(itail[mt].min()) * 1e3
    f["tail_max_ma"] = float(itail[mt].max()) * 1e3
    span = tt[mt][-1] - tt[mt][0]

    def avg(x):
        return float(np.trapezoid(x[mt], tt[mt]) / span)

    f["cmlmux_mw"] = avg(-vdd * (W["i(Vdda_m)"] + W["i(Vrx)"])) * 1e3
    f["bias_mw"] = (avg(-vdd * W["i(Vdda_b)"]) + vdd * 100e-6) * 1e3
    f["latch_mw"] = avg(-vdd * W["i(Vddd)"]) * 1e3
    f["vbn_mean_v"] = avg(W["v(vbn)"])
    f["vbn_pp_mv"] = float(np.ptp(W["v(vbn)"][mt])) * 1e3
    return f, far, near, tt, vn, vf, itail, W


def plot(path, tt, vn, vf, far, near, itail, W, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 3, figsize=(12, 3.4), dpi=80)
    for a_, v, e, nm in ((ax[0], vn, near, "near end"), (ax[1], vf, far, "far end")):
        t0 = e["centre_abs"] - UI
        for k in range(N_BITS - 2):
            a = t0 + k * UI
            sel = (tt >= a) & (tt <= a + 2 * UI)
            a_.plot((tt[sel] - a) * 1e12, v[sel] * 1e3, color="C0", lw=0.4, alpha=0.5)
        a_.set_title(f"{nm}, {corner}: {e['height']*1e3:.0f} mV, {e['width_ui']:.2f} UI",
                     fontsize=9)
        a_.set_xlabel("ps (eye centre at 62.5)")
        a_.set_ylabel("differential (mV)")
        a_.grid(alpha=0.3)
    sel = (tt >= T_START) & (tt <= T_START + 1e-9)
    ax[2].plot((tt[sel] - T_START) * 1e12, itail[sel] * 1e3, lw=0.8, label="pairs' current (mA)")
    ax[2].plot((tt[sel] - T_START) * 1e12, 10 * W["v(xm.ga_p)"][sel], lw=0.6, label="ga_p x10 (V)")
    ax[2].plot((tt[sel] - T_START) * 1e12, 10 * W["v(xm.gb_p)"][sel], lw=0.6, label="gb_p x10 (V)")
    ax[2].set_xlabel("ps")
    ax[2].legend(fontsize=7)
    ax[2].grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--clkbuf", action="store_true",
                    help="clocks through blocks/clkbuf8.sp (code 8) from a 50 ohm source")
    ap.add_argument("--at", nargs="*", default=[], help="param=value overrides, e.g. "
                    "wire_scale_group=2")
    ap.add_argument("--plot", default=None)
    a = ap.parse_args()
    at = dict(x.split("=", 1) for x in a.at)
    cells = ["bias", "rtlatch", "cmlmux"] + (["clkbuf8"] if a.clkbuf else [])
    env = Env("driver/ckb" if a.clkbuf else "driver", a.corner, cells=cells, **at)
    if a.clkbuf and not (Path(env.netlist).read_text().count(".subckt clkbuf8")):
        raise SystemExit("clkbuf8 is not in the netlist")
    text, vecs = deck(env, a.clkbuf)
    p = env.dir / ("driver_ckb.sp" if a.clkbuf else "driver.sp")
    p.write_text(text)
    log = run_tran(p, env.dir)
    if isinstance(log, tuple):          # newer run_tran returns (log, nodeset file)
        log = log[0]
    if "analysis done" not in log:
        raise SystemExit("driver: analysis did not finish")
    t, y = read_wrdata(env.dir / "driver.txt")
    if t[-1] < T_STOP * 0.999:
        raise SystemExit(f"driver: waveform ends at {t[-1]:.3e} s, before {T_STOP:.3e}")
    w = {n: y[:, i] for i, n in enumerate(vecs)}
    try:
        f, far, near, tt, vn, vf, itail, W = figures(t, w, env.vdd)
    except an.MeasureError as e:
        raise SystemExit(f"driver measure failed: {e}")
    print(f"# corner {env.corner}; clocks {'clkbuf8' if a.clkbuf else 'ideal'}; "
          f"{N_BITS} bits compared after {T_START*1e9:.1f} ns")
    for k, v in f.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# {used.ru_utime + used.ru_stime:.0f} CPU s in ngspice")
    if a.plot:
        plot(a.plot, tt, vn, vf, far, near, itail, W, env.corner)


if __name__ == "__main__":
    main()
