* pi, behavioural view: 7-bit phase interpolator on the 2 GHz quadrature
* ("tickcleantx: architecture", Blocks; "tickcleantx: design review", R10).
* Same ports as blocks/pi.sp. Ideal elements and B-sources only.
*
* How it works (each line an equation):
*   I = V(i_p,i_n), Q = V(q_p,q_n)               bench quadrature, Q lags I by 90 degrees
*   If, Qf = I, Q through six buffered RC poles at 2 GHz (270 degrees of lag at 2 GHz, the
*            third harmonic 300x below the fundamental): cos(wt-a), sin(wt-a) times one gain
*   code   = 64*c6 + ... + c0 (a bit is 1 above vddd/2, smooth over 20 mV)
*   psi    = 2*pi*code/128 + w*D - a, D = 45 ps   (output lags i_p's rise by D + code*3.906 ps)
*   the code enters as (cos psi, sin psi), captured on ck0's rise by a master (transparent while
*   ck0 is low, tau 1 ps) and passed on by a slave (transparent while ck0 is high, tau 20 ps):
*   the rotation creeps in over the quiet time after ck0's rise, never as a jump on an edge, and
*   127 -> 0 moves the vector by one step along its chord, not back round the circle.
*   S0  = (If*cos psi + Qf*sin psi)/|If,Qf| = cos(wt - a - psi)    -> ck0  = vddd*(1+tanh(10*S0))/2
*   S90 = (Qf*cos psi - If*sin psi)/|If,Qf| = cos(wt - a - psi - 90) -> ck90; ck180, ck270 = -S0, -S90
*   edges about 18 ps 10-90 %; outputs through 10 ohm; the charging current is drawn again
*   from vddd (the load's C*V^2*f is seen on vddd; the block's own power is not modelled).
* Exact at 2 GHz only (the RC poles' lag is compensated for that frequency). The RC poles
* settle in about 1 ns after start-up. The code bus may change from 420 ps to 90 ps before the
* capturing ck0 rise, as in the transistor view. D = 45 ps is near the transistor view's
* latency at tt (48 ps, pi bench pre run).
.subckt pi i_p i_n q_p q_n c6 c5 c4 c3 c2 c1 c0 ck0 ck90 ck180 ck270 vddd vss
* input pins: a small gate load each, so the bench's 50 ohm sees a real edge
Cin_ip i_p vss {2f*cap_scale}
Cin_in i_n vss {2f*cap_scale}
Cin_qp q_p vss {2f*cap_scale}
Cin_qn q_n vss {2f*cap_scale}
* six buffered RC poles at 2 GHz (1 kohm, 79.58 fF) on each of I and Q
Bi0 fi0 vss V = V(i_p,i_n)
Ri1 fi0 fi1 1k
Ci1 fi1 vss 79.577f
Ei1 gi1 vss fi1 vss 1
Ri2 gi1 fi2 1k
Ci2 fi2 vss 79.577f
Ei2 gi2 vss fi2 vss 1
Ri3 gi2 fi3 1k
Ci3 fi3 vss 79.577f
Ei3 gi3 vss fi3 vss 1
Ri4 gi3 fi4 1k
Ci4 fi4 vss 79.577f
Ei4 gi4 vss fi4 vss 1
Ri5 gi4 fi5 1k
Ci5 fi5 vss 79.577f
Ei5 gi5 vss fi5 vss 1
Ri6 gi5 fi6 1k
Ci6 fi6 vss 79.577f
Bq0 fq0 vss V = V(q_p,q_n)
Rq1 fq0 fq1 1k
Cq1 fq1 vss 79.577f
Eq1 gq1 vss fq1 vss 1
Rq2 gq1 fq2 1k
Cq2 fq2 vss 79.577f
Eq2 gq2 vss fq2 vss 1
Rq3 gq2 fq3 1k
Cq3 fq3 vss 79.577f
Eq3 gq3 vss fq3 vss 1
Rq4 gq3 fq4 1k
Cq4 fq4 vss 79.577f
Eq4 gq4 vss fq4 vss 1
Rq5 gq4 fq5 1k
Cq5 fq5 vss 79.577f
Eq5 gq5 vss fq5 vss 1
Rq6 gq5 fq6 1k
Cq6 fq6 vss 79.577f
* code, smooth bits; the angle psi in radians: 2*pi*code/128 + w*45 ps - 3*pi/2 (six poles at 45 degrees)
Bcode code vss V = 64*0.5*(1+tanh((V(c6,vss)-0.5*V(vddd,vss))/0.02))
+ + 32*0.5*(1+tanh((V(c5,vss)-0.5*V(vddd,vss))/0.02))
+ + 16*0.5*(1+tanh((V(c4,vss)-0.5*V(vddd,vss))/0.02))
+ + 8*0.5*(1+tanh((V(c3,vss)-0.5*V(vddd,vss))/0.02))
+ + 4*0.5*(1+tanh((V(c2,vss)-0.5*V(vddd,vss))/0.02))
+ + 2*0.5*(1+tanh((V(c1,vss)-0.5*V(vddd,vss))/0.02))
+ + 1*0.5*(1+tanh((V(c0,vss)-0.5*V(vddd,vss))/0.02))
Bpc pc vss V = cos(2*pi*V(code)/128 + 2*pi*2e9*45e-12 - 1.5*pi)
Bps ps vss V = sin(2*pi*V(code)/128 + 2*pi*2e9*45e-12 - 1.5*pi)
* retiming on ck0: gate lo = 1 while ck0 is low, hi = 1 while ck0 is high (smooth, 20 mV)
Blo lo vss V = 0.5*(1-tanh((V(ck0,vss)-0.5*V(vddd,vss))/0.02))
Bmc vss mc I = 1m*V(lo)*(V(pc)-V(mc))
Cmc mc vss 1f
Bms vss ms I = 1m*V(lo)*(V(ps)-V(ms))
Cms ms vss 1f
Bsc vss sc I = 0.05m*(1-V(lo))*(V(mc)-V(sc))
Csc sc vss 1f
Bss vss ss I = 0.05m*(1-V(lo))*(V(ms)-V(ss))
Css ss vss 1f
Rmc mc vss 1e12
Rms ms vss 1e12
Rsc sc vss 1e12
Rss ss vss 1e12
* rotation and output decision
Bs0 s0 vss V = (V(fi6)*V(sc) + V(fq6)*V(ss))/sqrt(V(fi6)*V(fi6) + V(fq6)*V(fq6) + 1e-6)
Bs9 s9 vss V = (V(fq6)*V(sc) - V(fi6)*V(ss))/sqrt(V(fi6)*V(fi6) + V(fq6)*V(fq6) + 1e-6)
Bd0 d0 vss V = V(vss) + V(vddd,vss)*0.5*(1+tanh(10*V(s0)))
Bd9 d9 vss V = V(vss) + V(vddd,vss)*0.5*(1+tanh(10*V(s9)))
Bd18 d18 vss V = V(vss) + V(vddd,vss)*0.5*(1-tanh(10*V(s0)))
Bd27 d27 vss V = V(vss) + V(vddd,vss)*0.5*(1-tanh(10*V(s9)))
Rd0 d0 ck0 10
Rd9 d9 ck90 10
Rd18 d18 ck180 10
Rd27 d27 ck270 10
Bsup vddd vss I = max(V(d0,ck0)/10, 0) + max(V(d9,ck90)/10, 0) + max(V(d18,ck180)/10, 0) + max(V(d27,ck270)/10, 0)
Cw_ck0 ck0 vss {0.15f*cap_scale*wire_scale}
Cw_ck90 ck90 vss {0.15f*cap_scale*wire_scale}
Cw_ck180 ck180 vss {0.15f*cap_scale*wire_scale}
Cw_ck270 ck270 vss {0.15f*cap_scale*wire_scale}
.ends pi
