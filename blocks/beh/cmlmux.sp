* cmlmux, behavioural view: CML 2:1 selector and output driver (tickcleantx: architecture, Blocks).
* a (even) is passed while ck_p = 0, b (odd) while ck_p = 1; out_p is high when the passed _p
* input is high. The tail is an ideal 8 mA, on when vbn is above 0.15 V (any working bias gives
* 0.3 V or more), steered by tanh stages into the 50 ohm loads; a first-order RC on the steering
* sets the edge, and a lumped drain capacitance sits on each output. Same ports as blocks/cmlmux.sp.
.subckt cmlmux a_p a_n b_p b_n ck_p ck_n vbn out_p out_n vdda vss
* 50 ohm ideal loads to vdda
Rlp vdda out_p {50*res_scale}
Rln vdda out_n {50*res_scale}
* selection: 0 passes a, 1 passes b; clock phases are rail-to-rail, 50 mV tanh width
Bsel sel vss v = 0.5*(1 + tanh((v(ck_p) - v(ck_n))/0.05))
* data steering of each input pair: CMOS levels (>= 0.3 V differential), 50 mV tanh width
Bd dsel vss v = (1 - v(sel))*tanh((v(a_p) - v(a_n))/0.05) + v(sel)*tanh((v(b_p) - v(b_n))/0.05)
* edge: first-order RC on the steering, tau = 6 ps at tt (20-80 % about 8 ps before the pad)
Rf dsel dflt {1k*res_scale}
Cf dflt vss {6f*cap_scale}
* tail: 8 mA when vbn is on (0.15 V threshold, 20 mV wide)
Btail ion vss v = 8m*0.5*(1 + tanh((v(vbn) - 0.15)/0.02))
* steered currents from the loads to vss: out_n pulled down when the passed _p input is high
Bip out_p vss i = 0.5*v(ion)*(1 - v(dflt))
Bin out_n vss i = 0.5*v(ion)*(1 + v(dflt))
* drain capacitance of the switch pairs, 30 fF a side (first-cut transistor estimate)
Cdp out_p vss {30f*cap_scale}
Cdn out_n vss {30f*cap_scale}
* wire loads (parasitic-sensitive group)
Cw_out_p out_p vss {0.15f*cap_scale*wire_scale*wire_scale_group}
Cw_out_n out_n vss {0.15f*cap_scale*wire_scale*wire_scale_group}
.ends cmlmux
