* tx_lane: the lane above the leaves
* Built from two levels: align_path (clkbuf8, pi, mux R with its dummy load, bbpd) and
* drive_path (latches, bias, cmlmux, pad). The alignment run and the lane run both simulate this
* level, and the duty-path run simulates drive_path alone. Benches include this file after the
* cells; it includes both levels.
.include align_path.sp
.include drive_path.sp

.subckt tx_lane ckin_p ckin_n i_p i_n q_p q_n cks iref
+ c6 c5 c4 c3 c2 c1 c0 dcc4 dcc3 dcc2 dcc1 dcc0
+ d0 d1 d2 d3 d4 d5 d6 d7
+ out_p out_n ck0 ck180 early smp_q vdda vddd vss

* clocks, replica and phase detector
Xa ckin_p ckin_n i_p i_n q_p q_n c6 c5 c4 c3 c2 c1 c0 dcc4 dcc3 dcc2 dcc1 dcc0
+ ck_p ck_n ck0 ck90 ck180 ck270 r early vdda vddd vss align_path

* data muxes: E carries the even bits, O the odd bits
XmuxE d0 d2 d4 d6 ck0 ck90 ck180 ck270 e e_b vddd vss mux4
XmuxO d1 d3 d5 d7 ck0 ck90 ck180 ck270 o o_b vddd vss mux4

* retiming, driver and pad
Xd e e_b o o_b ck_p ck_n iref out_p out_n vdda vddd vss drive_path

* duty sampler at the pad
Xsmp out_p out_n cks smp_q vddd vss sampler

* nets between blocks
.param cw = {1f*cap_scale*wire_scale}
Cw_d0 d0 vss {cw}
Cw_d1 d1 vss {cw}
Cw_d2 d2 vss {cw}
Cw_d3 d3 vss {cw}
Cw_d4 d4 vss {cw}
Cw_d5 d5 vss {cw}
Cw_d6 d6 vss {cw}
Cw_d7 d7 vss {cw}
Cw_e  e   vss {cw}
Cw_eb e_b vss {cw}
Cw_o  o   vss {cw}
Cw_ob o_b vss {cw}
Cw_smpq smp_q vss {cw}
.ends tx_lane
