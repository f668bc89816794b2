# tx_core timing (ps, fF)
current_design tx_core

# Clocks on the 2 GHz pair and the sampler
create_clock -name ck0 -period 500 -waveform {0 250} [get_ports {ck2[0]}]
create_clock -name ck180 -period 500 -waveform {250 500} [get_ports {ck2[1]}]
create_clock -name smp_ck -period 1030.93 [get_ports smp_ck]

set_clock_uncertainty -setup 10 [all_clocks]
set_clock_uncertainty -hold 5 [all_clocks]

# Derate cells and nets by 5 %, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The sampler clock is asynchronous to the 2 GHz pair: smp_pack hands bytes over by a toggle
# handshake through two-stage synchronisers.
set_clock_groups -asynchronous -group {smp_ck} -group {ck0 ck180}

# Drive and load at the ports
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]
set_load 2 [all_outputs]

# Register bus and data word in the word domain, whose registers run on ck0 and advance on the
# word enable, every second ck0 rise
set word_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*] word[*]}]
set word_outputs [get_ports {prdata[*] status[*]}]
set_input_delay -clock ck0 -max 200 $word_inputs
set_input_delay -clock ck0 -min 20 $word_inputs
set_output_delay -clock ck0 -max 200 $word_outputs
set_output_delay -clock ck0 -min 0 $word_outputs

# The bench's bus runs on word_clk, a whole word period from one enabled ck0 rise to the next.
# Every register that takes a word-domain input, and every register that prdata and status
# read, advances only on the enable, so the port paths get two ck0 cycles for setup and keep
# their hold check on the launching edge. Paths inside tx_core are timed in one ck0 cycle.
set_multicycle_path 2 -setup -from $word_inputs
set_multicycle_path 1 -hold -from $word_inputs
set_multicycle_path 2 -setup -to $word_outputs
set_multicycle_path 1 -hold -to $word_outputs

# word_clk toggles on every ck0 rise and leaves like the word domain's outputs
set_output_delay -clock ck0 -max 200 [get_ports word_clk]
set_output_delay -clock ck0 -min 0 [get_ports word_clk]

# The sampler's decision changes after its own smp_ck rise and holds for the cycle
set_input_delay -clock smp_ck -max 400 [get_ports smp_q]
set_input_delay -clock smp_ck -min 20 [get_ports smp_q]

# Reset is asserted at any time and released through the reset synchronisers, and early enters
# through a two-stage synchroniser, so neither has a timed path.
set_false_path -from [get_ports {rst_n early}]

# Code bus at the interpolator: it must change 85 to 410 ps after the ck0 rise that precedes the
# capturing one. The minimum makes hold repair pad the fast path up to the floor. dcc is
# launched with pi_code and is given the same window.
set code_bus [get_ports {pi_code[*] dcc[*]}]
set_output_delay -clock ck0 -max 90 $code_bus
set_output_delay -clock ck0 -min -85 $code_bus

# 16:8 outputs into the mux4 windows. d[3:0] (windows 0-1) launch on ck180 and must settle
# before window 0 opens on ck0's rise; d[7:4] (windows 2-3) launch on ck0 and must settle
# before window 2 opens on ck180's rise. Each must also stay put for 60 ps after its own
# launching edge, where the window before closes.
set mux_setup 25
set mux_hold 60
set_output_delay -clock ck0 -max $mux_setup [get_ports {d[0] d[1] d[2] d[3]}]
set_output_delay -clock ck180 -min -$mux_hold -add_delay [get_ports {d[0] d[1] d[2] d[3]}]
set_output_delay -clock ck180 -max $mux_setup [get_ports {d[4] d[5] d[6] d[7]}]
set_output_delay -clock ck0 -min -$mux_hold -add_delay [get_ports {d[4] d[5] d[6] d[7]}]
