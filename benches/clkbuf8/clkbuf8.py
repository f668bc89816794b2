#!/usr/bin/env python3
"""clkbuf8 bench: duty trim against code, supply-induced jitter and power.

("tickcleantx: architecture", Blocks and Budgets; "tickcleantx: design review", R3 and R23.)
ngspice runs with one thread each (at most two at a time), at one corner:
  trim   one deck a code, codes 0..16 and 31 (must act as 16), each with an ideal 50 ohm
         differential 8 GHz source (20 ps 10-90 % edges, rail to rail on vdd, 50 % duty) and
         the load below; clean supply. Even-to-odd difference = ck8 low time minus high time,
         both taken between ck_p/ck_n crossings (v(ck_p) = v(ck_n)), mean over
         the last 6 cycles of a 1 ns run (one deck a code, 1 ps steps). Also printed at code 8:
         ck_p's 10-90 % edges, the crossing level and the delay from the pins' crossing.
  jitter two copies at code 8 from identical sources, one on a clean vddd and one on vddd plus
         seeded uniform noise of +-10 mV, a new value every 20 ps, linear between (numpy
         default_rng, seed NOISE_SEED). Jitter pp = peak-to-peak of the crossing-time
         difference between the two copies, every ck_p/ck_n crossing from 0.5 to 3 ns.
         Power = vdd x mean current of the clean copy's supply from 1 to 3 ns (load charging
         included; the loads' own supplies are separate).
Load on each phase: 4 rtlatch copies (two with ck = ck_p, ckb = ck_n as E1 and O1, two with
ck = ck_n, ckb = ck_p as O2 and a fourth), a cmlmux (vbn an ideal 0.45 V, data inputs static,
its own vdda) and 1 fF of inter-block net a phase (x wire_scale x wire_scale_group). The loads
sit on their own clean supplies, so power and jitter are the buffer's alone. With --caps (or
when a view lacks rtlatch or cmlmux) the loads are capacitors instead: 8 fF + 6 fF a phase.
Prints `name = number` lines; exits non-zero when a run fails.
"""
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.common.spice import Env, run, measures, read_wrdata  # noqa: E402

NOISE_SEED = 20250801      # fixed seed of the supply noise
NOISE_MV = 10.0            # uniform +-10 mV
NOISE_STEP = 20e-12        # a new value every 20 ps
PERIOD = 125e-12           # 8 GHz
EDGE_0_100 = 25e-12        # 20 ps 10-90 % is 25 ps 0-100 % on a linear ramp
# Stand-in loads per phase (gate capacitance of the clock pins; device capacitance, so not
# scaled by cap_scale): 4 rtlatch x 2 fF (pass-gate n and p halves of both sides) and the
# cmlmux's clocked-tail switch gates, 6 fF; plus the 1 fF inter-block net of the group.
C_LATCH = "8f"
C_MUX = "6f"
CODES = list(range(17)) + [31]


def bits(code, sup):
    return [sup if (code >> b) & 1 else "vss" for b in (4, 3, 2, 1, 0)]


def source(tag, out_p, out_n, vdd):
    pw = PERIOD / 2 - EDGE_0_100
    td = 20e-12
    return (f"Vsp{tag} sp{tag} vss PULSE(0 {vdd} {td} {EDGE_0_100} {EDGE_0_100} {pw} {PERIOD})\n"
            f"Vsn{tag} sn{tag} vss PULSE({vdd} 0 {td} {EDGE_0_100} {EDGE_0_100} {pw} {PERIOD})\n"
            f"Rsp{tag} sp{tag} {out_p} 50\n"
            f"Rsn{tag} sn{tag} {out_n} 50\n")


REAL_LOADS = True


def load(tag, ckp, ckn):
    w = (f"Cwp{tag} {ckp} vss {{1f*cap_scale*wire_scale*wire_scale_group}}\n"
         f"Cwn{tag} {ckn} vss {{1f*cap_scale*wire_scale*wire_scale_group}}\n")
    if not REAL_LOADS:
        return (w + f"Clp{tag} {ckp} vss {C_LATCH}\nCln{tag} {ckn} vss {C_LATCH}\n"
                f"Cmp{tag} {ckp} vss {C_MUX}\nCmn{tag} {ckn} vss {C_MUX}\n")
    out = [w]
    for k, (ck, ckb) in enumerate(((ckp, ckn), (ckp, ckn), (ckn, ckp), (ckn, ckp))):
        d, db = ("vdl", "vss") if k % 2 else ("vss", "vdl")
        out.append(f"XL{tag}_{k} {d} {db} {ck} {ckb} lq{tag}_{k} lqb{tag}_{k} vdl vss rtlatch")
    out.append(f"XM{tag} vdl vss vss vdl {ckp} {ckn} vbn mo{tag}p mo{tag}n vdda vss cmlmux")
    return "\n".join(out) + "\n"


# Put 1 Gohm from every node to ground, as the lane does: the holding latches' storage nodes
# have no DC path, and at ss_cold the operating point failed with 1 Tohm (rtlatch alone too).
LOAD_SUPPLIES = ("Vdl vdl vss {vdd}\nVdda vdda vss {vdd}\nVbn vbn vss 0.45\n"
                 ".option rshunt=1e9\n")


def crossings(t, d):
    """Times where d changes sign, linear between points; sign +1 rising, -1 falling."""
    t, d = np.asarray(t, dtype=float), np.asarray(d, dtype=float)
    if t.shape != d.shape or t.ndim != 1 or len(t) < 2:
        raise SystemExit(f"waveform missing or ragged ({t.shape} against {d.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(d))) or np.any(np.diff(t) < 0):
        raise SystemExit("waveform garbled: a value is not a number or time runs backwards")
    s = np.sign(d)
    i = np.nonzero((s[:-1] != s[1:]) & (s[:-1] != 0))[0]
    tc = t[i] - d[i] * (t[i + 1] - t[i]) / (d[i + 1] - d[i])
    return tc, np.sign(d[i + 1] - d[i])


def even_odd(t, d, t0):
    tc, sg = crossings(t, d)
    keep = tc > t0
    tc, sg = tc[keep], sg[keep]
    if len(tc) < 6 or np.any(np.diff(sg) == 0):
        raise SystemExit("trim deck: missing or doubled ck_p/ck_n crossings")
    hi, lo = [], []
    for k in range(len(tc) - 1):
        (hi if sg[k] > 0 else lo).append(tc[k + 1] - tc[k])
    return (np.mean(lo) - np.mean(hi)) * 1e12, np.mean(hi) * 1e12


def trim_one(env, c, tstop):
    txt = [f"* clkbuf8 trim: code {c}", env.includes(),
           "Vdd vddd vss {vdd}", "Vss vss 0 0", LOAD_SUPPLIES,
           source(c, f"ip{c}", f"in{c}", env.vdd),
           f"X{c} ip{c} in{c} " + " ".join(bits(c, "vddd")) + f" ckp{c} ckn{c} vddd vss clkbuf8",
           load(c, f"ckp{c}", f"ckn{c}"),
           f".tran 1p {tstop} 0 1p",
           ".control", "set num_threads=1", "run",
           f"wrdata trim{c}.dat v(ckp{c},ckn{c}) v(ckp{c}) v(ckn{c}) v(ip{c},in{c})", "echo trim_done = 1", "quit", ".endc", ".end"]
    deck = env.dir / f"trim{c}.sp"
    deck.write_text("\n".join(txt) + "\n")
    log = run(deck, env.dir)
    measures(log, ["trim_done"])
    print(f"# code {c} done", flush=True)
    t, v = read_wrdata(env.dir / f"trim{c}.dat")
    t0 = tstop - 6 * PERIOD - 10e-12
    return (even_odd(t, v[:, 0], t0) + edges(t, v[:, 1], v[:, 0], t0, env.vdd)
            + (delay(t, v[:, 3], v[:, 0], t0),))


def delay(t, din, dout, t0):
    """Mean delay (ps) from the pins' crossing (ckin_p = ckin_n) to the next ck_p/ck_n crossing
    of the same sense."""
    ti, si = crossings(t, din)
    to, so = crossings(t, dout)
    d = []
    for tx, sx in zip(to[to > t0], so[to > t0]):
        prev = ti[(ti < tx) & (si == sx)]
        if not len(prev):
            raise SystemExit(f"trim deck: an output crossing at {tx*1e12:.1f} ps has no input "
                             f"crossing of the same sense before it")
        d.append(tx - prev[-1])
    if not d:
        raise SystemExit("trim deck: no output crossing for the delay")
    return np.mean(d) * 1e12


def edges(t, vp, d, t0, vdd):
    """ck_p's mean 10-90 % rise and fall times (ps) and the mean ck_p level at the crossings."""
    tc, _ = crossings(t, d)
    vx = np.interp(tc[tc > t0], t, vp)
    lo, hi = crossings(t, vp - 0.1 * vdd), crossings(t, vp - 0.9 * vdd)
    rise, fall = [], []
    for tl, sl in zip(*lo):
        if tl < t0:
            continue
        if sl > 0:
            nxt = hi[0][(hi[0] > tl) & (hi[1] > 0)]
            if len(nxt):
                rise.append(nxt[0] - tl)
        else:
            prv = hi[0][(hi[0] < tl) & (hi[1] < 0)]
            if len(prv):
                fall.append(tl - prv[-1])
    if not rise or not fall or not len(vx):
        raise SystemExit(f"trim deck: {len(rise)} rises, {len(fall)} falls and {len(vx)} "
                         f"crossings of ck_p for its edges")
    return np.mean(rise) * 1e12, np.mean(fall) * 1e12, np.mean(vx)


def trim_figures(eo):
    """Steps, range and code 31's excess from even-to-odd (ps) against code, codes 0..16
    and 31; each code's step is its even-to-odd less the next code's."""
    missing = [c for c in CODES if c not in eo]
    if missing:
        raise SystemExit(f"trim figures: codes {missing} have no even-to-odd")
    steps = [eo[c][0] - eo[c + 1][0] for c in range(16)]
    return dict(step_min_ps=min(steps), step_max_ps=max(steps),
                trim_range_ps=eo[0][0] - eo[16][0], even_odd_untrimmed_ps=eo[8][0],
                code31_minus_code16_ps=eo[31][0] - eo[16][0])


def supply_jitter(t, clean, noisy, t_from=0.5e-9):
    """Peak-to-peak (ps) of the crossing-time difference between the noisy copy and the clean
    one, over every crossing after t_from; the crossings must pair one to one."""
    tq, sq = crossings(t, clean)
    tn, sn = crossings(t, noisy)
    kq, kn = tq > t_from, tn > t_from
    tq, sq, tn, sn = tq[kq], sq[kq], tn[kn], sn[kn]
    if len(tq) != len(tn) or len(tq) < 36 or np.any(sq != sn):
        raise SystemExit(f"jitter deck: crossings do not pair ({len(tq)} against {len(tn)})")
    dt = (tn - tq) * 1e12
    return dt.max() - dt.min(), len(dt)


def supply_power_mw(iavg, vdd):
    """Power (mW) from the mean current of the supply source (negative while it delivers)."""
    if not np.isfinite(iavg) or iavg >= 0:
        raise SystemExit(f"jitter deck: supply current {iavg} A does not deliver power")
    return -iavg * vdd * 1e3


def trim_deck(env, codes, tstop=1.0e-9, jobs=2):
    """One deck a code (the runs are short and independent); two runs at a time."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        res = list(ex.map(lambda c: trim_one(env, c, tstop), codes))
    return dict(zip(codes, res))


def noise_pwl(vdd, tstop):
    rng = np.random.default_rng(NOISE_SEED)
    n = int(round(tstop / NOISE_STEP)) + 1
    v = vdd + rng.uniform(-NOISE_MV, NOISE_MV, n) * 1e-3
    pts = " ".join(f"{k * NOISE_STEP:.4g} {x:.6f}" for k, x in enumerate(v))
    return f"Vnz vddn vss PWL({pts})"


def jitter_deck(env, tstop=3e-9):
    c = 8
    txt = ["* clkbuf8 supply-induced jitter and power, code 8", env.includes(),
           "Vdd vddq vss {vdd}", noise_pwl(env.vdd, tstop), "Vss vss 0 0", LOAD_SUPPLIES]
    for tag, sup in (("q", "vddq"), ("n", "vddn")):
        txt.append(source(tag, f"ip{tag}", f"in{tag}", env.vdd))
        txt.append(f"X{tag} ip{tag} in{tag} " + " ".join(bits(c, sup)) +
                   f" ckp{tag} ckn{tag} {sup} vss clkbuf8")
        txt.append(load(tag, f"ckp{tag}", f"ckn{tag}"))
    txt += [f".tran 1p {tstop} 0 1p",
            f".meas tran iavg AVG i(Vdd) from=1n to={tstop}",
            ".control", "set num_threads=1", "run",
            "wrdata jit.dat v(ckpq,cknq) v(ckpn,cknn)", "quit", ".endc", ".end"]
    deck = env.dir / "jitter.sp"
    deck.write_text("\n".join(txt) + "\n")
    log = run(deck, env.dir)
    m = measures(log, ["iavg"])
    t, v = read_wrdata(env.dir / "jit.dat")
    pp, n = supply_jitter(t, v[:, 0], v[:, 1])
    return pp, supply_power_mw(m["iavg"], env.vdd), n


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--view", default="blocks",
                    help="blocks (transistors) or blocks/beh; a build/clkbuf8/... folder while tuning")
    ap.add_argument("--tag", default="", help="run-folder tag while tuning")
    ap.add_argument("--caps", action="store_true", help="capacitor loads instead of the real cells")
    ap.add_argument("--only", choices=["trim", "jitter"])
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    ap.add_argument("--codes", help="comma list of codes (tuning only; figures need all)")
    a = ap.parse_args()
    global REAL_LOADS
    root = Path(__file__).resolve().parents[2]
    REAL_LOADS = not a.caps and all((root / a.view / f"{c}.sp").exists() for c in ("rtlatch", "cmlmux"))
    cells = ["clkbuf8", "rtlatch", "cmlmux"] if REAL_LOADS else ["clkbuf8"]
    env = Env("clkbuf8" + (f"/{a.tag}" if a.tag else ""), a.corner, view=a.view, cells=cells)
    print(f"real_loads = {int(REAL_LOADS)}  # {env.corner}, view {a.view}")
    if a.only != "jitter":
        codes = [int(x) for x in a.codes.split(",")] if a.codes else CODES
        eo = trim_deck(env, codes, jobs=a.jobs)
        for c in codes:
            print(f"even_odd_code{c}_ps = {eo[c][0]:.3f}")
        if 8 in eo:
            print(f"ck_p_rise_10_90_ps = {eo[8][2]:.2f}")
            print(f"ck_p_fall_10_90_ps = {eo[8][3]:.2f}")
            print(f"crossing_level_v = {eo[8][4]:.3f}")
            print(f"delay_pins_to_outputs_ps = {eo[8][5]:.2f}")
        if a.codes:
            return
        for c in (0, 8, 16):
            print(f"high_time_code{c}_ps = {eo[c][1]:.3f}")
        for name, value in trim_figures(eo).items():
            print(f"{name} = {value:.3f}")
    if a.only != "trim":
        jpp, p, n = jitter_deck(env)
        print(f"supply_jitter_pp_ps = {jpp:.3f}  # {n} crossings, seed {NOISE_SEED}, +-{NOISE_MV:g} mV every 20 ps")
        print(f"power_mw = {p:.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# {used.ru_utime + used.ru_stime:.0f} CPU s in ngspice")


if __name__ == "__main__":
    main()
