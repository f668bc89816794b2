# tickcleantx

tickcleantx is a 16 Gb/s NRZ transmitter slice for a port of a network switch or retimer chip,
pre-layout, on the ASAP7 predictive FinFET models (low-threshold devices) at 0.7 V ±5 % over
−40 to 105 °C. Its one idea, taken from the source design "20 Gb/s 0.13 µm CMOS Serial Link"
(Chiang, Dally, Lee): timing uncertainty comes only from the last stage. Quarter-rate CMOS 4:1
muxes run on dirty 2 GHz clocks; pass-gate retiming latches and a CML 2:1 mux-driver take one
clean two-phase 8 GHz clock, so every output edge is an edge of that clock.

```
tx_core @1 GHz: PRBS7, alignment loop, duty calibration (rtl, co-simulated)
     │
 ser16to8 @2 GHz ─ even bits ─► mux4 E ─8 Gb/s─► rtlatch E1 (ck8=1) ───────────────────────┐
 (rtl, d_cosim)  ─ odd bits ──► mux4 O ─8 Gb/s─► rtlatch O1 (ck8=1) ─► rtlatch O2 (ck8=0) ─┴► cmlmux ─► pad ─► channel ─► bench RX
 1,0,1,0 (tied) ──────────────► mux4 R ─► latch + input-pair dummy load ─► bbpd ◄─ ck8      ▲    150 fF   6 dB @ 8 GHz   50 Ω ‖ 150 fF
                                  ▲ ck0/90/180/270                                         │ ck8, two-phase, duty trim
 bench 2 GHz I/Q ────────────► pi ┘                                 bench 8 GHz ─► clkbuf8
 bench 0.97 GHz ─────────────► sampler (at the pad)                 bench iref ─► bias ─► cmlmux tail
```

## Results

From the sign-off run of `.ci/run` on a fresh clone of main at commit c33ccfe (2026-12-20,
empty HOME): `signoff run signoff/tickcleantx.toml`, the whole lane on transistor leaves at the
codes that tx_core trained on the link model at each corner. It took 49 minutes of wall time
and about 340 CPU-minutes, within the architecture's 60 minutes and 400 CPU-minutes. Its last
line was SIGNOFF OPEN: 25 of 31 spec items passed, and the six that fail (pi_step, the three
flow rows, bbpd_early_below_code and tail_current_3sigma) stand in signoff/pending. Far-end eye at tt: doc/eye_tt.png; training at tt: doc/training_trace.png;
channel loss: doc/channel_loss.png.

| row | limit | tt | ss_hot | ss_cold | ff_cold | state |
|---|---|---|---|---|---|---|
| PRBS7 errors at the receiver (bits compared) | 0 (≥ 127) | 0 (127) | 0 (127) | 0 (127) | 0 (129) | met |
| far-end eye height, mV | ≥ 70 | 185.0 | 147.1 | 189.1 | 175.3 | met |
| far-end eye width, UI | ≥ 0.55 | 0.844 | 0.804 | 0.836 | 0.852 | met |
| near-end swing, mVppd | ≥ 300 at ss | 428.4 | 390.2 | 457.6 | 393.6 | met |
| near-end jitter pp, ps | ≤ 9 at ss (5 stretch) | 2.16 | 2.98 | 2.66 | 1.88 | met, stretch met |
| even-to-odd after trim (logic's dcc), ps | ≤ 2 | 1.34 | 1.56 | 1.42 | 1.44 | met |
| even-to-odd untrimmed (dcc = 8), ps | printed | 0.56 | 1.17 | 0.59 | 0.44 | printed |
| energy, pJ/bit | ≤ 2.5 at tt | 0.430 |  |  |  | met |
| lock time, µs (model) | ≤ 1000 | 5.86 | 5.72 | 5.74 | 5.87 | met |
| model against transistors, height / width, % | ≤ 20 | 2.1 / 2.4 | 6.7 / 1.0 | 0.4 / 1.9 | 1.4 / 2.8 | met |
| interpolator max step, ps / reversals / lost edges | ≤ 6 / 0 / 0 at ss | not run | 6.57 / 0 / 0 | 6.97 / 0 / 0 | not run | step pending, others met |
| logic tests failed | 0 | 0 of 53 |  |  |  | met |
| flow slack, DRC | ≥ 0, 0 | — |  |  |  | pending: flow not built |
| channel SDD21 at 8 GHz, dB / pulse error, % | 6.0–6.3 / ≤ 5 | 6.15 / 0.0044 |  |  |  | met |
| eye width, every wire load doubled (stretch), UI | ≥ 0.55 | 0.844 | 0.796 | 0.832 | 0.852 | met |
| eye height / width, group's wire loads doubled, mV / UI | printed | 184.9 / 0.844 | 146.7 / 0.800 | 188.7 / 0.832 | 175.1 / 0.848 | printed |

The interpolator is the listed second attempt (AC-coupled, self-biased first stage, eight coarse
units and two fine bits), judged on slice I' in one transient a corner (the sign-off runs it at the slow corners only). It
is monotonic and loses no edge at the slow corners, but its largest step misses by 0.6 and 1.0 ps. A 2 + 4 + 1
candidate with a differential first stage starts settled but costs three times as much to
simulate and did not yet meet the step row either; it is kept in the history only
(doc/failures.md, pi attempts 14 to 18). The datasheet (doc/datasheet.md) has every lane figure
and the block benches' figures.

## Two commands

- `make lane`: the main job, the whole lane at the typical corner on transistors. It runs the
  alignment-path and duty-path transistor runs and the sampler's offset, builds the link model
  from them, trains tx_core's RTL on the model in cocotb, then runs tx_lane for 15 ns with
  tx_core co-simulated in manual mode at the trained codes, PRBS7 through the channel with noisy
  supplies. It prints every figure, with progress lines and its CPU seconds, and writes the
  far-end eye to doc/eye_tt.png.
- `make test`: the project's own tests (measurement code and the model on made-up inputs, the
  co-simulation's bit order, launch delay and code-bus arrival), then
  `signoff run signoff/tickcleantx.toml`, then the pending list signoff/pending. SIGNOFF FAIL
  or SIGNOFF ERROR fails it.

Both make their own Python venv (build/venv: numpy, scipy, matplotlib, cocotb and pytest from
PyPI) on first use; a machine without Debian's python3-venv, ngspice or iverilog fails there,
before any simulation. `.ci/run` installs Debian's make, patch and python3-venv, then runs
`make venv` and `make test`. Other targets: `make model` (the transistor runs and the training
only), `make pi`, `make tail`, `make logic`, `make channel`, and `make crossed` (every block
bench at the crossed corners, outside CI; doc/crossed_corners.md).

## Sign-off

The project needs `signoff`, the machine's sign-off command: it judges the IP by the
specification's locked rows (signoff/tickcleantx.limits.toml, an equal copy of the locked
file) through the benches that signoff/tickcleantx.toml names. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, the one list of what is not met or not built yet, with its reason.

Tools also needed, as installed on the machine: ngspice 45 (with the OSDI BSIM-CMG of the kit),
Icarus Verilog 13 (for ngspice's d_cosim and cocotb), and the ASAP7 kit under $PDK_ROOT.

## Where things are

| path | what |
|---|---|
| blocks/NAME.sp | the eight leaf blocks as transistor subcircuits: bias, clkbuf8, pi, mux4, rtlatch, cmlmux, bbpd, sampler |
| blocks/beh/NAME.sp | the behavioural view of each leaf, same ports (a fast view for the lane) |
| top/ | the levels above the leaves: align_path (clkbuf8, pi, mux R with its dummy load, bbpd), drive_path (latches, bias, cmlmux, pad) and tx_lane, which holds both with mux E, mux O and the sampler |
| rtl/ | tx_core and its modules (regs, seq, align_loop, dcc_cal, smp_pack, sync, prbs, ser16to8); tx_cosim, the d_cosim wrapper for simulation |
| model/ | the bit-by-bit link model, the bbpd and sampler stand-ins, and the training of tx_core in cocotb |
| benches/ | lane (benches lane and model), pi, tail, channel, logic, and the block benches |
| tests/ | unit tests of the measurement code and the model; cocotb tests of the logic; test inputs in tests/cases |
| doc/ | datasheet, register map, design review, failures, crossed corners, channel, plots |
| signoff/ | the sign-off configuration, the locked limits' copy, the pending list |

The datasheet is doc/datasheet.md and the register map doc/registers.md.
