#!/usr/bin/env python3
"""Channel bench ("tickcleantx: architecture", Benches: channel). A command bench, no corners:
the channel is a package and board fixture that no die corner moves.

Two ngspice runs of one netlist, benches/channel/channel.sp, between 100 ohm differential ports
(50 ohm per side at the source and at the load):
  ac    .op for the DC transfer, then an ac sweep 20 MHz .. 200 GHz in 20 MHz steps.
        loss_db = -SDD21 in dB at 8 GHz, by an ngspice .meas on a gain-2 probe
        (SDD21 = 2 Vout_diff / Vsource_diff for a source matched to the reference).
  tran  one 62.5 ps UI pulse (1 V differential EMF, 12.5 ps 0-100 % linear edges) through the
        same ports, max step 0.25 ps.
pulse_err_pct: the source pulse's exact spectrum (a trapezoid: product of two sincs) times the
transfer from the ac run, inverse-FFT'd on a 0.5 ps grid (zero above 200 GHz; period
1/20 MHz = 50 ns); the transient is interpolated onto the same grid over 0 .. 4 ns.
error = max |tran - ifft| / max |tran| * 100. No time shift is applied: both start at t = 0.

Prints `name = number` lines: loss_db, pulse_err_pct, and also delay_ps (pulse peak time minus
the source pulse's centre), pulse_peak (peak of the far-end differential pulse per volt of
differential EMF), zdiff_ohm (|differential input impedance| at 8 GHz, far end terminated),
sdd11_db (at 8 GHz). Exits non-zero when a run or a measure fails.

Run folder: $SIGNOFF_DIR when set, else build/channel/.
    python3 benches/channel/channel_bench.py
"""
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
from benches.common.spice import run, measures  # noqa: E402

ROOT = HERE.parents[1]
CHANNEL = HERE / "channel.sp"

DF = 20e6              # ac step: sets the inverse FFT's period, 1/DF = 50 ns
FMAX = 200e9           # ac sweep top
DT = 0.5e-12           # comparison grid
UI = 62.5e-12          # 16 Gb/s
TR = 12.5e-12          # source edge, 0-100 % linear (10 ps 10-90 %)
T0 = 50e-12            # source pulse starts rising here
TSTOP = 4e-9           # transient span, also the comparison span
TMAX = 0.25e-12        # transient max step

PORTS = f"""\
.include {CHANNEL}
* 100 ohm differential ports: 50 ohm per side at source and load
Rsp sp inp 50
Rsn sn inn 50
Xch inp inn outp outn channel
Rlp outp 0 50
Rln outn 0 50
* probe: SDD21 = 2*Vout_diff / Vsrc_diff
Esdd21 sdd21 0 outp outn 2
"""


def run_dir():
    d = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "channel"
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text("set num_threads=1\n")
    return d


def ac_deck():
    npts = int(round((FMAX - DF) / DF)) + 1
    return f"""* channel bench: SDD21 and DC transfer
{PORTS}
Vsp sp 0 dc 0.5 ac 0.5
Vsn sn 0 dc -0.5 ac 0.5 180
.control
set num_threads=1
op
let h0 = (v(outp)-v(outn))/(v(sp)-v(sn))
print h0
ac lin {npts} {DF:g} {FMAX:g}
meas ac sdd21_db find vdb(sdd21) at=8e9
meas ac sdd21_ph find vp(sdd21) at=8e9
let zd = (v(inp)-v(inn))/((v(sp)-v(inp))/50)
let zdm = mag(zd)
let s11 = (zd-100)/(zd+100)
let s11db = db(s11)
meas ac zdiff find zdm at=8e9
meas ac s11_db find s11db at=8e9
let hr = real(v(sdd21))/2
let hi = imag(v(sdd21))/2
wrdata ac_h.dat hr hi
.endc
.end
"""


def tran_deck():
    a = 0.5
    t1, t2, t3, t4 = T0, T0 + TR, T0 + UI, T0 + UI + TR
    pwl = f"0 0 {t1:g} 0 {t2:g} {{A}} {t3:g} {{A}} {t4:g} 0"
    return f"""* channel bench: single-UI pulse
{PORTS}
Vsp sp 0 pwl({pwl.replace('{A}', str(a))})
Vsn sn 0 pwl({pwl.replace('{A}', str(-a))})
.control
set num_threads=1
tran {TMAX:g} {TSTOP:g} 0 {TMAX:g}
meas tran vpk max v(sdd21)
let vd = v(outp)-v(outn)
wrdata tran_v.dat vd
.endc
.end
"""


def source_spectrum(f):
    """Exact spectrum of the 1 V trapezoid (rect of width UI convolved with rect of width TR,
    area UI), 50 % points at T0 + TR/2 and T0 + UI + TR/2."""
    tc = T0 + TR / 2 + UI / 2
    return UI * np.sinc(f * UI) * np.sinc(f * TR) * np.exp(-2j * np.pi * f * tc)


def read_cols(path, ncols):
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[1] < 2 * ncols:
        raise SystemExit(f"{path}: unexpected wrdata shape {a.shape}")
    return a[:, 0], [a[:, 2 * i + 1] for i in range(ncols)]


def run_ac(d):
    deck = d / "ch_ac.sp"
    deck.write_text(ac_deck())
    log = run(deck, d)
    m = measures(log, ["h0", "sdd21_db", "zdiff", "s11_db"])
    f, (hr, hi) = read_cols(d / "ac_h.dat", 2)
    h = hr + 1j * hi
    if len(f) < 2 or abs(f[1] - f[0] - DF) > 1e-3 * DF or abs(f[0] - DF) > 1e-3 * DF:
        raise SystemExit("ac sweep grid is not the expected linear grid")
    if not np.all(np.isfinite(h)):
        raise SystemExit("ac transfer has non-finite points")
    return m, f, h


def run_tran(d):
    deck = d / "ch_tran.sp"
    deck.write_text(tran_deck())
    log = run(deck, d)
    m = measures(log, ["vpk"])
    t, (v,) = read_cols(d / "tran_v.dat", 1)
    if t[-1] < TSTOP * (1 - 1e-6):
        raise SystemExit(f"transient stopped at {t[-1]:g} s before {TSTOP:g} s")
    return m, t, v


def ifft_pulse(f, h, h0):
    """Far-end pulse from the ac transfer: y = IFFT(H X) on the DT grid."""
    n = int(round(1 / (DF * DT)))
    h = np.asarray(h, dtype=complex)
    if not len(h) or len(h) > n // 2 or not np.all(np.isfinite(h)) or not np.isfinite(h0):
        raise SystemExit(f"transfer of {len(h)} points (want 1 to {n // 2}, finite)")
    k = np.arange(n // 2 + 1)
    fk = k * DF
    hk = np.zeros(len(k), complex)
    hk[0] = h0
    hk[1:len(h) + 1] = h                     # f[i] = (i+1) DF
    y = np.fft.irfft(hk * source_spectrum(fk) / DT, n)
    return np.arange(n) * DT, y


def pulse_compare(t, v, ti, yi):
    """The transient pulse and the ac one on the DT grid over 0 .. TSTOP: the grid, both
    pulses, the transient's peak and the largest difference as a share of it (percent)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or len(t) < 2 or not np.all(np.isfinite(v)) or t[-1] < TSTOP * (1 - 1e-6):
        raise SystemExit("transient pulse missing, ragged or short")
    grid = ti[ti <= TSTOP]
    yt = np.interp(grid, t, v)
    yf = yi[:len(grid)]
    peak = np.max(np.abs(yt))
    if not peak > 0:
        raise SystemExit("transient pulse response is empty")
    return grid, yt, yf, peak, np.max(np.abs(yt - yf)) / peak * 100


def loss(sdd21_db):
    """Insertion loss (dB, positive) from SDD21 in dB; a passive channel has no gain."""
    if not np.isfinite(sdd21_db) or sdd21_db > 0:
        raise SystemExit(f"SDD21 of {sdd21_db} dB: not a passive channel's")
    return -sdd21_db


def pulse_delay(grid, yt):
    """Peak time of the far-end pulse less the source pulse's centre (s)."""
    return grid[np.argmax(yt)] - (T0 + TR / 2 + UI / 2)


def main():
    d = run_dir()
    mac, f, h = run_ac(d)
    mtr, t, v = run_tran(d)
    ti, yi = ifft_pulse(f, h, mac["h0"])
    grid, yt, yf, peak, err = pulse_compare(t, v, ti, yi)
    # the gain-2 probe's peak must agree with the written waveform (a cross-check of the data path)
    if abs(mtr["vpk"] / 2 - np.max(v)) > 1e-3 * peak:
        raise SystemExit("transient measure and written waveform disagree")
    np.savetxt(d / "pulse_cmp.dat", np.column_stack([grid, yt, yf]),
               header="t tran ifft (V per V of differential EMF)")
    print(f"loss_db = {loss(mac['sdd21_db']):.4f}")
    print(f"pulse_err_pct = {err:.4f}")
    print(f"delay_ps = {pulse_delay(grid, yt) * 1e12:.2f}")
    print(f"pulse_peak = {peak:.4f}")
    print(f"zdiff_ohm = {mac['zdiff']:.2f}")
    print(f"sdd11_db = {mac['s11_db']:.2f}")


if __name__ == "__main__":
    main()
