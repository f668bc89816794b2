* sampler (behavioural view): StrongARM comparator and SR latch at the pad.
* Ideal edge-triggered flip-flop clocked by ck's rise, data = sign(in_p - in_n): q = 1 when
* in_p > in_n at ck's rising mid-point, held for the whole sampler cycle. No offset here and
* a 2 ps output edge; the transistor view's figures come from its bench. Input loads are
* 0.3 fF a side, about the transistor view's input capacitance when latched (bench sampler, tt:
* 0.08 fF in reset, 0.26 fF latched).
* Ports as "tickcleantx: architecture", Blocks.
.subckt sampler in_p in_n ck q vddd vss
Cip in_p vss {0.3f*cap_scale}
Cin in_n vss {0.3f*cap_scale}
Cck ck vss {1f*cap_scale}
* switches: the master tracks while ck is below its mid-point and holds from the mid-point
* crossing (the sampling instant); the slave tracks only above mid-point + 30 mV, so the two
* never track together (no race through at the falling edge). 5 mV wide edges.
Bsl sl vss V=0.5*(1-tanh((v(ck)-0.5*(v(vddd)+v(vss)))/0.005))
Bsh sh vss V=0.5*(1+tanh((v(ck)-0.5*(v(vddd)+v(vss))-0.03)/0.005))
* data: 1 when in_p is above in_n (0.5 mV wide decision)
Bd  d  vss V=0.5*(1+tanh((v(in_p)-v(in_n))/0.0005))
* master and slave: 10 mS into 1 fF, 0.1 ps time constant while tracking; the slave takes a
* regenerated (hard) copy of the master, as a latch would
Bm vss m I=10m*(v(d,vss)-v(m,vss))*v(sl,vss)
Cm m vss 1f
Rm m vss 1e12
Bs vss s I=10m*(0.5*(1+tanh((v(m,vss)-0.5)/0.01))-v(s,vss))*v(sh,vss)
Cs s vss 1f
Rs s vss 1e12
* output: a 2 ps first-order edge (0.5 mS into 1 fF) toward the regenerated slave state,
* then rail to rail on the block's supply through 100 ohm (a small CMOS driver)
Bz vss z I=0.5m*(0.5*(1+tanh((v(s,vss)-0.5)/0.01))-v(z,vss))
Cz z vss 1f
Rz z vss 1e12
Bo qo vss V=v(vss)+(v(vddd)-v(vss))*v(z,vss)
Ro qo q 100
.ends sampler
