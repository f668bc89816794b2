* cmlmux: CML 2:1 selector and output driver, clocked tails (tickcleantx: architecture, Blocks;
* design review R7, R11). a (even) is passed while ck_p = 0, b (odd) while ck_p = 1; out_p is
* high when the passed _p input is high. Two-level stack: each input pair has its own tail,
* whose gate a CMOS switch connects to vbn while its pair is selected and pulls to vss otherwise.
* 8 mA tail (set by vbn from the bias), 50 ohm ideal loads: DC swing 2*8 mA*(R||50) at the pad.
* Sizes at tt, 0.05 fF of gate a fin:
*   tail   640 fins (16 lines x 40): 12.5 uA a fin at Vds ~0.15 V, vbn ~0.45 V; 16 separate
*          lines so that per-device threshold mismatch averages (10 mV/sqrt(16) = 2.5 mV).
*   data   480 fins (4 lines x 120): on-side Vgs = vddd - vx ~0.5 V, Vds ~0.3 V at ss_cold
*          (out low 0.45 V); 24 fF a gate, the rtlatch's load.
* The bias's replica uses the same unit fins at 1/80: 8 one-fin tails, 6 one-fin data devices.
.subckt cmlmux a_p a_n b_p b_n ck_p ck_n vbn out_p out_n vdda vss
* 50 ohm ideal loads to vdda
Rlp vdda out_p {50*res_scale}
Rln vdda out_n {50*res_scale}

* ---- pair a (even), selected while ck_p = 0 --------------------------------------------------
* data devices: gate a_p pulls out_n down, so out_p is high when a_p is high
Nda_p1 out_n a_p xa vss nmos_lvt l=20n nfin=30 m=4
Nda_p2 out_n a_p xa vss nmos_lvt l=20n nfin=30 m=4
Nda_p3 out_n a_p xa vss nmos_lvt l=20n nfin=30 m=4
Nda_p4 out_n a_p xa vss nmos_lvt l=20n nfin=30 m=4
Nda_n1 out_p a_n xa vss nmos_lvt l=20n nfin=30 m=4
Nda_n2 out_p a_n xa vss nmos_lvt l=20n nfin=30 m=4
Nda_n3 out_p a_n xa vss nmos_lvt l=20n nfin=30 m=4
Nda_n4 out_p a_n xa vss nmos_lvt l=20n nfin=30 m=4
* clocked tail, 16 lines of 40 fins (8 mA at vbn, Vds ~0.15 V)
Nta01 xa ga vss vss nmos_lvt l=20n nfin=10 m=4
Nta02 xa ga vss vss nmos_lvt l=20n nfin=10 m=4
Nta03 xa ga vss vss nmos_lvt l=20n nfin=10 m=4
Nta04 xa ga vss vss nmos_lvt l=20n nfin=10 m=4
Nta05 xa ga vss vss nmos_lvt l=20n nfin=10 m=4
Nta06 xa ga vss vss nmos_lvt l=20n nfin=10 m=4
Nta07 xa ga vss vss nmos_lvt l=20n nfin=10 m=4
Nta08 xa ga vss vss nmos_lvt l=20n nfin=10 m=4
Nta09 xa ga vss vss nmos_lvt l=20n nfin=10 m=4
Nta10 xa ga vss vss nmos_lvt l=20n nfin=10 m=4
Nta11 xa ga vss vss nmos_lvt l=20n nfin=10 m=4
Nta12 xa ga vss vss nmos_lvt l=20n nfin=10 m=4
Nta13 xa ga vss vss nmos_lvt l=20n nfin=10 m=4
Nta14 xa ga vss vss nmos_lvt l=20n nfin=10 m=4
Nta15 xa ga vss vss nmos_lvt l=20n nfin=10 m=4
Nta16 xa ga vss vss nmos_lvt l=20n nfin=10 m=4
* tail-gate switch: pass gate vbn -> ga while ck_n = 1, pull-down to vss while ck_p = 1.
* The pass devices see only Vsg = vbn (pmos) and Vgs = vdd - vbn (nmos), so they are large
* (64 + 32 fins) to bring ~40 fF of tail gate to vbn within ~20 ps. The pull-down is weaker
* (12 fins) so the outgoing tail lets go a little after the incoming one takes over: 8 or 16 fins
* gave a 6.6 mA dip at tt or 11 mA of overlap at ss_hot at each select edge (doc/failures.md).
Nsa_n vbn ck_n ga vss nmos_lvt l=20n nfin=32
Nsa_p vbn ck_p ga vdda pmos_lvt l=20n nfin=64
Nsa_d ga ck_p vss vss nmos_lvt l=20n nfin=12

* ---- pair b (odd), selected while ck_p = 1 ---------------------------------------------------
Ndb_p1 out_n b_p xb vss nmos_lvt l=20n nfin=30 m=4
Ndb_p2 out_n b_p xb vss nmos_lvt l=20n nfin=30 m=4
Ndb_p3 out_n b_p xb vss nmos_lvt l=20n nfin=30 m=4
Ndb_p4 out_n b_p xb vss nmos_lvt l=20n nfin=30 m=4
Ndb_n1 out_p b_n xb vss nmos_lvt l=20n nfin=30 m=4
Ndb_n2 out_p b_n xb vss nmos_lvt l=20n nfin=30 m=4
Ndb_n3 out_p b_n xb vss nmos_lvt l=20n nfin=30 m=4
Ndb_n4 out_p b_n xb vss nmos_lvt l=20n nfin=30 m=4
Ntb01 xb gb vss vss nmos_lvt l=20n nfin=10 m=4
Ntb02 xb gb vss vss nmos_lvt l=20n nfin=10 m=4
Ntb03 xb gb vss vss nmos_lvt l=20n nfin=10 m=4
Ntb04 xb gb vss vss nmos_lvt l=20n nfin=10 m=4
Ntb05 xb gb vss vss nmos_lvt l=20n nfin=10 m=4
Ntb06 xb gb vss vss nmos_lvt l=20n nfin=10 m=4
Ntb07 xb gb vss vss nmos_lvt l=20n nfin=10 m=4
Ntb08 xb gb vss vss nmos_lvt l=20n nfin=10 m=4
Ntb09 xb gb vss vss nmos_lvt l=20n nfin=10 m=4
Ntb10 xb gb vss vss nmos_lvt l=20n nfin=10 m=4
Ntb11 xb gb vss vss nmos_lvt l=20n nfin=10 m=4
Ntb12 xb gb vss vss nmos_lvt l=20n nfin=10 m=4
Ntb13 xb gb vss vss nmos_lvt l=20n nfin=10 m=4
Ntb14 xb gb vss vss nmos_lvt l=20n nfin=10 m=4
Ntb15 xb gb vss vss nmos_lvt l=20n nfin=10 m=4
Ntb16 xb gb vss vss nmos_lvt l=20n nfin=10 m=4
* tail-gate switch: pass while ck_p = 1, pull-down while ck_n = 1
Nsb_n vbn ck_p gb vss nmos_lvt l=20n nfin=32
Nsb_p vbn ck_n gb vdda pmos_lvt l=20n nfin=64
Nsb_d gb ck_n vss vss nmos_lvt l=20n nfin=12

* wire loads, 0.15 fF a net, x wire_scale_group (parasitic-sensitive group)
Cw_out_p out_p vss {0.15f*cap_scale*wire_scale*wire_scale_group}
Cw_out_n out_n vss {0.15f*cap_scale*wire_scale*wire_scale_group}
Cw_xa xa vss {0.15f*cap_scale*wire_scale*wire_scale_group}
Cw_xb xb vss {0.15f*cap_scale*wire_scale*wire_scale_group}
Cw_ga ga vss {0.15f*cap_scale*wire_scale*wire_scale_group}
Cw_gb gb vss {0.15f*cap_scale*wire_scale*wire_scale_group}
.ends cmlmux
