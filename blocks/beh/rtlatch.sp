* rtlatch, behavioural view: full pass-gate retiming latch (tickcleantx: architecture, Blocks).
* x follows d and xb follows db while ck = 1 (ckb = 0) and hold their charge while ck = 0; the
* pass conductance is the mean of the n half (ck) and the p half (ckb), as in a full pass gate.
* A CMOS inverter on each side gives q = not xb = d and qb = not x. Ideal elements and
* B-sources only; no supply current is drawn.
* pass: 1 mS (1 kohm) into 10 fF (tau 10 ps); output chain below: set so that setup and
* d-to-q are near the transistor view's (about 16 ps and 34 ps at tt in the retime bench).
.subckt rtlatch d db ck ckb q qb vddd vss
Bon on vss V = 0.25*(2+tanh((V(ck,vss)-0.5*V(vddd,vss))/0.02)-tanh((V(ckb,vss)-0.5*V(vddd,vss))/0.02))
Ron on vss 1e9
Bx vss x I = 1m*V(on,vss)*(V(d,vss)-V(x,vss))
Bxb vss xb I = 1m*V(on,vss)*(V(db,vss)-V(xb,vss))
Cx x vss {10f*cap_scale}
Cxb xb vss {10f*cap_scale}
Rx x vss 1e9
Rxb xb vss 1e9
* output chain: y = not xb into 32 fF through 1 kohm (tau 32 ps), then q = not not y
Byq vss yq I = 1m*(0.5*V(vddd,vss)*(1-tanh((V(xb,vss)-0.5*V(vddd,vss))/0.03)) - V(yq,vss))
Byqb vss yqb I = 1m*(0.5*V(vddd,vss)*(1-tanh((V(x,vss)-0.5*V(vddd,vss))/0.03)) - V(yqb,vss))
Cyq yq vss {32f*cap_scale}
Cyqb yqb vss {32f*cap_scale}
Bq vss q I = 1m*(0.5*V(vddd,vss)*(1+tanh((V(yq,vss)-0.5*V(vddd,vss))/0.03)) - V(q,vss))
Bqb vss qb I = 1m*(0.5*V(vddd,vss)*(1+tanh((V(yqb,vss)-0.5*V(vddd,vss))/0.03)) - V(qb,vss))
* group wire loads on the internal nets (ports get theirs in top/tx_lane.sp):
* x cap_scale x wire_scale x wire_scale_group
Cw_x x vss {0.15f*cap_scale*wire_scale*wire_scale_group}
Cw_xb xb vss {0.15f*cap_scale*wire_scale*wire_scale_group}
Cw_yq yq vss {0.15f*cap_scale*wire_scale*wire_scale_group}
Cw_yqb yqb vss {0.15f*cap_scale*wire_scale*wire_scale_group}
.ends rtlatch
