# Clock tree adjustments

# Clock d[7:4]'s registers from the root of ck0's tree. The ports are timed against the bench's
# ck0, and the tree's full insertion delay (about 100 to 150 ps at the slow corner for its 500
# registers) left d[7:4] within a few ps of the 215 ps before window 2 opens.
proc early_output_registers {} {
  set block [ord::get_db_block]
  set root [$block findNet {clknet_0_ck2[0]}]
  if {$root eq "NULL"} {
    error "post_cts: ck0's tree has no root net clknet_0_ck2\[0\]"
  }
  set moved 0
  foreach inst [$block getInsts] {
    if {![string match {u_ser.d_hi*} [$inst getName]]} { continue }
    set clk [$inst findITerm CLK]
    if {$clk eq "NULL"} { continue }
    $clk disconnect
    $clk connect $root
    incr moved
  }
  if {$moved != 4} {
    error "post_cts: expected four d_hi registers, moved $moved"
  }
  puts "post_cts: $moved registers of d\[7:4\] on [$root getName]"
}

# Delay ck180's tree, which has only d[3:0]'s four registers, by about 35 ps. The half-cycle
# paths into them start on ck0's deep tree and missed by a few ps; d[3:0] keeps about 40 ps
# before window 0 opens.
proc late_ck180 {} {
  foreach i {0 1} {
    insert_buffer -buffer_cell BUFx2_ASAP7_75t_L -net [get_nets {ck2[1]}] \
      -buffer_name ck180_delay_$i
  }
  puts "post_cts: two delay buffers ahead of ck180's tree"
}

# Delay, move, then repair with the tree as it now is. insert_buffer goes first: it stops on
# parasitics that a move by hand has left out of date.
late_ck180
early_output_registers
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
