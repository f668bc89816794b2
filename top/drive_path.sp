* drive_path: retiming latches, bias, mux-driver and pad of tx_lane
* E1 and O1 track while ck_p = 1 and close on its fall; O2 holds the odd bit a further half
* period (R1). The cmlmux passes E while ck_p = 0, so even UIs are ck8's low time. tx_lane
* instantiates this level as it stands, and the duty-path bench drives it from clkbuf8.
.subckt drive_path e e_b o o_b ck_p ck_n iref out_p out_n vdda vddd vss

* retiming on the clean clock
XE1 e e_b ck_p ck_n e1 e1_b vddd vss rtlatch
XO1 o o_b ck_p ck_n o1 o1_b vddd vss rtlatch
XO2 o1 o1_b ck_n ck_p o2 o2_b vddd vss rtlatch

* mux-driver and its bias
Xbias iref vbn vdda vss bias
Xdrv  e1 e1_b o2 o2_b ck_p ck_n vbn out_p out_n vdda vss cmlmux

* pad, per side, ESD included
Cpad_p out_p vss {150f*cap_scale}
Cpad_n out_n vss {150f*cap_scale}

* nets between blocks
.param cw = {1f*cap_scale*wire_scale}
.param cwg = {1f*cap_scale*wire_scale*wire_scale_group}
Cw_vbn  vbn   vss {cw}
Cw_outp out_p vss {cw}
Cw_outn out_n vss {cw}
Cw_e1   e1    vss {cwg}
Cw_e1b  e1_b  vss {cwg}
Cw_o1   o1    vss {cwg}
Cw_o1b  o1_b  vss {cwg}
Cw_o2   o2    vss {cwg}
Cw_o2b  o2_b  vss {cwg}
.ends drive_path
