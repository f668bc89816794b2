* clkbuf8, behavioural view: 8 GHz clock buffer with duty trim
* ("tickcleantx: architecture", Blocks; "tickcleantx: design review", R3).
* Same ports as blocks/clkbuf8.sp. Ideal elements and B-sources only.
*
* How it works (each line an equation):
*   x  = tanh(20/V * (ckin_p - ckin_n))          ideal comparator, +-1
*   y  = x through R*C, tau = 10 ps               the timing ramp (settles in 6 tau < 62.5 ps)
*   th = -tanh(ds / (2 * 10.56 ps)), ds = 0.5 ps * (code - 8); 10.56 ps is tau plus the
*        soft comparator's share, set on benches/clkbuf8 at tt (1.056 ps a code with 10 ps)
*        a rising ramp crosses th earlier and a falling ramp later by tau*atanh(-th) each,
*        so ck_p's high time changes by -2*tau*atanh(th) = ds at every corner, as the
*        transistor view's step is set by the pins' edge rate and resistor ratios
*   o  = 0.5 * (1 + tanh(5 * (y - th)))             0..1, ck_p target; ck_n target = 1 - o
*   the targets pass an RC of 4.5 ps (10-90 % edge about 10 ps) and a 10 ohm output;
*   its charging current is drawn again from vddd (load power C*V^2*f is seen on vddd;
*   the buffer's own internal power is not modelled).
* code = 16*dcc4 + 8*dcc3 + 4*dcc2 + 2*dcc1 + dcc0, with 17..31 acting as 16; a bit is 1 above
* vddd/2. code up lengthens ck_p's high time by 0.5 ps (even-to-odd difference -1 ps).
* No supply sensitivity of the timing is modelled: the link model takes it from the
* transistor bench (benches/clkbuf8).
.subckt clkbuf8 ckin_p ckin_n dcc4 dcc3 dcc2 dcc1 dcc0 ck_p ck_n vddd vss
* input pins: a small gate load each, so the bench's 50 ohm sees a real edge
Cin_p ckin_p vss {2f*cap_scale}
Cin_n ckin_n vss {2f*cap_scale}
* trim code, smooth bits (20 mV wide) so a code change mid-run does not stall the solver
Bb4 b4 vss V = 0.5*(1+tanh((V(dcc4,vss)-0.5*V(vddd,vss))/0.02))
Bcode code vss V = V(b4)*16 + (1-V(b4))*(
+ 8*0.5*(1+tanh((V(dcc3,vss)-0.5*V(vddd,vss))/0.02))
+ + 4*0.5*(1+tanh((V(dcc2,vss)-0.5*V(vddd,vss))/0.02))
+ + 2*0.5*(1+tanh((V(dcc1,vss)-0.5*V(vddd,vss))/0.02))
+ + 1*0.5*(1+tanh((V(dcc0,vss)-0.5*V(vddd,vss))/0.02)))
Bth th vss V = -tanh(0.5e-12*(V(code)-8)/(2*10.56e-12))
* comparator and timing ramp
Bx x vss V = tanh(20*V(ckin_p,ckin_n))
Rr x y 1k
Cr y vss 10f
Bo o vss V = 0.5*(1+tanh(5*(V(y)-V(th))))
* output edge shaping, 4.5 ps
Bop op0 vss V = V(o)
Bon on0 vss V = 1-V(o)
Rop op0 op 1k
Cop op vss 4.5f
Ron on0 on 1k
Con on vss 4.5f
* outputs: ideal drive through 10 ohm; the charging current is drawn again from vddd into vss,
* so the supply sees the load's C*V^2*f (the drive itself is ideal)
Bdp dp vss V = V(vss)+V(vddd,vss)*V(op)
Bdn dn vss V = V(vss)+V(vddd,vss)*V(on)
Rdp dp ck_p 10
Rdn dn ck_n 10
Bsp vddd vss I = max(V(dp,ck_p)/10, 0) + max(V(dn,ck_n)/10, 0)
* wire loads of the output stage (parasitic-sensitive group)
Cw_ck_p ck_p vss {0.15f*cap_scale*wire_scale*wire_scale_group}
Cw_ck_n ck_n vss {0.15f*cap_scale*wire_scale*wire_scale_group}
.ends clkbuf8
