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

DATASHEET_RESULTS

## Blocks

BLOCK_FIGURES
