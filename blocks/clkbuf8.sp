* clkbuf8: 8 GHz clock buffer with switched-capacitor duty trim, transistor view
* ("tickcleantx: architecture", Blocks; "tickcleantx: design review", R3).
* Two inverting stages from each pin (ckin_p -> a_n -> ck_p, ckin_n -> b_n -> ck_n), so ck_p is
* in phase with ckin_p; a cross-coupled pair on the outputs pulls the two phases' crossings
* together. Duty trim: stage 1 is skewed (slow resistive pull-up, strong pull-down), so a
* capacitor on its output delays its rise (ck_p's fall) several times more than its fall (ck_p's
* rise). Code k puts k unit capacitors on a_n and 16 - k on b_n: the total stays 16 units, so the
* mean delay hardly moves with the code, and each code step lengthens ck_p's high time (the
* ck_p/ck_n crossing interval). code = dcc4..0; 17..31 act as 16 (dcc4 overrides the low bits).
* The two paths are alike, so stage 1's rise/fall skew cancels in the crossing intervals; it
* shows only as a crossing level above mid-rail (0.52 V at tt with the real loads).
.subckt clkbuf8 ckin_p ckin_n dcc4 dcc3 dcc2 dcc1 dcc0 ck_p ck_n vddd vss

* ---- stage 1: 48-fin pull-down; pull-up = 48-fin pmos switch behind an ideal 800 ohm, so the
* ---- rise that the trim capacitors slow is set mostly by R*C rather than by device current
* ---- (pmos alone: the step spread 0.43 to 2.2 ps a code over corners). Input ~5 fF to 50 ohm.
Nm1p a_n ckin_p vss vss nmos_lvt l=20n nfin=48
Nm1pp a_r ckin_p vddd vddd pmos_lvt l=20n nfin=48
R1p a_r a_n {800*res_scale}
Nm1n b_n ckin_n vss vss nmos_lvt l=20n nfin=48
Nm1np b_r ckin_n vddd vddd pmos_lvt l=20n nfin=48
R1n b_r b_n {800*res_scale}

* ---- stage 2: drives the latch and cmlmux clock pins (~10-15 fF a phase with the 1 fF net) plus
* ---- its own drains with 9-15 ps edges. n (88) stronger than p (64): the low threshold lets
* ---- a_n's slow rise trip it early, which pulls the crossing level toward mid-rail
Nm2p ck_p a_n vss vss nmos_lvt l=20n nfin=88
Nm2pp ck_p a_n vddd vddd pmos_lvt l=20n nfin=64
Nm2n ck_n b_n vss vss nmos_lvt l=20n nfin=88
Nm2np ck_n b_n vddd vddd pmos_lvt l=20n nfin=64

* ---- cross-coupled output pair, about 40 % of stage 2: pulls the crossing level down (without
* ---- it ~0.57 V: ck_p rises early, ck_n falls late) and doubles the trim's reach
Nxp ck_n ck_p vss vss nmos_lvt l=20n nfin=32
Nxpp ck_n ck_p vddd vddd pmos_lvt l=20n nfin=40
Nxn ck_p ck_n vss vss nmos_lvt l=20n nfin=32
Nxnp ck_p ck_n vddd vddd pmos_lvt l=20n nfin=40

* ---- code decode (static, off the clock path; minimum devices)
* nd_k = not dcc_k, nb4 = not dcc4
Ni0 nd0 dcc0 vss vss nmos_lvt l=20n nfin=1
Ni0p nd0 dcc0 vddd vddd pmos_lvt l=20n nfin=1
Ni1 nd1 dcc1 vss vss nmos_lvt l=20n nfin=1
Ni1p nd1 dcc1 vddd vddd pmos_lvt l=20n nfin=1
Ni2 nd2 dcc2 vss vss nmos_lvt l=20n nfin=1
Ni2p nd2 dcc2 vddd vddd pmos_lvt l=20n nfin=1
Ni3 nd3 dcc3 vss vss nmos_lvt l=20n nfin=1
Ni3p nd3 dcc3 vddd vddd pmos_lvt l=20n nfin=1
Ni4 nb4 dcc4 vss vss nmos_lvt l=20n nfin=1
Ni4p nb4 dcc4 vddd vddd pmos_lvt l=20n nfin=1
* ea4 = dcc4 buffered (16 units on a_n)
Ni5 ea4 nb4 vss vss nmos_lvt l=20n nfin=1
Ni5p ea4 nb4 vddd vddd pmos_lvt l=20n nfin=1
* ea_k = dcc_k and not dcc4 = nor(nd_k, dcc4): 2^k units on a_n
* eb_k = not dcc_k and not dcc4 = nor(dcc_k, dcc4): 2^k units on b_n; nb4: 1 unit on b_n
* (b_n carries 15 - low + 1 = 16 - k units when dcc4 = 0, none when dcc4 = 1)
Nna0 ea0 nd0 vss vss nmos_lvt l=20n nfin=1
Nna0b ea0 dcc4 vss vss nmos_lvt l=20n nfin=1
Nna0p ea0 nd0 xa0 vddd pmos_lvt l=20n nfin=1
Nna0q xa0 dcc4 vddd vddd pmos_lvt l=20n nfin=1
Nna1 ea1 nd1 vss vss nmos_lvt l=20n nfin=1
Nna1b ea1 dcc4 vss vss nmos_lvt l=20n nfin=1
Nna1p ea1 nd1 xa1 vddd pmos_lvt l=20n nfin=1
Nna1q xa1 dcc4 vddd vddd pmos_lvt l=20n nfin=1
Nna2 ea2 nd2 vss vss nmos_lvt l=20n nfin=1
Nna2b ea2 dcc4 vss vss nmos_lvt l=20n nfin=1
Nna2p ea2 nd2 xa2 vddd pmos_lvt l=20n nfin=1
Nna2q xa2 dcc4 vddd vddd pmos_lvt l=20n nfin=1
Nna3 ea3 nd3 vss vss nmos_lvt l=20n nfin=1
Nna3b ea3 dcc4 vss vss nmos_lvt l=20n nfin=1
Nna3p ea3 nd3 xa3 vddd pmos_lvt l=20n nfin=1
Nna3q xa3 dcc4 vddd vddd pmos_lvt l=20n nfin=1
Nnb0 eb0 dcc0 vss vss nmos_lvt l=20n nfin=1
Nnb0b eb0 dcc4 vss vss nmos_lvt l=20n nfin=1
Nnb0p eb0 dcc0 xb0 vddd pmos_lvt l=20n nfin=1
Nnb0q xb0 dcc4 vddd vddd pmos_lvt l=20n nfin=1
Nnb1 eb1 dcc1 vss vss nmos_lvt l=20n nfin=1
Nnb1b eb1 dcc4 vss vss nmos_lvt l=20n nfin=1
Nnb1p eb1 dcc1 xb1 vddd pmos_lvt l=20n nfin=1
Nnb1q xb1 dcc4 vddd vddd pmos_lvt l=20n nfin=1
Nnb2 eb2 dcc2 vss vss nmos_lvt l=20n nfin=1
Nnb2b eb2 dcc4 vss vss nmos_lvt l=20n nfin=1
Nnb2p eb2 dcc2 xb2 vddd pmos_lvt l=20n nfin=1
Nnb2q xb2 dcc4 vddd vddd pmos_lvt l=20n nfin=1
Nnb3 eb3 dcc3 vss vss nmos_lvt l=20n nfin=1
Nnb3b eb3 dcc4 vss vss nmos_lvt l=20n nfin=1
Nnb3p eb3 dcc3 xb3 vddd pmos_lvt l=20n nfin=1
Nnb3q xb3 dcc4 vddd vddd pmos_lvt l=20n nfin=1

* ---- switched capacitors: a unit is CU to a 4-fin n switch (~3 kohm, 5 ps with CU); bit k is 2^k units (m = 2^k
* ---- and 2^k CU), so each switch's off-state drain capacitance scales with its cap and the
* ---- steps stay equal. CU sets the step: 0.5 ps of high time a code at tt.
.param cu = 2.75f
Csa0 a_n sa0 {1*cu*cap_scale}
Nsa0 sa0 ea0 vss vss nmos_lvt l=20n nfin=4 m=1
Csa1 a_n sa1 {2*cu*cap_scale}
Nsa1 sa1 ea1 vss vss nmos_lvt l=20n nfin=4 m=2
Csa2 a_n sa2 {4*cu*cap_scale}
Nsa2 sa2 ea2 vss vss nmos_lvt l=20n nfin=4 m=4
Csa3 a_n sa3 {8*cu*cap_scale}
Nsa3 sa3 ea3 vss vss nmos_lvt l=20n nfin=4 m=8
Csa4 a_n sa4 {16*cu*cap_scale}
Nsa4 sa4 ea4 vss vss nmos_lvt l=20n nfin=4 m=16
Csbu b_n sbu {1*cu*cap_scale}
Nsbu sbu nb4 vss vss nmos_lvt l=20n nfin=4 m=1
Csb0 b_n sb0 {1*cu*cap_scale}
Nsb0 sb0 eb0 vss vss nmos_lvt l=20n nfin=4 m=1
Csb1 b_n sb1 {2*cu*cap_scale}
Nsb1 sb1 eb1 vss vss nmos_lvt l=20n nfin=4 m=2
Csb2 b_n sb2 {4*cu*cap_scale}
Nsb2 sb2 eb2 vss vss nmos_lvt l=20n nfin=4 m=4
Csb3 b_n sb3 {8*cu*cap_scale}
Nsb3 sb3 eb3 vss vss nmos_lvt l=20n nfin=4 m=8
* b_n's side has no 16-unit bank; a dummy off bank (switch gate at vss) gives b_n the same
* off-state load that a_n's 16-unit bank gives a_n at codes 0..15
Csbd b_n sbd {16*cu*cap_scale}
Nsbd sbd vss vss vss nmos_lvt l=20n nfin=4 m=16

* ---- 1 Gohm on each node that an off switch can leave floating (bottom plates, NOR stack
* ---- midpoints): it stands for junction leakage, which the OSDI models give too little of at
* ---- -40 C to define these nodes (the operating point failed at ss_cold and ff_cold without
* ---- them); 1 Gohm x 2-30 fF is microseconds, nothing at 8 GHz
Rlk_sa0 sa0 vss 1g
Rlk_sa1 sa1 vss 1g
Rlk_sa2 sa2 vss 1g
Rlk_sa3 sa3 vss 1g
Rlk_sa4 sa4 vss 1g
Rlk_sbu sbu vss 1g
Rlk_sb0 sb0 vss 1g
Rlk_sb1 sb1 vss 1g
Rlk_sb2 sb2 vss 1g
Rlk_sb3 sb3 vss 1g
Rlk_sbd sbd vss 1g
Rlk_xa0 xa0 vss 1g
Rlk_xa1 xa1 vss 1g
Rlk_xa2 xa2 vss 1g
Rlk_xa3 xa3 vss 1g
Rlk_xb0 xb0 vss 1g
Rlk_xb1 xb1 vss 1g
Rlk_xb2 xb2 vss 1g
Rlk_xb3 xb3 vss 1g

* ---- wire loads, 0.15 fF a net, parasitic-sensitive group. A bank of 2^k units is 2^k unit
* ---- cells, each with its own bottom-plate net, so its merged bottom net carries 2^k loads
* ---- (with one load a bank, the small banks' off-state residual differed and the 7 -> 8 step
* ---- was 1.33 ps against 0.88-1.15 elsewhere)
.param cwl = {0.15f*cap_scale*wire_scale*wire_scale_group}
Cw_a_n a_n vss {cwl}
Cw_b_n b_n vss {cwl}
Cw_a_r a_r vss {cwl}
Cw_b_r b_r vss {cwl}
Cw_ck_p ck_p vss {cwl}
Cw_ck_n ck_n vss {cwl}
Cw_sa0 sa0 vss {1*cwl}
Cw_sa1 sa1 vss {2*cwl}
Cw_sa2 sa2 vss {4*cwl}
Cw_sa3 sa3 vss {8*cwl}
Cw_sa4 sa4 vss {16*cwl}
Cw_sbu sbu vss {1*cwl}
Cw_sb0 sb0 vss {1*cwl}
Cw_sb1 sb1 vss {2*cwl}
Cw_sb2 sb2 vss {4*cwl}
Cw_sb3 sb3 vss {8*cwl}
Cw_sbd sbd vss {16*cwl}
Cw_nd0 nd0 vss {cwl}
Cw_nd1 nd1 vss {cwl}
Cw_nd2 nd2 vss {cwl}
Cw_nd3 nd3 vss {cwl}
Cw_nb4 nb4 vss {cwl}
Cw_ea4 ea4 vss {cwl}
Cw_ea0 ea0 vss {cwl}
Cw_ea1 ea1 vss {cwl}
Cw_ea2 ea2 vss {cwl}
Cw_ea3 ea3 vss {cwl}
Cw_eb0 eb0 vss {cwl}
Cw_eb1 eb1 vss {cwl}
Cw_eb2 eb2 vss {cwl}
Cw_eb3 eb3 vss {cwl}
Cw_xa0 xa0 vss {cwl}
Cw_xa1 xa1 vss {cwl}
Cw_xa2 xa2 vss {cwl}
Cw_xa3 xa3 vss {cwl}
Cw_xb0 xb0 vss {cwl}
Cw_xb1 xb1 vss {cwl}
Cw_xb2 xb2 vss {cwl}
Cw_xb3 xb3 vss {cwl}
.ends clkbuf8
