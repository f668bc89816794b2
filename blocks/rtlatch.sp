* rtlatch: full pass-gate retiming latch (tickcleantx: architecture, Blocks, retiming R1, R9).
* Source design ("20 Gb/s 0.13 um CMOS Serial Link", its 10 GHz latch): full pass gates give
* symmetric clock injection. x follows d and xb follows db while ck = 1 (ckb = 0); while ck = 0
* they hold their charge (62.5 ps at 8 GHz; no keeper, so tracking meets no fight). Each side
* ends in three inverters, so q = not not not xb = d and qb = not x, at CMOS levels: the
* cmlmux's data pair (about 24 fF a gate) needs >= 0.3 V and the next latch a CMOS input.
* Parasitic-sensitive group: every internal wire load x wire_scale_group too.
.subckt rtlatch d db ck ckb q qb vddd vss
* pass gates: equal n and p fins (2 each), so the n's ck and the p's ckb inject equal and
* opposite charge into x; 2 fins charge x (~0.5 fF) in a few ps from a CMOS source
Nsn_x x ck d vss nmos_lvt l=20n nfin=2
Nsp_x x ckb d vddd pmos_lvt l=20n nfin=2
Nsn_xb xb ck db vss nmos_lvt l=20n nfin=2
Nsp_xb xb ckb db vddd pmos_lvt l=20n nfin=2
* output chain up to the cmlmux gate (24 fF + 1 fF net; 0.05 fF a fin): 2 -> 7 -> 28 fins,
* fan-out 3.5, 4 and 9 (n and p alike; p on ASAP7 is close to n in drive). The last stage is
* large because the cmlmux's 480-fin data pair kicks these nets at every ck8 edge; at 16 fins
* (attempt 1) the kicks reached 0.25 V above vddd and the output settled 19 ps before the
* cmlmux selected it at ss_hot.
Na1n y1 x vss vss nmos_lvt l=20n nfin=2
Na1p y1 x vddd vddd pmos_lvt l=20n nfin=2
Na2n y2 y1 vss vss nmos_lvt l=20n nfin=7
Na2p y2 y1 vddd vddd pmos_lvt l=20n nfin=7
Na3n qb y2 vss vss nmos_lvt l=20n nfin=28
Na3p qb y2 vddd vddd pmos_lvt l=20n nfin=28
Nb1n z1 xb vss vss nmos_lvt l=20n nfin=2
Nb1p z1 xb vddd vddd pmos_lvt l=20n nfin=2
Nb2n z2 z1 vss vss nmos_lvt l=20n nfin=7
Nb2p z2 z1 vddd vddd pmos_lvt l=20n nfin=7
Nb3n q z2 vss vss nmos_lvt l=20n nfin=28
Nb3p q z2 vddd vddd pmos_lvt l=20n nfin=28
* wire loads, every internal net, x wire_scale_group (conventions, Devices and passives)
Cw_x x vss {0.15f*cap_scale*wire_scale*wire_scale_group}
Cw_xb xb vss {0.15f*cap_scale*wire_scale*wire_scale_group}
Cw_y1 y1 vss {0.15f*cap_scale*wire_scale*wire_scale_group}
Cw_y2 y2 vss {0.15f*cap_scale*wire_scale*wire_scale_group}
Cw_z1 z1 vss {0.15f*cap_scale*wire_scale*wire_scale_group}
Cw_z2 z2 vss {0.15f*cap_scale*wire_scale*wire_scale_group}
.ends rtlatch
