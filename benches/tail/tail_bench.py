#!/usr/bin/env python3
"""tickcleantx: tail-current bench (design review R7, R11).

bias + cmlmux, transistors, with the clocks running: ideal 8 GHz ck_p/ck_n, rail to rail, 20 ps
10-90 % edges; a and b driven with CMOS data that changes in the middle of the other pair's UI.
Near-end load: the pad's 150 fF per side (x cap_scale) and 50 ohm per side to a clean vdd
standing for the terminated channel. iref = 100 uA into the bias pin, vdda clean.

Pattern after a settling stretch (a 1100 pattern): a run of ones, a run of zeros, then 1010.
  tail current  = current from the supplies into the loads (cmlmux vdda pin plus the channel
                  termination), settled: sampled 15 ps before each of the last 4 select edges
                  of the ones run (the clock ramps start 12.5 ps before) and averaged. The
                  time average over those 4 clock periods, select crossovers included, is
                  printed as a comment line (it is not the tail's bias accuracy)
  DC swing      = settled differential level, sampled likewise at the last 4 UI ends of the
                  ones run, minus that of the zeros run
  edge          = 20-80 % of that swing, differential, worse of the first rise and the first fall
                  of the 1010 stretch
  bias_mw       = vdd x bias vdda-pin current + iref x V(iref), averaged over the whole window
  cmlmux_mw     = vdd x (cmlmux vdda-pin current + termination current), same window
  clock load    = charge that each clock source delivers over one of its rising edges in the
                  ones run (the half period from the ramp's start), over vdd, in fF
  tail spare Vds = from a further run of the nominal netlist with every supply, clock and data
                  level 10 mV below the corner's vdd: the tail line Nt01's drain-source voltage
                  (its own drain and source nodes, read from the cmlmux's netlist, so the upper
                  device of a stack is measured across itself) less the model's own saturation
                  voltage (BSIM-CMG vdssat, at that instant),
                  least value over the last 4 clock periods of the ones run and of the zeros
                  run, select edges included
  vdda step     = operating points of the nominal netlist with the clocks held (pair a selected,
                  a = b = 1, the ones run's state), at the corner's vdd and with the vdda pins of
                  bias and cmlmux 10 mV lower; clocks, data and the termination stay at vdd.
                  tail_ma_per_10mv_vdda is the first tail current less the second, in mA, so it
                  is positive when the tail loses current as vdda falls. The same difference
                  between the nominal and supply-low transients (every level 10 mV low) is
                  printed as tail_ma_per_10mv_supplies

Mismatch: each device line of a copy of the netlist gets delvtrand= drawn from a normal
distribution of sigma 10 mV, one value per device line (its m copies share it), from each named
fixed seed below. The 3-sigma-low figures are mean - 3 x (sample standard deviation) over those
seeds; the nominal figures are from the netlist with no mismatch.

Usage: tail_bench.py [--corner tt|ss_hot|ss_cold|ff_cold] [--seeds N] [--view blocks/beh]
Prints `name = number` lines; exits non-zero when a simulation or a measure fails.
"""
import argparse
import re
import statistics
import sys
import resource
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.common.spice import CPU, Env, run, measures, read_wrdata  # noqa: E402
from benches.common.mismatch import with_mismatch  # noqa: E402

# named fixed seeds: name -> seed of numpy's default_rng
SEEDS = {"tail_s1": 1101, "tail_s2": 2203, "tail_s3": 3307, "tail_s4": 4409,
         "tail_s5": 5501, "tail_s6": 6607, "tail_s7": 7703, "tail_s8": 8803,
         "tail_s9": 9901, "tail_s10": 10007}

T = 125e-12            # 8 GHz clock period; a passed while ck_p = 0, b while ck_p = 1
UI = T / 2
N_SETTLE = 24          # clock periods of 1100 pattern while the bias loop settles (3 ns)
N_RUN = 8              # clock periods of each long run (16 UIs)
N_ALT = 4              # clock periods of 1010 at the end
T_EDGE = 25e-12        # 0-100 % ramp for 20 ps 10-90 %
T_SAMPLE = 15e-12      # settled samples: this long before each select edge's 50 % point
SUPPLY_DROP = 0.010    # supply noise allowance of the spare-Vds run
VDDA_STEP = 0.010      # vdda step of the sensitivity operating points
TAIL_LINE = "n.xm.nt01"
PORTS = {"vss": "0", "vdda": "v(vdda_m)"}   # cmlmux ports as the decks connect them


def tail_line_nodes(netlist):
    """Drain and source of the cmlmux's tail line Nt01, as vectors of the decks' instance Xm."""
    m = re.search(r"^\.subckt cmlmux .*?^\.ends", netlist, re.M | re.S | re.I)
    if not m:
        raise SystemExit("no cmlmux subcircuit in the netlist")
    line = re.search(r"^Nt01\s+(\S+)\s+\S+\s+(\S+)\s", m.group(0), re.M | re.I)
    if not line:
        raise SystemExit("no tail line Nt01 in the cmlmux")
    return tuple(PORTS.get(n.lower(), f"v(xm.{n.lower()})") for n in line.groups())


def bits():
    """Output bit sequence, one per UI; even UIs come from a, odd from b."""
    seq = [1, 1, 0, 0] * (N_SETTLE // 2)
    seq += [1] * (2 * N_RUN) + [0] * (2 * N_RUN) + [1, 0] * N_ALT
    return seq


def windows():
    """(start, end) of the last 4 clock periods of the ones run and of the zeros run."""
    t_zeros = (N_SETTLE + N_RUN) * T
    t_alt = t_zeros + N_RUN * T
    return [(t_zeros - 4 * T, t_zeros), (t_alt - 4 * T, t_alt)]


def spare_vds(t, vds, vdsat, spans):
    """Least of vds - vdsat inside the spans, in volts; each span must hold samples."""
    t, vds, vdsat = (np.asarray(a, float) for a in (t, vds, vdsat))
    if not (len(t) == len(vds) == len(vdsat)) or len(t) < 3:
        raise ValueError("spare_vds needs equal, non-empty time, vds and vdsat traces")
    if not np.all(np.isfinite(vds)) or not np.all(np.isfinite(vdsat)):
        raise ValueError("spare_vds: non-finite sample in vds or vdsat")
    worst = None
    for a, b in spans:
        m = (t >= a) & (t <= b)
        if m.sum() < 3:
            raise ValueError(f"no samples in {a:.4e}..{b:.4e} s")
        least = float((vds[m] - vdsat[m]).min())
        worst = least if worst is None else min(worst, least)
    if worst is None:
        raise ValueError("spare_vds needs at least one span")
    return worst


def per_step(high, low, name):
    """Tail current at the higher supply less that at the lower one, in mA; both in amperes,
    read from one run's measures."""
    for label, x in (("high", high), ("low", low)):
        if x is None or not np.isfinite(x):
            raise ValueError(f"{name}: no finite tail current at the {label} supply")
        if not 1e-3 < x < 20e-3:
            raise ValueError(f"{name}: tail current {x:.4g} A at the {label} supply is not a "
                             f"tail's (1 to 20 mA)")
    return (high - low) * 1e3


def pwl(levels, t_change, vdd):
    """PWL text for a CMOS signal taking levels[k] from t_change[k] on (ramp T_EDGE)."""
    pts = [(0.0, levels[0] * vdd)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = t_change[k]
            pts.append((t - T_EDGE / 2, levels[k - 1] * vdd))
            pts.append((t + T_EDGE / 2, levels[k] * vdd))
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in pts)


def deck(env, netlist, tag, drop=0.0):
    vdd = env.vdd - drop
    drain, source = tail_line_nodes(Path(netlist).read_text())
    seq = bits()
    a = seq[0::2]       # a's bit k is passed in UI 2k: [kT, kT + T/2)
    b = seq[1::2]       # b's bit k is passed in UI 2k+1: [kT + T/2, (k+1)T)
    # a changes in the middle of b's UI before, b in the middle of a's UI before
    ta = [k * T - UI / 2 for k in range(len(a))]
    tb = [k * T + UI / 2 for k in range(len(b))]
    t_ones = N_SETTLE * T
    t_zeros = t_ones + N_RUN * T
    t_alt = t_zeros + N_RUN * T
    t_end = t_alt + N_ALT * T
    vp = f"pwl({pwl(a, ta, vdd)})"
    vn = f"pwl({pwl([1 - x for x in a], ta, vdd)})"
    wp = f"pwl({pwl(b, tb, vdd)})"
    wn = f"pwl({pwl([1 - x for x in b], tb, vdd)})"
    # ck_p: low for the first half period (a passed), 50 % at T/2 and T
    ck = f"0 {{vsup}} {UI - T_EDGE / 2:.4e} {T_EDGE:.4e} {T_EDGE:.4e} {UI - T_EDGE:.4e} {T:.4e}"
    ckb = f"{{vsup}} 0 {UI - T_EDGE / 2:.4e} {T_EDGE:.4e} {T_EDGE:.4e} {UI - T_EDGE:.4e} {T:.4e}"
    # first rise and fall of the 1010 stretch: rise at t_alt (a = 1), fall at t_alt + UI
    samples = ""
    for j in range(4):
        ti = t_zeros - j * UI - T_SAMPLE
        tz = t_alt - j * UI - T_SAMPLE
        samples += (f"meas tran tail_s{j} find itail at={ti:.5e}\n"
                    f"meas tran vhi_s{j} find vd at={ti:.5e}\n"
                    f"meas tran vlo_s{j} find vd at={tz:.5e}\n")
    samples += ("let tail_a = (tail_s0 + tail_s1 + tail_s2 + tail_s3)/4\n"
                "let vhi = (vhi_s0 + vhi_s1 + vhi_s2 + vhi_s3)/4\n"
                "let vlo = (vlo_s0 + vlo_s1 + vlo_s2 + vlo_s3)/4\n"
                "print tail_a vhi vlo\n")
    txt = f"""* tail-current bench, {env.corner}, {tag}
.param res_scale=1 cap_scale=1 wire_scale=1 wire_scale_group=1
.include {env.header}
.include {netlist}
.param vsup={{vdd - {drop}}}
Vdda vdda 0 {{vsup}}
Vdd_b vdda_b 0 {{vsup}}
Vdd_m vdda_m 0 {{vsup}}
Vterm vterm 0 {{vsup}}
Iref 0 iref 100u
Xb iref vbn vdda_b 0 bias
Xm a_p a_n b_p b_n ck_p ck_n vbn out_p out_n vdda_m 0 cmlmux
* pad 150 fF per side, channel termination 50 ohm per side to a clean vdd
Cpad_p out_p 0 {{150f*cap_scale}}
Cpad_n out_n 0 {{150f*cap_scale}}
Rch_p out_p vterm 50
Rch_n out_n vterm 50
Vckp ck_p 0 pulse({ck})
Vckn ck_n 0 pulse({ckb})
Vap a_p 0 {vp}
Van a_n 0 {vn}
Vbp b_p 0 {wp}
Vbnn b_n 0 {wn}
* operating point by gmin stepping from the start: with some seeds the first direct Newton
* step met a singular matrix at the bias's OTA reference node (ss_cold, tail_s8), and the
* shared run() rightly fails any run that logs one
.options noopiter
.save all @{TAIL_LINE}[vdssat]
.tran 0.5p {t_end:.4e}
.control
run
let vds_line = {drain} - {source}
wrdata tail_{tag}_vds.txt vds_line @{TAIL_LINE}[vdssat]
let vd = v(out_p) - v(out_n)
let itail = -i(Vdd_m) - i(Vterm)
let pbias = -i(Vdd_b)*{vdd} + 100u*v(iref)
let pmux = itail*{vdd}
meas tran tail_avg avg itail from={t_zeros - 4 * T:.5e} to={t_zeros:.5e}
{samples}meas tran vbn_end avg v(vbn) from={t_zeros - 4 * T:.5e} to={t_zeros:.5e}
meas tran vbn_pp pp v(vbn) from={t_zeros - 4 * T:.5e} to={t_zeros:.5e}
meas tran pbias_w avg pbias from={t_ones:.5e} to={t_end:.5e}
meas tran pmux_w avg pmux from={t_ones:.5e} to={t_end:.5e}
meas tran qckp integ i(Vckp) from={t_zeros - 4 * T + UI - T_EDGE / 2:.5e} to={t_zeros - 3 * T - T_EDGE / 2:.5e}
meas tran qckn integ i(Vckn) from={t_zeros - 4 * T - T_EDGE / 2:.5e} to={t_zeros - 4 * T + UI - T_EDGE / 2:.5e}
let sw = vhi - vlo
let l20 = vlo + 0.2*sw
let l80 = vlo + 0.8*sw
let h20 = vhi - 0.2*sw
let h80 = vhi - 0.8*sw
meas tran trise trig vd val=$&l20 rise=1 from={t_alt - UI / 2:.5e} targ vd val=$&l80 rise=1 from={t_alt - UI / 2:.5e}
meas tran tfall trig vd val=$&h20 fall=1 from={t_alt + UI / 2:.5e} targ vd val=$&h80 fall=1 from={t_alt + UI / 2:.5e}
echo "analysis done"
.endc
.end
"""
    return txt


def step_deck(env, netlist):
    vdd = env.vdd
    drain, source = tail_line_nodes(Path(netlist).read_text())
    low = vdd - VDDA_STEP
    states = []
    for tag, level in (("hi", vdd), ("lo", low)):
        states.append(f"""alter Vdd_b dc = {level:.6f}
alter Vdd_m dc = {level:.6f}
op
let itail_{tag} = -i(Vdd_m) - i(Vterm)
let x_{tag} = {drain} - {source}
let vdsat_{tag} = @{TAIL_LINE}[vdssat]
print itail_{tag} x_{tag} vdsat_{tag}""")
    body = "\n".join(states)
    return f"""* tail-current bench, vdda step, {env.corner}
.param res_scale=1 cap_scale=1 wire_scale=1 wire_scale_group=1
.include {env.header}
.include {netlist}
Vdd_b vdda_b 0 {vdd}
Vdd_m vdda_m 0 {vdd}
Vterm vterm 0 {vdd}
Iref 0 iref 100u
Xb iref vbn vdda_b 0 bias
Xm a_p a_n b_p b_n ck_p ck_n vbn out_p out_n vdda_m 0 cmlmux
Cpad_p out_p 0 {{150f*cap_scale}}
Cpad_n out_n 0 {{150f*cap_scale}}
Rch_p out_p vterm 50
Rch_n out_n vterm 50
* clocks held with pair a selected, a = b = 1
Vckp ck_p 0 0
Vckn ck_n 0 {vdd}
Vap a_p 0 {vdd}
Van a_n 0 0
Vbp b_p 0 {vdd}
Vbnn b_n 0 0
.options noopiter
.control
{body}
echo "analysis done"
.endc
.end
"""


def vdda_step(env, netlist):
    """Tail current change for VDDA_STEP of the cells' vdda, from two operating points."""
    path = env.dir / "tail_vdda_step.sp"
    path.write_text(step_deck(env, netlist))
    log = run(path, env.dir)
    if "analysis done" not in log:
        raise SystemExit("vdda step: analysis did not finish")
    m = measures(log, ["itail_hi", "itail_lo", "x_hi", "x_lo", "vdsat_hi", "vdsat_lo"])
    try:
        per = per_step(m["itail_hi"], m["itail_lo"], "vdda step")
    except ValueError as e:
        raise SystemExit(str(e))
    return per, m


NAMES = ["tail_avg", "tail_a", "vhi", "vlo", "vbn_end", "vbn_pp", "pbias_w", "pmux_w", "trise",
         "tfall", "qckp", "qckn"]


def one(env, netlist, tag, drop=0.0):
    path = env.dir / f"tail_{tag}.sp"
    path.write_text(deck(env, netlist, tag, drop))
    log = run(path, env.dir)
    if "analysis done" not in log:
        raise SystemExit(f"{tag}: analysis did not finish")
    m = measures(log, NAMES)
    return m


def tail_spare(env, netlist):
    """Least spare Vds of the tail with the supplies SUPPLY_DROP low, in volts."""
    m = one(env, netlist, "supply_low", SUPPLY_DROP)
    t, cols = read_wrdata(env.dir / "tail_supply_low_vds.txt")
    if cols.shape[1] != 2:
        raise SystemExit("tail_supply_low_vds.txt: expected Vds and vdssat columns")
    try:
        spare = spare_vds(t, cols[:, 0], cols[:, 1], windows())
    except ValueError as e:
        raise SystemExit(f"tail spare Vds: {e}")
    inside = np.zeros(len(t), bool)
    for a, b in windows():
        inside |= (t >= a) & (t <= b)
    print(f"# supply low: tail Vds median {np.median(cols[inside, 0]):.4f} V, least "
          f"{cols[inside, 0].min():.4f} V; vdssat median {np.median(cols[inside, 1]):.4f} V")
    return spare, m


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--seeds", type=int, default=len(SEEDS))
    ap.add_argument("--view", default="blocks",
                    help="blocks (transistors) or blocks/beh (behavioural; no device lines, so "
                         "the seeds change nothing)")
    args = ap.parse_args()
    env = Env("tail", args.corner, view=args.view, cells=["bias", "cmlmux"])
    base = env.netlist.read_text()
    m0 = one(env, env.netlist, "nominal")
    print("# nominal run done", flush=True)
    spare, m_low = tail_spare(env, env.netlist)
    print(f"# supply-low run done ({SUPPLY_DROP * 1e3:.0f} mV below vdd): tail "
          f"{m_low['tail_a'] * 1e3:.3f} mA, vbn {m_low['vbn_end']:.4f} V", flush=True)
    try:
        per_supplies = per_step(m0["tail_a"], m_low["tail_a"], "supply-low run") \
            * VDDA_STEP / SUPPLY_DROP
    except ValueError as e:
        raise SystemExit(str(e))
    cpu0 = sum(sec for _, sec in CPU)
    per_vdda, ms = vdda_step(env, env.netlist)
    step_cpu = sum(sec for _, sec in CPU) - cpu0
    print(f"# vdda step done: tail {ms['itail_hi'] * 1e3:.4f} mA at vdda {env.vdd:.3f} V, "
          f"{ms['itail_lo'] * 1e3:.4f} mA at {env.vdd - VDDA_STEP:.3f} V; tail Vds "
          f"{ms['x_hi']:.4f} and {ms['x_lo']:.4f} V against vdssat {ms['vdsat_hi']:.4f} and "
          f"{ms['vdsat_lo']:.4f} V; {step_cpu:.1f} CPU s", flush=True)
    tails, swings = [], []
    names = list(SEEDS)[:args.seeds]
    if len(names) < 8:
        raise SystemExit("at least 8 named seeds are needed")
    for name in names:
        net = env.dir / f"cells_{name}.spice"
        net.write_text(with_mismatch(base, SEEDS[name]))
        m = one(env, net, name)
        tails.append(m["tail_a"] * 1e3)
        swings.append((m["vhi"] - m["vlo"]) * 1e3)
        print(f"# seed {name} ({SEEDS[name]}): tail {tails[-1]:.3f} mA, "
              f"swing {swings[-1]:.1f} mVppd, vbn {m['vbn_end']:.4f} V", flush=True)
    print(f"# corner {env.corner}; mismatch: delvtrand on every device line, sigma 10 mV, "
          f"{len(names)} named seeds; 3sigma_low = mean - 3 x sample std over the seeds")
    print(f"# time-average tail over the last 4 periods of the ones run, select crossovers "
          f"included: {m0['tail_avg'] * 1e3:.3f} mA (nominal)")
    print(f"# vbn {m0['vbn_end']:.4f} V, vbn ripple {m0['vbn_pp'] * 1e3:.2f} mVpp (nominal)")
    print(f"tail_ma_nominal = {m0['tail_a'] * 1e3:.4f}")
    print(f"tail_ma_3sigma_low = {statistics.mean(tails) - 3 * statistics.stdev(tails):.4f}")
    print(f"swing_mvppd_nominal = {(m0['vhi'] - m0['vlo']) * 1e3:.2f}")
    print(f"swing_mvppd_3sigma_low = {statistics.mean(swings) - 3 * statistics.stdev(swings):.2f}")
    print(f"edge_20_80_ps = {max(m0['trise'], m0['tfall']) * 1e12:.2f}")
    print(f"bias_mw = {m0['pbias_w'] * 1e3:.4f}")
    print(f"cmlmux_mw = {m0['pmux_w'] * 1e3:.4f}")
    print(f"ck_p_load_ff = {-m0['qckp'] / env.vdd * 1e15:.2f}")
    print(f"ck_n_load_ff = {-m0['qckn'] / env.vdd * 1e15:.2f}")
    print(f"tail_spare_vds_mv = {spare * 1e3:.1f}")
    print(f"tail_ma_per_10mv_vdda = {per_vdda:.4f}")
    print(f"tail_ma_per_10mv_supplies = {per_supplies:.4f}")
    print(f"vdda_step_cpu_s = {step_cpu:.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    main()
