Design review
=============

The plan was reviewed four times: once before any circuit existed, once after the first
transistor lane, once after the logic, the model, the corners and the wire loads had landed, and
once after the interpolator, the trim and the routed logic had landed. Each finding below has its
failing case, a severity, the fix, and the bench figure or test that guards it. A guard that is
not built yet, or a row it holds that is not met, stands in signoff/pending.

Severity: *high* means a binding row or a stated requirement of the specification fails without
the fix; *medium* means a margin or a measurement is wrong without it, but nothing fails by
itself.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - #
     - failing case
     - severity
     - fix
     - guard
   * - R1
     - Latches closing on opposite ck8 edges left ±31 ps, overspent by dither, interpolator
       error, replica skew and latch settling at ss_cold
     - high
     - E1 and O1 close on ck8's fall, O2 holds the odd bit; the window is ±62.5 ps around
       ck8's rise
     - bench ``lane``: ``e_setup_margin_ps``, ``e_hold_margin_ps``, ``o_setup_margin_ps``,
       ``o_hold_margin_ps`` at every corner; project rows ``retime_*_margin`` (≥ 20 ps)
   * - R2
     - The 16:8 launched all eight bits at window 0's opening; a zero-delay co-simulation hid
       late bits 0 and 8 at ss
     - high
     - Windows 0–1 launch on ck180, windows 2–3 on ck0; the co-simulated outputs carry the
       routed logic's slow-corner clock-to-output
     - ``benches/cosim/cosim_check.py`` (``make unit``) fails on a launch under 60 ps or a
       wrong bit, at the slow and the fast routed delays; bench ``retime`` launches at 60 ps;
       ``prbs7_errors`` at every corner; bench ``flow`` prints the routed clock-to-output (d at
       178.6 ps slow and 70.1 ps fast, the code bus at 218.4 and 93.8 ps, flow at 68f3287),
       and the lane carries 179 ps on d and 219 ps on the code bus
   * - R3
     - A 2 ps trim step left ``even_odd_trimmed`` a whole step from balance at ss
     - high
     - 1 ps of even-to-odd a code at tt, ±8 ps; calibration ends on the better code of the
       bracketing pair; a pinned code flags
     - the duty-path run of bench ``lane`` (even-to-odd against dcc at every corner); cocotb
       cases ``duty_sign_change`` and ``duty_cannot_succeed`` of ``tests/logic/test_tx_core.py``
   * - R4
     - A frozen loop needed retraining, and every retrain broke traffic
     - high
     - The loop locks at the operating point, stays closed in mission, and tracks drift
     - bench ``model``: training under slow drift (``lock_time``); cocotb case
       ``drift_in_mission`` keeps the replica within 8 ps of the null
   * - R5
     - Codes trained on a model without the loops' offsets were wrong on transistors
     - high
     - Stand-ins answer from transistor runs at the lane's corner and wire scales
     - bench ``lane``: ``bbpd_early_code_minus_1`` = 1 and ``bbpd_early_code_plus_1`` = 0
       (project rows ``bbpd_early_below_code``, ``bbpd_late_above_code``); bench ``mismatch``:
       bbpd offset and trained code distance over named seeds (rows ``mismatch_bbpd_offset``,
       ``mismatch_trained_code_distance``); pending: the code below the turn reads a tie while
       the interpolator settles (R16), and the offset misses 3 ps under mismatch
   * - R6
     - A toggle handshake kept one sampler decision in five, on a fixed 6 ps grid
     - high
     - smp_pack packs eight decisions a byte in the smp_ck domain; every sample is counted,
       N = 97 · 2^k
     - cocotb case ``samples_counted_exactly``: ones + zeros = N exactly
   * - R7
     - The tail current rested on one diode and a ×80 mirror: 3σ swing under 300 mVppd at
       ss_hot
     - high
     - Replica bias of the on-state half, mirrors of unit cells, 8 mA ± 8 %
     - bench ``tail``: 3σ-low tail current and swing over named seeds (project rows
       ``tail_current_3sigma``, ``tail_swing_3sigma``); met at every corner with the tail and
       the replica as two-high stacks (bias attempt 6)
   * - R8
     - No budget covered the model's phase and duty error
     - medium
     - Covered by R1's window and R5's stand-ins
     - as R1 and R5
   * - R9
     - Mux R drove only the bbpd, about 10 ps faster than mux E
     - medium
     - Mux R drives an always-tracking rtlatch and a cmlmux input-pair copy
     - the alignment-path run includes that load; R1's margins
   * - R10
     - Interpolator seams, the wrap, and multi-bit code changes clocked by the interpolator
       itself
     - high
     - Thermometer coarse weights, fine steps sized at both slow corners, all bits captured
       on one phase, ±1 code moves
     - bench ``pi``: ``max_step_ps``, ``reversals`` over 128 steps and the wrap; the dynamic
       run's ``dyn_missing_edges`` (project row ``pi_dynamic_edges``)
   * - R11
     - Two clocked tails' gate charge pulled vbn down by three times the reference current
     - medium
     - vbn buffered and decoupled; bias budget 1 mW. The static-tail output mux of R19 has
       no clocked tail gate, so the load is gone. vbn's capacitor is now 5 pF with a 2 kΩ and
       1 pF zero on iref, sized for the bias loop's phase margin (35° at tt and 9° at ff_cold
       with the former 20 pF alone) and for vbn's ripple under the lane's supply noise (bias
       attempt 5 in the failures notes)
     - bench ``tail`` runs with the 8 GHz clocks running; ``benches/tail/cvbn_sweep.py``
       prints the loop's phase margin (66–79° at the four corners) and vbn's ripple, outside
       CI; the lane starts the zero's capacitor at its operating point

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - #
     - failing case
     - severity
     - fix
     - guard
   * - R12
     - Two fine bits left no room for corner spread: 14.9 ps step and 24 reversals at
       ss_cold; phases stopped at ss_hot
     - high
     - Code split 2 + 4 + 1, coarse steps 6–9.5 ps at every corner, first stage self-biased
       and AC-coupled
     - bench ``pi``: one transient of slice I' (``pi_islice``) a corner, ``max_step_ps`` and
       ``reversals`` on the settled phase and the one-code steps through every seam (rows
       ``pi_step``, ``pi_monotonic``, ``pi_dynamic_edges``); pending: the listed interpolator
       keeps two fine bits, and the 2 + 4 + 1 candidate with a differential first stage is in the
       history only (pi attempts 14-18)
   * - R13
     - Alignment by a walk of whole-lane runs cost 30–45 CPU-min a point, and the codes were
       not the logic's
     - high
     - One alignment run of at most 8 ns on tx_lane itself (so its table sees the lane's own
       loads) and one duty-path run of 5.94 ns, each with its code stepped; the logic trains on
       stand-ins built from them
     - benches ``lane`` and ``model`` print ``cpu_s``; the lane runs at the codes of the
       training
   * - R14
     - A 13 ns lane held about 101 bits, and the 1 µs bias wait put data beyond any run
     - medium
     - tx_lane runs 12 ns; seq's manual mode and the trained codes are tx_core's reset values
       in the lane (R21)
     - ``prbs7_bits`` at every corner; cocotb case ``manual_mode``
   * - R15
     - The CI budget was about 2.5 times too small
     - high
     - Simulated ns cut: lane 15 ns, alignment ≤ 8 ns, duty ≤ 6 ns, the pi bench one sweep a
       corner
     - benches ``lane``, ``model`` and ``pi`` print ``cpu_s``; CI prints its wall time
   * - R16
     - The interpolator's start-up transient lay inside every short run: 7–10 ps a cycle at
       4 ns
     - high
     - The first stage starts settled
     - bench ``pi``: ``start_ns`` and ``drift_ps_per_cycle`` of a held code from 1 ns (project
       row ``pi_drift``); since R20 the mixing nodes are restored every cycle, so there is no
       slow start left to wait for
   * - R17
     - The first cycle after a coarse step is about 4 ps early, so both interpolator rows
       failed on a settled transfer that passes
     - medium
     - Steps judged on the settled phase; the first cycle's error is printed and spent in the
       retiming window
     - bench ``pi``: steps judged on the second cycle after capture, ``first_cycle_err_ps``
       printed; the lane's R1 margins (rows ``retime_*``) hold the first cycle's error
   * - R18
     - The straddle judged one sample of a dithering code, from the table it was built on
     - medium
     - The trained code is the mean of the last 64 loop updates; it must lie within one code
       of the alignment table's turn
     - bench ``lane``: ``trained_code_distance`` (project row ``trained_code_near_turn``) and
       ``lane_early_fraction``
   * - R19
     - The clocked-tail 2:1 mux dips by 90–107 mV of 217–232 mV at each select edge in runs
       of equal bits
     - high
     - One static tail under both data pairs; the select moves into a NOR stage in the cell
       that drives each data gate (pair a while ck_p = 0, pair b while ck_p = 1), with a
       strong pull-up and a weak clocked pull-down, so the incoming gate is high before the
       outgoing one falls and the stack keeps two levels
     - bench ``lane``: ``near_glitch_pct`` (project row ``near_glitch``, at most 10 % of the
       near-end swing); bench ``tail``: ``tail_spare_vds_mv`` with every supply 10 mV low
       (project row ``tail_spare_vds``, at least 30 mV at ss_hot and ss_cold); pending: the
       tail sits below the model's vdssat at both slow corners (``tail_spare_vds`` on
       signoff/pending)
   * - S1
     - The interpolator could capture a half-changed code and jump about 250 ps
     - high
     - All seven bits captured on ck0; the bus's arrival window stated; the logic launches the
       bus from ck0, and the flow pads its fast path to the window's 85 ps floor (R21)
     - bench ``pi``'s dynamic run skews the bits to both ends of the window;
       ``benches/cosim/cosim_check.py`` measures the bus's arrival at the slow and the fast
       routed delays; bench ``flow`` holds the window as an output constraint of the routed
       logic (rows ``flow_setup_slack`` and ``flow_hold_slack``, met at both corners by the flow
       at 68f3287, the code bus at 93.8 to 218.4 ps)
   * - S2
     - No bench checked the transistor sampler's decisions
     - medium
     - The lane compares the sampler's q with the pad's sign at every judged decision
     - bench ``lane``: ``sampler_mismatches`` (project row ``sampler_sign``)

Third review
------------

This review worked from the measured state of the whole lane, with every row printed at every
corner, and from the plan changes that state called for. Its reader also found five faults in the
first draft of those changes, which were fixed before the rows below were written.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - #
     - failing case
     - severity
     - fix
     - guard
   * - R20
     - The self-biased, AC-coupled first stage that R12 asked for keeps the interpolator's mixing
       node off the rails, so it remembers its past for nanoseconds. A held code still moves
       4.5–7.2 ps a cycle after 2 ns, and the alignment table is taken while it moves: codes
       reverse, the bbpd ties at the code below the turn at three corners, the two replica rises
       of a cycle lie up to 29 ps from their 250 ps spacing, and the largest step misses at both
       slow corners after 19 attempts
     - high
     - A restore, timed from the slice's own output or from the quadrature, returns the mixing
       node to one fixed level after each crossing, so the node's slew can still be set for
       linear interpolation. The code split stays 2 + 4 + 1, and the ck0 and ck180 (ck90 and
       ck270) edges lie within 4 ps of 250 ps apart at every corner and code
     - bench ``pi`` at the slow corners: ``max_step_ps``, ``reversals``,
       ``drift_ps_per_cycle`` of a held code from 1 ns (row ``pi_drift``, at most 0.3 ps a
       cycle), ``second_cycle_err_ps`` (row ``pi_second_cycle``, the second cycle after every
       step within 0.5 ps of the third), ``spacing_err_ps`` on that second cycle (row
       ``pi_spacing``, within 4 ps) and ``dyn_missing_edges`` (row ``pi_dynamic_edges``);
       ``make pi-corners`` runs the same bench at tt and ff_cold; bench ``lane``:
       ``align_rise_split_ps_max`` and R5's straddle at every corner; bench ``mismatch``: the
       turn and the bbpd offset. Rows still missed are on signoff/pending with their figures
   * - R21
     - word_clk leaves a dividing register and reaches about 400 registers some 450 ps after
       ck0's tree at the slow corner. The 250 ps crossing into the code-bus registers misses
       setup by 305 ps, the 16:8 word register by 201 ps, the word domain's reset misses
       removal by 38 ps, and the loop's 64-update mean takes 1.1 ns of a 1 ns period
     - high
     - Every word-domain register is clocked by ck0 with a word enable (one tree), word_clk is
       an output only, and the SDC's clocks are defined on ck0's net. The mean is pipelined. The
       code bus launches on ck0 with its fast path padded to the interpolator window's 85 ps
       floor. The reset is released synchronously to ck0, and the first PRBS bit reaches d within
       about 1 ns of that release. The routed slow and fast clock-to-output become the lane's
       co-simulated delays
     - bench ``logic`` (row ``logic_failures``): tx_core's ``word_enable`` (every watched
       word-domain register changes only at the ck0 rises where word_clk rises, word_clk is
       ck0 / 2), ``reset_release_on_ck0`` (released at the second ck0 rise after rst_n),
       ``first_bit_within_a_nanosecond`` (first bit on d at most 1 ns after that release, PRBS7
       from bit 0) and ``code_launch_edge`` (code bus only at ck0's rise); tx_core_manual's
       cases for the reset-value parameters (manual codes and status from reset, the chosen
       PRBS order from the first bit); tx_cosim's clock-to-output of d and of the code bus.
       Bench ``flow``: setup and hold slack of at least 0 at the slow and fast corners with the
       5 % derate (rows ``flow_setup_slack``, ``flow_hold_slack``), from the flow on the
       one-tree RTL. ``benches/cosim/cosim_check.py`` at the slow and fast routed delays with
       the code bus inside 85–410 ps; the lane at every corner at the routed slow delay.
       The logic bench passes at fce342b (61 tests), and the flow at 68f3287 meets setup
       and hold at both corners on that RTL
   * - R22
     - CI did not fit the machines it may land on. The landing's CI took 5987 s of the 7200 s
       allowed on 8 cores, about 545 CPU-minutes, so a 2-core machine would need over 4 hours.
       Twelve lane points (four of them the group's sensitivity rows, which moved no figure by
       more than 4 ps or 1 mV), 7.4 ns alignment runs and a model fault rerun at four corners
       made most of it
     - high
     - The group's sensitivity rows leave the locked limits, and the group-doubled lane at
       every corner becomes ``make group-wires``, whose results are recorded in the margin-moves
       document. The alignment run is at most 6 ns with R20, and the lane runs 12 ns, since a
       run at tt shows the first PRBS bit at the pad by 3.26 ns (lane bench at e9f2698). Faults aim at the shortest bench that
       shows them. CI is sized for 8 cores from each bench's printed CPU time: at most 450
       CPU-minutes and 70 minutes. A 2-core machine cannot land it, which the README states
     - every bench prints its CPU seconds (``cpu_s`` as a figure from benches ``lane``,
       ``model``, ``pi``, ``mismatch`` and ``tail``; a comment line from ``flow`` and
       ``logic``); each landing states CI's wall time and each bench's CPU. Met in the
       sign-off run at 5271600 (56 minutes, about 303 CPU-minutes with the faults, the flow on
       four threads, the lane at 12 ns);
       pending: ``pi_bench_cpu``, the interpolator bench's own 1200 CPU s a corner
   * - R23
     - The specification names a switched-capacitor duty trim. The first switched capacitors
       loaded a device-driven node, so the step followed device strength (2.1 ps a code at
       ss_hot against 1.4 ps at tt), and the cell went to a resistor DAC, a third change from
       the source design that the datasheet cannot state as one of its two
     - high
     - Switched capacitors whose step is set by capacitor ratios timed by the pins' 20 ps edge,
       as the present DAC's step is set by resistor ratios and that edge (1.01–1.12 ps a code
       at all four corners). Neither an RC product nor a device's drive sets the step
     - the duty-path run of benches ``lane`` and ``model`` at every corner: even-to-odd
       against dcc (``duty_dcc_N_even_minus_odd_ps``), the trim's largest step between
       neighbouring codes (``duty_trim_max_step_ps``, project row ``duty_trim_step``, at most
       1.4 ps) and its range on the shorter side of code 8 (``duty_trim_range_ps``, project row
       ``duty_trim_range``, at least 8 ps); ``even_odd_trimmed`` at every corner; the clkbuf8
       bench's step, range, jitter and power at every corner (``python3
       benches/clkbuf8/clkbuf8.py --corner C``). The trim is built as switched capacitors
       (clkbuf8 switched-capacitor trim, attempts 1 and 2 in the failures notes)
   * - R19, corrected
     - R19's guard asked for 30 mV of spare tail Vds at the slow corners. That is more than the
       stack can give at 0.665 V: the data pairs' Vgs of about 0.5 V leaves the tail 0.12–0.16 V
       against a vdssat of 0.20–0.26 V, the figures that R19's own dropped proposal used
     - medium
     - None in the stack. The tail works at the knee, and the bias replica, which carries the
       data device at the same gate level, holds its current (R7). The row stays printed as
       unmet with this analysis, and the tail current's sensitivity to vdda at the slow corners
       is printed beside it
     - bench ``tail`` at ss_hot and ss_cold: ``tail_spare_vds_mv`` (project row
       ``tail_spare_vds``, pending: the tail sits below the model's vdssat at both slow
       corners) and, printed beside it with no row, ``tail_ma_per_10mv_vdda`` (the tail
       current at the corner's vdda less that with the cells' vdda 10 mV lower, two operating
       points) and ``tail_ma_per_10mv_supplies`` (the same between the nominal and supply-low
       transients), through the stretch row ``tail_vdda_sensitivity``. ``signoff sim
       signoff/tickcleantx.toml tail --corner C`` gave 0.0234 mA at ss_hot (commit 04e314f) and
       −0.0010 mA at ss_cold (commit 5f01b38) for the vdda step, with spare Vds of −136.0 and
       −71.4 mV

Fourth review
-------------

This review worked from the sign-off run of the previous landing, in which every binding row was
met, and from a reading of the netlists, the logic and the benches for ordinary operation, mode
changes and bad inputs. Its reader also found five faults in the first draft of the fixes, which
were corrected before the rows below were written. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - #
     - failing case
     - severity
     - fix
     - guard
   * - R24
     - pi_code copied the loop's code, which follows MAN_PI in one step while the loop is open.
       A MAN_PI write in manual mode, manual mode's entry from mission and the training's start
       write each gave the interpolator a step of many codes (64 → 51, 51 → 125, 125 → 3, 3 → 40
       and 65 → 40 in one step each on tx_core's RTL). On the listed cell such steps cost slice
       Q′ a ck90 and a ck270 rise, gave a 333 ps ck0 cycle at ss_hot and, with every wire
       doubled, no ck0 rise for 550 ps. ck0 clocks the logic, so a lost rise slips the stream
     - high
     - pi_code moves toward the code asked for by one code, the short way round the turn, at
       most once every four ck0 cycles while the word domain runs, whatever asks. Reset is
       asserted asynchronously and released on ck0, and sets the code at once while the word
       domain is held. The cell's contract is one code held at least two ck0 cycles, and no
       transistor run breaks it: the alignment run reads its estimate in one power-up at code
       64 and takes its table in a second power-up from its lowest code, one code every two
       cycles
     - bench ``logic`` (row ``logic_failures``): test_code_slew's ``man_pi_down_across_seam``,
       ``man_pi_up_across_two_seams``, ``man_pi_through_wrap`` (127 → 0 and 0 → 127),
       ``man_pi_rewritten_mid_walk``, ``manual_from_mission``, ``bias_wait_write`` and
       ``reset_takes_its_code_at_once``, each checking one code a change, only on a ck0 rise,
       at most once in four ck0 cycles, and the target reached. Bench ``code_walk`` at tt and
       ss_hot (tx_lane on transistors, tx_core co-simulated taking a MAN_PI write from 66 to
       62 across the seam at 64): rows ``code_walk_ck0_lost`` and ``code_walk_ck90_lost``
       (0), ``code_walk_ck0_period`` (at least 480 ps) and ``code_walk_bus_step`` (one code).
       Benches ``lane`` and ``model``: the alignment run checks every code change against ck0
       and fails on a break (``align_contract_breaks``). Bench ``pi`` at ss_hot and ss_cold: a jump from code 127 to 49
       at an arbitrary instant, row ``pi_jump_restart`` (ck0 running again within two cycles)
   * - R25
     - A dead output calibrated done. With iref absent, the driver dead or smp_q stuck, the
       1010 and 0101 counts are equal or differ by noise, and dcc_cal ended done: training
       reached mission with status 0x07 in 3 to 7 µs with smp_q stuck at 0, stuck at 1 or
       random, and nothing left the pad
     - high
     - Before the 1010 count the calibration counts one constant word (all ones) and ends in
       a flag of its own (status bit 7), never in mission, unless at least 95 % of its samples
       read one. A 1010 or 0101 count at 0, at the sample count or outside 25–75 % of the
       samples raises the same flag
     - bench ``logic``: test_dcc_cal's ``dead_when_stuck_low``, ``dead_when_stuck_high``,
       ``dead_when_random`` and ``all_ones_floor``, and test_tx_core's
       ``dead_output_stuck_low``, ``dead_output_stuck_high`` and ``dead_output_random``, each
       ending in the flag and never in mission, while the live cases still calibrate. Bench
       ``model``: a second training with the driver's swing at zero (rows
       ``dead_output_flag``, at least 1, and ``dead_output_no_mission``, 0)
   * - R26
     - The specification names tri-state-inverter coarse steps, while the listed cell
       discharged its restored node through 16 one-fin NMOS stacks with enables, the pull-down
       halves of tri-state inverters, and the datasheet did not say so. A pull-up half enabled
       by the code alone would fight the leading bank through the whole window and break the
       coarse steps' 6–9.5 ps window
     - high
     - Each coarse unit is a tri-state inverter: its pull-down half as before, and a pull-up
       half on the same input whose two halves join through one device gated by the node's
       restore, so it conducts only while both banks are low and joins the restore instead of
       fighting the leading bank. The completion latch is reset from the bank nets, and the
       dummy taps carry their wire loads. The units cost about a quarter more CPU time in a
       lane point
     - bench ``pi`` at ss_hot and ss_cold with the tri-state units in the cell: rows
       ``pi_step``, ``pi_monotonic``, ``pi_dynamic_edges``, ``pi_drift``,
       ``pi_second_cycle``, ``pi_spacing`` and ``pi_jump_restart``; the datasheet's interpolator
       section names the unit and gives its figures at tt, ss_hot, ss_cold and ff_cold
   * - R27
     - The duty-path run drove the retiming latches' inputs from PWL sources with no source
       impedance and left off the bbpd's clock-pin load on ck_p and ck_n, and the alignment
       run drove d through behavioural delay sources. The duty table sets the code that the
       model trains
     - medium
     - The duty path drives E1 and O1 through mux4's own output resistance and edge, measured
       at the corner, into tx_lane's nets, and carries every clock-pin load that tx_lane puts
       on ck_p and ck_n, the bbpd's included. No interpolator is in it. The alignment run's
       data reaches d from PWL sources through the bench's 50 Ω
     - bench ``lane``: ``even_odd_table_gap_ps``, the whole lane's even-to-odd difference
       against the duty table's at the trained dcc (project row ``even_odd_table_gap``, at
       most 0.7 ps, every corner)
   * - R28
     - A 500 ps turn holds four ck8 nulls, 32 codes apart. The training started at code 64
       while the table covered the null that code 64's phase pointed to. Under mismatch at tt
       the table took the null below (turn 47.5) and the training walked to the one above (80)
     - high
     - The training starts from the alignment table's turn, so that it starts and dithers
       inside the table
     - bench ``lane``: ``trained_code_distance`` (row ``trained_code_near_turn``); bench
       ``mismatch``: ``mm_trained_code_distance_worst`` (row
       ``mismatch_trained_code_distance``, on signoff/pending while a slow corner misses)
   * - R29
     - The mismatch bench gave every instance of a cell the same offsets. It wrote delvtrand
       on each device line of the cells' subcircuit definitions (542 lines for the whole lane
       in its cells netlist at tt, seed 90211), so mux4 E, O and R drew alike, as did the
       retiming latches E1, O1 and O2, the interpolator's slices I′ and Q′ and its nodes m and
       mb. The mismatch that sets the even-to-odd difference (E against O), the replica's skew
       against the data muxes (R against E and O) and the ck0-to-ck180 spacing (m against mb)
       was never drawn, so the mismatch rows understated it
     - high
     - Each instance draws its own offsets. Before delvtrand is written, the mismatch netlist
       gives every instance of a leaf, and of the interpolator's inner cells, its own copy of
       the subcircuit named after the instance, so a seed still gives one repeatable draw
     - bench ``mismatch``: the expanded device count that it prints is checked against the
       lane's expanded device count; the unit test
       ``tests/unit/test_mismatch.py::test_two_instances_draw_differently`` (two instances of
       one cell get different draws from one seed)
