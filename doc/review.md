# tickcleantx: review table

Each finding of the plan's design review ("tickcleantx: design review of the plan") with the
test or run in this project that guards it, or the reason it is still pending. A guard named
here is a figure that a bench prints or a check that a test makes; "pending" means the part
that carries the fix, or its guard, is not built yet, and the item stands in signoff/pending.

| # | finding | guard in this project | state |
|---|---|---|---|
| R1 | retiming window overspent | bench `lane` prints `e_setup_margin_ps`, `e_hold_margin_ps`, `o_setup_margin_ps`, `o_hold_margin_ps` (mux E and O transitions against ck_p's fall, the closing edge of E1 and O1) at every corner and point; top/tx_lane.sp closes E1 and O1 on ck8's fall and O2 holds the odd bit | gated by the project rows retime_e_setup_margin, retime_e_hold_margin, retime_o_setup_margin, retime_o_hold_margin (≥ 20 ps); pending while the lane has no figure at ss_hot |
| R2 | 16:8 launched every bit at window 0 | rtl/ser16to8.sv launches windows 0–1 on ck180's rise and 2–3 on ck0's rise; the co-simulated outputs carry 60 ps of clock-to-output delay; benches/cosim/cosim_check.py measures `launch_delay_ps` and the bit order; the mux4 window bench (benches/retime) launches inputs at that delay | the co-simulation check runs in `make test` (fails on a launch under 60 ps or a wrong bit); the window bench's figures are in the datasheet; the lane's rows at every corner are pending while the interpolator stops at ss_hot |
| R3 | duty step as large as the 2 ps row | clkbuf8 trim steps of 1 ps of even-to-odd a code (benches/clkbuf8 prints the step per code at each corner) | the trim step misses 1.4 ps at ss_hot (2.1 ps a code) and the range at ff_cold (±3.7 ps): datasheet, clkbuf8; the calibration logic and its cocotb cases are pending (`even_odd_trimmed`, `review_r3_cal_cases`) |
| R4 | frozen loop needs retraining | — | pending: the alignment loop and the model's slow-drift run are not built (`lock_time`, `review_r4_drift_case`) |
| R5 | codes trained on a model without the loops' offsets | bench `lane` finds the interpolator code on transistors and prints the bbpd's decision at that code − 1 and + 1 (`bbpd_early_code_minus_1` = 1, `bbpd_early_code_plus_1` = 0) | gated by the project rows bbpd_early_below_code and bbpd_late_above_code, pending while the lane has no figure at ss_hot; the model's stand-ins are pending (`review_r5_standins`) |
| R6 | sampler decisions lost in the clock crossing | — | pending: smp_pack and its cocotb case are not built (`review_r6_smp_pack`) |
| R7 | tail current on one diode and a ×80 mirror | bench `tail` loops named delvtrand seeds (sigma 10 mV) at every corner with the clocks running and prints the 3σ-low tail current and DC swing | project rows tail_swing_3sigma (≥ 337 mVppd at ss_hot and ss_cold) and tail_current_3sigma (≥ 7.36 mA at every corner; pending at ff_cold, 7.13 mA) |
| R8 | no budget for the model's phase and duty error | as R1 and R5 | as R1 and R5 |
| R9 | replica mux without the data muxes' load | top/tx_lane.sp: mux R drives an always-tracking rtlatch and a cmlmux input-pair copy; the lane's alignment runs use that load | built; R1's margins printed |
| R10 | interpolator seams, wrap and self-clocked code changes | bench `pi`: `max_step_ps` and `reversals` over all 128 steps with the wrap; a dynamic run through every seam and 127 → 0 counting edges and the narrowest pulse | rows pi_step, pi_monotonic and the project row pi_dynamic_edges; all three pending: the transistor interpolator misses at ss_cold and stops at ss_hot |
| R11 | clocked tails' gate charge pulls vbn down | bench `tail` runs with the 8 GHz clocks running, not at DC | the tail bench's figures above; rows as R7 |

## Second review of the plan

Two cases found by reading the plan and the specification (no simulation), taken along with the
first lane. Each is kept here in the project's own words, with what now guards it.

| # | case | state | guard or reason |
|---|---|---|---|
| S1 | The interpolator could capture a half-changed code (63 → 64 changes all seven bits) and jump by about 250 ps in mission, since each slice retimed the bus on its own phase and no arrival window was agreed | partly fixed; the flow's constraint is not built yet | blocks/pi.sp captures all seven bits together on one phase (ck0, taken one stage before the port) and states the bus's arrival window (420 to 90 ps before the capturing ck0 rise); bench `pi` steps the code through the seams and 127 → 0 with the bits skewed to both ends of that window and counts edges and the narrowest pulse (row pi_dynamic_edges). The window as a constraint of the logic's flow waits for the flow (pending `second_review_case1_flow`) |
| S2 | No bench checked the transistor sampler's decisions: a sampler wired the wrong way round, or wrong at speed, would drive the duty calibration away from balance while the model's stand-in kept the sign right | fixed | bench `lane` compares, at every corner, the transistor sampler's q (read just before its next decision) with the sign of the pad's differential voltage at each rise of cks during PRBS7, where the pad is at least 50 mV from zero; it prints `sampler_decisions` and `sampler_mismatches`, and the project row sampler_sign holds the mismatches at 0 |
