# tickcleantx datasheet

tickcleantx is a 16 Gb/s NRZ transmitter slice for a port of a switch or retimer chip. It is a
pre-layout design on the ASAP7 predictive FinFET models with low-threshold devices, for 0.7 V
±5 % over −40 to 105 °C. Quarter-rate CMOS 4:1 muxes run on 2 GHz clocks from a phase
interpolator. Only the retiming latches and the CML 2:1 mux-driver see the clean two-phase
8 GHz clock, so every output edge is an edge of that clock and the timing noise of everything
upstream stays out of the output.

Every figure in this datasheet names the run that made it and says whether it comes from the
transistor schematic, the link model or the routed logic. No analog block is drawn on this kit,
so no figure comes from an extracted layout. What is not met or not built yet stands in
signoff/pending.

## Two changes from the source design

The source design is "20 Gb/s 0.13 µm CMOS Serial Link" (Chiang, Dally, Lee, Stanford Computer
Systems Laboratory), a 4:1-then-2:1 transmitter whose last stage alone is clocked by a clean
LC-oscillator clock.

1. **The rate is 16 Gb/s, not 20 Gb/s.** 16 Gb/s is the half-rate limit here, because the
   retiming latches and the CML 2:1 mux must run at 8 GHz on ASAP7 at 0.665 V, the low supply.
2. **The clean clock comes from the bench, not from an LC oscillator.** The kit's models hold no
   inductor, so you supply the two-phase 8 GHz clock through 50 Ω with 20 ps edges, and clkbuf8
   buffers and trims it.

## Using the slice

top/tx_lane.sp holds the slice as one subcircuit, tx_lane, which your bench includes after the
corner's header. Its ports are listed below. tx_core (rtl/) is the digital side. It runs on
ck0's clock tree, with a word enable in place of a divided clock, and drives d, pi_code and dcc.
Its word_clk output (ck0 / 2) is only for your word source.

| port | direction | what you connect |
|---|---|---|
| ckin_p, ckin_n | in | clean 8 GHz differential clock, through 50 Ω, 20 ps edges |
| i_p, i_n, q_p, q_n | in | 2 GHz quadrature reference, through 50 Ω |
| cks | in | sampler clock, 0.97 GHz, incommensurate with the data |
| iref | in | 100 µA reference current into the bias |
| c6 … c0 | in | pi_code from tx_core, binary |
| dcc4 … dcc0 | in | duty trim code from tx_core, 0 to 16 |
| d0 … d7 | in | the 16:8 stage's outputs from tx_core |
| out_p, out_n | out | the pad, 50 Ω per side, 150 fF per side with ESD |
| ck0, ck180 | out | the interpolator's 2 GHz phases for tx_core |
| early | out | the bbpd's decision for tx_core's alignment loop |
| smp_q | out | the sampler's decision for tx_core's duty calibration |
| vdda, vddd, vss | supply | vdda feeds the driver and bias, vddd all else |

### Bring-up

After you release rst_n, tx_core waits for the bias (1 µs), closes the alignment loop from the
code in MAN_PI, calibrates the duty trim from the code in MAN_DCC and enters mission, where the
loop stays closed and tracks drift. Status bit 0 (mission) rises at the end. A step that fails
sets its own flag and never reaches mission:

| status bit | name | what it tells you |
|---|---|---|
| 0 | mission | training ended on its codes, or manual mode is on, and data is on d |
| 1 | aligned | the alignment loop locked and its trained code is valid |
| 2 | duty_done | duty calibration ended on a code |
| 3 | manual | manual mode is on |
| 4 | align_timeout | alignment did not lock within ALIGN_TIMEOUT |
| 5 | duty_timeout | duty calibration did not end within DUTY_TIMEOUT |
| 6 | duty_pinned | the trim needed a code below 0 or above 16 |
| 7 | dead_output | the sampler did not read the pad's all-ones word as ones, or a 1010 or 0101 count lay outside 25 to 75 %, as with no swing at the pad or a stuck sampler |
| 8 | smp_lost | a sampler byte was lost in the clock crossing |

You can skip training with CTRL.manual. pi_code and dcc then come from MAN_PI and MAN_DCC, as a
bring-up script would set them. A write to RETRAIN runs the duty calibration again without
leaving the loop. The lock time runs from the release of rst_n to status bit 0, against a limit
of 1 ms. Each lock time in the results table is one training of tx_core's RTL on the link model
at that corner, started at the alignment table's turn, at one phase of the sampler clock against
the pattern. It is not a fixed figure of the corner. From MAN_DCC the duty calibration evaluates
trim codes until COUNT_1010 − COUNT_0101 reads 0 or turns sign, and every further code that it
evaluates adds two counts of N samples, each after four discarded bytes (about 1.7 µs at k = 3).
How many codes it evaluates, and so the lock time, depends on the untrimmed error and on where
the grid of the sampler clock falls on the 1010 pattern, which nothing on the chip sets.

The word domain leaves reset at the second ck0 rise after rst_n rises, and the first PRBS bit
leaves d 750 ps after that, plus the logic's clock-to-output. You can also start tx_core with no
register write at all. Its parameters set the reset values of the bring-up registers:

| parameter | default | what it does |
|---|---|---|
| MANUAL | 0 | 1 starts tx_core in manual mode, with status bits 0 and 3 set from reset |
| MAN_PI | 0 | reset value of MAN_PI, and pi_code from reset |
| MAN_DCC | 8 | reset value of MAN_DCC, and dcc from reset |
| PRBS_ORDER | 7 | PRBS order sent from reset (7, 15 or 31) |
| BIAS_WAIT | 1000 | reset value of BIAS_WAIT, in word cycles |

The lane bench builds its co-simulated tx_core with MANUAL = 1 and the trained codes, so PRBS7
and the codes come from tx_core in manual mode from the first bit.

### Registers

Addresses are byte addresses on tx_core's APB port. A parameter named beside a reset value sets
it, and the value given is that parameter's default. The logic and registers document gives each
field, the training steps and the timing of the code bus.

| address | name | access | reset | use |
|---|---|---|---|---|
| 0x00 | CTRL | rw | 0x0000 (MANUAL, PRBS_ORDER) | [0] manual, [2:1] PRBS order (7, 15, 31), [3] data from the word input |
| 0x04 | MAN_PI | rw | 0 (MAN_PI) | pi_code in manual mode and the loop's start code. pi_code walks to a new value one code every 2 ns, so 64 codes take 128 ns |
| 0x08 | MAN_DCC | rw | 8 (MAN_DCC) | dcc in manual mode and the calibration's start code |
| 0x0C | RETRAIN | wo | 0 | write 1 to run the duty calibration again |
| 0x10 | BIAS_WAIT | rw | 1000 (BIAS_WAIT) | bias wait in word cycles |
| 0x14 | ALIGN_TIMEOUT | rw | 78 | in units of 256 word cycles, 0 for none |
| 0x18 | DUTY_TIMEOUT | rw | 781 | in units of 256 word cycles, 0 for none |
| 0x1C | CAL_CFG | rw | 0x0803 | [3:0] k of N = 97 · 2^k samples, [15:8] reversals to lock |
| 0x20 | STATUS | ro | 0 (0x5009 with MANUAL = 1) | [8:0] status bits, [14:12] training step |
| 0x24 | PI_CODE | ro | 0 (MAN_PI) | the loop's present code |
| 0x28 | PI_TRAINED | ro | 0 | mean of the last 64 loop updates, rounded, with lock and valid bits |
| 0x2C | DCC_CODE | ro | 8 (MAN_DCC) | present trim code |
| 0x30 … 0x38 | COUNT_1010, COUNT_0101, COUNT_SAMPLES | ro | 0 | the calibration's last counts |
| 0x3C | BYTES_LOST | ro | 0 | sampler bytes lost since reset |
| 0x40 | COUNT_ONES | ro | 0 | ones in the calibration's all-ones count |

## Conditions

| item | value |
|---|---|
| supplies | vdda and vddd, 0.70 V typical, 0.665 V slow, 0.735 V fast, each with its own seeded noise, uniform ±10 mV (20 mVpp), a new value every 20 ps |
| corners | tt (0.70 V, 25 °C), ss_hot (0.665 V, 105 °C, R −15 %, C +15 %), ss_cold (0.665 V, −40 °C, R +15 %, C +15 %), ff_cold (0.735 V, −40 °C, R −15 %, C −15 %) |
| bench clocks | 8 GHz differential, 2 GHz quadrature, 0.97 GHz sampler clock, each through 50 Ω with 20 ps 10–90 % edges, rail to rail |
| reference current | 100 µA into iref |
| load | pad 150 fF per side, channel of 6.15 dB SDD21 at 8 GHz, bench receiver 50 Ω per side to a clean supply and 150 fF per side |
| wire loads | 0.15 fF on every net inside a leaf and 1 fF on every net between leaves, × cap_scale, × wire_scale, and × wire_scale_group in the latch, output mux and clock buffer group |
| mismatch | none in the lane; the tail and mismatch benches apply 10 mV sigma of threshold per device from named seeds |
| data | PRBS7 from tx_core through the 16:8 stage, co-simulated on Icarus by ngspice's d_cosim with the routed slow-corner clock-to-output, 185 ps on d and 215 ps on the code bus (see Routed logic) |

## Results

<!-- begin source: generated by doc/results.py, do not edit -->
Sign-off run of `.ci/run` on a fresh clone of main at commit 9eafb7f, 111 minutes of wall time: SIGNOFF OPEN, 49 of 52 spec items passed.
<!-- end source -->

Every item that failed in that run stands in signoff/pending, and the four planted faults were
caught.

The lane runs on transistor leaves at each corner, at the codes that tx_core trained on the
link model at that corner (R14: tx_core in manual mode at the trained codes). Errors are counted
by an ideal slicer at the far-end eye's centre against PRBS7 over the bits compared, in one
seeded run, so an error count of 0 is a count and not an error rate. The supply noise is the
bench's (uniform ±10 mV on each supply, a new value every 20 ps, seeds 1101 for vdda and 2202 for
vddd), and no device mismatch is applied in the lane. Model rows come from the link model at the
same corner and codes, and every other row from the transistor schematic.

<!-- begin lane: generated by doc/results.py, do not edit -->
| figure (transistor schematic unless marked) | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared | 0 / 129 | 0 / 129 | 0 / 129 | 0 / 129 | 0 / ≥ 127 |
| far-end eye height, mV | 186.6 | 156.1 | 190.4 | 177.9 | ≥ 70 |
| far-end eye width, UI | 0.848 | 0.804 | 0.832 | 0.856 | ≥ 0.55 |
| model far-end eye height, mV (model) | 188.3 | 158.4 | 192.4 | 180.1 |  |
| model far-end eye width, UI (model) | 0.836 | 0.812 | 0.824 | 0.836 |  |
| model against transistors, height / width, % | 0.9 / 1.4 | 1.5 / 1.0 | 1.1 / 1.0 | 1.2 / 2.3 | ≤ 20 |
| near-end swing, mVppd | 437.7 | 401.5 | 469.4 | 397.6 | ≥ 300 at ss |
| near-end jitter pp against the 62.5 ps grid, ps | 2.53 | 3.82 | 3.32 | 1.67 | ≤ 9 at ss (5 stretch) |
| even-to-odd after trim (the logic's dcc), ps | 1.11 | 0.93 | 1.07 | 1.11 | ≤ 2 |
| even-to-odd untrimmed (dcc = 8), ps | 0.04 | 0.62 | 0.03 | 0.04 | printed |
| even-to-odd, the lane's distance from the duty table at the trained dcc, ps | 0.11 | 0.41 | 0.05 | 0.11 | ≤ 0.7 (R27) |
| energy, pJ/bit | 0.467 | 0.428 | 0.421 | 0.520 | ≤ 2.5 at tt |
| lock time, µs (model, tx_core RTL in cocotb) | 6.40 | 6.57 | 6.49 | 6.55 | ≤ 1000 |
| trained pi_code / dcc | 80 / 9 | 63 / 9 | 69 / 9 | 58 / 9 |  |
| trained code's distance from the alignment table's turn, codes | 0.5 | 1.0 | 0.0 | 0.0 | ≤ 1 (R18) |
| bbpd early fraction at trained code − 1 / + 1 | 1.00 / 0.00 | 0.50 / 0.00 | 1.00 / 0.00 | 1.00 / 0.00 | 1 / 0 (R5) |
| lane's own bbpd early fraction at the trained code | 0.38 | 0.05 | 0.46 | 0.59 | printed (R18) |
| retiming margin E setup / hold, ps | 55.8 / 53.1 | 50.4 / 51.1 | 56.3 / 50.9 | 58.5 / 54.2 | ≥ 20 (R1) |
| retiming margin O setup / hold, ps | 54.2 / 52.2 | 45.4 / 50.1 | 53.9 / 49.8 | 56.3 / 52.8 | ≥ 20 (R1) |
| largest select-edge glitch in runs of equal bits, % of swing | 5.3 | 4.0 | 4.8 | 7.8 | ≤ 10 (R19) |
| transistor sampler decisions wrong / judged | 0 / 7 | 0 / 7 | 0 / 7 | 0 / 8 | 0 (S2) |
| far-end eye height / width, every wire load doubled | 186.3 / 0.848 | 155.2 / 0.808 | 189.8 / 0.836 | 177.8 / 0.856 | width ≥ 0.55 (stretch) |
| far-end eye height / width, group's wire loads doubled | not run | not run | not run | not run | printed |
<!-- end lane -->

Note that the trimmed even-to-odd difference can be larger than the untrimmed one. The
calibration counts the sampler's ones on the 1.29 ps grid that the 0.97 GHz clock makes against
the 8 GHz pattern, so at k = 3 it cannot tell two neighbouring codes apart when both lie within
about a step of balance. Both figures stay inside the 2 ps row.

In the sign-off run at 9eafb7f the bbpd read early at the trained code − 1 and late at the
trained code + 1 at tt, ss_cold and ff_cold. At ss_hot it read early at code − 1 in only half of
its judged decisions, because the table's turn falls on code 62, whose two replica rises lie
5.9 ps apart in the first cycle after a coarse step. That row stands in signoff/pending
(bbpd_early_below_code).

Each judged cycle of the alignment run has two replica rises, launched by ck0 and ck180. The run
prints the split between them, the ck180-launched rise less the ck0-launched one less 250 ps, as
`align_code_N_rise_split_ps`, and its largest size over the codes held as
`align_rise_split_ps_max`. In the sign-off run of `.ci/run` at e4b055d it was 1.23 to 3.79 ps
at the plain points against the 4 ps of R20.

The alignment run keeps the interpolator's contract (R24), so it powers tx_lane up twice from
the same start. The first transient holds code 64 and reads the replica's phase on the second
ck0 cycle, which gives the estimate, and then raises vddd by 20 mV until the next ck0-launched
rise, which gives the replica's supply sensitivity. The second transient powers up three codes
below the estimate and steps up one code every two 2 GHz cycles, from the first ck0 rise after
1 ns, and each code is judged on its second cycle. It starts three codes below, not two,
because the bbpd turns with the replica a few ps ahead of ck8, which put the turn up to 1.5
codes below the estimate. When its first code reads late the sweep runs down instead, and it
goes on past five codes, up to eight, until two codes lie past the turn. The run then reads every change of the code pins against ck0 and fails on a change of more
than one code, a change outside the 80 to 410 ps capture window, or a code held for fewer than
two ck0 cycles (`align_contract_breaks`). The data reaches d from PWL sources through 50 Ω with
20 ps edges, launched 180 ps after ck0 and ck180 as tx_core's routed logic launches it in the
lane. The training starts from the table's turn, rounded (`training_start_code`), so that it
dithers inside the table (R28).

At tt (`signoff sim signoff/tickcleantx.toml model --corner tt` at commit 10a37ea) the estimate was
48.7 and the table held codes 46 to 51. Code 49 read a tie, so the turn fell on it and the sweep
took a sixth code. The training started at 49 and trained 49, and none of the five code changes
broke the contract. The two transients simulated 1.52 and 6.90 ns in 65 and 283 CPU s. The run
before it (commit 63d134c) jumped from 64 to 49 across the seam at code 64 and lost a replica rise
in that code's first judged cycle, in 5.90 ns and 236 CPU s. With every wire doubled at ss_hot,
where the old run's jump from 64 to 52 lost a ck0 rise (model bench by hand at e94d396), the model
bench now holds codes 49 to 53 and trains 50 on a turn at 50.0 (commit 10a37ea). The lane bench at
tt and ss_cold, plain and with every wire doubled (commit 9380e43, with the table two codes below
the estimate), met every row, and the lane's own replica at the trained code lay −0.18 to +0.47 ps
from the table's phase for that code.

If training fails, the model bench reports the lock time as a lower bound: tx_core is watched to
1100 µs after reset, and the bench prints that time with `lock_time_is_lower_bound = 1` and the
status word.

## Margins with the wire loads doubled

On this kit no analog block is drawn, so the layout step is to double the wire loads and see what
the design keeps. The table below gives the lane's figures from the sign-off run named under
Results, plain and with every wire load doubled (wire_scale = 2). Each cell reads plain / group's
wire loads doubled / every wire load doubled. The group is the latches, the output mux and the
clock buffer (wire_scale_group = 2). Sign-off no longer runs the group's points (R22), and
`make group-wires`, which runs them at every corner outside CI, has not been run at the listed
design, so those entries read "not run".

doc/margin_moves.md (generated by `benches/lane/margin_moves.py`, with doc/margin_moves.png)
gives the group's moves from the sign-off run at e7139d0, an earlier design, where they moved no
figure by more than 0.7 mV or 0.61 ps. It also doubles the wires of one block of the group alone
at tt (`make group-blocks`, runs at 312c29d, dab6cc3, a7de1f3 and 54914a2 against a plain run
at cb0e38d). There the clock buffer's loads and the nets between the blocks move the retiming
margins most, by 0.18 to 0.32 ps, the latches' loads move O's setup margin by 0.12 ps, and no
other move exceeds 0.2 mV or 0.025 ps. The trained codes are 75 and 9 in the plain run and in
every one-block run, as in that document's table. The sign-off run named under Results trains
other codes because its design is later.

<!-- begin moves: generated by doc/results.py, do not edit -->
| figure: plain / group ×2 / all ×2 | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| far-end eye height, mV | 186.6 / not run / 186.3 | 156.1 / not run / 155.2 | 190.4 / not run / 189.8 | 177.9 / not run / 177.8 |
| far-end eye height, model, mV | 188.3 / not run / 188.2 | 158.4 / not run / 157.6 | 192.4 / not run / 192.3 | 180.1 / not run / 180.2 |
| far-end eye width, UI | 0.848 / not run / 0.848 | 0.804 / not run / 0.808 | 0.832 / not run / 0.836 | 0.856 / not run / 0.856 |
| far-end eye width, model, UI | 0.836 / not run / 0.832 | 0.812 / not run / 0.808 | 0.824 / not run / 0.824 | 0.836 / not run / 0.836 |
| near-end jitter pp, ps | 2.53 / not run / 2.55 | 3.82 / not run / 3.86 | 3.32 / not run / 3.36 | 1.67 / not run / 1.68 |
| near-end swing, mVppd | 437.7 / not run / 438.0 | 401.5 / not run / 401.8 | 469.4 / not run / 469.8 | 397.6 / not run / 397.7 |
| even-to-odd after trim, ps | 1.11 / not run / 1.11 | 0.93 / not run / 0.91 | 1.07 / not run / 1.10 | 1.11 / not run / 1.14 |
| even-to-odd untrimmed, ps | 0.04 / not run / 0.05 | 0.62 / not run / 0.61 | 0.03 / not run / 0.03 | 0.04 / not run / 0.06 |
| E setup margin, ps | 55.8 / not run / 58.8 | 50.4 / not run / 49.1 | 56.3 / not run / 54.0 | 58.5 / not run / 57.0 |
| E hold margin, ps | 53.1 / not run / 49.5 | 51.1 / not run / 44.8 | 50.9 / not run / 45.7 | 54.2 / not run / 52.0 |
| O setup margin, ps | 54.2 / not run / 55.2 | 45.4 / not run / 46.8 | 53.9 / not run / 51.9 | 56.3 / not run / 57.4 |
| O hold margin, ps | 52.2 / not run / 47.5 | 50.1 / not run / 44.7 | 49.8 / not run / 44.7 | 52.8 / not run / 50.7 |
| trained pi_code | 80 / not run / 71 | 63 / not run / 49 | 69 / not run / 56 | 58 / not run / 53 |
| trained dcc | 9 / not run / 9 | 9 / not run / 9 | 9 / not run / 9 | 9 / not run / 9 |
| energy, pJ/bit | 0.467 / not run / 0.473 | 0.428 / not run / 0.436 | 0.421 / not run / 0.423 | 0.520 / not run / 0.526 |
<!-- end moves -->

## Jitter budget

doc/margin_moves.md, section "Near-end jitter terms", splits the near-end jitter of each lane run of
the sign-off run at e7139d0 by a least-squares fit of its crossings: a step between even and odd
crossings (residual duty), one level for each edge direction and run length (driver ISI and
reflections), and the rest (supply noise through the clock path and driver, and latch feedthrough).
The clock path's share is estimated from the duty path's supply sensitivity times 20 mVpp. The latch
feedthrough is not measured as timing, and its amplitude is the select glitch in the results table.
A lane run at ss_hot with quiet supplies (`make jitter-quiet`) stands beside them, at commit
54914a2.

## Mismatch

The mismatch bench (`benches/mismatch/mismatch.py`, bench `mismatch`) draws a threshold offset
for every device line of every instance from a named fixed seed, with a sigma of 10 mV. Each
instance gets its own copy of its cell before the draw (design review R29), so E, O and R,
the three retiming latches and the interpolator's slices and nodes differ. The bench runs the training's transistor runs (duty path, alignment run, sampler offset) and the
training at tt, ss_hot and ss_cold with two seeds, then at ss_cold the whole lane at seed mm_s1.
doc/mismatch.md defines each figure and gives a longer sweep at ss_cold.

<!-- begin mismatch: generated by doc/results.py, do not edit -->
| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| bbpd offset, worst over the seeds, ps | 4.39 | 3.09 | 3.50 | not run | ≤ 3 |
| trained code's distance from the turn, worst, codes | 1.0 | 1.0 | 0.5 | not run | ≤ 1 |
| even-to-odd after trim, worst, ps | 0.13 | 0.22 | 1.03 | not run | ≤ 2 |
| sampler offset, worst, mV | 25.5 | 24.5 | 27.0 | not run | printed |
| seeds measured / run | 2 / 2 | 2 / 2 | 2 / 2 | not run |  |
| whole lane at seed mm_s1: far eye mV / UI | — / — | — / — | 190.7 / 0.836 | not run | ≥ 70 / ≥ 0.55 at ss_cold |
| whole lane at seed mm_s1: errors | — | — | 0 | not run | 0 at ss_cold |
<!-- end mismatch -->

The offset is read from the alignment table, which judges each code on two decisions, so it is
resolved only to the replica's step between the codes at the turn. In the sign-off run at
9eafb7f it reached 4.39 ps at tt against 3 ps, which stands in signoff/pending
(mismatch_bbpd_offset). The sampler's offset reached 27.0 mV in size (ss_cold), and it cancels in
the duty calibration as designed. The whole lane's even-to-odd difference at seed mm_s1 and
ss_cold (−1.03 ps) lies 1.59 ps from the duty table's at the trained dcc (+0.56 ps), because
the table's 1010 pattern sees only rising crossings at even UIs and falling ones at odd UIs
while PRBS7 mixes both polarities (doc/failures.md, mismatch: whole lane's even-to-odd against
the duty table, attempt 2).

## Routed logic

tx_core runs through the kit's stock OpenROAD flow by one script (`make flow`, `flow/flow.py`)
on asap7 with low-threshold cells, in a core sized for 45 % utilisation. Every register of the
word domain, the 16:8 stage and the code bus is clocked by ck0's tree, ck180 clocks only
d[3:0]'s four registers, and smp_ck clocks smp_pack. The ports are timed against the bench's
clocks, so the depth of ck0's tree (about 100 to 125 ps at the slow corner for its 500
registers) adds to every clock-to-output. After the tree is built, d[7:4]'s four registers are
therefore clocked from the tree's root, and ck180's tree is delayed by two buffers so that the
half-cycle paths from ck0's word register into d[3:0]'s registers keep their room. Timing repair
then runs on that tree, at the slow and fast library corners together.

The constraints are in picoseconds. Every clock carries 10 ps of setup and 5 ps of hold
uncertainty and a 5 % derate, early and late, on cells and nets. smp_ck is asynchronous to ck0
and ck180.

| ports | clock | constraint |
|---|---|---|
| psel, penable, pwrite, paddr, pwdata, word | ck0 | input delay 20 to 200, two ck0 cycles to the registers |
| prdata, status | ck0 | output delay 0 to 200, two ck0 cycles from the registers |
| word_clk | ck0 | output delay 0 to 200 |
| pi_code, dcc | ck0 | change 85 to 410 after the ck0 rise before the capturing one |
| d[3:0] (launched on ck180) | ck0, ck180 | settled 25 before ck0's rise, held 60 after ck180's |
| d[7:4] (launched on ck0) | ck180, ck0 | settled 25 before ck180's rise, held 60 after ck0's |
| smp_q | smp_ck | input delay 20 to 400 |
| rst_n, early | none | not timed, each enters through a synchroniser |

The word-domain ports get two ck0 cycles because the bench's bus runs on word_clk and every
register behind them advances on the word enable, every second ck0 rise. Paths inside tx_core
are timed in one ck0 cycle. The code bus's floor is met by hold repair, which pads its fast path
where the tree alone is too short.

Each corner is loaded alone on the routed layout, and the routed wires are extracted again in
that timing run (OpenRCX), so every driver with a load has its parasitics. The drivers of no load
are the clock tree's dummy loads, which connect to nothing. Clock-to-output runs from the clock's
edge at the port to the output, with the 5 % derate. The table names the run that filled it.

<!-- begin flow: generated by doc/results.py, do not edit -->
Bench `flow` of the sign-off run of `.ci/run` at commit 9eafb7f:

| figure | routed logic | limit |
|---|---|---|
| worst setup slack, slow / fast corner, ps | 25.7 / 116.7 | ≥ 0 |
| worst hold slack, slow / fast corner, ps | 18.5 / 3.6 | ≥ 0 |
| detailed-router violations | 0 | 0 |
| clock-to-output of d, slowest at slow / fastest at fast, ps | 184.6 / 68.6 |  |
| clock-to-output of pi_code and dcc, slowest at slow / fastest at fast, ps | 214.1 / 96.8 | ≤ 400 / ≥ 90 |
| cells / area µm² / utilisation % | 4752 / 622.0 / 52.0 |  |
| loaded drivers without parasitics / drivers of no load | 0 / 31 |  |
| flow wall time / CPU time, s | 500 / 1004 |  |
<!-- end flow -->

The routed logic meets every check at both corners in that run. For the lane, d leaves at most
184.6 ps after its launching edge at the slow corner and at least 68.6 ps after it at the fast
one, and the code bus leaves 214.1 ps and 96.8 ps after ck0, inside its 85 to 410 ps window at
both. The fast corner's hold slack (3.6 ps) is the code bus's own floor. tx_cosim carries
these delays, rounded to 185 and 215 ps at the slow corner and 68 and 96 ps at the fast one,
as the flow at 3576557 gave them. doc/layout.png shows the routed logic.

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
offset. The bench `model` prints the training and the model's eye alone, and the bench `lane`
puts the model's eye beside the transistors'.

The duty path has no interpolator (R27). It drives E1 and O1 from sources with mux4's own output
resistance and edge, which a short run of mux4 with its lane load measures at the corner, into the
1 fF nets that tx_lane gives them, and it carries every load that tx_lane puts on ck_p and ck_n, the
bbpd's clock pins included. At tt (model bench at 9380e43) the outputs measured 1.32 kΩ low, 1.77 kΩ
high and a 16.0 ps 10–90 % edge. The table barely moved from the one before (−1.01 against −1.005 ps
at dcc 9), and the duty path's runs cost 29 CPU s against 17 (model bench at tt, commits 9380e43 and
63d134c). The lane bench prints how far the whole lane's even-to-odd difference lies from the
table's at the trained dcc (`even_odd_table_gap_ps`), and the project row even_odd_table_gap holds
it within 0.7 ps at every corner. At commit 9380e43 it was 0.08 ps at tt and 0.04 ps at ss_cold, and
0.11 and 0.12 ps with every wire doubled, and ss_hot and ff_cold were not run at that commit. The
lane table above gives it at all four corners.

An error rate printed by the model is an estimate. It takes the samples at the eye's centre as
two Gaussian distributions, which hold the ISI, the duty term and the jitter of 20 mVpp supply
noise together, and extrapolates them. It assumes no random jitter of the devices, since
ngspice's devices are silent in transient.

doc/training_trace.png shows one training at tt, made by `python3 model/plot_training.py
--params tests/cases/params_tt.json --seed 1 --start-code 64 --out doc/training_trace.png` on
the tree of commit b1feed4, with the transistor parameters at tt committed at 3d89fc5: mission
at 5.68 µs, pi_code 76, dcc 9. The same command on the tree of commit a56600f reaches mission
at 6.52 µs with the same codes.

## Blocks

Figures of the leaf benches, each from the command named. These are transistor-schematic
figures.

**clkbuf8** (`python3 benches/clkbuf8/clkbuf8.py --corner C`, with the latch and cmlmux clock
loads, at commit 2498692). The duty trim is switched capacitors. Each first-stage input is a
capacitive divider of 40 fF from its pin and 16 units of 0.388 fF, whose bottom plates the code
drives to vddd or vss, and every capacitor has a resistor of the same time constant beside it.
A unit moved to vddd lifts the input by its share of vddd while the pin's edge reaches the input
by Cc's share, so each code moves an edge by cu / Cc of the pins' 25 ps ramp, whatever the
input's total capacitance or the stage's trip point. Code k lifts k units on the ck_p side and
16 − k on the ck_n side. The step is set by that capacitor ratio and the pins' 20 ps edge: a
slower clock edge at the pins gives a larger step.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| trim step min / max, ps a code (1 ps target, ≤ 1.4) | 0.988 / 1.068 | 0.990 / 1.067 | 1.000 / 1.094 | 1.019 / 1.081 |
| trim range code 0 − code 8 / code 8 − code 16, ps (≥ 8) | 8.20 / 8.13 | 8.27 / 8.18 | 8.33 / 8.17 | 8.35 / 8.41 |
| even-to-odd at code 8, ps | 1.079 | 0.802 | 1.054 | 1.042 |
| supply-induced jitter pp, ps (≤ 3) | 0.312 | 0.339 | 0.393 | 0.246 |
| power, mW (≤ 3) | 0.254 | 0.213 | 0.189 | 0.318 |

The duty path of the model and lane benches steps the code every 250 ps and reads the
even-to-odd difference at the pad, where the driver's edges add to a duty error. It prints the
trim's largest step (duty_trim_max_step_ps, ≤ 1.4 ps) and its range on the shorter side of code 8
(duty_trim_range_ps, ≥ 8 ps). At tt, `signoff sim signoff/tickcleantx.toml model --corner tt` at
commit 2498692 gave 1.164 ps and 8.409 ps. The table fell from 8.69 ps at code 0 through 0.03 ps
at code 8 to −8.38 ps at code 16, and training ended at dcc 9 (−1.005 ps in the table) with
lock_time_us 5.741. The duty-path run alone, called by hand on the same circuit, gave 1.33 /
1.22 / 1.09 ps and 9.46 / 8.69 / 8.49 ps at ss_hot / ss_cold / ff_cold. The largest steps are
the first ones at ss_hot, where the pad's slow edges add about 20 % to the clock's step.

**cmlmux and bias.** The output mux has one static tail of 8 mA under both data pairs, drawn as
64 two-high stacks of 20 over 20 fins, so each device line's threshold error moves the current
less than in a single device. Each data
gate is driven by a NOR of the other data rail and the select clock inside the cell, with a strong
pull-up and a weak clocked pull-down, so the incoming gate is high before the outgoing one falls and
the tail current never stops at a select edge (R19). In a run of equal bits the current only moves
from one pair's device to the other pair's device on the same side. The bias forces the 100 µA
reference through a 1/80 replica of the mux's on-state half (16 stacks of one over one fin) and
holds vbn with an OTA. A 5 pF capacitor holds vbn, and a series 2 kΩ and 1 pF on the reference pin
gives the loop its zero, for a phase margin of 74.4, 63.7, 68.6 and 79.1 degrees at tt, ss_hot,
ss_cold and ff_cold with the clocks held (`python3 benches/tail/cvbn_sweep.py --corner tt ss_hot
ss_cold ff_cold --caps 5p --loop-only`, by hand at commit c9d08c2 with the stacked tail; bias
attempt 6 in doc/failures.md). The tail bench (`python3 benches/tail/tail_bench.py --corner C`) applies ten
named delvtrand seeds, sigma 10 mV, with the clocks running. Its figures below come from the
sign-off run named under Results.

<!-- begin tail: generated by doc/results.py, do not edit -->
| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| tail current nominal / 3σ low, mA | 8.13 / 7.78 | 8.10 / 7.87 | 8.10 / 7.84 | 8.05 / 7.53 | 3σ ≥ 7.36 (R7) |
| DC swing nominal / 3σ low, mVppd | 406.9 / 388.8 | 372.2 / 363.7 | 433.6 / 420.1 | 370.1 / 346.1 | 3σ ≥ 337 at ss (R7) |
| tail spare Vds, mV | -10.2 | -143.0 | -73.0 | 75.5 | ≥ 30 at ss (R19) |
| tail current change for 10 mV of vdda, mA | -0.0032 | 0.0167 | -0.0016 | -0.0001 | printed (R19) |
<!-- end tail -->

The 3σ-low tail current holds 7.36 mA at every corner since the tail and the replica became
two-high stacks (bias attempt 6 in doc/failures.md). The tail's spare Vds is measured across the
stack's upper device against the model's own saturation voltage (BSIM-CMG vdssat) with every
supply 10 mV low, and it is negative at both slow corners: at 8 mA the data devices' Vgs leaves
the tail too little drain voltage. Three attempts (cmlmux spare Vds attempts 1 to 3 in
doc/failures.md) did not meet the row together with the pad edge and the 3σ-low current, so the
row stays on signoff/pending with its best figure.

**mux4 and rtlatch** (`python3 benches/retime/retime.py --corner C`: the mux window bench of
design review R2, inputs launched 60 ps after ck180 and ck0, into E1 and O1→O2 and the listed
cmlmux; by hand on the tree of commit a56600f, 258 to 282 CPU s a corner)

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| mux clock-to-q mean / max, ps | 33.57 / 36.52 | 45.60 / 49.05 | 40.18 / 43.54 | 25.80 / 28.07 |
| transition to closing edge E / O, ps (R1) | 62.39 / 60.11 | 60.95 / 60.22 | 62.32 / 60.23 | 61.52 / 60.04 |
| latch output ready before its select, E / O, ps | 36.25 / 39.57 | 27.85 / 33.08 | 31.93 / 35.32 | 41.46 / 44.30 |
| mux transition may move late / early, ps (1 ps bisection) | 48.12 / 68.75 | 44.38 / 70.00 | 44.38 / 71.25 | 51.25 / 66.88 |

**bbpd and sampler** (`python3 benches/bbpd/bbpd_tb.py --corner C --jobs 1` and
`python3 benches/sampler/sampler_tb.py --corner C`, by hand on the tree of commit a56600f, whose
bbpd and sampler cells are those of d246d11; no mismatch unless stated). Each bbpd run took 40 to
43 CPU s and each sampler run 23 to 27 CPU s.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bbpd offset, ps (≤ 3, 0.25 ps sweep steps) | +0.625 | −0.250 | −0.125 | +1.125 |
| bbpd hysteresis, ps | 0 | 0.25 | 0 | 0 |
| sampler offset, mV (0.5 mV steps) | −0.125 | −0.125 | −0.125 | −0.125 |
| sampler decisions wrong at ±20 / ±100 mV | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| sampler clock-to-q at 20 mV, ps | 48.11 | 67.57 | 59.71 | 35.00 |

With mismatch at tt (`--seed 1` on both benches, the same tree): bbpd offset +0.875 ps, sampler
offset +13.5 mV in 2 mV steps (it cancels in the duty calibration).

**pi** (`python3 benches/pi/pi_bench.py --corner C`). Each slice has two mixing nodes, m for its 0°
output and mb, fed by the complementary banks, for its 180° output. A node is restored to vddd while
both of its banks are low and is then discharged by 16 identical one-fin current units, w of them
from the leading bank's rise and 16 − w from the lagging bank's, 125 ps later. Every unit sees the
same node voltage, so the node reaches the detector's trip point when the units' summed on-time
reaches a fixed amount, and the crossing moves by 125/16 ps a unit whatever the units' current,
provided it falls after the lagging units start and before the windows close. All 16 units are on at
the crossing, so the detector sees one slope at every code. Each unit is a tri-state inverter on
each bank (R26): its pull-down half is the current unit, and its pull-up half joins the node through
one device gated by the restore gate, so it conducts only while both banks are low and adds to the
restore instead of fighting the leading bank. The restore erases each cycle's state, so the second
cycle after a code change is settled. A set-reset latch takes ck0's rise from node m and ck180's
from node mb, so the two lie the nodes' spacing apart. The mixing capacitance is a MOS capacitor,
whose charge follows the units' drive over the process corners, and the fine step (c0) is a MOS
capacitor switched by the level of its channel. Codes are captured on ck0's rise by eight static
flops (sx, the quadrant's bank polarity, is formed ahead of its own flop so that it cannot glitch)
and decoded statically. The code bus may change 80 to 410 ps after a ck0 rise. A code change that
flips a bank's polarity moves a node's restore window by 125 ps, and a step down across a seam cut
that window to 20 to 35 ps in a tune deck of slice I' at ss_hot (pi attempt 21 in doc/failures.md,
on the cell before the tri-state units). A latch on each node, set while both of its banks are low
(from the restore gate and straight from the bank nets), then keeps a 192-fin completion device
restoring and holds every unit off until the node is back near vddd. In the same tune deck the first
period after such a step was 496.1 and 497.5 ps at seams 96 and 0, against 496.1 ps. The bench
simulates slice I' alone (pi_islice, with slice Q' as a gate load on the shared nets), holds every
code three cycles, judges steps, reversals and the ck0-to-ck180 spacing on the second cycle after
each change and takes the third as the settled phase, then steps one code at a time through every
seam and the wrap with the bus at both ends of its window. Last, the code jumps from 127 to 49 with
the whole bus crossing half supply at the code flops' clock edge, the worst instant for a capture,
and the bench counts the ck0 cycles until ck0 runs again (R24). A clean jump costs one cycle, the
one that carries the phase change.

The bench cuts this schedule into four parts of about 60 simulated ns and runs them side by
side, one ngspice process each. Every part powers up at the code on which the part before it
ends, settles, and then takes its own share of the steps, so each step is judged in one part
and the figures are those of one long run (below). `--jobs N` runs N parts at a time, and
`--parts 1` runs the whole schedule as one transient.

<!-- begin pi: generated by doc/results.py, do not edit -->
| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| max step, ps | not run | 5.05 | 4.46 | not run | ≤ 6 at ss |
| smallest step, ps | not run | 3.46 | 3.15 | not run |  |
| smallest / largest coarse step, ps | not run | 7.53 / 9.21 | 7.01 / 8.59 | not run |  |
| reversals | not run | 0 | 0 | not run | 0 at ss |
| lost or extra edges over the run | not run | 0 | 0 | not run | 0 at ss |
| narrowest pulse, ps | not run | 232 | 233 | not run |  |
| first-cycle error, ps | not run | 5.13 | 2.74 | not run | printed (R17) |
| second-cycle error, ps | not run | 0.06 | 0.09 | not run | ≤ 0.5 at ss |
| drift at a held code after 1 ns, ps a cycle | not run | 0.099 | 0.141 | not run | ≤ 0.3 at ss (R16) |
| start after the supply ramp, ns | not run | 1.33 | 1.31 | not run | 2 (R16) |
| ck0 to ck180 spacing error, ps | not run | 0.1 | 0.1 | not run | ≤ 4 at ss |
| cycles until ck0 runs again after the jump from 127 to 49 | not run | 1 | 1 | not run | ≤ 2 at ss (R24) |
| power of slice I' with capture and decode, mW | not run | 0.275 | 0.281 | not run |  |
<!-- end pi -->

Every interpolator row is met at both slow corners in the sign-off run above, where the rows are
judged.

### Interpolator at the four corners

The table gives the bench by hand on the files of commit c18f44a (the tri-state coarse units,
with the dummy tap outputs loaded), `python3 benches/pi/pi_bench.py --corner C --jobs 2`. The
runs were made on the same bench and cell just before that merge, on one machine shared with
other runs. Each step of the turn, the wrap included, is judged on the second cycle after its
change. A coarse step is a two-code advance
(one unit moved, c0 kept), and a fine step is one that sets c0. doc/pi_steps.png plots every
one-code and two-code step at the four corners.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| largest / smallest step, ps | 4.97 / 3.31 | 5.11 / 3.46 | 4.33 / 3.21 | 5.09 / 3.15 | ≤ 6 at ss |
| reversals | 0 | 0 | 0 | 0 | 0 at ss |
| coarse steps, smallest (from code) / largest (from code), ps | 7.40 (3) / 9.16 (31) | 7.55 (65) / 9.28 (31) | 7.08 (62) / 8.44 (117) | 7.26 (3) / 9.43 (31) | 6 to 9.5 |
| fine steps, smallest / largest, ps | 3.62 / 4.25 | 3.65 / 4.20 | 3.76 / 4.21 | 3.76 / 4.49 |  |
| INL, ps | 1.10 | 1.02 | 0.83 | 1.27 |  |
| lost or extra edges, the seams and the wrap included | 0 | 0 | 0 | 0 | 0 at ss |
| narrowest pulse, ps | 235.2 | 231.6 | 233.2 | 238.2 |  |
| largest period change after a one-code step, ps | 6.00 | 5.11 | 4.21 | 5.39 |  |
| first-cycle / second-cycle error, ps | 1.16 / 0.134 | 5.07 / 0.053 | 2.75 / 0.091 | 0.23 / 0.049 | printed (R17) / ≤ 0.5 at ss |
| drift of a held code from 1 ns, worst of the four power-ups, ps a cycle | 0.138 | 0.103 | 0.145 | 0.086 | ≤ 0.3 at ss (R16) |
| ck0 to ck180 spacing error, second held cycle (first), ps | 0.26 (1.25) | 0.11 (5.11) | 0.13 (2.76) | 0.27 (0.31) | ≤ 4 at ss |
| cycles until ck0 runs again after the jump from 127 to 49 | 1 | 1 | 1 | 1 | ≤ 2 at ss (R24) |
| start after the supply ramp, latest of the four power-ups, ns | 1.28 | 1.33 | 1.31 | 1.24 | 2 (R16) |
| power of slice I' with capture and decode, mW | 0.367 | 0.275 | 0.281 | 0.495 |  |
| CPU s of parts 1 to 4 | 660, 628, 560, 624 | 602, 597, 744, 705 | 818, 801, 692, 751 | 831, 810, 813, 887 |  |
| wall time, two parts at a time, s | 1285 | 1341 | 1570 | 1718 |  |

Every interpolator row is met at both slow corners, and the bench runs through at tt and
ff_cold as well. Before the dummy tap outputs tapb and tqd got their wire loads, the bench
stopped on a lost time step at tt and ff_cold and at the two crossed cases at 0.735 V, because
tapb, which drives nothing, swung rail to rail inside one 2 ps time step (pi bench attempt 5 in
doc/failures.md). At tt, ss_hot and ff_cold the largest steps are the seam steps from codes 31
and 95, and the largest coarse step, 9.43 ps from code 31 at ff_cold, stays inside the 6 to
9.5 ps window.

### One run against four parts

At ss_hot the four parts gave the figures of one run of the whole schedule (`--parts 1`), both
at commit 2e658eb on the same machine, on the cell before the tri-state units.

| figure | one run | four parts |
|---|---|---|
| largest / smallest step, ps | 4.761 / 3.441 | 4.761 / 3.441 |
| coarse steps, smallest / largest, ps | 7.533 / 9.099 | 7.533 / 9.099 |
| fine steps, smallest / largest, ps | 3.633 / 4.356 | 3.633 / 4.356 |
| INL, ps | 0.879 | 0.879 |
| reversals / lost or extra edges | 0 / 0 | 0 / 0 |
| largest period change after a one-code step, ps | 4.526 | 4.522 |
| second-cycle error, ps | 0.0705 | 0.0705 |
| spacing error, ps | 0.3099 | 0.3096 |
| drift of a held code from 1 ns, ps a cycle | 0.084 (code 0) | 0.100 (code 37) |
| cycles until ck0 runs again after the jump | 1 | 1 |
| power, mW | 0.2724 | 0.2722 |
| simulated ns | 229.7 | 247.2 |
| CPU s | 1926 | 1919 |
| wall time, s | 1971 | 1025 (two parts at a time) |

Each later part's power-up phase lay within 0.002 ps of the same code's phase in the part
before it. The drift differs because part 2 powers up at code 37, whose start ends at 1.42 ns
after the supply ramp against 0.78 ns at code 0. With all four parts at once, the bench's wall
time is that of its longest part, about a quarter of one run's.

The cells before this one are in the history and in doc/failures.md (pi attempts 1 to 21),
among them the AC-coupled first stage whose common level drifted, the tri-states with their
own enables (attempt 19) and the differential first stage (attempts 14 to 18).

**channel** (`signoff sim signoff/tickcleantx.toml channel --corner tt`, by hand on the tree of
commit a56600f): SDD21 −6.15 dB at 8 GHz, pulse against the inverse FFT of its own S21
0.0044 %, delay 157.5 ps, 101.7 Ω differential. The sign-off run named under Results gave the
same loss and pulse figures. doc/channel.md
describes it, and doc/channel_loss.png plots its loss.

The crossed corners (slow and cold at the high supply, fast and hot at the low supply, and the
passives against the transistors) are in doc/crossed_corners.md.


## Capacitor areas

The blocks' ideal capacitors stand for MOS capacitors in a layout. The table lists every
designed capacitor of the blocks at tt (wire loads left out), largest first, with its count in
the lane and the area it would take as the gate of an nmos_lvt whose source, drain and bulk sit
at the lower node. The capacitance per area comes from an ngspice run of that device at the
capacitor's own DC bias, taken from an operating point of its cell, over the footprint of one fin
(fin pitch by gate pitch from the ASAP7 design rule manual, sections 3.3 and 3.4). Diffusion
breaks and well spacing are not counted. A capacitor with little DC bias across it falls in the
device's depletion region and needs more than twice the area, so a metal capacitor would suit
it better. The table is generated by `python3 doc/capacitor_area.py`, which reads blocks/*.sp as they
stand when it runs, so rerun it after any block's capacitors change.

<!-- begin capacitors: generated by doc/capacitor_area.py, do not edit -->
| cell | capacitor | value | count | DC bias, V | fF/µm² | area each, µm² | area in all, µm² |
|---|---|---|---|---|---|---|---|
| bias | Cvbn | 5 pF | 1 | 0.435 | 40.2 | 124.39 | 124.39 |
| bias | Czero | 1 pF | 1 | 0.463 | 41.2 | 24.27 | 24.27 |
| clkbuf8 | Ccn | 40 fF | 1 | 0.000 | 15.5 | 2.58 | 2.58 |
| clkbuf8 | Ccp | 40 fF | 1 | 0.000 | 15.5 | 2.58 | 2.58 |
| clkbuf8 | Cn3 | 3.1 fF | 1 | 0.349 | 35.7 | 0.09 | 0.09 |
| clkbuf8 | Cp3 | 3.1 fF | 1 | 0.349 | 35.6 | 0.09 | 0.09 |
| clkbuf8 | Cn2 | 1.55 fF | 1 | 0.349 | 35.6 | 0.04 | 0.04 |
| clkbuf8 | Cp2 | 1.55 fF | 1 | 0.349 | 35.7 | 0.04 | 0.04 |
| clkbuf8 | Cn1 | 0.776 fF | 1 | 0.349 | 35.6 | 0.02 | 0.02 |
| clkbuf8 | Cp1 | 0.776 fF | 1 | 0.349 | 35.7 | 0.02 | 0.02 |
| clkbuf8 | Cn0 | 0.388 fF | 1 | 0.349 | 35.6 | 0.01 | 0.01 |
| clkbuf8 | Cn4 | 0.388 fF | 1 | 0.349 | 35.6 | 0.01 | 0.01 |
| clkbuf8 | Cp0 | 0.388 fF | 1 | 0.349 | 35.7 | 0.01 | 0.01 |
| clkbuf8 | Cp4 | 0.388 fF | 1 | 0.349 | 35.7 | 0.01 | 0.01 |

Gate capacitance of an nmos_lvt (l = 20 nm, source, drain and bulk at vss) at tt: 67 aF a fin with the gate at 0.70 V and 52 aF at 0.35 V, over a footprint of 27 nm (fin pitch, FIN.S.1) by 54 nm (gate pitch, GATE.S.1) a fin, so 45.8 fF/µm² at most. Generated at commit 15f08ec.
<!-- end capacitors -->

## Simulation cost

CPU seconds of each bench point in the sign-off run named under Results (one ngspice thread a
run, on an 8-core machine), as the benches print them (cpu_s).

<!-- begin cost: generated by doc/results.py, do not edit -->
| bench point, CPU s | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lane | 1216 | 1051 | 1287 | 1484 |
| lane, every wire load doubled | 1249 | 1035 | 1218 | 1468 |
| lane, group's wire loads doubled | not run | not run | not run | not run |
| model | 545 | 471 | 542 | 630 |
| pi | not run | 2079 | 2184 | not run |
| tail | 351 | 342 | 350 | 381 |
| mismatch | 1165 | 1033 | 1795 | not run |
| logic (one run) | 64 | | | |
| channel (one run) | — | | | |
| flow (one run) | 1004 (wall 500 s) | | | |
<!-- end cost -->

## Plots

| file | what | made by |
|---|---|---|
| doc/eyes.png | far-end eyes at the four corners, PRBS7, transistors | `python3 benches/lane/eyes.py SPEC --eyes doc/eyes.png --scan doc/margin_scan.png` on the spec folder of the sign-off run of `.ci/run` at 5271600, which the plot names (the run named under Results did not replot it) |
| doc/margin_scan.png | eye opening against sampling phase and threshold at the corner with the smallest far-end eye | the same command, on the same run |
| doc/pi_steps.png | every one-code and two-code step of the interpolator at the four corners | `python3 doc/pi_steps.py tt=FOLDER ss_hot=FOLDER ss_cold=FOLDER ff_cold=FOLDER --label ...` on the run folders of the bench runs named under Blocks (pi), or `make pi-corners pi-steps` |
| doc/margin_moves.png | margin moves with the wire loads doubled | `python3 benches/lane/margin_moves.py` (doc/margin_moves.md names its runs) |
| doc/training_trace.png | tx_core's codes against time, training on the model at tt | the command under Link model, on the tree of b1feed4 |
| doc/channel_loss.png | the channel's SDD21 | `python3 benches/channel/plot_channel.py` (`make channel`), on the channel of bb92396 |
| doc/layout.png | the routed logic | `flow/layout_png.py` on the GDS of the flow at 68f3287 |
