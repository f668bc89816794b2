* mux4, behavioural view: CMOS 4:1 on the four 2 GHz phases (tickcleantx: architecture, Blocks).
* Window k (d_k drives q) runs from ck_k's rise to ck_(k+1)'s rise, i.e. while ck_k and
* ck_(k-1) are both high. Ideal elements and B-sources only; no supply current is drawn.
* Smooth thresholds at half of V(vddd) (tanh, 20 mV scale) keep the time step free of jumps.
* bus: 0.2 mS per enabled window into 10 fF (tau 50 ps) stands for the tri-state stage, set so
* that clock-to-q is near the transistor view's (33.6 ps mean at tt in the retime bench);
* q and qb: Norton drivers of 1 mS (1 kohm) each, so the external load sets the edge.
.subckt mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 q qb vddd vss
Bs0 s0 vss V = 0.25*(1+tanh((V(ck0,vss)-0.5*V(vddd,vss))/0.02))*(1+tanh((V(ck270,vss)-0.5*V(vddd,vss))/0.02))
Bs1 s1 vss V = 0.25*(1+tanh((V(ck90,vss)-0.5*V(vddd,vss))/0.02))*(1+tanh((V(ck0,vss)-0.5*V(vddd,vss))/0.02))
Bs2 s2 vss V = 0.25*(1+tanh((V(ck180,vss)-0.5*V(vddd,vss))/0.02))*(1+tanh((V(ck90,vss)-0.5*V(vddd,vss))/0.02))
Bs3 s3 vss V = 0.25*(1+tanh((V(ck270,vss)-0.5*V(vddd,vss))/0.02))*(1+tanh((V(ck180,vss)-0.5*V(vddd,vss))/0.02))
* the selected input, as a CMOS level, charges the bus through the enabled window's conductance
Bbus vss bus I = 0.2m*( V(s0,vss)*(0.5*V(vddd,vss)*(1+tanh((V(d0,vss)-0.5*V(vddd,vss))/0.02)) - V(bus,vss))
+ + V(s1,vss)*(0.5*V(vddd,vss)*(1+tanh((V(d1,vss)-0.5*V(vddd,vss))/0.02)) - V(bus,vss))
+ + V(s2,vss)*(0.5*V(vddd,vss)*(1+tanh((V(d2,vss)-0.5*V(vddd,vss))/0.02)) - V(bus,vss))
+ + V(s3,vss)*(0.5*V(vddd,vss)*(1+tanh((V(d3,vss)-0.5*V(vddd,vss))/0.02)) - V(bus,vss)) )
Cbus bus vss {10f*cap_scale}
Rbus bus vss 1e9
Bq vss q I = 1m*(0.5*V(vddd,vss)*(1+tanh((V(bus,vss)-0.5*V(vddd,vss))/0.02)) - V(q,vss))
Bqb vss qb I = 1m*(0.5*V(vddd,vss)*(1-tanh((V(bus,vss)-0.5*V(vddd,vss))/0.02)) - V(qb,vss))
Cw_bus bus vss {0.15f*cap_scale*wire_scale}
Rs0 s0 vss 1e9
Rs1 s1 vss 1e9
Rs2 s2 vss 1e9
Rs3 s3 vss 1e9
.ends mux4
