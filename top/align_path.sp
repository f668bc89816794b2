* align_path: clocks, replica and phase detector of tx_lane
* The 8 GHz buffer, the interpolator, mux R with the dummy latch and input-pair copy that load it
* like mux E (R9), and the bbpd. tx_lane instantiates this level as it stands. The alignment run
* simulates the whole tx_lane, because mux E and O on the phases and the drive path's clock pins
* on ck_p move the replica by about 5 ps against this level alone.
.subckt align_path ckin_p ckin_n i_p i_n q_p q_n c6 c5 c4 c3 c2 c1 c0
+ dcc4 dcc3 dcc2 dcc1 dcc0 ck_p ck_n ck0 ck90 ck180 ck270 r early vdda vddd vss

* clean 8 GHz phases, rotated 2 GHz phases
Xck8 ckin_p ckin_n dcc4 dcc3 dcc2 dcc1 dcc0 ck_p ck_n vddd vss clkbuf8
Xpi  i_p i_n q_p q_n c6 c5 c4 c3 c2 c1 c0 ck0 ck90 ck180 ck270 vddd vss pi

* replica mux, d = 1,0,1,0
XmuxR vddd vss vddd vss ck0 ck90 ck180 ck270 r r_b vddd vss mux4

* replica load: always-tracking latch, input-pair copy with its tail off
XRL r r_b vddd vss rl rl_b vddd vss rtlatch
XRC rl rl_b rl rl_b vss vddd vss rc_p rc_n vdda vss cmlmux

* phase detector
Xpd r ck_p ck_n early vddd vss bbpd

* nets between blocks
.param cw = {1f*cap_scale*wire_scale}
.param cwg = {1f*cap_scale*wire_scale*wire_scale_group}
Cw_ck0   ck0   vss {cw}
Cw_ck90  ck90  vss {cw}
Cw_ck180 ck180 vss {cw}
Cw_ck270 ck270 vss {cw}
Cw_r     r     vss {cw}
Cw_rb    r_b   vss {cw}
Cw_early early vss {cw}
Cw_ckp   ck_p  vss {cwg}
Cw_ckn   ck_n  vss {cwg}
Cw_rl    rl    vss {cwg}
Cw_rlb   rl_b  vss {cwg}
.ends align_path
