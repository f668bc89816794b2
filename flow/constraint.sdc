# tx_core timing (ps, fF)
current_design tx_core

# Clocks: the 2 GHz pair, the word clock and the sampler clock
create_clock -name ck0 -period 500 -waveform {0 250} [get_ports {ck2[0]}]
create_clock -name ck180 -period 500 -waveform {250 500} [get_ports {ck2[1]}]
create_clock -name smp_ck -period 1030.93 [get_ports smp_ck]

# Define word_clk on the buffer that drives the word-domain registers' clock pins, past the
# dividing register and its inverter: a generated clock there, or on the inverter whose output
# is also read as data, crashes the clock tree builder.
set word_reg [lindex [get_cells {status*$_DFF*}] 0]
set word_clk_net [get_nets -of_objects [get_pins [get_full_name $word_reg]/CLK]]
set word_clk_root [get_pins -of_objects $word_clk_net -filter "direction==output"]
if {[llength $word_clk_root] != 1} {
  error "word_clk: expected one driver of the word-domain clock net, found [llength $word_clk_root]"
}
create_generated_clock -name word_clk -source [get_ports {ck2[0]}] -divide_by 2 $word_clk_root

set_clock_uncertainty -setup 10 [all_clocks]
set_clock_uncertainty -hold 5 [all_clocks]

# Derate cells and nets by 5 %, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The sampler clock is asynchronous to the 2 GHz family: smp_pack hands bytes over by a toggle
# handshake through two-stage synchronisers.
set_clock_groups -asynchronous -group {smp_ck} -group {ck0 ck180 word_clk}

# Drive and load at the ports
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]
set_load 2 [all_outputs]

# Register bus and data word in the word domain
set word_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*] word[*]}]
set_input_delay -clock word_clk -max 200 $word_inputs
set_input_delay -clock word_clk -min 20 $word_inputs
set_output_delay -clock word_clk -max 200 [get_ports {prdata[*] status[*]}]
set_output_delay -clock word_clk -min 0 [get_ports {prdata[*] status[*]}]

# The sampler's decision changes after its own smp_ck rise and holds for the cycle
set_input_delay -clock smp_ck -max 400 [get_ports smp_q]
set_input_delay -clock smp_ck -min 20 [get_ports smp_q]

# Reset is asserted at any time and released through the reset synchronisers, and early enters
# through a two-stage synchroniser, so neither has a timed path.
set_false_path -from [get_ports {rst_n early}]

# Code bus at the interpolator: it must change 80 to 410 ps after the ck0 rise that precedes the
# capturing one, i.e. at least 90 ps before the capture. dcc is launched by the same ck180
# registers and is given the same window.
set code_bus [get_ports {pi_code[*] dcc[*]}]
set_output_delay -clock ck0 -max 90 $code_bus
set_output_delay -clock ck0 -min -80 $code_bus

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
