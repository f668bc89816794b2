* tickcleantx retime bench: mux4 E and O -> rtlatch E1, O1 -> O2 -> (cmlmux input pair).
* The design review's R2 window bench and R1 margin bench ("tickcleantx: design review").
* Filled in by retime.py: $$-names are numbers it writes (times in s, levels in V).
* Deck's own defaults go before the header: the last .param wins.
.param vbn_bench=$vbn
$includes
.option method=gear
* The latches' storage nodes and the mux's stack nodes float at the operating point (a latch
* holding at t = 0, stacks with both ends off): at ss_cold the operating point failed (NaN), with
* or without 1 Tohm shunts. The transient starts from zero node voltages (uic) instead; the
* supplies are DC sources, so the blocks settle within the first 2 GHz cycle, which is not
* checked (checks and power start at 600 ps).

* supplies, one per instance so each block's power is read from its own source
Vmuxe vmuxe 0 {vdd}
Vmuxo vmuxo 0 {vdd}
Vle1 vle1 0 {vdd}
Vlo1 vlo1 0 {vdd}
Vlo2 vlo2 0 {vdd}
Vdda vdda 0 {vdd}

* ideal 2 GHz quadrature phases, rail to rail, 20 ps 10-90 % (25 ps full ramp)
Vck0 ck0 0 PULSE(0 {vdd} $td0 25p 25p 225p 500p)
Vck90 ck90 0 PULSE(0 {vdd} $td90 25p 25p 225p 500p)
Vck180 ck180 0 PULSE(0 {vdd} $td180 25p 25p 225p 500p)
Vck270 ck270 0 PULSE(0 {vdd} $td270 25p 25p 225p 500p)
* ideal 8 GHz two-phase clock, ck_p rises where the mux transitions sit plus the bench's shift
Vckp ckp 0 PULSE(0 {vdd} $td8 25p 25p 37.5p 125p)
Vckn ckn 0 PULSE({vdd} 0 $td8 25p 25p 37.5p 125p)
* the same clock, own sources for the three latches, so that their clock charge is read alone
Vcklp cklp 0 PULSE(0 {vdd} $td8 25p 25p 37.5p 125p)
Vckln ckln 0 PULSE({vdd} 0 $td8 25p 25p 37.5p 125p)

* data: windows 0-1 launched 60 ps after ck180's rise, windows 2-3 60 ps after ck0's rise (R2)
$data

XmuxE de0 de1 de2 de3 ck0 ck90 ck180 ck270 emq emq_b vmuxe 0 mux4
XmuxO do0 do1 do2 do3 ck0 ck90 ck180 ck270 omq omq_b vmuxo 0 mux4
* nets between blocks: 1 fF each (x cap_scale x wire_scale; x wire_scale_group among the group)
Cn_eq emq 0 {1f*cap_scale*wire_scale}
Cn_eqb emq_b 0 {1f*cap_scale*wire_scale}
Cn_oq omq 0 {1f*cap_scale*wire_scale}
Cn_oqb omq_b 0 {1f*cap_scale*wire_scale}
XE1 emq emq_b cklp ckln e1q e1qb vle1 0 rtlatch
XO1 omq omq_b cklp ckln o1q o1qb vlo1 0 rtlatch
XO2 o1q o1qb ckln cklp o2q o2qb vlo2 0 rtlatch
Cn_e1q e1q 0 {1f*cap_scale*wire_scale*wire_scale_group}
Cn_e1qb e1qb 0 {1f*cap_scale*wire_scale*wire_scale_group}
Cn_o1q o1q 0 {1f*cap_scale*wire_scale*wire_scale_group}
Cn_o1qb o1qb 0 {1f*cap_scale*wire_scale*wire_scale_group}
Cn_o2q o2q 0 {1f*cap_scale*wire_scale*wire_scale_group}
Cn_o2qb o2qb 0 {1f*cap_scale*wire_scale*wire_scale_group}
$load

.tran 1p $tstop uic
* gate charge drawn by each phase on its rise (both muxes), taken at cycle 1
.meas tran q_ck0 integ i(Vck0) from={$tq0+0*125p} to={$tq1+0*125p}
.meas tran q_ck90 integ i(Vck90) from={$tq0+1*125p} to={$tq1+1*125p}
.meas tran q_ck180 integ i(Vck180) from={$tq0+2*125p} to={$tq1+2*125p}
.meas tran q_ck270 integ i(Vck270) from={$tq0+3*125p} to={$tq1+3*125p}
* charge the three latches draw from ck_p on its rise and from ck_n on its rise
.meas tran q_cklp integ i(Vcklp) from=$tcr0 to=$tcr1
.meas tran q_ckln integ i(Vckln) from=$tcf0 to=$tcf1
.meas tran i_muxe avg i(Vmuxe) from=$tp0 to=$tp1
.meas tran i_muxo avg i(Vmuxo) from=$tp0 to=$tp1
.meas tran i_le1 avg i(Vle1) from=$tp0 to=$tp1
.meas tran i_lo1 avg i(Vlo1) from=$tp0 to=$tp1
.meas tran i_lo2 avg i(Vlo2) from=$tp0 to=$tp1
.control
run
wrdata $waves v(ck0) v(ck90) v(ck180) v(ck270) v(ckp) v(emq) v(emq_b) v(omq) v(omq_b) v(e1q) v(e1qb) v(o1q) v(o1qb) v(o2q) v(o2qb)
echo "retime_done = 1"
.endc
.end
