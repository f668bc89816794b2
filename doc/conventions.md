# tickcleantx: block conventions

What every leaf block and bench of this project keeps to, so that the leaves drop into
top/tx_lane.sp and the benches without edits. The blocks, ports and budgets are those of the
project's architecture ("tickcleantx: architecture", sections Blocks and Budgets).

## Files
- `blocks/NAME.sp`: the transistor leaf, one `.subckt NAME <ports in the architecture's order>`.
  No `.include`, no `.param` of the corner, no `.model`, no `.end`. Reasons for sizes in short
  comments beside the devices.
- `blocks/beh/NAME.sp`: the behavioural view of the same leaf, same name and ports, ideal
  elements and B-sources only. It is the fast view for the lane's first runs and stays as it.
- `benches/NAME/`: the block's own decks and scripts. Runs write only under `build/NAME/`.

## Devices and passives
- ASAP7 low-threshold FinFETs only: `Nname d g s b nmos_lvt l=20n nfin=K` (or `pmos_lvt`);
  device names start with N (OSDI BSIM-CMG). Bulk of n devices on vss, of p devices on the
  block's supply. Parallel copies by `m=`.
- Resistors ideal, value × `{res_scale}`; capacitors ideal, value × `{cap_scale}`.
- Wire loads: every net inside a leaf gets `0.15f*cap_scale*wire_scale` to vss (names
  `Cw_<net>`). In rtlatch, cmlmux and clkbuf8 (the parasitic-sensitive group) each such load is
  also × `wire_scale_group`. Nets between blocks get 1 fF in top/tx_lane.sp, not in the leaves.
- The params `vdd res_scale cap_scale wire_scale wire_scale_group` come from the corner's header
  (signoff's `$SIGNOFF_HEADER`); leaves use them and never define them.
- Mismatch: leaves carry no `delvtrand`. A bench that applies mismatch rewrites the device lines
  of its own copy of the netlist with `delvtrand=` values drawn from a named fixed seed (sigma
  10 mV), and says so. Every instance of a cell gets its own draw (design review R29).

## Supplies and levels
- `vddd`: all CMOS blocks. `vdda`: the cmlmux and the bias. `vss`: ground. Both supplies are
  {vdd} plus their own seeded noise in the lane.
- Digital inputs (codes, data) are CMOS levels, 0 or the block's supply.
- Bench clocks arrive through 50 Ω with 20 ps 10–90 % edges, rail to rail on {vdd}.

## Signals and senses
- ck8 (bench, 8 GHz, differential) → clkbuf8 `ckin_p ckin_n` → `ck_p ck_n`, rail-to-rail
  complementary CMOS, `ck_p` in phase with `ckin_p`. Duty trim code `dcc4..dcc0` binary 0..16
  (17..31 act as 16), 8 = middle; each code up lengthens the high time of `ck_p` by 0.5 ps at tt
  (the even-to-odd UI difference, low time minus high time, falls 1 ps a code).
- 2 GHz quadrature (bench) → pi `i_p i_n q_p q_n` (Q lags I by 90°) → `ck0 ck90 ck180 ck270`,
  rail-to-rail, each lagging the previous by 125 ps. Code `c6..c0` binary; each code up delays
  all four phases by 500/128 ps (3.9 ps nominal); 127 → 0 continues the turn.
- mux4: `d_k` drives `q` (and its complement `qb`) from ck_k's rise to ck_(k+1)'s rise.
  Inputs for windows 0–1 change 60 ps or more after ck180's rise, those for windows 2–3 60 ps or
  more after ck0's rise (R2).
- rtlatch: `q` follows `d` while `ck` = 1 (`ckb` = 0) and holds while `ck` = 0; `qb` its
  complement. E1 and O1 take `ck = ck_p`, O2 takes `ck = ck_n`.
- cmlmux: passes `a` (even) while `ck_p` = 0 and `b` (odd) while `ck_p` = 1; `out_p` is high when
  the passed `_p` input is high. 50 Ω loads to vdda inside; tail current set by `vbn`.
- bias: `iref` takes 100 µA from the bench (a current into the pin); `vbn` sets the cmlmux's
  tail to 8 mA.
- bbpd: `ckr` is mux R's `q` (1,0,1,0: rises at the start of windows 0 and 2); `early` = 1 when
  that rise leads ck8's rise (`ck_p` sampled low), held a full 2 GHz cycle.
- sampler: `q` = 1 when `in_p > in_n` at `ck`'s rise, held for the whole sampler cycle.

## Running ngspice
- `benches/common/spice.py` writes the run folder's `.spiceinit` (one thread, the OSDI
  BSIM-CMG), the corner header and the cells netlist when signoff does not, runs a deck in batch
  mode, and fails on an error line, an abort or a missing measure.
- Put a deck's own default `.param`s before the header include: the last `.param` wins.
- Steps of 0.5–1 ps; end times and sweep sizes are counts, not wall-clock limits.
