# tickcleantx datasheet

tickcleantx is a 16 Gb/s NRZ transmitter slice for a port of a switch or retimer chip,
pre-layout, on the ASAP7 predictive FinFET models with low-threshold devices, at 0.7 V ±5 %
over −40 to 105 °C. Quarter-rate CMOS 4:1 muxes run on 2 GHz clocks from a phase
interpolator, and only the retiming latches and the CML 2:1 mux-driver see the clean two-phase
8 GHz clock, so every output edge is an edge of that clock. Every figure below names the run
that made it and whether it comes from the transistor schematic or the link model. Nothing here
is extracted from a layout. What is not met or not built yet stands in signoff/pending.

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
| supply | vdda (driver, bias) and vddd (all else), 0.70 V typical, 0.665 V slow, 0.735 V fast, each with its own seeded noise, uniform ±10 mV (20 mVpp), a new value every 20 ps |
| corners | tt (0.70 V, 25 °C), ss_hot (0.665 V, 105 °C, R −15 %, C +15 %), ss_cold (0.665 V, −40 °C, R +15 %, C +15 %), ff_cold (0.735 V, −40 °C, R −15 %, C −15 %) |
| bench clocks | 8 GHz differential, 2 GHz quadrature, 0.97 GHz sampler clock, each through 50 Ω with 20 ps 10–90 % edges, rail to rail |
| reference current | 100 µA into the bias pin |
| load | pad 150 fF per side (ESD included), channel 6.15 dB SDD21 at 8 GHz (bench `channel`), bench receiver 50 Ω per side to a clean supply and 150 fF per side |
| wire loads | 0.15 fF on every net inside a leaf, 1 fF on every net between leaves, × cap_scale (× wire_scale, and × wire_scale_group in the latch, output mux and clock buffer group) |
| data | PRBS7 from tx_core, through the 16:8 stage co-simulated on Icarus by ngspice's d_cosim, 60 ps clock-to-output |

## Bring-up

After you release rst_n, tx_core waits for the bias (1 µs), closes the alignment loop from the
code in MAN_PI, calibrates the duty trim from the code in MAN_DCC, and enters mission, where the
loop stays closed and tracks drift. Status bit 0 (mission) rises at the end. A failed step
sets its own flag (bits 4 to 7) and never reaches mission. You can skip training with the
manual bit of CTRL, and then pi_code and dcc come from MAN_PI and MAN_DCC. A write to RETRAIN
runs the duty calibration again without leaving the loop. doc/registers.md has the register
map, the status bits and the timing of the code bus.

The lane is judged at the codes that tx_core trains on the link model at each corner. The lane
bench first runs two short transistor simulations at the corner: the alignment path (clkbuf8,
pi, mux R with its dummy load, bbpd) with its code stepped, and the duty path (clkbuf8, the
latches, bias, cmlmux, pad and receiver) with the trim code stepped 0 to 16, plus the sampler's
offset. The model's bbpd and sampler stand-ins answer from these tables, with seeded supply
noise and a slow drift of ±5 % over 1 ms, while cocotb drives tx_core's RTL through its whole
training. The lane then runs tx_lane for 15 ns with tx_core co-simulated in manual mode at the
trained codes.

doc/training_trace.png shows one training at tt (made by
`python3 model/plot_training.py --params tests/cases/params_tt.json --seed 1 --start-code 64 --out doc/training_trace.png`,
on the parameters that the lane bench's tt run wrote): mission at 5.68 µs, pi_code 76, dcc 9.

## Results

The whole lane on transistor leaves, from the sign-off run of `.ci/run` on a fresh clone of
main at commit c33ccfe (2026-12-20, empty HOME; `signoff run signoff/tickcleantx.toml`, bench
`lane`). At each corner the lane ran at the codes that tx_core trained on the link model at that
corner. Errors are counted by an ideal slicer at the far-end eye's centre against PRBS7 over the
bits compared, in one seeded run: a count, not an error rate. The supply noise is the bench's
(uniform ±10 mV on each supply, a new value every 20 ps, seeds 1101 for vdda and 2202 for vddd),
and no device mismatch is applied in the lane.

| figure (transistor schematic unless marked) | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared | 0 / 127 | 0 / 127 | 0 / 127 | 0 / 129 | 0 / ≥ 127 |
| far-end eye height, mV | 185.0 | 147.1 | 189.1 | 175.3 | ≥ 70 |
| far-end eye width, UI | 0.844 | 0.804 | 0.836 | 0.852 | ≥ 0.55 |
| model far-end eye height, mV (model) | 181.1 | 156.9 | 188.3 | 172.8 |  |
| model far-end eye width, UI (model) | 0.824 | 0.812 | 0.820 | 0.828 |  |
| model against transistors, height / width, % | 2.1 / 2.4 | 6.7 / 1.0 | 0.4 / 1.9 | 1.4 / 2.8 | ≤ 20 |
| near-end swing, mVppd | 428.4 | 390.2 | 457.6 | 393.6 | ≥ 300 at ss |
| near-end jitter pp against the 62.5 ps grid, ps | 2.16 | 2.98 | 2.66 | 1.88 | ≤ 9 at ss (5 stretch) |
| even-to-odd after trim (the logic's dcc), ps | 1.34 | 1.56 | 1.42 | 1.44 | ≤ 2 |
| even-to-odd untrimmed (dcc = 8, duty-path run), ps | 0.56 | 1.17 | 0.59 | 0.44 | printed |
| energy, pJ/bit | 0.430 | 0.444 | 0.400 | 0.464 | ≤ 2.5 at tt |
| lock time, µs (model, tx_core RTL in cocotb) | 5.86 | 5.72 | 5.74 | 5.87 | ≤ 1000 |
| trained pi_code / dcc | 75 / 9 | 67 / 9 | 67 / 9 | 50 / 9 |  |
| trained code's distance from the alignment table's turn, codes | 0.0 | 0.0 | 0.0 | 0.0 | ≤ 1 (R18) |
| bbpd at trained code − 1 / + 1 (early fraction) | 0.50 / 0.00 | 0.50 / 0.00 | 0.50 / 0.00 | 1.00 / 0.00 | 1 / 0 (R5) |
| lane's own bbpd early fraction at the trained code | 0.45 | 0.29 | 0.45 | 0.14 | printed (R18) |
| lane's replica minus the table at the trained code, ps | -1.94 | 0.58 | -0.91 | -1.27 | printed (R5) |
| retiming margin E setup / hold, ps | 62.2 / 51.8 | 46.4 / 51.1 | 63.0 / 48.3 | 61.7 / 51.1 | ≥ 20 (R1) |
| retiming margin O setup / hold, ps | 61.0 / 51.0 | 47.1 / 49.5 | 65.0 / 45.7 | 63.1 / 52.0 | ≥ 20 (R1) |
| largest select-edge glitch in runs of equal bits, % of swing | 8.3 | 1.7 | 4.1 | 19.6 | (R19, not yet a row) |
| transistor sampler decisions wrong / judged | 0 / 7 | 0 / 5 | 0 / 7 | 0 / 7 | 0 (S2) |
| far-end eye height / width, every wire load doubled | 184.8 / 0.844 | 146.4 / 0.796 | 188.6 / 0.832 | 175.9 / 0.852 | width ≥ 0.55 (stretch) |
| far-end eye height / width, group's wire loads doubled | 184.9 / 0.844 | 146.7 / 0.800 | 188.7 / 0.832 | 175.1 / 0.848 | printed |

At tt the lane draws 6.88 mW: vdda 3.33, vddd 0.88, iref 0.07, and the receiver termination's
share of the tail current 2.59.

Note that the trimmed even-to-odd difference is larger than the untrimmed one at every corner.
The calibration counts the sampler's ones on the 1.29 ps grid that the 0.97 GHz clock makes
against the 8 GHz pattern, so at k = 3 it cannot tell dcc 8 (+0.56 ps at tt) from dcc 9
(−0.82 ps), and the lane's own crossings read dcc 9 as 1.34 ps. Both are inside the 2 ps row.

The alignment run simulates tx_lane itself for about 7.4 ns, so its table sees the lane's own
loads, and the lane's replica sits within 1.9 ps of the table at the trained code. Each code is
judged on the second cycle after its capture, 2.7 to 5.4 ns after power-up, while the listed
interpolator is still settling (R16). Codes next to the turn then read 0.5 by chance, which is
why the bbpd at the trained code − 1 reads 0.5 at three corners (bbpd_early_below_code stays on
signoff/pending).

## Link model

The model (model/) is bit by bit. Each output edge is the ideal ck8 edge, plus half the
even-to-odd difference of the trim code (with the sign of its UI), plus the clock path's supply
sensitivity times the seeded supply noise at that time. The near-end waveform is the sum of the
driver's measured step response, one for each edge, and the far end is that waveform through the
channel's transfer, taken from a short ngspice AC run of the channel with the driver's 50 Ω and
150 fF per side and the receiver's 50 Ω ‖ 150 fF. The eye is measured with the same code as the
transistor lane's. Every parameter comes from the transistor runs of the same corner and wire
scales: the alignment path gives the early fraction and replica phase against the code and the
replica's supply sensitivity, the duty path gives the even-to-odd difference against the trim
code, the driver's step and the clock path's sensitivity, and a short run gives the sampler's
offset. The bench `model` prints the training and the model's eye alone; bench `lane` puts the
model's eye beside the transistors'.

An error rate printed by the model is an estimate. It takes the samples at the eye's centre as
two Gaussian distributions, which hold the ISI, the duty term and the jitter of 20 mVpp supply
noise together, and extrapolates them. It assumes no random jitter of the devices, since ngspice's
devices are silent in transient.

## Blocks

Figures of the leaf benches, each from the command named, on the leaf files as committed with
this datasheet. These are transistor-schematic figures. "—" marks a bench that was not run
there.

**clkbuf8** (`python3 benches/clkbuf8/clkbuf8.py --corner C`, with the latch and cmlmux clock
loads). Each first-stage input is AC-coupled from its pin and biased by a resistor DAC with a
unit of 1/78 of vddd, so a code moves the input's bias against the stage's trip point and the
step is set by the pins' 20 ps edge and resistor ratios. A slower clock edge at the pins gives
a larger step.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| trim step min / max, ps a code (1 ps target, ≤ 1.4 at ss) | 1.010 / 1.104 | 1.031 / 1.091 | 1.011 / 1.103 | 1.085 / 1.122 |
| trim range code 0 − code 16, ps | 16.89 | 17.00 | 16.86 | 17.63 |
| even-to-odd at code 8, ps | −0.236 | −0.278 | −0.459 | −0.116 |
| supply-induced jitter pp, ps | 0.312 | 0.366 | 0.372 | 0.256 |
| power, mW | 0.342 | 0.310 | 0.260 | 0.430 |

Note that the specification names a switched-capacitor trim. The switched-capacitor versions
(clkbuf8 attempts 1 and 2 in doc/failures.md) gave 2.1 ps a code at ss_hot, because their step
followed device strength, so the resistor DAC is used and the switched-capacitor trim stays on
signoff/pending.

**cmlmux and bias** (`python3 benches/driver/driver_bench.py --corner C`: latches, bias, output
mux, pad, channel and receiver with ideal 8 GHz clocks and PRBS7 data; and
`python3 benches/tail/tail_bench.py --corner C`: ten named delvtrand seeds, sigma 10 mV, with the
clocks running; the tail rows are the sign-off run's at c33ccfe)

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| far-end eye height, mV (driver bench) | 185.7 | 152.6 | 192.4 | 173.2 |
| far-end eye width, UI (driver bench) | 0.856 | 0.832 | 0.848 | 0.864 |
| near-end swing, mVppd (driver bench) | 428.6 | 391.1 | 459.2 | 392.7 |
| pad edge 20–80 %, ps (driver bench) | 14.78 | 17.93 | 16.07 | 14.40 |
| tail current nominal / 3σ low, mA (tail bench) | 7.93 / 7.37 | 8.11 / 7.83 | 7.89 / 7.51 | 8.01 / 7.13 |
| DC swing nominal / 3σ low, mVppd (tail bench) | 391.8 / 363.9 | 364.6 / 352.8 | 416.3 / 396.1 | 365.9 / 325.4 |

The 3σ-low tail current misses 7.36 mA at ff_cold. Runs with mismatch on one cell at a time put
a sigma of 0.260 mA in the bias and 0.136 mA in the cmlmux, so the bias alone leaves 7.20 mA.
Stacked replica tails did not track a single fin over corners, and an internal copy of the
100 µA reference averages no better than the replica lines it would feed, because it has about
30 mV of room at ff_cold (bias attempt 3 in doc/failures.md). In estimate runs a 400 µA reference
into a 32-line replica met every corner (3σ low 7.58 to 7.84 mA, bias 0.935 mW at ff_cold),
which would change the bias port's current.

**mux4 and rtlatch** (`python3 benches/retime/retime.py --corner C`: the mux window bench of
design review R2, inputs launched 60 ps after ck180 and ck0, into E1 and O1→O2 and a cmlmux;
figures of the previous datasheet, blocks unchanged since)

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| mux clock-to-q mean / max, ps | 33.6 / 36.5 | 45.6 / 49.1 | 40.2 / 43.5 | 25.8 / 28.1 |
| transition to closing edge E / O, ps (R1) | 62.4 / 60.1 | 61.0 / 60.2 | 62.3 / 60.2 | 61.5 / 60.0 |
| latch output ready before its select, E / O, ps | 31.4 / 34.1 | 22.4 / 27.2 | 26.7 / 29.6 | 37.7 / 39.7 |

**bbpd and sampler** (`python3 benches/bbpd/bbpd_tb.py --corner C`,
`python3 benches/sampler/sampler_tb.py --corner C`; no mismatch unless stated)

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bbpd offset, ps (≤ 3) | +0.6 | −0.3 | −0.1 | +1.1 |
| sampler offset, mV (0.5 mV steps) | −0.125 | −0.125 | −0.125 | −0.125 |
| sampler decisions wrong at ±20 / ±100 mV | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| sampler clock-to-q at 20 mV, ps | 48.1 | 67.6 | 59.7 | 35.0 |

With mismatch at tt (named seed 1): bbpd offset 0.875 ps, sampler offset +13.5 mV (it cancels in
the duty calibration).

**pi** (`python3 benches/pi/pi_bench.py --corner C`). The listed interpolator is the second
attempt: each slice's mixing nodes are AC-coupled into a self-biased first stage, with eight
coarse units and two fine bits. The bench simulates slice I' alone (pi_islice, with slice Q' as
a gate load on the shared enables), because Q' is the same circuit one quadrant on. Each corner
is one transient: the start from a supply ramp with code 0 held, every code and the wrap held two
cycles and judged on the second (the settled phase), and one-code steps through every seam with
the changing bits at both ends of the code bus's window. The sign-off runs the bench only at the
slow corners, where its rows are judged: ss_hot and ss_cold below come from the sign-off run at
c33ccfe, tt and ff_cold from `python3 benches/pi/pi_bench.py --corner tt` (and `ff_cold`) on the
same netlist at 8be8ab1.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| max step, ps | 10.23 | 6.57 | 6.97 | 16.83 | ≤ 6 at ss |
| smallest step, ps | 0.22 | 0.68 | 0.88 | 0.28 |  |
| reversals | 0 | 0 | 0 | 0 | 0 at ss |
| lost or extra edges over the run | 0 | 0 | 0 | 0 | 0 at ss |
| narrowest pulse, ps | 184 | 169 | 146 | 197 |  |
| first-cycle error, ps | 5.15 | 5.23 | 5.33 | 3.18 | printed (R17) |
| drift at a held code after 2 ns, ps a cycle | 6.63 | 7.21 | 5.66 | 4.46 | 0.3 (R16) |
| start after the supply ramp, ns | 1.56 | 1.57 | 2.08 | 1.03 | 2 (R16) |
| turn / INL, ps | 496.4 / 5.0 | 491.3 / 5.4 | 492.8 / 6.5 | 500.5 / 8.2 |  |
| ck0 to ck180 spacing error, ps | 22.4 | 18.9 | 20.7 | 22.8 |  |
| power of slice I' with capture and decode, mW | 0.140 | 0.097 | 0.103 | 0.199 |  |
| CPU s | 1600 | 1422 | 1556 | 1715 |  |

The interpolator is monotonic and loses no edge at every corner, but its single code steps run
from 0.7 to 7.0 ps at the slow corners, because the two fine bits do not split each unit's step
evenly. ck0 and ck180 run every cycle 1.0 to 2.1 ns after the supply ramp, but a held code still
moves 4.5 to 7.2 ps a cycle after 2 ns, against 0.3 ps in the architecture (R16), because the
AC-coupled first stage settles with the mixing nodes' slow common level.

A 2 + 4 + 1 candidate (16 coarse units, one fine step) with a differential first stage, current
comparators on m against mb, starts settled at every corner (0.002 to 0.17 ps a cycle after 2 ns)
and kept its tune decks' steps within 5.3 ps at both slow corners over codes 0 to 36. On the
one-sweep bench it gave 6.22 ps at ss_hot with no reversal and lost its time step at ss_cold.
It has 1130 devices against 532, costs about three times as much a simulated ns, and made a lane
point 2116 to 2213 CPU s, so it is kept in the history only (doc/failures.md, pi attempts
14 to 18).

**channel** (`python3 benches/channel/channel_bench.py`): SDD21 −6.15 dB at 8 GHz, pulse against
the inverse FFT of its own S21 0.0044 %, delay 157.5 ps, 101.7 Ω differential. doc/channel.md
describes it, and doc/channel_loss.png plots its loss.

The crossed corners (slow and cold at the high supply, fast and hot at the low supply, and the
passives against the transistors) are in doc/crossed_corners.md.

## Simulation cost

CPU seconds of each bench point in the sign-off run at c33ccfe (one ngspice thread a run, on
this 8-core machine), as the benches print them (cpu_s).

| bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lane | 1147 | 1102 | 1178 | 1336 |
| lane, every wire load doubled | 1199 | 1101 | 1250 | 1415 |
| lane, group's wire loads doubled | 1207 | 1105 | 1153 | 1215 |
| model | 423 | 411 | 466 | 499 |
| pi (run at the slow corners only) | | 1422 | 1556 | |
| tail (ngspice CPU s as the bench prints it) | 231 | 261 | 278 | 223 |
| lane: alignment run CPU s / simulated ns, tx_lane CPU s | 346 / 7.42 / 714 | 321 / 7.43 / 686 | 351 / 7.45 / 739 | 402 / 7.39 / 838 |

The logic bench took 100 CPU s (53 cocotb tests). The whole CI run took 49 minutes of wall
time (2931 s, `.ci/run`'s own figure) and about 340 CPU-minutes (the sum of the benches' cpu_s
and the unit tests), within the architecture's 60 minutes and 400 CPU-minutes (R15). ngspice forces its transient tolerance trtol to 1 when XSPICE devices are present, which
the co-simulation bridges are; the lane deck sets `.options xtrtol=7`, which cut tx_lane from
1117 to 822 CPU s at tt with every figure within 0.2 mV, 0.02 ps and 0.4 %.

## Plots

| file | what | made by |
|---|---|---|
| doc/eye_tt.png | far-end eye at tt, PRBS7, transistors | `python3 benches/lane/lane.py --replot RUN --plot doc/eye_tt.png` on the lane folder at tt of the sign-off run at c33ccfe (its stored waveforms; 185.0 mV, 0.844 UI) |
| doc/training_trace.png | tx_core's codes against time, training on the model at tt | the command under Bring-up |
| doc/channel_loss.png | the channel's SDD21 | `make channel` |
