* clkbuf8: 8 GHz clock buffer with duty trim
.subckt clkbuf8 ckin_p ckin_n dcc4 dcc3 dcc2 dcc1 dcc0 ck_p ck_n vddd vss

* The trim moves each stage-1 input's bias against its trip point, g_p up and g_n down by about
* 1 % of vddd a code. The pins ramp by vddd in 25 ps, so a code moves each edge by about 0.25 ps
* and the even-to-odd difference by about 1 ps at every corner. The step is set by the bench's
* 20 ps edge and resistor ratios, not by device strength, so a slower edge at the pins gives a
* larger step.

* input coupling, large against stage 1's gate, so most of the pin's ramp reaches it
Ccp ckin_p g_p {40f*cap_scale}
Ccn ckin_n g_n {40f*cap_scale}
* DC path from each pin: without it the operating point is the metastable one of an AC-coupled
* pair and failed with the latch loads. It outweighs the DAC's largest offset at DC.
Rdp ckin_p g_p {7.5k*res_scale}
Rdn ckin_n g_n {7.5k*res_scale}

* stage 1: plain inverters, trip near mid-rail
Nm1p a_n g_p vss vss nmos_lvt l=20n nfin=16
Nm1pp a_n g_p vddd vddd pmos_lvt l=20n nfin=16
Nm1n b_n g_n vss vss nmos_lvt l=20n nfin=16
Nm1np b_n g_n vddd vddd pmos_lvt l=20n nfin=16

* stage 2: drives the latch and cmlmux clock pins (~10-15 fF a phase with the 1 fF net); n
* stronger than p to pull the crossing level toward mid-rail
Nm2p ck_p a_n vss vss nmos_lvt l=20n nfin=88
Nm2pp ck_p a_n vddd vddd pmos_lvt l=20n nfin=64
Nm2n ck_n b_n vss vss nmos_lvt l=20n nfin=88
Nm2np ck_n b_n vddd vddd pmos_lvt l=20n nfin=64

* cross-coupled output pair, about 40 % of stage 2, holds the two phases' crossings together
Nxp ck_n ck_p vss vss nmos_lvt l=20n nfin=32
Nxpp ck_n ck_p vddd vddd pmos_lvt l=20n nfin=40
Nxn ck_p ck_n vss vss nmos_lvt l=20n nfin=32
Nxnp ck_p ck_n vddd vddd pmos_lvt l=20n nfin=40

* bias DAC: each g node sees 78 units of conductance (unit ru), so it sits at vddd times (units
* to vddd) / 78. Code k < 16 puts k switched units of g_p and 16 - k of g_n at vddd; 16..31 put
* all 16 of g_p there and none of g_n. With 31 fixed units up, both sit at vddd/2 at code 8.
* Rdp and Rdn take a quarter of each step. Source resistance 1.9 kohm with 43 fF: a code settles
* in 0.4 ns. The node droops within each half period, which moves both edges of a path alike
* and so leaves the duty alone.
.param ru = 195k
Rpu g_p vddd {ru/31*res_scale}
Rpd g_p vss {ru/16*res_scale}
Rp0 g_p ea0 {ru/1*res_scale}
Rp1 g_p ea1 {ru/2*res_scale}
Rp2 g_p ea2 {ru/4*res_scale}
Rp3 g_p ea3 {ru/8*res_scale}
Rp4 g_p ea4 {ru/16*res_scale}
Rnu g_n vddd {ru/31*res_scale}
Rnd g_n vss {ru/31*res_scale}
Rn0 g_n eb0 {ru/1*res_scale}
Rn1 g_n eb1 {ru/2*res_scale}
Rn2 g_n eb2 {ru/4*res_scale}
Rn3 g_n eb3 {ru/8*res_scale}
Rnu4 g_n nb4 {ru/1*res_scale}

* code decode, off the clock path
Ni0 nd0 dcc0 vss vss nmos_lvt l=20n nfin=1
Ni0p nd0 dcc0 vddd vddd pmos_lvt l=20n nfin=1
Ni1 nd1 dcc1 vss vss nmos_lvt l=20n nfin=1
Ni1p nd1 dcc1 vddd vddd pmos_lvt l=20n nfin=1
Ni2 nd2 dcc2 vss vss nmos_lvt l=20n nfin=1
Ni2p nd2 dcc2 vddd vddd pmos_lvt l=20n nfin=1
Ni3 nd3 dcc3 vss vss nmos_lvt l=20n nfin=1
Ni3p nd3 dcc3 vddd vddd pmos_lvt l=20n nfin=1
Ni4 nb4 dcc4 vss vss nmos_lvt l=20n nfin=2
Ni4p nb4 dcc4 vddd vddd pmos_lvt l=20n nfin=2

* pa_k = nand(dcc_k, nb4), pb_k = nand(nd_k, nb4)
Nga0 pa0 dcc0 sa0 vss nmos_lvt l=20n nfin=1
Nga0b sa0 nb4 vss vss nmos_lvt l=20n nfin=1
Nga0p pa0 dcc0 vddd vddd pmos_lvt l=20n nfin=1
Nga0q pa0 nb4 vddd vddd pmos_lvt l=20n nfin=1
Nga1 pa1 dcc1 sa1 vss nmos_lvt l=20n nfin=1
Nga1b sa1 nb4 vss vss nmos_lvt l=20n nfin=1
Nga1p pa1 dcc1 vddd vddd pmos_lvt l=20n nfin=1
Nga1q pa1 nb4 vddd vddd pmos_lvt l=20n nfin=1
Nga2 pa2 dcc2 sa2 vss nmos_lvt l=20n nfin=1
Nga2b sa2 nb4 vss vss nmos_lvt l=20n nfin=1
Nga2p pa2 dcc2 vddd vddd pmos_lvt l=20n nfin=1
Nga2q pa2 nb4 vddd vddd pmos_lvt l=20n nfin=1
Nga3 pa3 dcc3 sa3 vss nmos_lvt l=20n nfin=1
Nga3b sa3 nb4 vss vss nmos_lvt l=20n nfin=1
Nga3p pa3 dcc3 vddd vddd pmos_lvt l=20n nfin=1
Nga3q pa3 nb4 vddd vddd pmos_lvt l=20n nfin=1
Ngb0 pb0 nd0 sb0 vss nmos_lvt l=20n nfin=1
Ngb0b sb0 nb4 vss vss nmos_lvt l=20n nfin=1
Ngb0p pb0 nd0 vddd vddd pmos_lvt l=20n nfin=1
Ngb0q pb0 nb4 vddd vddd pmos_lvt l=20n nfin=1
Ngb1 pb1 nd1 sb1 vss nmos_lvt l=20n nfin=1
Ngb1b sb1 nb4 vss vss nmos_lvt l=20n nfin=1
Ngb1p pb1 nd1 vddd vddd pmos_lvt l=20n nfin=1
Ngb1q pb1 nb4 vddd vddd pmos_lvt l=20n nfin=1
Ngb2 pb2 nd2 sb2 vss nmos_lvt l=20n nfin=1
Ngb2b sb2 nb4 vss vss nmos_lvt l=20n nfin=1
Ngb2p pb2 nd2 vddd vddd pmos_lvt l=20n nfin=1
Ngb2q pb2 nb4 vddd vddd pmos_lvt l=20n nfin=1
Ngb3 pb3 nd3 sb3 vss nmos_lvt l=20n nfin=1
Ngb3b sb3 nb4 vss vss nmos_lvt l=20n nfin=1
Ngb3p pb3 nd3 vddd vddd pmos_lvt l=20n nfin=1
Ngb3q pb3 nb4 vddd vddd pmos_lvt l=20n nfin=1

* DAC drivers, fins in step with the resistor they drive, so the switch takes the same small
* share of every weight
Nda0 ea0 pa0 vss vss nmos_lvt l=20n nfin=1
Nda0p ea0 pa0 vddd vddd pmos_lvt l=20n nfin=1
Nda1 ea1 pa1 vss vss nmos_lvt l=20n nfin=2
Nda1p ea1 pa1 vddd vddd pmos_lvt l=20n nfin=2
Nda2 ea2 pa2 vss vss nmos_lvt l=20n nfin=4
Nda2p ea2 pa2 vddd vddd pmos_lvt l=20n nfin=4
Nda3 ea3 pa3 vss vss nmos_lvt l=20n nfin=8
Nda3p ea3 pa3 vddd vddd pmos_lvt l=20n nfin=8
Nda4 ea4 nb4 vss vss nmos_lvt l=20n nfin=16
Nda4p ea4 nb4 vddd vddd pmos_lvt l=20n nfin=16
Ndb0 eb0 pb0 vss vss nmos_lvt l=20n nfin=1
Ndb0p eb0 pb0 vddd vddd pmos_lvt l=20n nfin=1
Ndb1 eb1 pb1 vss vss nmos_lvt l=20n nfin=2
Ndb1p eb1 pb1 vddd vddd pmos_lvt l=20n nfin=2
Ndb2 eb2 pb2 vss vss nmos_lvt l=20n nfin=4
Ndb2p eb2 pb2 vddd vddd pmos_lvt l=20n nfin=4
Ndb3 eb3 pb3 vss vss nmos_lvt l=20n nfin=8
Ndb3p eb3 pb3 vddd vddd pmos_lvt l=20n nfin=8

* 1 Gohm on the NAND stack midpoints: junction leakage stand-in, since the OSDI models leave
* these nodes undefined at -40 C
Rlk_sa0 sa0 vss 1g
Rlk_sa1 sa1 vss 1g
Rlk_sa2 sa2 vss 1g
Rlk_sa3 sa3 vss 1g
Rlk_sb0 sb0 vss 1g
Rlk_sb1 sb1 vss 1g
Rlk_sb2 sb2 vss 1g
Rlk_sb3 sb3 vss 1g

* wire loads, parasitic-sensitive group
.param cwl = {0.15f*cap_scale*wire_scale*wire_scale_group}
Cw_g_p g_p vss {cwl}
Cw_g_n g_n vss {cwl}
Cw_a_n a_n vss {cwl}
Cw_b_n b_n vss {cwl}
Cw_ck_p ck_p vss {cwl}
Cw_ck_n ck_n vss {cwl}
Cw_nd0 nd0 vss {cwl}
Cw_nd1 nd1 vss {cwl}
Cw_nd2 nd2 vss {cwl}
Cw_nd3 nd3 vss {cwl}
Cw_nb4 nb4 vss {cwl}
Cw_pa0 pa0 vss {cwl}
Cw_pa1 pa1 vss {cwl}
Cw_pa2 pa2 vss {cwl}
Cw_pa3 pa3 vss {cwl}
Cw_pb0 pb0 vss {cwl}
Cw_pb1 pb1 vss {cwl}
Cw_pb2 pb2 vss {cwl}
Cw_pb3 pb3 vss {cwl}
Cw_sa0 sa0 vss {cwl}
Cw_sa1 sa1 vss {cwl}
Cw_sa2 sa2 vss {cwl}
Cw_sa3 sa3 vss {cwl}
Cw_sb0 sb0 vss {cwl}
Cw_sb1 sb1 vss {cwl}
Cw_sb2 sb2 vss {cwl}
Cw_sb3 sb3 vss {cwl}
Cw_ea0 ea0 vss {cwl}
Cw_ea1 ea1 vss {cwl}
Cw_ea2 ea2 vss {cwl}
Cw_ea3 ea3 vss {cwl}
Cw_ea4 ea4 vss {cwl}
Cw_eb0 eb0 vss {cwl}
Cw_eb1 eb1 vss {cwl}
Cw_eb2 eb2 vss {cwl}
Cw_eb3 eb3 vss {cwl}
.ends clkbuf8
