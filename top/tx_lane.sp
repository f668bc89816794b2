* tx_lane: the level above the leaves of tickcleantx ("tickcleantx: architecture", Data path
* and clocks; Blocks). Included by benches, never listed as a cell. It holds the leaves, the
* pad's 150 fF per side (ESD included) and the 1 fF loads of the nets between blocks.
*
* Retiming (design review R1): E1 and O1 track while ck8 = 1 and close on ck8's fall; O2 holds
* the odd bit a further half period. The cmlmux passes E while ck8 = 0 and O while ck8 = 1, so
* even UIs are ck8's low time and odd UIs its high time.
* Replica (R9): mux R (d = 1,0,1,0) drives the bbpd, and a dummy always-tracking rtlatch with a
* cmlmux input-pair copy behind it, so R carries the same load as E and O.
*
* Ports: bench clocks (8 GHz differential, 2 GHz quadrature, 0.97 GHz sampler clock), the
* reference current, the logic's codes and data, the pad, the logic's clocks and decisions,
* supplies.
.subckt tx_lane ckin_p ckin_n i_p i_n q_p q_n cks iref
+ c6 c5 c4 c3 c2 c1 c0 dcc4 dcc3 dcc2 dcc1 dcc0
+ d0 d1 d2 d3 d4 d5 d6 d7
+ out_p out_n ck0 ck180 early smp_q vdda vddd vss

* ---- clocks: clean 8 GHz phases, rotated 2 GHz phases
Xck8  ckin_p ckin_n dcc4 dcc3 dcc2 dcc1 dcc0 ck_p ck_n vddd vss clkbuf8
Xpi   i_p i_n q_p q_n c6 c5 c4 c3 c2 c1 c0 ck0 ck90 ck180 ck270 vddd vss pi

* ---- dirty 4:1 muxes: E carries the even bits, O the odd bits, R the 1,0,1,0 replica
XmuxE d0 d2 d4 d6 ck0 ck90 ck180 ck270 e e_b vddd vss mux4
XmuxO d1 d3 d5 d7 ck0 ck90 ck180 ck270 o o_b vddd vss mux4
XmuxR vddd vss vddd vss ck0 ck90 ck180 ck270 r r_b vddd vss mux4

* ---- retiming on the clean clock
XE1 e e_b ck_p ck_n e1 e1_b vddd vss rtlatch
XO1 o o_b ck_p ck_n o1 o1_b vddd vss rtlatch
XO2 o1 o1_b ck_n ck_p o2 o2_b vddd vss rtlatch

* ---- CML 2:1 mux-driver and its bias
Xbias iref vbn vdda vss bias
Xdrv  e1 e1_b o2 o2_b ck_p ck_n vbn out_p out_n vdda vss cmlmux

* ---- replica load (R9): always-tracking latch and an input-pair copy whose tail is off
XRL r r_b vddd vss rl rl_b vddd vss rtlatch
XRC rl rl_b rl rl_b vss vddd vss rc_p rc_n vdda vss cmlmux

* ---- alignment and calibration sensors
Xpd  r ck_p ck_n early vddd vss bbpd
Xsmp out_p out_n cks smp_q vddd vss sampler

* ---- the pad, per side, ESD included
Cpad_p out_p vss {150f*cap_scale}
Cpad_n out_n vss {150f*cap_scale}

* ---- 1 fF on every net between blocks; the group's nets (rtlatch, cmlmux, clkbuf8 and the
* nets among them) also scale by wire_scale_group
.param cw = {1f*cap_scale*wire_scale}
.param cwg = {1f*cap_scale*wire_scale*wire_scale_group}
Cw_ck0   ck0   vss {cw}
Cw_ck90  ck90  vss {cw}
Cw_ck180 ck180 vss {cw}
Cw_ck270 ck270 vss {cw}
Cw_d0 d0 vss {cw}
Cw_d1 d1 vss {cw}
Cw_d2 d2 vss {cw}
Cw_d3 d3 vss {cw}
Cw_d4 d4 vss {cw}
Cw_d5 d5 vss {cw}
Cw_d6 d6 vss {cw}
Cw_d7 d7 vss {cw}
Cw_e   e   vss {cw}
Cw_eb  e_b vss {cw}
Cw_o   o   vss {cw}
Cw_ob  o_b vss {cw}
Cw_r   r   vss {cw}
Cw_rb  r_b vss {cw}
Cw_vbn vbn vss {cw}
Cw_early early vss {cw}
Cw_smpq  smp_q vss {cw}
Cw_outp out_p vss {cw}
Cw_outn out_n vss {cw}
Cw_ckp  ck_p vss {cwg}
Cw_ckn  ck_n vss {cwg}
Cw_e1   e1   vss {cwg}
Cw_e1b  e1_b vss {cwg}
Cw_o1   o1   vss {cwg}
Cw_o1b  o1_b vss {cwg}
Cw_o2   o2   vss {cwg}
Cw_o2b  o2_b vss {cwg}
Cw_rl   rl   vss {cwg}
Cw_rlb  rl_b vss {cwg}
.ends tx_lane
