* bbpd (behavioural view): bang-bang phase detector.
* Ideal edge-triggered flip-flop clocked by ckr's rise, data = sign(ck_p - ck_n), inverted:
* early = 1 when ck_p is low at ckr's rising mid-point (the replica edge leads ck8's rise),
* early = 0 when ck_p is high. Master tracks while ckr is low, slave while ckr is high, so the
* decision is taken at ckr's mid-point crossing, with no offset. The output changes only at
* ckr's rise; with the replica's two rises a 2 GHz cycle at the same ck8 phase, early holds
* its value over the whole cycle. States are held as 0..1 on 1 fF capacitors.
* Ports as "tickcleantx: architecture", Blocks.
.subckt bbpd ckr ck_p ck_n early vddd vss
* switches: the master tracks while ckr is below its mid-point and holds from the mid-point
* crossing (the sampling instant); the slave tracks only above mid-point + 30 mV, so the two
* never track together (no race through at the falling edge). 5 mV wide edges.
Bsl sl vss V=0.5*(1-tanh((v(ckr)-0.5*(v(vddd)+v(vss)))/0.005))
Bsh sh vss V=0.5*(1+tanh((v(ckr)-0.5*(v(vddd)+v(vss))-0.03)/0.005))
* data: 1 when ck_p is below ck_n (2 mV wide decision)
Bd  d  vss V=0.5*(1-tanh((v(ck_p)-v(ck_n))/0.002))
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
Bo eo vss V=v(vss)+(v(vddd)-v(vss))*v(z,vss)
Ro eo early 100
.ends bbpd
