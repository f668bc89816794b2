#!/usr/bin/env python3
"""Bench `lane`: the whole transmitter lane at one corner ("tickcleantx: architecture", Benches).

1. Alignment: a short transistor run of the alignment path (the lane with its data held, so pi,
   mux4 R with its dummy load, bbpd and clkbuf8 act as in mission) finds the interpolator code
   where the bbpd's decision turns from early to late. Until the logic's training exists this
   sweep stands in for it. The bbpd's decisions at that code - 1 and + 1 are printed (R5).
2. The lane: tx_lane with the co-simulated 16:8 stage and PRBS7, the channel, the bench receiver,
   supplies with 20 mVpp of seeded noise, the duty trim at its middle code (8).
3. Figures, from the waveforms: errors and bits_checked (ideal slicer at the far-end eye's
   centre against PRBS7, after alignment), near-end swing, far-end eye height and width,
   near-end jitter against the best-fit 62.5 ps grid, the untrimmed even-to-odd difference,
   energy per bit, and the E and O retiming margins (R1).

Run by signoff as a command bench, or by hand: `python3 benches/lane/lane.py --corner tt
[--view blocks/beh] [--plot doc/eye_tt.png]`. Exits non-zero when a run or measure fails.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from benches.common.spice import Env, run_tran, read_wrdata   # noqa: E402
from benches.lane import sources as src                   # noqa: E402
from benches.lane import analysis as an                   # noqa: E402
from benches.cosim import cosim                           # noqa: E402

UI = an.UI
T8 = 2 * UI
CODE_PS = 500.0 / 128
DCC_MID = 8
PI_NODES = ["c6", "c5", "c4", "c3", "c2", "c1", "c0"]
DCC_NODES = ["dcc4", "dcc3", "dcc2", "dcc1", "dcc0"]
# rshunt: 1 Gohm from every node to ground (under a nanoampere at 0.7 V) lets source stepping
# find the operating point of the whole lane, whose off switches leave nodes without a DC path
OPTIONS = ".options method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5 chgtol=1e-16 rshunt=1e9\n"

# lane run: start-up (reset held, pipeline filling), then the compared window
T_RST = 1.5e-9        # the interpolator's ck0 must run some cycles before release, for the reset synchroniser
T_DATA = 3.0e-9          # data cannot reach the pad before this (reset sync, word clock, pipeline)
N_BITS = 130
T_STOP = 16.2e-9         # room for N_BITS after data starts by 7.5 ns, the far end's delay included
CH_DELAY_MAX = 0.25e-9   # the channel's delay is 157 ps (bench channel): the far-end window waits this
SMP_MARGIN = 0.05      # V: decisions closer to a crossing than this are not judged


def lane_instance(cosim_nets=True):
    d = " ".join(f"d{i}" for i in range(8)) if cosim_nets else " ".join(["0"] * 8)
    return ("Xl ckin_p ckin_n i_p i_n q_p q_n cks iref c6 c5 c4 c3 c2 c1 c0 "
            f"dcc4 dcc3 dcc2 dcc1 dcc0 {d} out_p out_n ck0 ck180 early smp_q vdda vddd 0 tx_lane\n")


def deck_head(env, title):
    return (f"* {title}\n{env.includes()}.include {ROOT}/top/tx_lane.sp\n"
            f".include {ROOT}/benches/channel/channel.sp\n{OPTIONS}")


# ---------------------------------------------------------------- alignment
T_ALIGN = 4.0e-9


NODESET = {}      # the first operating point found, reused as the start of later runs

# where each leaf sits in tx_lane (instance names under Xl)
INSTANCES = {"clkbuf8": ["xck8"], "pi": ["xpi"], "mux4": ["xmuxe", "xmuxo", "xmuxr"],
             "rtlatch": ["xe1", "xo1", "xo2", "xrl"], "cmlmux": ["xdrv", "xrc"],
             "bias": ["xbias"], "bbpd": ["xpd"], "sampler": ["xsmp"]}


def stitched_nodeset(env, deck_path):
    """A starting guess for the whole lane's operating point, stitched from one operating point
    per leaf: that leaf's transistors with every other leaf behavioural (each of these converges
    where the whole lane, from nothing, may not). Only a guess: the run that follows solves the
    transistor lane itself from it."""
    from benches.common.spice import run, CELLS
    text = deck_path.read_text()
    guess = {}
    for cell in CELLS:
        parts = [(ROOT / ("blocks" if c == cell else "blocks/beh") / f"{c}.sp").read_text()
                 for c in CELLS]
        cf = env.dir / f"stitch_{cell}.spice"
        cf.write_text("\n".join(parts))
        body, in_ctl = [], False
        for line in text.replace(str(env.netlist), str(cf)).splitlines():
            low = line.strip().lower()
            in_ctl = in_ctl or low.startswith(".control")
            if not in_ctl and not low.startswith((".tran", ".save", ".end")):
                body.append(line)
            in_ctl = in_ctl and not low.startswith(".endc")
        op = env.dir / f"stitch_{cell}.sp"
        nodes = f"stitch_{cell}_nodes.txt"
        op.write_text("\n".join(body) + f"\n.control\nop\nprint all > {nodes}\n.endc\n.end\n")
        run(op, env.dir)
        for line in (env.dir / nodes).read_text().splitlines():
            if "=" not in line:
                continue
            n, v = (x.strip() for x in line.split("=", 1))
            if "#" in n or "(" in n:
                continue
            inside = any(n.startswith(f"xl.{i}.") for i in INSTANCES[cell])
            top = not (n.startswith("xl.x") and n.count(".") >= 2)
            if inside or (top and n not in guess):
                guess[n] = float(v)
    ns = env.dir / "stitched_nodeset.sp"
    ns.write_text(".nodeset " + "\n+ ".join(f"v({n})={v:.6g}" for n, v in guess.items()) + "\n")
    return ns


def align_run(env, code, tag):
    """The lane with data held low and no channel (50 ohm per side to vdd stands for it):
    returns the bbpd's majority decision over the last four 2 GHz cycles and the replica's
    phase error (time by which its rise must move later to meet ck_p's rise)."""
    vdd = env.vdd
    deck = deck_head(env, f"alignment path, pi code {code}")
    deck += src.supply("vdda", "vdda", vdd, T_ALIGN) + src.supply("vddd", "vddd", vdd, T_ALIGN)
    deck += src.clocks(vdd)
    deck += src.code_sources("pic", PI_NODES, code, vdd, start=0)
    deck += src.code_sources("dcc", DCC_NODES, DCC_MID, vdd, start=DCC_MID)
    deck += lane_instance(cosim_nets=False)
    deck += f"Rtp out_p vt 50\nRtn out_n vt 50\nVt vt 0 {vdd}\n"
    out = f"align_{tag}.txt"
    deck += f".tran 0.5p {T_ALIGN:.4e} 0 1p\n.save v(xl.r) v(xl.ck_p) v(xl.ck_n) v(early)\n"
    deck += f".control\nrun\nwrdata {out} v(xl.r) v(xl.ck_p) v(xl.ck_n) v(early)\n.endc\n.end\n"
    p = env.dir / f"align_{tag}.sp"
    p.write_text(deck)
    if "align" not in NODESET:
        NODESET["align"] = stitched_nodeset(env, p)
    _, NODESET["align"] = run_tran(p, env.dir, NODESET["align"])
    t, y = read_wrdata(env.dir / out)
    r, ckp, ckn, early = y[:, 0], y[:, 1], y[:, 2], y[:, 3]
    t_sample = T_ALIGN - 0.1e-9 - np.arange(4) * 0.5e-9
    dec = np.interp(t_sample, t, early) > vdd / 2
    m = t > 1.5e-9
    tr = an.crossings(t[m], r[m], vdd / 2, +1)
    tck = an.crossings(t[m], ckp[m] - ckn[m], 0.0, +1)
    # mux R's 1,0,1,0 rises every 250 ps: 10 rises in the 2.5 ns looked at; fewer than 8 is a
    # replica (or interpolator) that does not run, and no code can be found from it
    if len(tr) < 8 or len(tck) < 16:
        raise SystemExit(f"alignment run at code {code}: replica or clock not toggling "
                         f"({len(tr)} replica rises of 10, {len(tck)} clock rises of 20)")
    tr = tr[-5:-1]                                 # the last, settled replica rises
    j = np.searchsorted(tck, tr)
    ok = j < len(tck)
    lag = (tck[j[ok]] - tr[ok]) % T8
    phase = float(np.angle(np.mean(np.exp(2j * np.pi * lag / T8))) * T8 / (2 * np.pi)) % T8
    return int(dec.sum() >= 2), float(dec.mean()), phase


def find_code(env):
    """Code where the bbpd turns from early to late: early at the code, late at code + 1."""
    seen = {}

    def ask(c):
        c %= 128
        if c not in seen:
            seen[c] = align_run(env, c, str(c))
        return seen[c]

    _, _, ph = ask(0)
    c = int(round(ph * 1e12 / CODE_PS)) % 128
    for _ in range(12):                           # walk toward the early-to-late turn, by count
        e, _, _ = ask(c)
        e1, _, _ = ask(c + 1)
        if e == 1 and e1 == 0:
            break
        c = (c + 1) % 128 if e == 1 else (c - 1) % 128
    else:
        raise SystemExit("alignment: no early-to-late turn found within 12 steps")
    em1, fm1, _ = ask(c - 1)
    ep1, fp1, _ = ask(c + 1)
    return c, dict(bbpd_early_code_minus_1=em1, bbpd_early_code_plus_1=ep1,
                   bbpd_early_fraction_code_minus_1=fm1, bbpd_early_fraction_code_plus_1=fp1,
                   align_runs=len(seen))


# ---------------------------------------------------------------- the lane
LANE_VECS = ("v(out_p) v(out_n) v(far_p) v(far_n) v(xl.ck_p) v(xl.ck_n) v(xl.e) v(xl.e_b) "
             "v(xl.o) v(xl.o_b) i(Vvdda) i(Vvddd) i(Vref_clean) i(Vrx) v(vdda) v(vddd) v(cks) "
             "v(smp_q)")


def lane_run(env, code, dcc=DCC_MID):
    vdd = env.vdd
    deck = deck_head(env, f"tx_lane, PRBS7, pi code {code}, dcc {dcc}")
    deck += src.supply("vdda", "vdda", vdd, T_STOP) + src.supply("vddd", "vddd", vdd, T_STOP)
    deck += src.clocks(vdd)
    deck += src.code_sources("pic", PI_NODES, code, vdd, start=0)
    deck += src.code_sources("dcc", DCC_NODES, dcc, vdd, start=DCC_MID)
    deck += f"Vrst rst_n 0 PWL(0 0 {T_RST:.4e} 0 {T_RST + 20e-12:.4e} {vdd})\n"
    vvp = cosim.build(env.dir)
    deck += cosim.spice_text(vvp, ck0="ck0", ck180="ck180", rst_n="rst_n",
                             d=[f"d{i}" for i in range(8)], word_clk="word_clk")
    deck += lane_instance()
    deck += "Xch out_p out_n far_p far_n channel\n" + src.receiver(vdd)
    vecs = LANE_VECS
    deck += f".tran 0.5p {T_STOP:.4e} 0 1p\n.save {vecs}\n"
    deck += f".control\nrun\nwrdata lane.txt {vecs}\n.endc\n.end\n"
    p = env.dir / "lane.sp"
    p.write_text(deck)
    if "align" not in NODESET:
        NODESET["align"] = stitched_nodeset(env, p)
    run_tran(p, env.dir, NODESET["align"])
    t, y = read_wrdata(env.dir / "lane.txt")
    names = vecs.split()
    return t, {n: y[:, i] for i, n in enumerate(names)}


def figures(t, w, vdd):
    ref = np.array(cosim.prbs7_bits(127), dtype=int)
    # the compared window starts two UIs after the data's first crossing at the pad; the far
    # end's window waits the channel's delay more, so that no bit from before the data is judged
    vn0 = w["v(out_p)"] - w["v(out_n)"]
    first = an.crossings(t[t > T_DATA], vn0[t > T_DATA], 0.0)
    if len(first) == 0:
        raise an.MeasureError("no data at the pad")
    t_near = first[0] + 2 * UI
    t_far = t_near + CH_DELAY_MAX
    if t_far + (N_BITS + 1) * UI > t[-1]:
        raise an.MeasureError(f"data started at {first[0]*1e9:.2f} ns: too late for {N_BITS} bits")
    m = t >= t_near - UI
    tt, W = t[m], {k: v[m] for k, v in w.items()}
    vn = W["v(out_p)"] - W["v(out_n)"]
    vf = W["v(far_p)"] - W["v(far_n)"]
    f = {"data_start_ns": first[0] * 1e9}
    # far end: eye and errors (the channel's delay is found by the phase scan and alignment)
    far = an.eye(tt, vf, t_far, N_BITS, ref)
    f["errors"] = far["errors"]
    f["bits_checked"] = far["bits"]
    f["far_eye_height_mv"] = far["height"] * 1e3
    f["far_eye_width_ui"] = far["width_ui"]
    # near end: swing from bits whose neighbour before is the same (settled levels)
    near = an.eye(tt, vn, t_near, N_BITS, ref)
    lab, s = near["labels"], near["samples"]
    settled = np.r_[False, lab[1:] == lab[:-1]]
    hi, lo = s[settled & lab], s[settled & ~lab]
    if len(hi) < 5 or len(lo) < 5:
        raise an.MeasureError("too few settled bits for the near-end swing")
    f["near_swing_mvppd"] = (hi.mean() - lo.mean()) * 1e3
    f["near_eye_height_mv"] = near["height"] * 1e3
    f["near_errors"] = near["errors"]
    mt = (tt >= t_near) & (tt <= t_near + N_BITS * UI)
    tc = an.crossings(tt[mt], vn[mt], 0.0)
    f["near_jitter_pp_ps"], _ = an.grid_jitter(tc)
    f["near_jitter_pp_ps"] *= 1e12
    f["near_crossings"] = len(tc)
    tfall = an.crossings(tt, W["v(xl.ck_p)"] - W["v(xl.ck_n)"], 0.0, -1)
    eo, (ne, no) = an.even_odd(tc, tfall)
    f["even_minus_odd_untrimmed_ps"] = eo * 1e12
    f["even_odd_untrimmed_ps"] = abs(eo) * 1e12
    # energy: every IP supply over the compared window, the reference current included, and
    # the share of the driver's tail current that the far end's termination supplies (the
    # receiver's 50 ohm to its own supply carries part of it: counted here, so nothing of the
    # driver's current is left out)
    span = tt[mt][-1] - tt[mt][0]
    parts = {"vdda": -W["v(vdda)"] * W["i(Vvdda)"], "vddd": -W["v(vddd)"] * W["i(Vvddd)"],
             "iref": -vdd * W["i(Vref_clean)"], "rx_termination": -vdd * W["i(Vrx)"]}
    e_j = 0.0
    for k, pw in parts.items():
        ek = np.trapezoid(pw[mt], tt[mt])
        f[f"power_{k}_mw"] = ek / span * 1e3
        e_j += ek
    f["power_mw"] = e_j / span * 1e3
    f["energy_pj_per_bit"] = e_j / (span / UI) * 1e12
    # retiming margins (R1): mux E and O transitions against the closing edge, ck_p's fall
    for name in ("e", "o"):
        tr = an.crossings(tt, W[f"v(xl.{name})"] - W[f"v(xl.{name}_b)"], 0.0)
        su, ho = an.retiming_margins(tr, tfall)
        f[f"{name}_setup_margin_ps"] = su * 1e12
        f[f"{name}_hold_margin_ps"] = ho * 1e12
    # the transistor sampler's decisions against the pad's sign (second review, case 2): at
    # each rise of cks where the pad is at least SMP_MARGIN from zero, q read just before the
    # next rise must equal the sign of in_p - in_n
    tks = an.crossings(tt, W["v(cks)"], vdd / 2, +1)
    vk = np.interp(tks[:-1], tt, vn)
    qk = np.interp(tks[1:] - 20e-12, tt, W["v(smp_q)"]) > vdd / 2
    use = np.abs(vk) >= SMP_MARGIN
    if use.sum() < 3:
        raise an.MeasureError(f"only {use.sum()} sampler decisions away from the crossings")
    f["sampler_decisions"] = int(use.sum())
    f["sampler_mismatches"] = int(np.sum(qk[use] != (vk[use] > 0)))
    return f, far, tt, vf


def plot_eye(path, tt, vf, far, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=90)
    t0 = far["centre_abs"] - UI
    for k in range(far["bits"] - 2):
        a = t0 + k * UI
        sel = (tt >= a) & (tt <= a + 2 * UI)
        ax.plot((tt[sel] - a) * 1e12, vf[sel] * 1e3, color="C0", lw=0.4, alpha=0.5)
    ax.set_xlabel("time (ps), centre at 62.5")
    ax.set_ylabel("far-end differential (mV)")
    ax.set_title(f"far-end eye, PRBS7, {corner}: {far['height']*1e3:.0f} mV, "
                 f"{far['width_ui']:.2f} UI", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--view", default="blocks", help="blocks or blocks/beh (run by hand only)")
    ap.add_argument("--beh", default="", help="cells to take from blocks/beh (by hand only)")
    ap.add_argument("--code", type=int, default=None, help="skip the alignment sweep")
    ap.add_argument("--plot", default=None)
    ap.add_argument("--replot", default=None,
                    help="a lane run folder: measure and plot its stored waveforms, no simulation")
    a = ap.parse_args()
    if a.replot:
        t, y = read_wrdata(Path(a.replot) / "lane.txt")
        vdd = float(next(l.split("=")[1] for l in (Path(a.replot) / "header.spice").read_text()
                         .splitlines() if l.startswith(".param vdd=")))
        w = {n: y[:, i] for i, n in enumerate(LANE_VECS.split())}
        f, far, tt, vf = figures(t, w, vdd)
        for k, v in f.items():
            print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
        if a.plot:
            plot_eye(a.plot, tt, vf, far, Path(a.replot).name)
        return
    env = Env("lane", a.corner, view=a.view, beh=tuple(x for x in a.beh.split(",") if x))
    if a.code is None:
        code, checks = find_code(env)
    else:
        code, checks = a.code, {}
    print(f"pi_code = {code}")
    for k, v in checks.items():
        print(f"{k} = {v}")
    t, w = lane_run(env, code)
    try:
        f, far, tt, vf = figures(t, w, env.vdd)
    except an.MeasureError as e:
        raise SystemExit(f"lane measure failed: {e}")
    for k, v in f.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    if a.plot:
        plot_eye(a.plot, tt, vf, far, env.corner)


if __name__ == "__main__":
    main()
