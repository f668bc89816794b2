#!/usr/bin/env python3
"""Writes benches/channel/channel.sp: the package plus short board trace between the pad and
the bench receiver ("tickcleantx: architecture", Benches: channel).

The channel is a coupled RLGC ladder (P and N lines, mutual inductance K and coupling
capacitance between them) with skin loss as series parallel-R-L cells (R rising about as
sqrt(f)) and dielectric loss as shunt series-R-C cells (G rising about as f), followed by an
ideal T line per side (ngspice T element, rel=10) that carries the bulk delay: the ladder is
kept short (few sections, short per-section delay) so that it stays small inside the lane.

How the values are found (all here, in closed form or by a one-dimensional root):
  1. Skin cells: fixed corner frequencies, cell resistances from a non-negative least-squares
     fit of Re Z(f) to Rdc*sqrt(1 + f/f_delta) over 10 MHz..60 GHz.
  2. Dielectric cells: fixed corners, cell conductances from a non-negative least-squares fit
     of Re Y(f) to G0*(f/f0) over 100 MHz..60 GHz.
  3. Main L and plain C of a section: the odd-mode L and C that remain at 8 GHz after the cells'
     own reactive parts, so that the odd mode is 50 ohm with TD_SEC per section at 8 GHz.
  4. A single loss scale (conductor and dielectric together, split CONDUCTOR_SHARE) found by a
     root of the odd-mode SDD21 of the whole terminated channel (ABCD cascade of the ladder
     and the T line between 50 ohm ports) at 8 GHz = -TARGET_DB.
The bench (channel_bench.py) measures the generated netlist in ngspice; the figure here is
the design target only.

Run: python3 benches/channel/make_channel.py   (writes channel.sp beside this script)
"""
import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

HERE = Path(__file__).resolve().parent
OUT = HERE / "channel.sp"

# ---- design choices -------------------------------------------------------------------------
TARGET_DB = 6.15          # SDD21 at F0, middle of the 6.0..6.3 dB row
F0 = 8e9                  # Nyquist of 16 Gb/s
Z0 = 50.0                 # odd-mode impedance per side: 100 ohm differential
K_COUP = 0.10             # inductive and capacitive coupling coefficient (loosely coupled pair)
N_SEC = 8                 # ladder sections (<= 12: the ladder runs inside the transistor lane)
TD_SEC = 5e-12            # delay per section at F0: Bragg cutoff 1/(pi*TD_SEC) = 64 GHz
TD_T = 110e-12            # ideal T line behind the ladder: the bulk delay (about 150 ps in all)
RDC = 2.0                 # DC resistance per side, package plus board trace, ohm
CONDUCTOR_SHARE = 0.55    # share of the 8 GHz loss in the conductor (rest dielectric)
SKIN_CORNERS = [20e6, 150e6, 1.1e9, 8e9, 60e9]   # R-L cell corners, ratio ~7.5: R within ~2 %
DIEL_CORNERS = [0.5e9, 4e9, 30e9]                # R-C cell corners, ratio ~8: G within ~12 % over 0.3-40 GHz

W0 = 2 * math.pi * F0


def fit_skin(r_at_f0):
    """Cell resistances (per side, whole ladder) for R(f) = RDC*sqrt(1+f/fd), R(F0)=r_at_f0."""
    fd = F0 / ((r_at_f0 / RDC) ** 2 - 1)
    f = np.logspace(7, math.log10(60e9), 200)
    target = RDC * np.sqrt(1 + f / fd) - RDC
    fc = np.array(SKIN_CORNERS)
    x = (f[:, None] / fc[None, :]) ** 2
    a = x / (1 + x)                                 # Re of a cell / its R
    w = 1 / target                                  # relative error
    rk, _ = nnls(a * w[:, None], target * w)
    lk = rk / (2 * math.pi * fc)
    keep = rk > 1e-6
    return rk[keep], lk[keep], fd


def fit_diel(g_at_f0):
    """Cell conductances (odd mode, whole ladder) for G(f) = g_at_f0*f/F0."""
    f = np.logspace(8, math.log10(60e9), 200)
    target = g_at_f0 * f / F0
    fc = np.array(DIEL_CORNERS)
    x = (f[:, None] / fc[None, :]) ** 2
    a = x / (1 + x)                                 # Re of a cell / its 1/R
    w = 1 / target
    gk, _ = nnls(a * w[:, None], target * w)
    ck = gk / (2 * math.pi * fc)                    # C = 1/(2 pi fc R) = g/(2 pi fc)
    keep = gk > 1e-9
    return gk[keep], ck[keep]


def design(scale):
    """Section values (odd mode, one section) for a loss scale; scale 1 ~ a matched-line estimate
    of TARGET_DB split CONDUCTOR_SHARE / rest."""
    np_total = TARGET_DB / 8.686 * scale
    r_f0 = RDC + 2 * Z0 * np_total * CONDUCTOR_SHARE       # alpha_c = R/(2 Z0)
    g_f0 = 2 / Z0 * np_total * (1 - CONDUCTOR_SHARE)       # alpha_d = G Z0/2
    rk, lk, fd = fit_skin(r_f0)
    gk, ck = fit_diel(g_f0)
    n = N_SEC
    d = dict(rdc=RDC / n, rk=rk / n, lk=lk / n, gk=gk / n, ck=ck / n, fd=fd,
             r_f0=r_f0, g_f0=g_f0)
    # reactive parts of the cells at F0, then main L and plain C that leave Z0, TD_SEC at F0
    zc = 1j * W0 * d["lk"] * d["rk"] / (d["rk"] + 1j * W0 * d["lk"])
    yc = 1j * W0 * d["ck"] / (1 + 1j * W0 * d["ck"] / d["gk"])
    d["l_odd"] = Z0 * TD_SEC - np.sum(zc.imag) / W0
    d["c_odd"] = TD_SEC / Z0 - np.sum(yc.imag) / W0
    if d["l_odd"] <= 0 or d["c_odd"] <= 0:
        raise SystemExit("cells leave no room for the main L or C: change corners or TD_SEC")
    return d


def z_series(d, f):
    w = 2 * np.pi * f
    z = d["rdc"] + 1j * w * d["l_odd"]
    for r, l in zip(d["rk"], d["lk"]):
        z = z + 1j * w * l * r / (r + 1j * w * l)
    return z


def y_shunt(d, f):
    w = 2 * np.pi * f
    y = 1j * w * d["c_odd"]
    for g, c in zip(d["gk"], d["ck"]):
        y = y + 1j * w * c / (1 + 1j * w * c / g)
    return y


def sdd21(d, f):
    """Odd-mode S21 between 50 ohm ports (= SDD21 at 100 ohm): pi sections, then the T line."""
    f = np.atleast_1d(np.asarray(f, float))
    out = np.empty(f.shape, complex)
    for i, fi in enumerate(f):
        z, y = z_series(d, fi), y_shunt(d, fi)
        half = np.array([[1, 0], [y / 2, 1]])
        sec = half @ np.array([[1, z], [0, 1]]) @ half
        m = np.linalg.matrix_power(sec, N_SEC)
        bl = 2 * np.pi * fi * TD_T
        m = m @ np.array([[np.cos(bl), 1j * Z0 * np.sin(bl)], [1j * np.sin(bl) / Z0, np.cos(bl)]])
        a, b, c, dd = m.ravel()
        out[i] = 2 / (a + b / Z0 + c * Z0 + dd)
    return out


def fit():
    loss = lambda s: -20 * math.log10(abs(sdd21(design(s), F0)[0])) - TARGET_DB
    s = brentq(loss, 0.5, 1.5, xtol=1e-6)
    return design(s), s


def eng(x):
    return f"{x:.6g}"


def netlist(d, s):
    k = K_COUP
    # per side: L_odd = L (1-k); C_odd = Cg + 2 Cm with Cm = k (Cg + Cm)
    l_self = d["l_odd"] / (1 - k)
    cs = d["c_odd"] / (1 + k)
    cg, cm = (1 - k) * cs, k * cs
    fg, fm = cg / d["c_odd"], cm / d["c_odd"]          # dielectric cells split like the C
    z_even = Z0 * (1 + k) / (1 - k)
    il = -20 * math.log10(abs(sdd21(d, F0)[0]))
    L = []
    L.append("* GENERATED FILE: written by benches/channel/make_channel.py; edit that script, not this file.")
    L.append("* tickcleantx channel: package plus short board trace, coupled RLGC ladder + ideal T lines.")
    L.append(f"* Design target (the script's own ABCD model, not a simulation): SDD21 = -{il:.3f} dB at 8 GHz.")
    L.append("* The bench (benches/channel/channel_bench.py) measures it in ngspice.")
    L.append(f"* {N_SEC} pi sections of {TD_SEC*1e12:g} ps (odd mode at 8 GHz), then T lines of "
             f"{TD_T*1e12:g} ps; Zodd {Z0:g} ohm (100 ohm differential), Zeven {z_even:.1f} ohm in the ladder.")
    L.append(f"* Skin: R per side = {RDC:g}*sqrt(1+f/{d['fd']/1e6:.1f}MHz) ohm in all, "
             f"{d['r_f0']:.1f} ohm at 8 GHz; dielectric: G (odd) = {d['g_f0']*1e3:.2f} mS*(f/8GHz) in all.")
    L.append(f"* Loss scale {s:.4f} of the matched-line estimate; {CONDUCTOR_SHARE:.0%} conductor at 8 GHz.")
    L.append("* A fixture, not die: resistors and capacitors are NOT scaled by res_scale/cap_scale.")
    L.append("* No DC path to ground: every shunt branch holds a capacitor, so the common mode passes.")
    L.append(".subckt channel inp inn outp outn")

    def node(side, i):
        if i == 0:
            return "in" + side
        return f"{side}{i}"

    for i in range(N_SEC):
        L.append(f"* -- section {i+1}")
        for side in "pn":
            a, b = node(side, i), node(side, i + 1)
            L.append(f"R{side}dc{i} {a} {side}{i}_a {eng(d['rdc'])}  $ DC resistance, {RDC:g} ohm per side in all")
            L.append(f"L{side}{i} {side}{i}_a {side}{i}_c0 {eng(l_self)}  $ external L per side: Zodd {Z0:g} ohm, {TD_SEC*1e12:g} ps at 8 GHz")
            prev = f"{side}{i}_c0"
            for j, (r, l) in enumerate(zip(d["rk"], d["lk"])):
                nxt = b if j == len(d["rk"]) - 1 else f"{side}{i}_c{j+1}"
                fc = r / (2 * math.pi * l)
                L.append(f"R{side}s{i}_{j} {prev} {nxt} {eng(r)}  $ skin cell, corner {fc/1e9:.3g} GHz")
                L.append(f"L{side}s{i}_{j} {prev} {nxt} {eng(l)}  $ its internal inductance")
                prev = nxt
        L.append(f"K{i} Lp{i} Ln{i} {k:g}  $ mutual inductance between P and N")
    # shunt: half sections at both ends (pi sections)
    for i in range(N_SEC + 1):
        h = 0.5 if i in (0, N_SEC) else 1.0
        p, n = node("p", i), node("n", i)
        L.append(f"* -- shunt at node {i}" + (" (half)" if h < 1 else ""))
        L.append(f"Cpg{i} {p} 0 {eng(h*cg)}  $ P to ground, high-frequency part")
        L.append(f"Cng{i} {n} 0 {eng(h*cg)}  $ N to ground")
        L.append(f"Cm{i} {p} {n} {eng(h*cm)}  $ P-N coupling, Cm/(Cg+Cm) = {k:g}")
        for j, (g, c) in enumerate(zip(d["gk"], d["ck"])):
            fc = g / (2 * math.pi * c)
            for nm, a, bb, f in (("p", p, "0", fg), ("n", n, "0", fg), ("m", p, n, fm)):
                L.append(f"Rd{nm}{i}_{j} {a} d{nm}{i}_{j} {eng(1/(h*f*g))}  $ dielectric cell, corner {fc/1e9:.3g} GHz")
                L.append(f"Cd{nm}{i}_{j} d{nm}{i}_{j} {bb} {eng(h*f*c)}")
    L.append(f"* -- bulk delay: lossless line per side, {Z0:g} ohm, rel=10 (fewer breakpoints)")
    L.append(f"Tp {node('p', N_SEC)} 0 outp 0 z0={Z0:g} td={eng(TD_T)} rel=10")
    L.append(f"Tn {node('n', N_SEC)} 0 outn 0 z0={Z0:g} td={eng(TD_T)} rel=10")
    L.append(".ends channel")
    return "\n".join(L) + "\n"


def main():
    d, s = fit()
    OUT.write_text(netlist(d, s))
    il = -20 * math.log10(abs(sdd21(d, F0)[0]))
    print(f"wrote {OUT} (design target {il:.3f} dB at 8 GHz, loss scale {s:.4f})")


if __name__ == "__main__":
    main()
