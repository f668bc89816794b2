# tickcleantx datasheet

16 Gb/s NRZ transmitter slice, pre-layout, ASAP7 predictive FinFET models, low-threshold
devices, 0.7 V ±5 %, −40 to 105 °C. Every figure below names the run that made it; a figure
that no run made is not given. What is not met or not built yet stands in signoff/pending.

## Two changes from the source design

The source design is "20 Gb/s 0.13 µm CMOS Serial Link" (Chiang, Dally, Lee, Stanford
Computer Systems Laboratory): a 4:1-then-2:1 transmitter whose last stage alone is clocked by a
clean LC-oscillator clock.

1. **16 Gb/s, not 20 Gb/s.** 16 Gb/s is the half-rate limit here: the CML latch and 2:1 mux
   must run at 8 GHz on ASAP7 at 0.665 V, the slow supply.
2. **The clean clock comes from the bench, not from an LC oscillator.** The kit's models hold no
   inductor, so the clean two-phase 8 GHz clock is a bench source (through 50 Ω with 20 ps
   edges), buffered by clkbuf8.

## Conditions

| item | value |
|---|---|
| supply | vdda (driver, bias) and vddd (all else), 0.70 V typical, 0.665 V slow, 0.735 V fast; each with its own seeded noise, uniform ±10 mV (20 mVpp), a new value every 20 ps |
| corners | tt (0.70 V, 25 °C); ss_hot (0.665 V, 105 °C, R −15 %, C +15 %); ss_cold (0.665 V, −40 °C, R +15 %, C +15 %); ff_cold (0.735 V, −40 °C, R −15 %, C −15 %) |
| bench clocks | 8 GHz differential, 2 GHz quadrature, 0.97 GHz sampler clock: each through 50 Ω, 20 ps 10–90 % edges, rail to rail |
| reference current | 100 µA into the bias pin |
| load | pad 150 fF per side (ESD included); channel 6.15 dB SDD21 at 8 GHz (bench `channel`); bench receiver 50 Ω per side to a clean supply and 150 fF per side |
| wire loads | 0.15 fF on every net inside a leaf, 1 fF on every net between leaves, × cap_scale (× wire_scale, × wire_scale_group in the latch, output mux and clock buffer group) |
| data | PRBS7 from the logic (rtl/prbs.sv) through the co-simulated 16:8 stage (rtl/ser16to8.sv on Icarus by ngspice's d_cosim), 60 ps clock-to-output |

## Results

The whole lane on transistor leaves, from the sign-off run of `.ci/run` on a fresh clone of
main at commit c19817f (bench `lane`, `signoff run signoff/tickcleantx.toml`, 2026-12-19). The
far-end eye below is doc/eye_tt.png, drawn from that run's stored waveforms by
`python3 benches/lane/lane.py --replot RUN_FOLDER --plot doc/eye_tt.png`.

| figure | tt | tt, every wire load doubled | limit |
|---|---|---|---|
| PRBS7 errors at the bench receiver / bits compared | 0 / 129 | 0 / 129 | 0 / ≥ 127 |
| far-end eye height, mV | 181.4 | 180.2 | ≥ 70 |
| far-end eye width, UI | 0.836 | 0.848 | ≥ 0.55 |
| near-end swing, mVppd | 425.1 | 424.9 | ≥ 300 (judged at the slow corners) |
| near-end jitter pp against the 62.5 ps grid, ps (20 mVpp supply noise) | 2.03 | 1.77 | ≤ 9 (judged at the slow corners) |
| even-to-odd UI difference, untrimmed (dcc = 8), ps | 0.17 | | printed |
| energy, pJ/bit (all IP supplies, iref, and the receiver termination's share of the tail) | 0.418 | | ≤ 2.5 |
| power: vdda / vddd / iref / receiver termination, mW | 3.12 / 1.11 / 0.07 / 2.40 | | |
| retiming margin, mux transition to E1 / O1 closing edge, setup side, ps | 28.1 / 27.5 | | ≥ 20 (R1) |
| retiming margin, hold side, ps | 66.0 / 66.4 | | ≥ 20 (R1) |
| interpolator code found; bbpd at code − 1 / code + 1 (early fraction) | 14; early (0.75) / late (0.25) | | straddles (R5) |
| transistor sampler decisions against the pad's sign | 7 judged, 0 wrong | | 0 wrong |

ff_cold, same run: 0 errors over 129 bits, far eye 173.4 mV / 0.852 UI, near swing
391.3 mVppd, jitter 1.67 ps, untrimmed even-to-odd 0.33 ps, 0.457 pJ/bit, retiming setup
margins 62.7 / 62.1 ps, sampler 0 wrong.

At the slow corners the lane does not give its figures yet. At ss_hot the transistor
interpolator's phases stop (no replica edge, so the alignment run ends). At ss_cold the
interpolator runs at code 0 but its replica misses most rises at the codes near the turn; in
this run the alignment walked 14 runs to code 11 and the lane then gave 28 errors, 253 mVppd of
near swing, 40.6 ps of jitter and 2.8 ps of setup margin (E). Since this run, an alignment run
whose replica misses its rises fails at once (the ss_cold points now end in about 8 minutes
instead of 70), so the committed bench prints no ss_cold figure. These rows stand in signoff/pending with their reasons, and the interpolator's
second attempt, which runs at every corner on its own bench, was tried as a 2 + 4 + 1 candidate and is not yet in the tree; see doc/failures.md for the next
change.

The error count is an ideal slicer at the far-end eye's centre against PRBS7 over the bits
compared; it is a count over 129 bits of one seeded run, not an error rate. The supply noise
assumed is the bench's: uniform ±10 mV on each supply, a new value every 20 ps, seeds 1101
(vdda) and 2202 (vddd); no device mismatch is applied in the lane.

## Blocks

Figures of the leaf benches, each from the command named, on the leaf files as committed with
this datasheet (first-cut transistors). Corners as above; "—" where the bench was not run.

**cmlmux and bias** (`python3 benches/driver/driver_bench.py --corner C`: latches, bias, output
mux, pad, channel and receiver with ideal 8 GHz clocks and PRBS7 data; and
`python3 benches/tail/tail_bench.py --corner C`: ten named delvtrand seeds, sigma 10 mV, with the
clocks running)

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| far-end eye height, mV (driver bench) | 185.7 | 152.6 | 192.4 | 173.2 |
| far-end eye width, UI (driver bench) | 0.856 | 0.832 | 0.848 | 0.864 |
| pad edge 20–80 %, ps (driver bench) | 14.8 | 17.9 | 16.1 | 14.4 |
| tail current nominal / 3σ low, mA (tail bench) | 7.93 / 7.37 | 8.11 / 7.83 | 7.89 / 7.51 | see signoff |
| DC swing nominal / 3σ low, mVppd (tail bench) | 391.8 / 363.9 | 364.6 / 352.8 | 416.3 / 396.1 | see signoff |
| cmlmux power, mW (tail bench) | 5.03 | 5.69 | 4.98 | 5.03 |
| bias power, mW (tail bench) | 0.67 | 0.62 | 0.53 | 0.86 |

The tail device sits 38 mV below saturation at ss_cold (a hand operating point, not a bench);
the replica bias holds the current there. At each select edge the pair current dips (to about
4.6 mA at tt) or overlaps (to about 10 mA at ss_hot): the clocked tails switch through CMOS pass
gates; faster switching without a vbn-to-vss path is open.

**mux4 and rtlatch** (`python3 benches/retime/retime.py --corner C`: the mux window bench of
design review R2, inputs launched 60 ps after ck180 and ck0, into E1 and O1→O2 and a cmlmux)

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| mux clock-to-q mean / max, ps | 33.6 / 36.5 | 45.6 / 49.1 | 40.2 / 43.5 | 25.8 / 28.1 |
| transition to closing edge E / O, ps (R1) | 62.4 / 60.1 | 61.0 / 60.2 | 62.3 / 60.2 | 61.5 / 60.0 |
| latch output ready before its select, E / O, ps | 31.4 / 34.1 | 22.4 / 27.2 | 26.7 / 29.6 | 37.7 / 39.7 |
| mux transition may move late / early, ps | 48.1 / 68.8 | 44.4 / 70.0 | 44.4 / 71.3 | 51.3 / 66.9 |

**clkbuf8** (`python3 benches/clkbuf8/clkbuf8.py --corner C`, with latch and cmlmux loads)

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| trim step min / max, ps a code (1 ps target, ≤ 1.4 at ss) | 0.85 / 1.07 | 1.06 / 2.11 | — (operating point failed) | 0.39 / 0.54 |
| trim range code 0 − code 16, ps | 15.4 | 28.5 | — | 7.3 |
| even-to-odd at code 8, ps | 0.19 | 0.74 | — | 0.03 |
| supply-induced jitter pp, ps | 0.54 | 0.65 | — | — |
| power, mW | 0.58 | 0.49 | — | — |

The trim step follows device strength over corners (misses at ss_hot and ff_cold): a trim set by
resistors and capacitors alone is the fix proposed, not yet built.

**bbpd and sampler** (`python3 benches/bbpd/bbpd_tb.py --corner C`,
`python3 benches/sampler/sampler_tb.py --corner C`; no mismatch unless stated)

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bbpd offset, ps (≤ 3) | +0.6 | −0.3 | −0.1 | +1.1 |
| sampler offset, mV (0.5 mV steps) | −0.125 | −0.125 | −0.125 | −0.125 |
| sampler decisions wrong at ±20 / ±100 mV | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| sampler clock-to-q at 20 mV, ps | 48.1 | 67.6 | 59.7 | 35.0 |

With mismatch at tt (named seeds 1 and 2): bbpd offset 0.9 and 0.6 ps; sampler offset +13.5 and
+33.5 mV (it cancels in the duty calibration).

**pi** (`python3 benches/pi/pi_bench.py --corner C`)

| figure | tt | ss_hot | ss_cold |
|---|---|---|---|
| max step, ps (≤ 6) | — | run failed: phases stop after about 9 ns | 14.9 |
| reversals (0) | — | — | 24 |
| ps per code (3.906 nominal) | — | — | 3.909 |

The behavioural view meets both rows at tt (3.99 ps, 0 reversals). The transistor view's fine
switched capacitors are about twice too large at ss_cold, and at ss_hot its mixing nodes settle
below the first inverters' trip point; both are open (doc/failures.md).

**channel** (`python3 benches/channel/channel_bench.py`): SDD21 −6.15 dB at 8 GHz, pulse against
the inverse FFT of its own S21 0.0044 %, delay 157.5 ps, 101.7 Ω differential.
