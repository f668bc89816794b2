* mux4: CMOS 4:1 on the four 2 GHz phases (tickcleantx: architecture, Blocks; conventions,
* Signals and senses). Window k (d_k drives q) runs from ck_k's rise to ck_(k+1)'s rise, i.e.
* while ck_k and ck_(k-1) are both high; with quadrature phases ck_(k+2) = not ck_k, so the
* p stack takes ck_(k+1) and ck_(k+2), both low in the window: no local clock inversion.
* Four tri-state inverters share bus (bus = not d_k). Each stack: rail - data - closing clock -
* opening clock - bus, so the opening device sits at the bus and its inner nodes are already at
* the data's level when the window opens (no charge sharing on the clock-to-q path).
* Phase splitter: q = INV(TG(bus)), qb = INV(INV(bus)); the always-on transmission gate stands in
* for one inverter's delay so that q and qb cross together; a weak cross-coupled pair on q/qb
* pulls the crossings together.
* Loads: q and qb each drive one rtlatch input (pass gate, about 1 fF with its wire) plus the
* 1 fF inter-block net; sizes are for that.
.subckt mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 q qb vddd vss
* window 0: n on by ck0 (opens) and ck270 (closes); p on by ck180 low (opens), ck90 low (closes)
* 3-high stacks, n 3 fins, p 4 (at 3 p fins q fell 3-8 ps later than it rose, tt, retime bench)
Npd0 pa0 d0 vddd vddd pmos_lvt l=20n nfin=4
Npc0 pb0 ck90 pa0 vddd pmos_lvt l=20n nfin=4
Npo0 bus ck180 pb0 vddd pmos_lvt l=20n nfin=4
Nno0 bus ck0 nb0 vss nmos_lvt l=20n nfin=3
Nnc0 nb0 ck270 na0 vss nmos_lvt l=20n nfin=3
Nnd0 na0 d0 vss vss nmos_lvt l=20n nfin=3
* window 1: n on by ck90 (opens) and ck0 (closes); p on by ck270 low (opens), ck180 low (closes)
* 3-high stacks, n 3 fins, p 4 (at 3 p fins q fell 3-8 ps later than it rose, tt, retime bench)
Npd1 pa1 d1 vddd vddd pmos_lvt l=20n nfin=4
Npc1 pb1 ck180 pa1 vddd pmos_lvt l=20n nfin=4
Npo1 bus ck270 pb1 vddd pmos_lvt l=20n nfin=4
Nno1 bus ck90 nb1 vss nmos_lvt l=20n nfin=3
Nnc1 nb1 ck0 na1 vss nmos_lvt l=20n nfin=3
Nnd1 na1 d1 vss vss nmos_lvt l=20n nfin=3
* window 2: n on by ck180 (opens) and ck90 (closes); p on by ck0 low (opens), ck270 low (closes)
* 3-high stacks, n 3 fins, p 4 (at 3 p fins q fell 3-8 ps later than it rose, tt, retime bench)
Npd2 pa2 d2 vddd vddd pmos_lvt l=20n nfin=4
Npc2 pb2 ck270 pa2 vddd pmos_lvt l=20n nfin=4
Npo2 bus ck0 pb2 vddd pmos_lvt l=20n nfin=4
Nno2 bus ck180 nb2 vss nmos_lvt l=20n nfin=3
Nnc2 nb2 ck90 na2 vss nmos_lvt l=20n nfin=3
Nnd2 na2 d2 vss vss nmos_lvt l=20n nfin=3
* window 3: n on by ck270 (opens) and ck180 (closes); p on by ck90 low (opens), ck0 low (closes)
* 3-high stacks, n 3 fins, p 4 (at 3 p fins q fell 3-8 ps later than it rose, tt, retime bench)
Npd3 pa3 d3 vddd vddd pmos_lvt l=20n nfin=4
Npc3 pb3 ck0 pa3 vddd pmos_lvt l=20n nfin=4
Npo3 bus ck90 pb3 vddd pmos_lvt l=20n nfin=4
Nno3 bus ck270 nb3 vss nmos_lvt l=20n nfin=3
Nnc3 nb3 ck180 na3 vss nmos_lvt l=20n nfin=3
Nnd3 na3 d3 vss vss nmos_lvt l=20n nfin=3
* splitter, q side: always-on transmission gate (2 fins each) then an inverter
Ntgn bus vddd s1 vss nmos_lvt l=20n nfin=2
Ntgp bus vss s1 vddd pmos_lvt l=20n nfin=2
* output inverters: 3 fins each side for ~2 fF (latch input + 1 fF net)
Nq_n q s1 vss vss nmos_lvt l=20n nfin=3
Nq_p q s1 vddd vddd pmos_lvt l=20n nfin=3
* splitter, qb side: two inverters (the first 2 fins, its load is one 3-fin inverter)
Ns2_n s2 bus vss vss nmos_lvt l=20n nfin=2
Ns2_p s2 bus vddd vddd pmos_lvt l=20n nfin=2
Nqb_n qb s2 vss vss nmos_lvt l=20n nfin=3
Nqb_p qb s2 vddd vddd pmos_lvt l=20n nfin=3
* weak cross-coupled pair, 1 fin: a third of the output drive, aligns the q/qb crossings
Nkq_n q qb vss vss nmos_lvt l=20n nfin=1
Nkq_p q qb vddd vddd pmos_lvt l=20n nfin=1
Nkqb_n qb q vss vss nmos_lvt l=20n nfin=1
Nkqb_p qb q vddd vddd pmos_lvt l=20n nfin=1
* wire loads, every internal net (conventions, Devices and passives)
Cw_bus bus vss {0.15f*cap_scale*wire_scale}
Cw_s1 s1 vss {0.15f*cap_scale*wire_scale}
Cw_s2 s2 vss {0.15f*cap_scale*wire_scale}
Cw_pa0 pa0 vss {0.15f*cap_scale*wire_scale}
Cw_pb0 pb0 vss {0.15f*cap_scale*wire_scale}
Cw_na0 na0 vss {0.15f*cap_scale*wire_scale}
Cw_nb0 nb0 vss {0.15f*cap_scale*wire_scale}
Cw_pa1 pa1 vss {0.15f*cap_scale*wire_scale}
Cw_pb1 pb1 vss {0.15f*cap_scale*wire_scale}
Cw_na1 na1 vss {0.15f*cap_scale*wire_scale}
Cw_nb1 nb1 vss {0.15f*cap_scale*wire_scale}
Cw_pa2 pa2 vss {0.15f*cap_scale*wire_scale}
Cw_pb2 pb2 vss {0.15f*cap_scale*wire_scale}
Cw_na2 na2 vss {0.15f*cap_scale*wire_scale}
Cw_nb2 nb2 vss {0.15f*cap_scale*wire_scale}
Cw_pa3 pa3 vss {0.15f*cap_scale*wire_scale}
Cw_pb3 pb3 vss {0.15f*cap_scale*wire_scale}
Cw_na3 na3 vss {0.15f*cap_scale*wire_scale}
Cw_nb3 nb3 vss {0.15f*cap_scale*wire_scale}
.ends mux4
