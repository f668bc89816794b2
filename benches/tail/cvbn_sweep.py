#!/usr/bin/env python3
"""tickcleantx: vbn decoupling sweep"""
import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.common.spice import Env, run, measures  # noqa: E402
from benches.lane.sources import supply  # noqa: E402
from benches.tail import tail_bench as tb  # noqa: E402

CVBN = re.compile(r"^(Cvbn\s+vbn\s+vss\s+)\{[^}]*\}", re.M | re.I)
TAIL_LINE = re.compile(r"^Nt\d+\s+x\s+vbn\s+\S+\s+vss\s+nmos_lvt\b([^\n]*)", re.M | re.I)
IDS = "@n.xm.nt01[ids]"
GM = "@n.xm.nt01[gm]"


def tail_units(netlist):
    """Unit devices of the cmlmux's tail (lines on x times m); ids and gm are a unit's. In a
    stacked tail these are the upper devices, whose ids sum to the tail current and whose gm is
    taken from their own gate-source voltage, so gm times vbn's ripple overstates a stack's."""
    m = re.search(r"^\.subckt cmlmux .*?^\.ends", netlist, re.M | re.S | re.I)
    units = 0
    for rest in (TAIL_LINE.findall(m.group(0)) if m else []):
        mult = re.search(r"\bm=(\d+)", rest)
        units += int(mult.group(1)) if mult else 1
    if not units:
        raise SystemExit("no tail lines (Nt.. x vbn .. vss) in the cmlmux")
    return units


def with_cvbn(netlist, value, rz=None):
    """The cells' text with bias's vbn capacitor set to value (a SPICE number), and with rz
    ohms (x res_scale) in series with it when rz is given; an Rvbn line already in the bias
    is taken out first."""
    netlist, _ = re.subn(r"^Rvbn\s.*\n", "", netlist, flags=re.M | re.I)
    netlist = re.sub(r"^(Cvbn\s+)\S+(\s+vss\s)", r"\1vbn\2", netlist, flags=re.M | re.I)
    if rz is None:
        new = lambda m: m.group(1) + "{" + value + "*cap_scale}"
    else:
        new = lambda m: (f"Rvbn vbn vbn_z {{{rz}*res_scale}}\nCvbn vbn_z vss "
                         "{" + value + "*cap_scale}")
    text, n = CVBN.subn(new, netlist)
    if n != 1:
        raise SystemExit(f"expected one Cvbn line in the bias, found {n}")
    return text


def with_iref_rc(netlist, r, c):
    """The cells' text with r ohms and c farads in series from iref to vss inside the bias, in
    place of its Rzero and Czero and their node's wire load (none: as listed)."""
    if r is None:
        return netlist
    netlist, _ = re.subn(r"^\w+\s[^*\n]*\bizero\b.*\n", "", netlist, flags=re.M | re.I)
    if r == "open":
        return netlist
    zero = f"Rzero iref izero {{{r}*res_scale}}\nCzero izero vss {{{c}*cap_scale}}\n"
    text, n = re.subn(r"^(Cvbn\s.*\n)", lambda m: m.group(1) + zero, netlist, flags=re.M | re.I)
    if n != 1:
        raise SystemExit(f"expected one Cvbn line in the bias, found {n}")
    return text


def with_loop_break(netlist):
    """A copy of the bias subcircuit, bias_lg, whose replica tails' gates (both devices of a
    stack) are driven through a 1 F capacitor by a 1 V AC source and held at vbn's DC level
    through a 1 MH inductor."""
    m = re.search(r"^\.subckt bias .*?^\.ends bias\s*$", netlist, re.M | re.S | re.I)
    if not m:
        raise SystemExit("no bias subcircuit in the netlist")
    body = m.group(0).replace(".subckt bias ", ".subckt bias_lg ", 1)
    body = body.replace(".ends bias", ".ends bias_lg")
    body, n = re.subn(r"^(Nr[ts]\d+\s+\S+\s+)vbn(\s)", r"\1vbr\2", body, flags=re.M)
    if n == 0:
        raise SystemExit("no replica tail lines (Nrt) in the bias")
    tail = ("Lbrk vbn vbr 1meg\nCbrk vbr vinj 1\nVinj vinj vss dc 0 ac 1\n.ends bias_lg")
    return netlist + "\n" + body.replace(".ends bias_lg", tail) + "\n"


def noisy(deck_text, env, t_end):
    """The tail deck with vdda of bias and cmlmux from one supply carrying the lane's seeded
    noise; 0 V sources keep the bench's current probes."""
    src = supply("vdda", "vdda_n", env.vdd, t_end)
    out, n = re.subn(r"^Vdd_b vdda_b 0 \{vsup\}\nVdd_m vdda_m 0 \{vsup\}\n",
                     src + "Vdd_b vdda_b vdda_n 0\nVdd_m vdda_m vdda_n 0\n",
                     deck_text, flags=re.M)
    if n != 1:
        raise SystemExit("tail deck: vdda sources not found")
    return out


def transient(env, netlist, tag, with_noise):
    """The tail bench's nominal deck with vbn and tail ripple measures added."""
    units = tail_units(Path(netlist).read_text())
    text = tb.deck(env, netlist, tag)
    t_ones = tb.N_SETTLE * tb.T
    t_zeros = t_ones + tb.N_RUN * tb.T
    t_alt = t_zeros + tb.N_RUN * tb.T
    t_end = t_alt + tb.N_ALT * tb.T
    if with_noise:
        text = noisy(text, env, t_end)
    text = text.replace(".save all @", f".save all {IDS} {GM} @", 1)
    spans = {"data": (t_ones - 8 * tb.T, t_ones), "ones": (t_zeros - 4 * tb.T, t_zeros),
             "alt": (t_alt, t_end)}
    extra = f"let itl = {units}*{IDS}\nlet gml = {units}*{GM}\n"
    for name, (a, b) in spans.items():
        extra += (f"meas tran vbnpp_{name} pp v(vbn) from={a:.5e} to={b:.5e}\n"
                  f"meas tran itlpp_{name} pp itl from={a:.5e} to={b:.5e}\n"
                  f"meas tran itlav_{name} avg itl from={a:.5e} to={b:.5e}\n"
                  f"meas tran xpp_{name} pp v(xm.x) from={a:.5e} to={b:.5e}\n"
                  f"meas tran gm_{name} avg gml from={a:.5e} to={b:.5e}\n")
    text = text.replace('echo "analysis done"', extra + 'echo "analysis done"', 1)
    path = env.dir / f"tail_{tag}.sp"
    path.write_text(text)
    log = run(path, env.dir)
    if "analysis done" not in log:
        raise SystemExit(f"{tag}: analysis did not finish")
    names = tb.NAMES + [f"{k}_{s}" for s in spans
                        for k in ("vbnpp", "itlpp", "itlav", "xpp", "gm")]
    return measures(log, names)


def run_control(env, text, body, name):
    """Run a deck with its control block replaced by body; its log, or an exit if it stopped."""
    text = re.sub(r"^\.control\n.*?^\.endc$", f".control\n{body}echo \"analysis done\"\n.endc",
                  text, count=1, flags=re.M | re.S)
    path = env.dir / f"{name}.sp"
    path.write_text(text)
    log = run(path, env.dir)
    if "analysis done" not in log:
        raise SystemExit(f"{name}: analysis did not finish")
    return log


def loop_gain(env, netlist, tag):
    """Crossover frequency and phase margin of the bias loop, clocks held (pair a selected)."""
    net = env.dir / f"cells_{tag}_lg.spice"
    net.write_text(with_loop_break(netlist))
    text = tb.step_deck(env, net)
    text = re.sub(r"^Xb iref vbn vdda_b 0 bias$", "Xb iref vbn vdda_b 0 bias_lg", text,
                  count=1, flags=re.M)
    body = ("ac dec 40 1k 100g\n"
            "let tl = -v(vbn)/v(xb.vbr)\n"
            f"wrdata lg_{tag}.txt real(tl) imag(tl)\n")
    run_control(env, text, body, f"lg_{tag}")
    a = np.loadtxt(env.dir / f"lg_{tag}.txt")
    f, t = a[:, 0], a[:, 1] + 1j * a[:, 3]
    return margin(f, t)


def step(env, netlist, tag):
    """Overshoot of vbn, in % of its settled move, after a 2 % step of iref, clocks held."""
    text = tb.step_deck(env, netlist)
    text = re.sub(r"^Iref 0 iref 100u$", "Iref 0 iref pwl(0 100u 200p 100u 210p 102u)", text,
                  count=1, flags=re.M)
    body = ("tran 0.5p 6n\n"
            "meas tran v0 find v(vbn) at=190p\n"
            "meas tran v1 avg v(vbn) from=5n to=6n\n"
            "meas tran vmax max v(vbn) from=210p to=6n\n"
            "meas tran vmin min v(vbn) from=210p to=6n\n")
    log = run_control(env, text, body, f"step_{tag}")
    m = measures(log, ["v0", "v1", "vmax", "vmin"])
    move = m["v1"] - m["v0"]
    if abs(move) < 1e-6:
        raise SystemExit(f"{tag}: vbn did not move with the iref step")
    over = (m["vmax"] - m["v1"]) if move > 0 else (m["v1"] - m["vmin"])
    return 100.0 * over / abs(move), move


def margin(f, t):
    """Unity-gain frequency and phase margin (degrees) of a loop gain t(f), positive at DC."""
    mag = np.abs(t)
    if t[0].real <= 0 or mag[0] <= 1:
        raise SystemExit(f"loop gain at {f[0]:.3g} Hz is {t[0]:.3g}, not a positive gain above 1")
    below = np.nonzero(mag < 1)[0]
    if not len(below):
        raise SystemExit("loop gain stays above 1 up to the sweep's end")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(t)))
    x = (np.log(mag[k - 1])) / (np.log(mag[k - 1]) - np.log(mag[k]))
    fc = f[k - 1] * (f[k] / f[k - 1]) ** x
    ph = phase[k - 1] + x * (phase[k] - phase[k - 1])
    return fc, 180.0 + ph, mag[0]


def main():
    ap = argparse.ArgumentParser(description="bias loop margin, iref step and vbn ripple in the "
                                 "tail bench's deck against vbn's capacitor and the loop zero")
    ap.add_argument("--corner", nargs="+", default=["tt"])
    ap.add_argument("--caps", nargs="+", default=["20p", "5p", "2p", "1p"])
    ap.add_argument("--rz", nargs="+", default=[None],
                    help="series resistors of the capacitor, ohms (none: the capacitor alone)")
    ap.add_argument("--iref-rc", nargs="+", default=[None],
                    help="R:C pairs from iref to vss in place of Rzero and Czero, e.g. 1k:2p, "
                         "or open (none: as listed)")
    ap.add_argument("--noise", action="store_true",
                    help="vdda with the lane's seeded supply noise (20 mVpp, 20 ps steps)")
    ap.add_argument("--loop-only", action="store_true", help="loop gain only, no transient")
    a = ap.parse_args()
    rows = []
    for corner in a.corner:
        env = Env("cvbn", corner, cells=["bias", "cmlmux"])
        base = env.netlist.read_text()
        for value in a.caps:
            for rz in a.rz:
                rz = None if rz in (None, "none") else rz
                for rc in a.iref_rc:
                    rc = None if rc in (None, "none") else rc
                    rows += point(env, base, value, rz, rc, a)
    keys = list(rows[0])
    print("| " + " | ".join(keys) + " |")
    print("|" + "---|" * len(keys))
    for r in rows:
        print("| " + " | ".join(f"{r[k]:.4g}" if isinstance(r[k], float) else str(r[k])
                                for k in keys) + " |")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


def point(env, base, value, rz, rc, a):
    """Loop gain and, unless loop-only, the transient of one capacitor (and resistor)."""
    tag = (f"c{value}" + (f"_r{rz}" if rz else "") + (f"_i{rc.replace(':', '_')}" if rc else "")
           + ("_noise" if a.noise else ""))
    ri, ci = (rc.split(":") if ":" in rc else (rc, None)) if rc else (None, None)
    net = env.dir / f"cells_{tag}.spice"
    net.write_text(with_iref_rc(with_cvbn(base, value, rz), ri, ci))
    label = f"{env.corner}, {value} with {rz or 0} ohm, iref zero {rc or 'as listed'}"

    # loop gain and an iref step, clocks held
    fc, pm, dc = loop_gain(env, net.read_text(), tag)
    print(f"# {label}: loop gain {dc:.0f} at 1 kHz, crossover {fc / 1e6:.1f} MHz, "
          f"phase margin {pm:.1f} deg", flush=True)
    over, move = step(env, net, tag)
    print(f"# {label}: iref step of 2 %: vbn moves {move * 1e3:.2f} mV, overshoot {over:.0f} %",
          flush=True)
    row = {"corner": env.corner, "cvbn": value, "rz": rz or "0", "iref_rc": rc or "listed",
           "pm_deg": pm, "fc_mhz": fc / 1e6, "overshoot_pct": over}
    if a.loop_only:
        return [row]

    # transient with the clocks running
    m = transient(env, net, tag, a.noise)
    row.update({"tail_ma": m["tail_a"] * 1e3, "swing_mvppd": (m["vhi"] - m["vlo"]) * 1e3,
                "vbn_v": m["vbn_end"]})
    for s in ("data", "ones", "alt"):
        row[f"vbn_pp_mv_{s}"] = m[f"vbnpp_{s}"] * 1e3
        row[f"tail_pp_ua_{s}"] = m[f"itlpp_{s}"] * 1e6
        row[f"tail_avg_ma_{s}"] = m[f"itlav_{s}"] * 1e3
        row[f"x_pp_mv_{s}"] = m[f"xpp_{s}"] * 1e3
        row[f"gm_vbn_pp_ua_{s}"] = m[f"gm_{s}"] * m[f"vbnpp_{s}"] * 1e6
    print("# " + ", ".join(f"{k} {v:.4g}" if isinstance(v, float) else f"{k} {v}"
                           for k, v in row.items()), flush=True)
    return [row]


if __name__ == "__main__":
    main()
