# tickcleantx: crossed corners

The four locked corners move process, supply, temperature and passives in the directions that
usually go together. The crossed cases pair them the other way round, so that a block which
leans on one of them against another shows it. Every leaf block's shortest bench runs once in
each case, with the same decks as at the locked corners. These runs are outside CI and gate no
row of the specification.

## Cases

| case | process | supply | temperature | R and C |
|---|---|---|---|---|
| ff_hot_low | ff | 0.665 V | 105 °C | −15 % |
| ss_cold_high | ss | 0.735 V | −40 °C | +15 % |
| ss_fast_rc | ss | 0.665 V | 25 °C | −15 % |
| ff_slow_rc | ff | 0.735 V | 25 °C | +15 % |

Wire loads stay at their nominal values (wire_scale and wire_scale_group are 1). The models
are the kit's 7nm_FF.pm and 7nm_SS.pm.

## Running the cases

You run every case with `make crossed`, which calls `python3 benches/crossed/crossed.py`. The
options `--case` and `--bench` (each may be repeated) select a part, `--pi` adds the
interpolator bench at the end of each case, and `--jobs 1` keeps the clkbuf8 and bbpd benches
to one ngspice run at a time. For each case the script writes a header of the same form as the
locked corners' header and gathers the bench's cells from blocks/. It then starts the bench with
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_CORNER set, so the bench
runs exactly as it does under signoff, and the locked corner file is not touched.

Each run has its own folder, build/crossed/CASE/BENCH/, which holds the header, the cells, the
decks and bench.log. One table row per run is appended to build/crossed/summary.md. A run that
exits non-zero or lacks a judged figure counts as failed, never as a pass. The script exits
non-zero when any run fails or misses.

## Budgets judged

The budgets are those of the blocks in "tickcleantx: architecture" (Blocks and Budgets) and of
design review R1, R3 and R7. The swing budget of the tail bench is judged in every case here,
although the specification judges swing at the slow corners only.

| bench | cells | judged |
|---|---|---|
| clkbuf8 | clkbuf8 with rtlatch and cmlmux loads | trim step ≤ 1.4 ps a code, range code 0 to 16 ≥ 16 ps, codes 17..31 act as 16, supply jitter ≤ 3 ps pp, power ≤ 3 mW |
| tail | bias, cmlmux | 3σ-low tail current ≥ 7.36 mA and DC swing ≥ 337 mVppd over ten named seeds, bias ≤ 1 mW |
| retime | mux4, rtlatch, cmlmux | every bit retimed, transition to closing edge ≥ 20 ps both sides, latch output settled before its select, latch swing ≥ 0.3 V, mux4 ≤ 0.5 mW |
| driver | bias, rtlatch, cmlmux | no far-end errors, far eye ≥ 70 mV and ≥ 0.55 UI, near swing ≥ 300 mVppd, pad edge 20–80 % ≤ 20 ps |
| bbpd | bbpd | offset within ±3 ps, one flip per sweep with the right sense and no glitch |
| sampler | sampler | no wrong decision at ±20 mV and ±100 mV |
| pi (with `--pi`) | pi | largest step ≤ 6 ps, no reversal, no edge lost in the seam runs, ck0 running again within two cycles after the jump from 127 to 49 |

## Results

Every row below is one run of `python3 benches/crossed/crossed.py` on the blocks as committed
with this page. The command shown reruns that row alone. The CPU time counts the bench's
script and its ngspice runs.

| case | bench | figures [budget] | result | run, CPU |
|---|---|---|---|---|
| ff_hot_low | clkbuf8 | step_min_ps 1.013 [> 0]; step_max_ps 1.085 [<= 1.4]; trim_range_ps 16.67 [>= 16]; code31_minus_code16_ps 0 [within ±0.1]; supply_jitter_pp_ps 0.282 [<= 3]; power_mw 0.276 [<= 3]; even_odd_untrimmed_ps 0.998 | pass | `python3 benches/crossed/crossed.py --case ff_hot_low --bench clkbuf8`, 103 CPU s |
| ff_hot_low | tail | tail_ma_3sigma_low 7.803 [>= 7.36]; swing_mvppd_3sigma_low 358.1 [>= 337]; bias_mw 0.5459 [<= 1]; tail_ma_nominal 8.139; swing_mvppd_nominal 374.1; edge_20_80_ps 11.23; cmlmux_mw 5.482 | pass | `python3 benches/crossed/crossed.py --case ff_hot_low --bench tail`, 364 CPU s |
| ff_hot_low | retime | bits_ok_at_ck8_rise 1 [= 1]; margin_e_ps 62.04 [>= 20]; margin_o_ps 60.07 [>= 20]; hold_e_ps 58.97 [>= 20]; hold_o_ps 58.87 [>= 20]; ready_e_ps 32.19 [> 0]; ready_o_ps 35.13 [> 0]; latch_swing_v 0.6116 [>= 0.3]; p_mux4_mw 0.009948 [<= 0.5]; mux_tcq_ps 31.63; mux_tcq_max_ps 34.3 | pass | `python3 benches/crossed/crossed.py --case ff_hot_low --bench retime`, 83 CPU s |
| ff_hot_low | driver | far_errors 0 [= 0]; far_eye_height_mv 172.5 [>= 70]; far_eye_width_ui 0.86 [>= 0.55]; near_swing_mvppd 392.5 [>= 300]; edge_20_80_max_ps 14.32 [<= 20]; near_jitter_pp_ps 1.284; tail_settled_ma 8.029; cmlmux_mw 4.924; bias_mw 0.7075 | pass | `python3 benches/crossed/crossed.py --case ff_hot_low --bench driver`, 39 CPU s |
| ff_hot_low | bbpd | offset_ps 0.625 [within ±3]; bbpd_pass 1 [= 1]; hysteresis_ps 0; ckr_to_early_max_ps 94.51 | pass | `python3 benches/crossed/crossed.py --case ff_hot_low --bench bbpd`, 92 CPU s |
| ff_hot_low | sampler | errors_20mv 0 [= 0]; errors_100mv 0 [= 0]; sampler_pass 1 [= 1]; offset_mv -0.125; clk_to_q_20mv_ps 44.32 | pass | `python3 benches/crossed/crossed.py --case ff_hot_low --bench sampler`, 70 CPU s |
| ss_cold_high | clkbuf8 | step_min_ps 0.98 [> 0]; step_max_ps 1.038 [<= 1.4]; trim_range_ps 16.11 [>= 16]; code31_minus_code16_ps 0 [within ±0.1]; supply_jitter_pp_ps 0.295 [<= 3]; power_mw 0.248 [<= 3]; even_odd_untrimmed_ps 1.072 | pass | `python3 benches/crossed/crossed.py --case ss_cold_high --bench clkbuf8`, 82 CPU s |
| ss_cold_high | tail | tail_ma_3sigma_low 7.798 [>= 7.36]; swing_mvppd_3sigma_low 416.9 [>= 337]; bias_mw 0.5105 [<= 1]; tail_ma_nominal 8.143; swing_mvppd_nominal 435.9; edge_20_80_ps 12.53; cmlmux_mw 6.02 | pass | `python3 benches/crossed/crossed.py --case ss_cold_high --bench tail`, 387 CPU s |
| ss_cold_high | retime | bits_ok_at_ck8_rise 1 [= 1]; margin_e_ps 62.69 [>= 20]; margin_o_ps 60.02 [>= 20]; hold_e_ps 57.87 [>= 20]; hold_o_ps 57.83 [>= 20]; ready_e_ps 30.61 [> 0]; ready_o_ps 33.3 [> 0]; latch_swing_v 0.6881 [>= 0.3]; p_mux4_mw 0.01119 [<= 0.5]; mux_tcq_ps 35.77; mux_tcq_max_ps 39.16 | pass | `python3 benches/crossed/crossed.py --case ss_cold_high --bench retime`, 84 CPU s |
| ss_cold_high | driver | far_errors 0 [= 0]; far_eye_height_mv 196.6 [>= 70]; far_eye_width_ui 0.856 [>= 0.55]; near_swing_mvppd 461 [>= 300]; edge_20_80_max_ps 16.98 [<= 20]; near_jitter_pp_ps 1.709; tail_settled_ma 7.99; cmlmux_mw 5.311; bias_mw 0.6823 | pass | `python3 benches/crossed/crossed.py --case ss_cold_high --bench driver`, 45 CPU s |
| ss_cold_high | bbpd | offset_ps 0.375 [within ±3]; bbpd_pass 1 [= 1]; hysteresis_ps 0; ckr_to_early_max_ps 100.2 | pass | `python3 benches/crossed/crossed.py --case ss_cold_high --bench bbpd`, 104 CPU s |
| ss_cold_high | sampler | errors_20mv 0 [= 0]; errors_100mv 0 [= 0]; sampler_pass 1 [= 1]; offset_mv -0.125; clk_to_q_20mv_ps 52.52 | pass | `python3 benches/crossed/crossed.py --case ss_cold_high --bench sampler`, 72 CPU s |
| ss_fast_rc | clkbuf8 | step_min_ps 1.02 [> 0]; step_max_ps 1.091 [<= 1.4]; trim_range_ps 16.82 [>= 16]; code31_minus_code16_ps 0 [within ±0.1]; supply_jitter_pp_ps 0.387 [<= 3]; power_mw 0.194 [<= 3]; even_odd_untrimmed_ps 0.759 | pass | `python3 benches/crossed/crossed.py --case ss_fast_rc --bench clkbuf8`, 81 CPU s |
| ss_fast_rc | tail | tail_ma_3sigma_low 7.898 [>= 7.36]; swing_mvppd_3sigma_low 364.5 [>= 337]; bias_mw 0.4398 [<= 1]; tail_ma_nominal 8.145; swing_mvppd_nominal 374.2; edge_20_80_ps 14.93; cmlmux_mw 5.455 | pass | `python3 benches/crossed/crossed.py --case ss_fast_rc --bench tail`, 375 CPU s |
| ss_fast_rc | retime | bits_ok_at_ck8_rise 1 [= 1]; margin_e_ps 62.11 [>= 20]; margin_o_ps 60.56 [>= 20]; hold_e_ps 58.17 [>= 20]; hold_o_ps 58.09 [>= 20]; ready_e_ps 26.27 [> 0]; ready_o_ps 29.42 [> 0]; latch_swing_v 0.6105 [>= 0.3]; p_mux4_mw 0.007841 [<= 0.5]; mux_tcq_ps 38.72; mux_tcq_max_ps 41.62 | pass | `python3 benches/crossed/crossed.py --case ss_fast_rc --bench retime`, 72 CPU s |
| ss_fast_rc | driver | far_errors 0 [= 0]; far_eye_height_mv 165.7 [>= 70]; far_eye_width_ui 0.852 [>= 0.55]; near_swing_mvppd 392.5 [>= 300]; edge_20_80_max_ps 15.32 [<= 20]; near_jitter_pp_ps 1.753; tail_settled_ma 7.978; cmlmux_mw 5.274; bias_mw 0.6207 | pass | `python3 benches/crossed/crossed.py --case ss_fast_rc --bench driver`, 55 CPU s |
| ss_fast_rc | bbpd | offset_ps 0.125 [within ±3]; bbpd_pass 1 [= 1]; hysteresis_ps 0; ckr_to_early_max_ps 116 | pass | `python3 benches/crossed/crossed.py --case ss_fast_rc --bench bbpd`, 91 CPU s |
| ss_fast_rc | sampler | errors_20mv 0 [= 0]; errors_100mv 0 [= 0]; sampler_pass 1 [= 1]; offset_mv -0.125; clk_to_q_20mv_ps 57.22 | pass | `python3 benches/crossed/crossed.py --case ss_fast_rc --bench sampler`, 53 CPU s |
| ff_slow_rc | clkbuf8 | step_min_ps 0.978 [> 0]; step_max_ps 1.063 [<= 1.4]; trim_range_ps 16.39 [>= 16]; code31_minus_code16_ps -0 [within ±0.1]; supply_jitter_pp_ps 0.258 [<= 3]; power_mw 0.336 [<= 3]; even_odd_untrimmed_ps 1.437 | pass | `python3 benches/crossed/crossed.py --case ff_slow_rc --bench clkbuf8`, 95 CPU s |
| ff_slow_rc | tail | tail_ma_3sigma_low 7.641 [>= 7.36]; swing_mvppd_3sigma_low 408.6 [>= 337]; bias_mw 0.6012 [<= 1]; tail_ma_nominal 8.089; swing_mvppd_nominal 433; edge_20_80_ps 9.94; cmlmux_mw 6.06 | pass | `python3 benches/crossed/crossed.py --case ff_slow_rc --bench tail`, 379 CPU s |
| ff_slow_rc | retime | bits_ok_at_ck8_rise 1 [= 1]; margin_e_ps 61.82 [>= 20]; margin_o_ps 59.72 [>= 20]; hold_e_ps 58.93 [>= 20]; hold_o_ps 58.89 [>= 20]; ready_e_ps 34.42 [> 0]; ready_o_ps 37.11 [> 0]; latch_swing_v 0.6774 [>= 0.3]; p_mux4_mw 0.01341 [<= 0.5]; mux_tcq_ps 29.82; mux_tcq_max_ps 32.8 | pass | `python3 benches/crossed/crossed.py --case ff_slow_rc --bench retime`, 53 CPU s |
| ff_slow_rc | driver | far_errors 0 [= 0]; far_eye_height_mv 197.2 [>= 70]; far_eye_width_ui 0.856 [>= 0.55]; near_swing_mvppd 460.7 [>= 300]; edge_20_80_max_ps 16.32 [<= 20]; near_jitter_pp_ps 1.667; tail_settled_ma 8.014; cmlmux_mw 5.222; bias_mw 0.7668 | pass | `python3 benches/crossed/crossed.py --case ff_slow_rc --bench driver`, 38 CPU s |
| ff_slow_rc | bbpd | offset_ps 0.875 [within ±3]; bbpd_pass 1 [= 1]; hysteresis_ps -0; ckr_to_early_max_ps 89.9 | pass | `python3 benches/crossed/crossed.py --case ff_slow_rc --bench bbpd`, 66 CPU s |
| ff_slow_rc | sampler | errors_20mv 0 [= 0]; errors_100mv 0 [= 0]; sampler_pass 1 [= 1]; offset_mv -0.125; clk_to_q_20mv_ps 41.29 | pass | `python3 benches/crossed/crossed.py --case ff_slow_rc --bench sampler`, 48 CPU s |

Twenty-four of the 24 runs pass. The four tail rows come from the two-high stacked tail and
replica, at commit bb6b53f. The clkbuf8, retime and driver rows were run before it, on the
single-device tail, although their cells include the cmlmux (and the driver's the bias).

The interpolator bench ran once in each case, on the pi listed before pi attempt 20, with the committed one-sweep
bench (slice I' alone, every code held two cycles and judged on the second, one-code steps
through every seam). The rows it judges are the specification's interpolator rows, which the
locked corners judge at ss_hot and ss_cold only.

| case | bench | figures [budget] | result | run, CPU |
|---|---|---|---|---|
| ff_hot_low | pi | max_step_ps 14.76 [<= 6] (miss); reversals 0 [= 0]; dyn_missing_edges 0 [= 0]; dyn_min_pulse_ps 198.1; first_cycle_err_ps 4.195; drift_ps_per_cycle 5.85; power_mw 0.139 | miss | `python3 benches/crossed/crossed.py --case ff_hot_low --bench pi`, 1423 CPU s |
| ss_cold_high | pi | max_step_ps 6.403 [<= 6] (miss); reversals 2 [= 0] (miss); dyn_missing_edges 0 [= 0]; dyn_min_pulse_ps 156.5; first_cycle_err_ps 5.481; drift_ps_per_cycle 6.456; power_mw 0.1421 | miss | `python3 benches/crossed/crossed.py --case ss_cold_high --bench pi`, 1523 CPU s |
| ss_fast_rc | pi | max_step_ps 9.254 [<= 6] (miss); reversals 0 [= 0]; dyn_missing_edges 0 [= 0]; dyn_min_pulse_ps 193.5; first_cycle_err_ps 4.644; drift_ps_per_cycle 7.089; power_mw 0.09549 | miss | `python3 benches/crossed/crossed.py --case ss_fast_rc --bench pi`, 1446 CPU s |
| ff_slow_rc | pi | max_step_ps 11.3 [<= 6] (miss); reversals 1 [= 0] (miss); dyn_missing_edges 0 [= 0]; dyn_min_pulse_ps 183.4; first_cycle_err_ps 5.098; drift_ps_per_cycle 5.69; power_mw 0.1996 | miss | `python3 benches/crossed/crossed.py --case ff_slow_rc --bench pi`, 1425 CPU s |

### Restored-node interpolator (pi attempt 21)

The same bench on the restored-node cell with its restore completion, at commit e94d396 (every
code held three cycles and judged on the second, the lane's Gear settings, one-code steps
through every seam). Two cases ran through and met every judged budget. Two stopped on a lost
time step at node i_p and gave no figure, as the same bench did at tt and ff_cold (pi bench
attempt 4 in doc/failures.md).

| case | bench | figures [budget] | result | run, CPU |
|---|---|---|---|---|
| ff_hot_low | pi | max_step_ps 5.186 [<= 6]; reversals 0 [= 0]; dyn_missing_edges 0 [= 0]; dyn_min_pulse_ps 234.9; first_cycle_err_ps 1.002; drift_ps_per_cycle 0.07138; power_mw 0.3752 | pass | `python3 benches/crossed/crossed.py --case ff_hot_low --bench pi`, 1620 CPU s |
| ss_fast_rc | pi | max_step_ps 4.284 [<= 6]; reversals 0 [= 0]; dyn_missing_edges 0 [= 0]; dyn_min_pulse_ps 232.7; first_cycle_err_ps 3.121; drift_ps_per_cycle 0.05383; power_mw 0.2716 | pass | `python3 benches/crossed/crossed.py --case ss_fast_rc --bench pi`, 1581 CPU s |
| ss_cold_high | pi | run failed: lost time step at 19.00 ns (node i_p) | failed | `python3 benches/crossed/crossed.py --case ss_cold_high --bench pi`, 144 CPU s |
| ff_slow_rc | pi | run failed: lost time step at 16.98 ns (node i_p) | failed | `python3 benches/crossed/crossed.py --case ff_slow_rc --bench pi`, 144 CPU s |

### Interpolator bench in four parts

The bench as it now runs, in four parts side by side with the jump from 127 to 49 at its end,
on the same cell (pi attempt 21), three parts at a time (`--jobs 3`). The two cases that pass
ran at commit 6bce218 and the two that stop at 8b91577. The two commits differ only in how a
failure is reported. Both stops are those of the tt and ff_cold runs, a net of the cell with
no load that switches inside one time step (pi bench attempt 5 in doc/failures.md).

| case | bench | figures [budget] | result | run, CPU |
|---|---|---|---|---|
| ss_fast_rc | pi | max_step_ps 4.284 [<= 6]; reversals 0 [= 0]; dyn_missing_edges 0 [= 0]; jump_cycles 1 [<= 2]; dyn_min_pulse_ps 232.7; first_cycle_err_ps 3.125; drift_ps_per_cycle 0.05383; power_mw 0.2713 | pass | `python3 benches/crossed/crossed.py --case ss_fast_rc --bench pi --jobs 3`, 2116 CPU s |
| ff_hot_low | pi | max_step_ps 5.186 [<= 6]; reversals 0 [= 0]; dyn_missing_edges 0 [= 0]; jump_cycles 1 [<= 2]; dyn_min_pulse_ps 234.9; first_cycle_err_ps 1.002; drift_ps_per_cycle 0.1327; power_mw 0.3745 | pass | `python3 benches/crossed/crossed.py --case ff_hot_low --bench pi --jobs 3`, 2281 CPU s |
| ss_cold_high | pi | run failed: part 3 (power-up at code 73) lost its time step at 5.25 ns (node i_p) | failed | `python3 benches/crossed/crossed.py --case ss_cold_high --bench pi --jobs 3`, 187 CPU s |
| ff_slow_rc | pi | run failed: part 3 (power-up at code 73) lost its time step at 11.74 ns (node i_p) | failed | `python3 benches/crossed/crossed.py --case ff_slow_rc --bench pi --jobs 3`, 438 CPU s |

### Interpolator with the tri-state coarse units

The bench as it now runs, on the cell with tri-state coarse units (design review R26), in four
parts side by side. Every case met every judged budget. ss_fast_rc and ff_hot_low ran at commit
a56600f with `--jobs 4`, two cases at once. ss_cold_high and ff_slow_rc ran on the files of
commit c18f44a, whose blocks and interpolator bench equal those of a56600f; only the figures
below were kept from those two runs.

| case | bench | figures [budget] | result | run, CPU |
|---|---|---|---|---|
| ss_fast_rc | pi | max_step_ps 4.581 [<= 6]; reversals 0 [= 0]; dyn_missing_edges 0 [= 0]; jump_cycles 1 [<= 2]; dyn_min_pulse_ps 232.6; first_cycle_err_ps 3.496; drift_ps_per_cycle 0.1202; power_mw 0.2744 | pass | `python3 benches/crossed/crossed.py --case ss_fast_rc --bench pi --jobs 4`, 2391 CPU s |
| ff_hot_low | pi | max_step_ps 5.258 [<= 6]; reversals 0 [= 0]; dyn_missing_edges 0 [= 0]; jump_cycles 1 [<= 2]; dyn_min_pulse_ps 235; first_cycle_err_ps 1.065; drift_ps_per_cycle 0.05523; power_mw 0.379 | pass | `python3 benches/crossed/crossed.py --case ff_hot_low --bench pi --jobs 4`, 2387 CPU s |
| ss_cold_high | pi | max_step_ps 4.717 [<= 6]; reversals 0 [= 0]; dyn_missing_edges 0 [= 0]; jump_cycles 1 [<= 2] | pass | `python3 benches/crossed/crossed.py --case ss_cold_high --bench pi --jobs 4`, 2670 CPU s |
| ff_slow_rc | pi | max_step_ps 5.115 [<= 6]; reversals 0 [= 0]; dyn_missing_edges 0 [= 0]; jump_cycles 1 [<= 2] | pass | `python3 benches/crossed/crossed.py --case ff_slow_rc --bench pi --jobs 4`, 3333 CPU s |

## Misses and open points

The tail bench met every budget in the four cases once the tail and the bias replica became
two-high stacks (doc/failures.md, bias attempt 6). On the single-device tail it missed in three
cases, all for the cause of the tail row's miss at ff_cold: the replica's eight one-fin tails
put 10 mV/√8 on vbn (bias attempt 2).

| case | figure | single-device tail | stacked tail | budget |
|---|---|---|---|---|
| ff_hot_low | 3σ-low DC swing | 336.1 mVppd | 358.1 mVppd | ≥ 337 |
| ss_cold_high | 3σ-low tail current | 7.359 mA | 7.798 mA | ≥ 7.36 |
| ff_slow_rc | 3σ-low tail current | 7.192 mA | 7.641 mA | ≥ 7.36 |

The interpolator's results in the crossed cases are in the tables above. With the tri-state
coarse units every case meets every judged budget. On the restored-node cell before them the
two cases at 0.735 V stopped on a lost time step, because pi_slice's dummy tap output tapb
carried no load at all; the cell now gives it its wire load.

Two runs stopped or missed before the rows above and were mended:

- The driver bench had no operating point at ss_cold_high. It now puts 1 Gohm from every node
  to ground, as the lane does (doc/failures.md, driver bench attempt 1). Both driver rows were
  run again after the change.
- clkbuf8 gave a trim range of 15.72 ps at ss_cold_high with the first unit of its former
  resistor DAC, which was then raised (doc/failures.md, clkbuf8 attempt 4). The clkbuf8 rows
  above come from the switched-capacitor trim that replaced the DAC (doc/failures.md, clkbuf8
  switched-capacitor trim, attempt 2). Its narrowest side of code 8 is 8.01 ps, at
  ss_cold_high.
