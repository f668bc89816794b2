* clkbuf8: 8 GHz clock buffer, switched-capacitor duty trim
.subckt clkbuf8 ckin_p ckin_n dcc4 dcc3 dcc2 dcc1 dcc0 ck_p ck_n vddd vss

* Each stage-1 input is a capacitive divider: Cc from its pin and 16 unit capacitors whose
* bottom plates the code drives to vddd or vss. A unit moved to vddd lifts the input by
* vddd * cu / Ctot while the pin's edge reaches it scaled by Cc / Ctot, so each edge moves by
* cu / Cc of the pin's 25 ps ramp, whatever Ctot, the gate's capacitance or the trip point.
* Code k lifts k units of g_p and 16 - k of g_n: the even-to-odd difference moves by
* 4 * (cu / Cc) * 25 ps a code. Each capacitor has a resistor of the same time constant beside
* it, the pin's included, so the DC level equals the capacitive one. A code change then settles
* at once and nothing droops between edges.

* cu: 0.97 ps a code from the ratio; the gates' and wires' capacitance, which has no resistor
* beside it, adds about 4 %. tau: the dividers draw under 30 uA.
.param cc = 40f
.param cu = 0.388f
.param tau = 0.5n

* input dividers
Ccp ckin_p g_p {cc*cap_scale}
Rcp ckin_p g_p {tau/cc*res_scale}
Ccn ckin_n g_n {cc*cap_scale}
Rcn ckin_n g_n {tau/cc*res_scale}

* unit capacitors, binary weights 1 2 4 8 and a second 1 for code 16
Cp0 g_p bp0 {1*cu*cap_scale}
Rp0 g_p bp0 {tau/(1*cu)*res_scale}
Cp1 g_p bp1 {2*cu*cap_scale}
Rp1 g_p bp1 {tau/(2*cu)*res_scale}
Cp2 g_p bp2 {4*cu*cap_scale}
Rp2 g_p bp2 {tau/(4*cu)*res_scale}
Cp3 g_p bp3 {8*cu*cap_scale}
Rp3 g_p bp3 {tau/(8*cu)*res_scale}
Cp4 g_p bp4 {1*cu*cap_scale}
Rp4 g_p bp4 {tau/(1*cu)*res_scale}
Cn0 g_n bn0 {1*cu*cap_scale}
Rn0 g_n bn0 {tau/(1*cu)*res_scale}
Cn1 g_n bn1 {2*cu*cap_scale}
Rn1 g_n bn1 {tau/(2*cu)*res_scale}
Cn2 g_n bn2 {4*cu*cap_scale}
Rn2 g_n bn2 {tau/(4*cu)*res_scale}
Cn3 g_n bn3 {8*cu*cap_scale}
Rn3 g_n bn3 {tau/(8*cu)*res_scale}
Cn4 g_n bn4 {1*cu*cap_scale}
Rn4 g_n bn4 {tau/(1*cu)*res_scale}

* stage 1: plain inverters, trip near mid-rail. 24 fins keep the step within 1 % from ss_hot
* to ff_cold: 16 fins gave 12 % more at ss_hot than at ff_cold, 32 fins 6 % less.
Nm1p a_n g_p vss vss nmos_lvt l=20n nfin=24
Nm1pp a_n g_p vddd vddd pmos_lvt l=20n nfin=24
Nm1n b_n g_n vss vss nmos_lvt l=20n nfin=24
Nm1np b_n g_n vddd vddd pmos_lvt l=20n nfin=24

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

* code decode, off the clock path: bit k of g_p's bank is dcc_k | dcc4 and g_n's bank takes
* the inverse, so codes 16..31 lift all 16 units of g_p and none of g_n. The NOR gates grow
* with the weight they drive, so every bank settles within about 15 ps of its bit: the duty
* path judges a code from 30 ps after it changes.
Nr0 nr0 dcc0 vss vss nmos_lvt l=20n nfin=1
Nr0b nr0 dcc4 vss vss nmos_lvt l=20n nfin=1
Nr0p sr0 dcc4 vddd vddd pmos_lvt l=20n nfin=2
Nr0q nr0 dcc0 sr0 vddd pmos_lvt l=20n nfin=2
Nr1 nr1 dcc1 vss vss nmos_lvt l=20n nfin=2
Nr1b nr1 dcc4 vss vss nmos_lvt l=20n nfin=2
Nr1p sr1 dcc4 vddd vddd pmos_lvt l=20n nfin=4
Nr1q nr1 dcc1 sr1 vddd pmos_lvt l=20n nfin=4
Nr2 nr2 dcc2 vss vss nmos_lvt l=20n nfin=4
Nr2b nr2 dcc4 vss vss nmos_lvt l=20n nfin=4
Nr2p sr2 dcc4 vddd vddd pmos_lvt l=20n nfin=8
Nr2q nr2 dcc2 sr2 vddd pmos_lvt l=20n nfin=8
Nr3 nr3 dcc3 vss vss nmos_lvt l=20n nfin=8
Nr3b nr3 dcc4 vss vss nmos_lvt l=20n nfin=8
Nr3p sr3 dcc4 vddd vddd pmos_lvt l=20n nfin=16
Nr3q nr3 dcc3 sr3 vddd pmos_lvt l=20n nfin=16

* bottom-plate drivers, two fins a unit: about 1 ps with the unit at tt, and the same share of
* every weight
Ndp0 bp0 nr0 vss vss nmos_lvt l=20n nfin=2
Ndp0p bp0 nr0 vddd vddd pmos_lvt l=20n nfin=2
Ndp1 bp1 nr1 vss vss nmos_lvt l=20n nfin=4
Ndp1p bp1 nr1 vddd vddd pmos_lvt l=20n nfin=4
Ndp2 bp2 nr2 vss vss nmos_lvt l=20n nfin=8
Ndp2p bp2 nr2 vddd vddd pmos_lvt l=20n nfin=8
Ndp3 bp3 nr3 vss vss nmos_lvt l=20n nfin=16
Ndp3p bp3 nr3 vddd vddd pmos_lvt l=20n nfin=16
Ndn0 bn0 bp0 vss vss nmos_lvt l=20n nfin=2
Ndn0p bn0 bp0 vddd vddd pmos_lvt l=20n nfin=2
Ndn1 bn1 bp1 vss vss nmos_lvt l=20n nfin=4
Ndn1p bn1 bp1 vddd vddd pmos_lvt l=20n nfin=4
Ndn2 bn2 bp2 vss vss nmos_lvt l=20n nfin=8
Ndn2p bn2 bp2 vddd vddd pmos_lvt l=20n nfin=8
Ndn3 bn3 bp3 vss vss nmos_lvt l=20n nfin=16
Ndn3p bn3 bp3 vddd vddd pmos_lvt l=20n nfin=16
Ndn4 bn4 dcc4 vss vss nmos_lvt l=20n nfin=2
Ndn4p bn4 dcc4 vddd vddd pmos_lvt l=20n nfin=2
Ndp4 bp4 bn4 vss vss nmos_lvt l=20n nfin=2
Ndp4p bp4 bn4 vddd vddd pmos_lvt l=20n nfin=2

* 1 Gohm on the NOR stack midpoints: junction leakage stand-in, since the OSDI models leave
* these nodes undefined at -40 C. To vddd, where the upper device holds them: to vss, the
* duty path's operating point failed at tt.
Rlk_sr0 sr0 vddd 1g
Rlk_sr1 sr1 vddd 1g
Rlk_sr2 sr2 vddd 1g
Rlk_sr3 sr3 vddd 1g

* wire loads, parasitic-sensitive group
.param cwl = {0.15f*cap_scale*wire_scale*wire_scale_group}
Cw_g_p g_p vss {cwl}
Cw_g_n g_n vss {cwl}
Cw_a_n a_n vss {cwl}
Cw_b_n b_n vss {cwl}
Cw_ck_p ck_p vss {cwl}
Cw_ck_n ck_n vss {cwl}
Cw_nr0 nr0 vss {cwl}
Cw_nr1 nr1 vss {cwl}
Cw_nr2 nr2 vss {cwl}
Cw_nr3 nr3 vss {cwl}
Cw_sr0 sr0 vss {cwl}
Cw_sr1 sr1 vss {cwl}
Cw_sr2 sr2 vss {cwl}
Cw_sr3 sr3 vss {cwl}
Cw_bp0 bp0 vss {cwl}
Cw_bp1 bp1 vss {cwl}
Cw_bp2 bp2 vss {cwl}
Cw_bp3 bp3 vss {cwl}
Cw_bp4 bp4 vss {cwl}
Cw_bn0 bn0 vss {cwl}
Cw_bn1 bn1 vss {cwl}
Cw_bn2 bn2 vss {cwl}
Cw_bn3 bn3 vss {cwl}
Cw_bn4 bn4 vss {cwl}
.ends clkbuf8
