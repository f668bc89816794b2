"""Bench sources of the lane ("tickcleantx: architecture", Data path and clocks).

Each clock comes through 50 ohm with 20 ps 10-90 % edges, rail to rail on {vdd}: ck8
(differential, 8 GHz), the 2 GHz quadrature I, Ib, Q, Qb (Q lags I by 90 degrees) and cks
(0.97 GHz, single-ended). iref is 100 uA into the bias pin. vdda and vddd are {vdd} plus their
own seeded noise: uniform within +-10 mV (20 mVpp), a new value every 20 ps, linear between.
"""
import numpy as np

from benches.cosim.cosim import TCO_SLOW, prbs7_bits

UI = 62.5e-12            # 16 Gb/s
T8 = 125e-12             # 8 GHz
T2 = 500e-12             # 2 GHz
TS = 1 / 0.97e9          # sampler clock, incommensurate with the data
EDGE = 20e-12 / 0.8      # 0-100 % ramp of a 20 ps 10-90 % edge
NOISE_STEP = 20e-12
NOISE_AMP = 10e-3
SEEDS = {"vdda": 1101, "vddd": 2202}   # named fixed seeds of the supply noise


def _pulse(name, node, vdd, period, delay, invert=False):
    lo, hi = (vdd, 0.0) if invert else (0.0, vdd)
    pw = period / 2 - EDGE
    return (f"V{name} {name}_s 0 PULSE({lo} {hi} {delay:.4e} {EDGE:.4e} {EDGE:.4e} "
            f"{pw:.4e} {period:.4e})\nR{name} {name}_s {node} 50\n")


def clocks(vdd, t8_delay=30e-12, t2_delay=60e-12, parts=("ck8", "ck2", "cks", "iref")):
    """ck8 on ckin_p/ckin_n, the 2 GHz quadrature on i_p/i_n/q_p/q_n, cks; all through 50 ohm.
    iref is 100 uA into the bias pin. parts picks the sources a bench needs."""
    s = "* bench clocks, each through 50 ohm with 20 ps 10-90 % edges\n"
    if "ck8" in parts:
        s += _pulse("ck8p", "ckin_p", vdd, T8, t8_delay)
        s += _pulse("ck8n", "ckin_n", vdd, T8, t8_delay, invert=True)
    if "ck2" in parts:
        s += _pulse("ckip", "i_p", vdd, T2, t2_delay)
        s += _pulse("ckin", "i_n", vdd, T2, t2_delay, invert=True)
        s += _pulse("ckqp", "q_p", vdd, T2, t2_delay + T2 / 4)
        s += _pulse("ckqn", "q_n", vdd, T2, t2_delay + T2 / 4, invert=True)
    if "cks" in parts:
        s += _pulse("cks", "cks", vdd, TS, 77e-12)
    if "iref" in parts:
        s += "Iref vref_clean iref 100u\nVref_clean vref_clean 0 {vdd}\n"
    return s


def supply(name, node, vdd, t_stop, noise=True, ramp=None):
    """A supply source: {vdd} plus seeded uniform noise (+-10 mV, 20 ps steps, linear between).
    With ramp, it rises from 0 over that time first (a power-up from zero) and the noise
    follows, unchanged, from the first step after the ramp."""
    if not noise:
        return f"V{name} {node} 0 {vdd}\n"
    rng = np.random.default_rng(SEEDS[name])
    n = int(np.ceil(t_stop / NOISE_STEP)) + 2
    v = vdd + rng.uniform(-NOISE_AMP, NOISE_AMP, n)
    v[0] = vdd                                  # the operating point sees the nominal supply
    pts = [(i * NOISE_STEP, x) for i, x in enumerate(v)]
    if ramp:
        pts = [(0.0, 0.0), (ramp, vdd)] + [(t, x) for t, x in pts if t > ramp]
    pts = " ".join(f"{t:.4e} {x:.5f}" for t, x in pts)
    lines = [f"V{name} {node} 0 DC {vdd} PWL("]   # DC: the operating point (PWL alone fails it)
    words = pts.split()
    for i in range(0, len(words), 16):
        lines.append("+ " + " ".join(words[i:i + 16]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def code_sources(prefix, nodes, value, vdd, start=None, t_switch=100e-12):
    """Digital code on nodes (MSB first), CMOS levels. With `start`, the code holds `start` at
    the operating point and moves to `value` at t_switch (a 20 ps edge), so that runs at
    different codes share one operating point."""
    nbits = len(nodes)
    s = ""
    for i, n in enumerate(nodes):
        bit = (value >> (nbits - 1 - i)) & 1
        if start is None:
            s += f"V{prefix}{i} {n} 0 {vdd if bit else 0}\n"
        else:
            b0 = (start >> (nbits - 1 - i)) & 1
            v0, v1 = (vdd if b0 else 0), (vdd if bit else 0)
            s += (f"V{prefix}{i} {n} 0 PWL(0 {v0} {t_switch:.4e} {v0} "
                  f"{t_switch + 20e-12:.4e} {v1})\n")
    return s


def receiver(vdd):
    """The bench receiver: 50 ohm per side to a clean {vdd}, 150 fF per side (a bench fixture,
    not scaled with the die's corners)."""
    return ("* bench receiver\nVrx vrx 0 {vdd}\nRrx_p far_p vrx 50\nRrx_n far_n vrx 50\n"
            "Crx_p far_p 0 150f\nCrx_n far_n 0 150f\n")


def held_code(prefix, nodes, value, vdd, r_source=1e3, c_pin=5e-15):
    """Code bits from DC sources (MSB first) through a 1 kohm, 5 fF edge: the alignment bench
    alters these sources between steps of one transient, and the RC gives each change a 5 ps
    time constant instead of a step."""
    nbits = len(nodes)
    s = ""
    for i, n in enumerate(nodes):
        bit = (value >> (nbits - 1 - i)) & 1
        s += (f"V{prefix}{i} {n}_src 0 DC {vdd if bit else 0}\n"
              f"R{prefix}{i} {n}_src {n} {r_source:g}\nC{prefix}{i} {n} 0 {c_pin:g}\n")
    return s


def code_alters(prefix, nodes, value, vdd):
    """ngspice alter commands that set the held_code sources to value."""
    nbits = len(nodes)
    return [f"alter V{prefix}{i} dc={vdd if (value >> (nbits - 1 - i)) & 1 else 0}"
            for i in range(nbits)]


def timed_code(prefix, nodes, steps, vdd, edge=20e-12):
    """Code bits (MSB first) as PWL sources: steps lists (time, code), the first at time 0."""
    nbits = len(nodes)
    s = ""
    for i, n in enumerate(nodes):
        pts, last = [], None
        for t, code in steps:
            v = vdd if (code >> (nbits - 1 - i)) & 1 else 0.0
            if last is None:
                pts.append((0.0, v))
            elif v != last:
                pts += [(t, last), (t + edge, v)]
            last = v
        s += f"V{prefix}{i} {n} 0 PWL(" + " ".join(f"{t:.5e} {v:g}" for t, v in pts) + ")\n"
    return s


# tx_core's d after ck0 or ck180 as the lane co-simulates it: 1 ps adc_bridge and the routed
# slow-corner clock-to-output
DATA_LAUNCH = 1e-12 + TCO_SLOW[0] * 1e-12
DATA_EDGE = EDGE


def data_levels(bits, n_cycles):
    """Bit of each d pin in each 2 GHz cycle, as tx_core's 16:8 serialiser sends a bit stream:
    cycle m carries bits 8m .. 8m+7 with d[j] = bit 8m + j (d[2k] to mux E window k, d[2k+1]
    to mux O window k). Returns an array of n_cycles rows and 8 columns."""
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or len(bits) < 8 * n_cycles:
        raise ValueError(f"{len(bits)} bits for {n_cycles} cycles of 8")
    if np.any((bits != 0) & (bits != 1)):
        raise ValueError("bits must be 0 or 1")
    return bits[:8 * n_cycles].reshape(n_cycles, 8)


def data_points(levels, pin, launch=DATA_LAUNCH, edge=DATA_EDGE, period=T2):
    """(x, level) corners of one d pin against time from a ck0 rise at x = 0: d[7:4] of cycle m
    launch at ck0's rise m, d[3:0] of cycle m half a period earlier at ck180's rise. Low before
    the first launch, as after tx_core's reset."""
    start = 0.0 if pin >= 4 else -period / 2
    pts, last = [(start - period, 0)], 0
    for m, row in enumerate(levels):
        x = start + m * period + launch
        if row[pin] != last:
            pts += [(x, last), (x + edge, int(row[pin]))]
            last = int(row[pin])
    return pts


def data_sources(vdd, t_stop, t_ck0, r_source=50.0):
    """PRBS7 on d0..d7 as tx_core sends it, each pin from a PWL source through r_source (the
    bench's 50 ohm, 20 ps 10-90 % edges). The data is timed from a ck0 rise at t_ck0 (any
    rise: only its phase in the 2 GHz cycle counts), so that every pin launches DATA_LAUNCH
    after ck0 or ck180 as in the lane."""
    n = int(np.ceil(t_stop / T2)) + 2
    levels = data_levels(prbs7_bits(8 * n), n)

    # first launch a whole cycle after time zero, so that no corner lies before it
    t0 = t_ck0 % T2 + T2
    s = "* PRBS7 on the data pins, timed from ck0, each through the bench's source impedance\n"
    for pin in range(8):
        pts = [(max(x + t0, 0.0), lv) for x, lv in data_points(levels, pin)]
        pts.append((t0 + n * T2 + 1e-9, pts[-1][1]))
        pairs = [f"{t:.5e} {lv * vdd:g}" for t, lv in pts]
        lines = [" ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)]
        s += (f"Vd{pin} d{pin}_s 0 PWL(\n+ " + "\n+ ".join(lines) + ")\n"
              f"Rd{pin} d{pin}_s d{pin} {r_source:g}\n")
    return s
