* pi: restored-node phase interpolator

* ---- one mixing node: windows, restore, 16 units, fine capacitor, detector
* The leading bank's window lasts until the lagging bank falls, so every unit is on through the
* crossing; the node is restored while both banks are low.
.subckt pi_node xs ys xc yc lx lxb u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 ub0 ub1
+ ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15 f0n m d vddd vss
* gxn = not(xs | ys & lx), gyn = not(ys | xs & lxb): the lone device on the own bank sets
* each window's start, the same in both
Nxa1 gxn xs vss vss nmos_lvt l=20n nfin=2
Nxa2 gxn ys xa vss nmos_lvt l=20n nfin=2
Nxa3 xa lx vss vss nmos_lvt l=20n nfin=2
Nxa4 xp xs vddd vddd pmos_lvt l=20n nfin=2
Nxa5 gxn ys xp vddd pmos_lvt l=20n nfin=2
Nxa6 gxn lx xp vddd pmos_lvt l=20n nfin=2
Nya1 gyn ys vss vss nmos_lvt l=20n nfin=2
Nya2 gyn xs ya vss nmos_lvt l=20n nfin=2
Nya3 ya lxb vss vss nmos_lvt l=20n nfin=2
Nya4 yp ys vddd vddd pmos_lvt l=20n nfin=2
Nya5 gyn xs yp vddd pmos_lvt l=20n nfin=2
Nya6 gyn lxb yp vddd pmos_lvt l=20n nfin=2
* unit gates cx = nor(gxn, ka), cy = nor(gyn, ka) (16 one-fin n gates, 16 p gates and 1 fF
* each): ka holds every unit off while the restore completion runs
Nx1p cxp ka vddd vddd pmos_lvt l=20n nfin=6
Nx2p cx gxn cxp vddd pmos_lvt l=20n nfin=6
Nx1n cx gxn vss vss nmos_lvt l=20n nfin=3
Nx2n cx ka vss vss nmos_lvt l=20n nfin=3
Ny1p cyp ka vddd vddd pmos_lvt l=20n nfin=6
Ny2p cy gyn cyp vddd pmos_lvt l=20n nfin=6
Ny1n cy gyn vss vss nmos_lvt l=20n nfin=3
Ny2n cy ka vss vss nmos_lvt l=20n nfin=3
* restore gate rg = xs | ys = nand(xc, yc), one stage from the bank nets where the unit gates
* take two, so the restore is off before the units start
Nr1 rg xc vddd vddd pmos_lvt l=20n nfin=4
Nr2 rg yc vddd vddd pmos_lvt l=20n nfin=4
* two stacks in opposite order, so both bank nets carry the same load
Nr3 rg xc rn vss nmos_lvt l=20n nfin=2
Nr4 rn yc vss vss nmos_lvt l=20n nfin=2
Nr7 rg yc ro vss nmos_lvt l=20n nfin=2
Nr8 ro xc vss vss nmos_lvt l=20n nfin=2
* restore device: from near 0 to within a few mV of vddd in the 100 ps that both banks are
* low, at ss_hot
Nrs m rg vddd vddd pmos_lvt l=20n nfin=96
* mixing capacitance, about 175 fF at tt: a MOS capacitor, inverted over the swing above the
* trip point, whose charge follows the units' drive over the process corners, so the slowest
* crossing stays inside the windows at ss_hot and the fastest after the lagging units' start
* at ff_cold (an ideal capacitor spread 1.15 against 0.85 and lost ck0 at ss_hot)
Ncm vss m vss vss nmos_lvt l=20n nfin=3000
* fine step: inverted channel (f0n = 0, c0 = 1) adds its gate capacitance over the whole
* swing above the trip point; f0n = vddd leaves only the overlap
Nfv f0n m f0n vss nmos_lvt l=20n nfin=110
* detector
Ndp d m vddd vddd pmos_lvt l=20n nfin=2
Ndn d m vss vss nmos_lvt l=20n nfin=1
* restore completion: a code change can cut a restore short (a bank's polarity flips inside
* it), and a node left part-way up crosses early or not at all. A latch set while both banks are
* low keeps a second device restoring and holds every unit off until the node has passed hi's
* trip point (about 0.45 V) and two more gate delays, so a cut restore still starts the
* discharge from near vddd; in a whole restore window it lets go long before the units start
Nhp hi m vddd vddd pmos_lvt l=20n nfin=4
Nhn hi m vss vss nmos_lvt l=20n nfin=1
Nh1p h1 hi vddd vddd pmos_lvt l=20n nfin=1
Nh1n h1 hi vss vss nmos_lvt l=20n nfin=1
Nh2p hid h1 vddd vddd pmos_lvt l=20n nfin=1
Nh2n hid h1 vss vss nmos_lvt l=20n nfin=1
Nkpa kq rg vddd vddd pmos_lvt l=20n nfin=4
* the bank nets set the latch directly as well, and reset it in rg's place: a cut window leaves
* both banks low for as little as 20 ps, one bank net only part-way down and rg hardly moving,
* and a reset on rg held kq down against the set. Set devices of 4 fins take kq past kqb's trip
* point inside such a dip
Nkpx kxy xs vddd vddd pmos_lvt l=20n nfin=4
Nkpy kq ys kxy vddd pmos_lvt l=20n nfin=4
Nkpb kq kqb vddd vddd pmos_lvt l=20n nfin=1
Nknx kq xs ka_s vss nmos_lvt l=20n nfin=1
Nkny kq ys ka_s vss nmos_lvt l=20n nfin=1
Nknb ka_s kqb vss vss nmos_lvt l=20n nfin=1
Nkpc kqb hid vddd vddd pmos_lvt l=20n nfin=2
Nkpd kqb kq vddd vddd pmos_lvt l=20n nfin=2
Nknc kqb hid kb vss nmos_lvt l=20n nfin=2
Nknd kb kq vss vss nmos_lvt l=20n nfin=2
* ka = not kqb holds the units; kcn drives the completion device, sized so that the node is back
* near vddd when the units restart (first period after a one-code step down a seam 496.1 to
* 497.5 ps against 496.1 ps at ss_hot; 96 fins left it at 0.63 V and gave 471 ps)
Nkap ka kqb vddd vddd pmos_lvt l=20n nfin=4
Nkan ka kqb vss vss nmos_lvt l=20n nfin=4
Nkcp kcn ka vddd vddd pmos_lvt l=20n nfin=16
Nkcn kcn ka vss vss nmos_lvt l=20n nfin=16
Nrc m kcn vddd vddd pmos_lvt l=20n nfin=192
* coarse units: a tri-state inverter pair each, on bank X (enabled by ub) and bank Y (by u)
* pull-downs: the enable sits at the node, so a disabled bank couples in only through an off
* device
* pull-ups: the halves meet at pu, which one device gated by rg joins to m, so a unit pulls up
* only while both banks are low and joins the restore instead of fighting the leading bank.
* One fin each, because the restore devices set the level. One shared 4-fin gate keeps rg's
* load and edges near those of the restore gate alone
Npr m rg pu vddd pmos_lvt l=20n nfin=4
Nex0 m ub0 ex0 vss nmos_lvt l=20n nfin=1
Ncx0 ex0 cx vss vss nmos_lvt l=20n nfin=1
Ney0 m u0 ey0 vss nmos_lvt l=20n nfin=1
Ncy0 ey0 cy vss vss nmos_lvt l=20n nfin=1
Npx0 pu u0 px0 vddd pmos_lvt l=20n nfin=1
Nqx0 px0 cx vddd vddd pmos_lvt l=20n nfin=1
Npy0 pu ub0 py0 vddd pmos_lvt l=20n nfin=1
Nqy0 py0 cy vddd vddd pmos_lvt l=20n nfin=1
Nex1 m ub1 ex1 vss nmos_lvt l=20n nfin=1
Ncx1 ex1 cx vss vss nmos_lvt l=20n nfin=1
Ney1 m u1 ey1 vss nmos_lvt l=20n nfin=1
Ncy1 ey1 cy vss vss nmos_lvt l=20n nfin=1
Npx1 pu u1 px1 vddd pmos_lvt l=20n nfin=1
Nqx1 px1 cx vddd vddd pmos_lvt l=20n nfin=1
Npy1 pu ub1 py1 vddd pmos_lvt l=20n nfin=1
Nqy1 py1 cy vddd vddd pmos_lvt l=20n nfin=1
Nex2 m ub2 ex2 vss nmos_lvt l=20n nfin=1
Ncx2 ex2 cx vss vss nmos_lvt l=20n nfin=1
Ney2 m u2 ey2 vss nmos_lvt l=20n nfin=1
Ncy2 ey2 cy vss vss nmos_lvt l=20n nfin=1
Npx2 pu u2 px2 vddd pmos_lvt l=20n nfin=1
Nqx2 px2 cx vddd vddd pmos_lvt l=20n nfin=1
Npy2 pu ub2 py2 vddd pmos_lvt l=20n nfin=1
Nqy2 py2 cy vddd vddd pmos_lvt l=20n nfin=1
Nex3 m ub3 ex3 vss nmos_lvt l=20n nfin=1
Ncx3 ex3 cx vss vss nmos_lvt l=20n nfin=1
Ney3 m u3 ey3 vss nmos_lvt l=20n nfin=1
Ncy3 ey3 cy vss vss nmos_lvt l=20n nfin=1
Npx3 pu u3 px3 vddd pmos_lvt l=20n nfin=1
Nqx3 px3 cx vddd vddd pmos_lvt l=20n nfin=1
Npy3 pu ub3 py3 vddd pmos_lvt l=20n nfin=1
Nqy3 py3 cy vddd vddd pmos_lvt l=20n nfin=1
Nex4 m ub4 ex4 vss nmos_lvt l=20n nfin=1
Ncx4 ex4 cx vss vss nmos_lvt l=20n nfin=1
Ney4 m u4 ey4 vss nmos_lvt l=20n nfin=1
Ncy4 ey4 cy vss vss nmos_lvt l=20n nfin=1
Npx4 pu u4 px4 vddd pmos_lvt l=20n nfin=1
Nqx4 px4 cx vddd vddd pmos_lvt l=20n nfin=1
Npy4 pu ub4 py4 vddd pmos_lvt l=20n nfin=1
Nqy4 py4 cy vddd vddd pmos_lvt l=20n nfin=1
Nex5 m ub5 ex5 vss nmos_lvt l=20n nfin=1
Ncx5 ex5 cx vss vss nmos_lvt l=20n nfin=1
Ney5 m u5 ey5 vss nmos_lvt l=20n nfin=1
Ncy5 ey5 cy vss vss nmos_lvt l=20n nfin=1
Npx5 pu u5 px5 vddd pmos_lvt l=20n nfin=1
Nqx5 px5 cx vddd vddd pmos_lvt l=20n nfin=1
Npy5 pu ub5 py5 vddd pmos_lvt l=20n nfin=1
Nqy5 py5 cy vddd vddd pmos_lvt l=20n nfin=1
Nex6 m ub6 ex6 vss nmos_lvt l=20n nfin=1
Ncx6 ex6 cx vss vss nmos_lvt l=20n nfin=1
Ney6 m u6 ey6 vss nmos_lvt l=20n nfin=1
Ncy6 ey6 cy vss vss nmos_lvt l=20n nfin=1
Npx6 pu u6 px6 vddd pmos_lvt l=20n nfin=1
Nqx6 px6 cx vddd vddd pmos_lvt l=20n nfin=1
Npy6 pu ub6 py6 vddd pmos_lvt l=20n nfin=1
Nqy6 py6 cy vddd vddd pmos_lvt l=20n nfin=1
Nex7 m ub7 ex7 vss nmos_lvt l=20n nfin=1
Ncx7 ex7 cx vss vss nmos_lvt l=20n nfin=1
Ney7 m u7 ey7 vss nmos_lvt l=20n nfin=1
Ncy7 ey7 cy vss vss nmos_lvt l=20n nfin=1
Npx7 pu u7 px7 vddd pmos_lvt l=20n nfin=1
Nqx7 px7 cx vddd vddd pmos_lvt l=20n nfin=1
Npy7 pu ub7 py7 vddd pmos_lvt l=20n nfin=1
Nqy7 py7 cy vddd vddd pmos_lvt l=20n nfin=1
Nex8 m ub8 ex8 vss nmos_lvt l=20n nfin=1
Ncx8 ex8 cx vss vss nmos_lvt l=20n nfin=1
Ney8 m u8 ey8 vss nmos_lvt l=20n nfin=1
Ncy8 ey8 cy vss vss nmos_lvt l=20n nfin=1
Npx8 pu u8 px8 vddd pmos_lvt l=20n nfin=1
Nqx8 px8 cx vddd vddd pmos_lvt l=20n nfin=1
Npy8 pu ub8 py8 vddd pmos_lvt l=20n nfin=1
Nqy8 py8 cy vddd vddd pmos_lvt l=20n nfin=1
Nex9 m ub9 ex9 vss nmos_lvt l=20n nfin=1
Ncx9 ex9 cx vss vss nmos_lvt l=20n nfin=1
Ney9 m u9 ey9 vss nmos_lvt l=20n nfin=1
Ncy9 ey9 cy vss vss nmos_lvt l=20n nfin=1
Npx9 pu u9 px9 vddd pmos_lvt l=20n nfin=1
Nqx9 px9 cx vddd vddd pmos_lvt l=20n nfin=1
Npy9 pu ub9 py9 vddd pmos_lvt l=20n nfin=1
Nqy9 py9 cy vddd vddd pmos_lvt l=20n nfin=1
Nex10 m ub10 ex10 vss nmos_lvt l=20n nfin=1
Ncx10 ex10 cx vss vss nmos_lvt l=20n nfin=1
Ney10 m u10 ey10 vss nmos_lvt l=20n nfin=1
Ncy10 ey10 cy vss vss nmos_lvt l=20n nfin=1
Npx10 pu u10 px10 vddd pmos_lvt l=20n nfin=1
Nqx10 px10 cx vddd vddd pmos_lvt l=20n nfin=1
Npy10 pu ub10 py10 vddd pmos_lvt l=20n nfin=1
Nqy10 py10 cy vddd vddd pmos_lvt l=20n nfin=1
Nex11 m ub11 ex11 vss nmos_lvt l=20n nfin=1
Ncx11 ex11 cx vss vss nmos_lvt l=20n nfin=1
Ney11 m u11 ey11 vss nmos_lvt l=20n nfin=1
Ncy11 ey11 cy vss vss nmos_lvt l=20n nfin=1
Npx11 pu u11 px11 vddd pmos_lvt l=20n nfin=1
Nqx11 px11 cx vddd vddd pmos_lvt l=20n nfin=1
Npy11 pu ub11 py11 vddd pmos_lvt l=20n nfin=1
Nqy11 py11 cy vddd vddd pmos_lvt l=20n nfin=1
Nex12 m ub12 ex12 vss nmos_lvt l=20n nfin=1
Ncx12 ex12 cx vss vss nmos_lvt l=20n nfin=1
Ney12 m u12 ey12 vss nmos_lvt l=20n nfin=1
Ncy12 ey12 cy vss vss nmos_lvt l=20n nfin=1
Npx12 pu u12 px12 vddd pmos_lvt l=20n nfin=1
Nqx12 px12 cx vddd vddd pmos_lvt l=20n nfin=1
Npy12 pu ub12 py12 vddd pmos_lvt l=20n nfin=1
Nqy12 py12 cy vddd vddd pmos_lvt l=20n nfin=1
Nex13 m ub13 ex13 vss nmos_lvt l=20n nfin=1
Ncx13 ex13 cx vss vss nmos_lvt l=20n nfin=1
Ney13 m u13 ey13 vss nmos_lvt l=20n nfin=1
Ncy13 ey13 cy vss vss nmos_lvt l=20n nfin=1
Npx13 pu u13 px13 vddd pmos_lvt l=20n nfin=1
Nqx13 px13 cx vddd vddd pmos_lvt l=20n nfin=1
Npy13 pu ub13 py13 vddd pmos_lvt l=20n nfin=1
Nqy13 py13 cy vddd vddd pmos_lvt l=20n nfin=1
Nex14 m ub14 ex14 vss nmos_lvt l=20n nfin=1
Ncx14 ex14 cx vss vss nmos_lvt l=20n nfin=1
Ney14 m u14 ey14 vss nmos_lvt l=20n nfin=1
Ncy14 ey14 cy vss vss nmos_lvt l=20n nfin=1
Npx14 pu u14 px14 vddd pmos_lvt l=20n nfin=1
Nqx14 px14 cx vddd vddd pmos_lvt l=20n nfin=1
Npy14 pu ub14 py14 vddd pmos_lvt l=20n nfin=1
Nqy14 py14 cy vddd vddd pmos_lvt l=20n nfin=1
Nex15 m ub15 ex15 vss nmos_lvt l=20n nfin=1
Ncx15 ex15 cx vss vss nmos_lvt l=20n nfin=1
Ney15 m u15 ey15 vss nmos_lvt l=20n nfin=1
Ncy15 ey15 cy vss vss nmos_lvt l=20n nfin=1
Npx15 pu u15 px15 vddd pmos_lvt l=20n nfin=1
Nqx15 px15 cx vddd vddd pmos_lvt l=20n nfin=1
Npy15 pu ub15 py15 vddd pmos_lvt l=20n nfin=1
Nqy15 py15 cy vddd vddd pmos_lvt l=20n nfin=1
Cw_gxn gxn vss {0.15f*cap_scale*wire_scale}
Cw_gyn gyn vss {0.15f*cap_scale*wire_scale}
Cw_cx cx vss {1f*cap_scale*wire_scale}
Cw_cy cy vss {1f*cap_scale*wire_scale}
Cw_rg rg vss {0.15f*cap_scale*wire_scale}
Cw_m m vss {0.15f*cap_scale*wire_scale}
Cw_d d vss {0.15f*cap_scale*wire_scale}
Cw_ka ka vss {0.15f*cap_scale*wire_scale}
Cw_kcn kcn vss {0.15f*cap_scale*wire_scale}
Cw_pu pu vss {0.15f*cap_scale*wire_scale}
.ends pi_node

* ---- one slice: bank inputs, two nodes, and a set-reset latch that takes ck rises from
* m's crossing and ckb rises from mb's, so the two outputs lie exactly the nodes' spacing apart
.subckt pi_slice a b ab bb sx sxb sy syb lx lxb u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13
+ u14 u15 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15
+ f0n cka ckb tap vddd vss
* bank inputs: X = sx ? ab : a, Y = sy ? bb : b, Xb and Yb the complements
Nxa1 x sxb a vss nmos_lvt l=20n nfin=1
Nxa2 x sx a vddd pmos_lvt l=20n nfin=1
Nxb1 x sx ab vss nmos_lvt l=20n nfin=1
Nxb2 x sxb ab vddd pmos_lvt l=20n nfin=1
Nya1 y syb b vss nmos_lvt l=20n nfin=1
Nya2 y sy b vddd pmos_lvt l=20n nfin=1
Nyb1 y sy bb vss nmos_lvt l=20n nfin=1
Nyb2 y syb bb vddd pmos_lvt l=20n nfin=1
Nza1 xb sxb ab vss nmos_lvt l=20n nfin=1
Nza2 xb sx ab vddd pmos_lvt l=20n nfin=1
Nzb1 xb sx a vss nmos_lvt l=20n nfin=1
Nzb2 xb sxb a vddd pmos_lvt l=20n nfin=1
Nwa1 yb syb bb vss nmos_lvt l=20n nfin=1
Nwa2 yb sy bb vddd pmos_lvt l=20n nfin=1
Nwb1 yb sy b vss nmos_lvt l=20n nfin=1
Nwb2 yb syb b vddd pmos_lvt l=20n nfin=1
* nodes
Xm x y xb yb lx lxb u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 ub0 ub1 ub2 ub3 ub4
+ ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15 f0n m d vddd vss pi_node
Xmb xb yb x y lx lxb u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 ub0 ub1 ub2 ub3 ub4
+ ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15 f0n mb db vddd vss pi_node
* set and reset pulses, nine inverter delays wide: a node stays low until its
* restore, past the other node's crossing, so the latch takes edges, not levels
Nsap sa d vddd vddd pmos_lvt l=20n nfin=1
Nsan sa d vss vss nmos_lvt l=20n nfin=1
Nsep se sa vddd vddd pmos_lvt l=20n nfin=2
Nsen se sa vss vss nmos_lvt l=20n nfin=2
Ns1p s1 se vddd vddd pmos_lvt l=20n nfin=1
Ns1n s1 se vss vss nmos_lvt l=20n nfin=1
Ns2p s2 s1 vddd vddd pmos_lvt l=20n nfin=1
Ns2n s2 s1 vss vss nmos_lvt l=20n nfin=1
Ns3p s3 s2 vddd vddd pmos_lvt l=20n nfin=1
Ns3n s3 s2 vss vss nmos_lvt l=20n nfin=1
Ns4p s4 s3 vddd vddd pmos_lvt l=20n nfin=1
Ns4n s4 s3 vss vss nmos_lvt l=20n nfin=1
Ns5p s5 s4 vddd vddd pmos_lvt l=20n nfin=1
Ns5n s5 s4 vss vss nmos_lvt l=20n nfin=1
* s6-s9 keep the pulse on until the latch has turned: five delays ended first with every
* wire load doubled (no ck0 at tt, ss_hot, ss_cold), seven with the wire loads tripled
Ns6p s6 s5 vddd vddd pmos_lvt l=20n nfin=1
Ns6n s6 s5 vss vss nmos_lvt l=20n nfin=1
Ns7p s7 s6 vddd vddd pmos_lvt l=20n nfin=1
Ns7n s7 s6 vss vss nmos_lvt l=20n nfin=1
Ns8p s8 s7 vddd vddd pmos_lvt l=20n nfin=1
Ns8n s8 s7 vss vss nmos_lvt l=20n nfin=1
Ns9p s9 s8 vddd vddd pmos_lvt l=20n nfin=1
Ns9n s9 s8 vss vss nmos_lvt l=20n nfin=1
Nspa sn se vddd vddd pmos_lvt l=20n nfin=2
Nspb sn s9 vddd vddd pmos_lvt l=20n nfin=2
Nsna sn se sm vss nmos_lvt l=20n nfin=2
Nsnb sm s9 vss vss nmos_lvt l=20n nfin=2
Nrap ra db vddd vddd pmos_lvt l=20n nfin=1
Nran ra db vss vss nmos_lvt l=20n nfin=1
Nrep re ra vddd vddd pmos_lvt l=20n nfin=2
Nren re ra vss vss nmos_lvt l=20n nfin=2
Nr1p r1 re vddd vddd pmos_lvt l=20n nfin=1
Nr1n r1 re vss vss nmos_lvt l=20n nfin=1
Nr2p r2 r1 vddd vddd pmos_lvt l=20n nfin=1
Nr2n r2 r1 vss vss nmos_lvt l=20n nfin=1
Nr3p r3 r2 vddd vddd pmos_lvt l=20n nfin=1
Nr3n r3 r2 vss vss nmos_lvt l=20n nfin=1
Nr4p r4 r3 vddd vddd pmos_lvt l=20n nfin=1
Nr4n r4 r3 vss vss nmos_lvt l=20n nfin=1
Nr5p r5 r4 vddd vddd pmos_lvt l=20n nfin=1
Nr5n r5 r4 vss vss nmos_lvt l=20n nfin=1
* r6-r9 as s6-s9
Nr6p r6 r5 vddd vddd pmos_lvt l=20n nfin=1
Nr6n r6 r5 vss vss nmos_lvt l=20n nfin=1
Nr7p r7 r6 vddd vddd pmos_lvt l=20n nfin=1
Nr7n r7 r6 vss vss nmos_lvt l=20n nfin=1
Nr8p r8 r7 vddd vddd pmos_lvt l=20n nfin=1
Nr8n r8 r7 vss vss nmos_lvt l=20n nfin=1
Nr9p r9 r8 vddd vddd pmos_lvt l=20n nfin=1
Nr9n r9 r8 vss vss nmos_lvt l=20n nfin=1
Nrpa rsn re vddd vddd pmos_lvt l=20n nfin=2
Nrpb rsn r9 vddd vddd pmos_lvt l=20n nfin=2
Nrna rsn re rm vss nmos_lvt l=20n nfin=2
Nrnb rm r9 vss vss nmos_lvt l=20n nfin=2
* latch: q = nand(sn, qb), qb = nand(rsn, q)
Nqpa q sn vddd vddd pmos_lvt l=20n nfin=2
Nqpb q qb vddd vddd pmos_lvt l=20n nfin=2
Nqna q sn qm vss nmos_lvt l=20n nfin=2
Nqnb qm qb vss vss nmos_lvt l=20n nfin=2
Nbpa qb rsn vddd vddd pmos_lvt l=20n nfin=2
Nbpb qb q vddd vddd pmos_lvt l=20n nfin=2
Nbna qb rsn bm vss nmos_lvt l=20n nfin=2
Nbnb bm q vss vss nmos_lvt l=20n nfin=2
* drivers: three mux4 clock pins and 1 fF of net, about 8 fF, 20-25 ps edges
Ndq1p qd q vddd vddd pmos_lvt l=20n nfin=1
Ndq1n qd q vss vss nmos_lvt l=20n nfin=1
Ndap cka qd vddd vddd pmos_lvt l=20n nfin=3
Ndan cka qd vss vss nmos_lvt l=20n nfin=3
Ndb1p qbd qb vddd vddd pmos_lvt l=20n nfin=1
Ndb1n qbd qb vss vss nmos_lvt l=20n nfin=1
Ndbp ckb qbd vddd vddd pmos_lvt l=20n nfin=3
Ndbn ckb qbd vss vss nmos_lvt l=20n nfin=3
* tap for the code flops' clock, cka's phase inverted (a dummy of the same load on slice Q')
Ntp tap q vddd vddd pmos_lvt l=20n nfin=1
Ntn tap q vss vss nmos_lvt l=20n nfin=1
Ntbp tapb qb vddd vddd pmos_lvt l=20n nfin=1
Ntbn tapb qb vss vss nmos_lvt l=20n nfin=1
Cw_x x vss {0.15f*cap_scale*wire_scale}
Cw_y y vss {0.15f*cap_scale*wire_scale}
Cw_xb xb vss {0.15f*cap_scale*wire_scale}
Cw_yb yb vss {0.15f*cap_scale*wire_scale}
Cw_sn sn vss {0.15f*cap_scale*wire_scale}
Cw_rsn rsn vss {0.15f*cap_scale*wire_scale}
Cw_q q vss {0.15f*cap_scale*wire_scale}
Cw_qb qb vss {0.15f*cap_scale*wire_scale}
Cw_tap tap vss {0.15f*cap_scale*wire_scale}
* tapb drives nothing but still needs its net load: bare, it swings inside one 2 ps time step
* and the step after does not converge at 0.7 V and above
Cw_tapb tapb vss {0.15f*cap_scale*wire_scale}
.ends pi_slice

* ---- static master-slave flop, captures d on ck's rise; q = d, qb = not d. Clocked feedback
* holds both latches, so the code survives a stopped clock: a dynamic flop lost its state at
* ss_hot (105 C leakage) while ck0 was not yet running after power-up, and the half-level code
* that it then gave kept the slices from starting (see the project's failure notes)
.subckt pi_dff d q qb ck ckn vddd vss
Nm1 a ckn d vss nmos_lvt l=20n nfin=1
Nm2 a ck d vddd pmos_lvt l=20n nfin=1
Nmip b a vddd vddd pmos_lvt l=20n nfin=1
Nmin b a vss vss nmos_lvt l=20n nfin=1
Nfip bf b vddd vddd pmos_lvt l=20n nfin=1
Nfin bf b vss vss nmos_lvt l=20n nfin=1
Nf1 a ck bf vss nmos_lvt l=20n nfin=1
Nf2 a ckn bf vddd pmos_lvt l=20n nfin=1
Ns1 s ck b vss nmos_lvt l=20n nfin=1
Ns2 s ckn b vddd pmos_lvt l=20n nfin=1
Nqp q s vddd vddd pmos_lvt l=20n nfin=1
Nqn q s vss vss nmos_lvt l=20n nfin=1
Nbp qb q vddd vddd pmos_lvt l=20n nfin=1
Nbn qb q vss vss nmos_lvt l=20n nfin=1
Ng1 s ckn qb vss nmos_lvt l=20n nfin=1
Ng2 s ck qb vddd pmos_lvt l=20n nfin=1
Cw_a a vss {0.15f*cap_scale*wire_scale}
Cw_b b vss {0.15f*cap_scale*wire_scale}
Cw_bf bf vss {0.15f*cap_scale*wire_scale}
Cw_s s vss {0.15f*cap_scale*wire_scale}
.ends pi_dff

* ---- XOR by transmission gates: o = s ? db : d (inputs static CMOS)
.subckt pi_xor d db s sb o vddd vss
N1 o sb d vss nmos_lvt l=20n nfin=1
N2 o s d vddd pmos_lvt l=20n nfin=1
N3 o s db vss nmos_lvt l=20n nfin=1
N4 o sb db vddd pmos_lvt l=20n nfin=1
.ends pi_xor

* ---- thermometer cell: u = g | e & l, ub its complement; each drives four enable gates
.subckt pi_th g e l u ub vddd vss
Np1 t g vddd vddd pmos_lvt l=20n nfin=2
Np2 ub e t vddd pmos_lvt l=20n nfin=2
Np3 ub l t vddd pmos_lvt l=20n nfin=2
Nn1 ub g vss vss nmos_lvt l=20n nfin=1
Nn2 ub e s vss nmos_lvt l=20n nfin=2
Nn3 s l vss vss nmos_lvt l=20n nfin=2
Nup u ub vddd vddd pmos_lvt l=20n nfin=2
Nun u ub vss vss nmos_lvt l=20n nfin=2
Cw_u u vss {0.15f*cap_scale*wire_scale}
Cw_ub ub vss {0.15f*cap_scale*wire_scale}
.ends pi_th

* ---- capture and decode, shared by both slices
.subckt pi_ctl c6 c5 c4 c3 c2 c1 c0 tapi sx sxb sy syb lx lxb u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10
+ u11 u12 u13 u14 u15
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15 f0n vddd vss
* flop clock: tapi is ck0's phase inverted; p1 rises with ck0, ckfn falls, ckf rises with ck0
* (eight flops put 32 gates on ckf and on ckfn)
Nc1p p1 tapi vddd vddd pmos_lvt l=20n nfin=2
Nc1n p1 tapi vss vss nmos_lvt l=20n nfin=2
Ncnp ckfn p1 vddd vddd pmos_lvt l=20n nfin=4
Ncnn ckfn p1 vss vss nmos_lvt l=20n nfin=4
Nckp ckf ckfn vddd vddd pmos_lvt l=20n nfin=4
Nckn ckf ckfn vss vss nmos_lvt l=20n nfin=4
Cw_p1 p1 vss {0.15f*cap_scale*wire_scale}
* code flops, all on ckf's rise
Xd6 c6 r6 r6b ckf ckfn vddd vss pi_dff
Xd5 c5 r5 r5b ckf ckfn vddd vss pi_dff
Xd4 c4 r4 r4b ckf ckfn vddd vss pi_dff
Xd3 c3 r3 r3b ckf ckfn vddd vss pi_dff
Xd2 c2 r2 r2b ckf ckfn vddd vss pi_dff
Xd1 c1 r1 r1b ckf ckfn vddd vss pi_dff
Xd0 c0 r0 r0b ckf ckfn vddd vss pi_dff
* quadrant: sy = c6 (bank Y takes the Q-role complement in quadrants 2, 3), sx = c6 xor c5
* formed ahead of its own flop, so it cannot glitch when c6 and c5 change together (a glitch
* moved a node's restore window and lost a ck90 rise at ff_cold); X leads in quadrants 0 and 2
* (lx = not c5)
Xsx c6 c6i c5 c5i sxd vddd vss pi_xor
Xd7 sxd sx sxb ckf ckfn vddd vss pi_dff
Nc6p c6i c6 vddd vddd pmos_lvt l=20n nfin=1
Nc6n c6i c6 vss vss nmos_lvt l=20n nfin=1
Nc5p c5i c5 vddd vddd pmos_lvt l=20n nfin=1
Nc5n c5i c5 vss vss nmos_lvt l=20n nfin=1
Nsyp sy r6b vddd vddd pmos_lvt l=20n nfin=1
Nsyn sy r6b vss vss nmos_lvt l=20n nfin=1
Nsybp syb sy vddd vddd pmos_lvt l=20n nfin=1
Nsybn syb sy vss vss nmos_lvt l=20n nfin=1
Nlxp lx r5 vddd vddd pmos_lvt l=20n nfin=2
Nlxn lx r5 vss vss nmos_lvt l=20n nfin=2
Nlxbp lxb lx vddd vddd pmos_lvt l=20n nfin=2
Nlxbn lxb lx vss vss nmos_lvt l=20n nfin=2
* coarse: b = (c4 c3 c2 c1) xor c5; unit k (0..14) takes Y when b > k, unit 15 when c5. In odd
* quadrants this counts 16 - n units, and every code step moves one unit only
Xb3 r4 r4b r5 r5b b3 vddd vss pi_xor
Xb2 r3 r3b r5 r5b b2 vddd vss pi_xor
Xb1 r2 r2b r5 r5b b1 vddd vss pi_xor
Xb0 r1 r1b r5 r5b b0 vddd vss pi_xor
Nb0ip b0b b0 vddd vddd pmos_lvt l=20n nfin=1
Nb0in b0b b0 vss vss nmos_lvt l=20n nfin=1
Nb1ip b1b b1 vddd vddd pmos_lvt l=20n nfin=1
Nb1in b1b b1 vss vss nmos_lvt l=20n nfin=1
Nb2ip b2b b2 vddd vddd pmos_lvt l=20n nfin=1
Nb2in b2b b2 vss vss nmos_lvt l=20n nfin=1
Nb3ip b3b b3 vddd vddd pmos_lvt l=20n nfin=1
Nb3in b3b b3 vss vss nmos_lvt l=20n nfin=1
* b > k from the upper pair (gh, eh) and the lower pair (gl): gh_i = upper > i, eh_i = upper == i
Neh0p1 eh0t b3 vddd vddd pmos_lvt l=20n nfin=2
Neh0p2 eh0 b2 eh0t vddd pmos_lvt l=20n nfin=2
Neh0n1 eh0 b3 vss vss nmos_lvt l=20n nfin=1
Neh0n2 eh0 b2 vss vss nmos_lvt l=20n nfin=1
Ngh0p gh0 eh0 vddd vddd pmos_lvt l=20n nfin=1
Ngh0n gh0 eh0 vss vss nmos_lvt l=20n nfin=1
Neh1p1 eh1t b3 vddd vddd pmos_lvt l=20n nfin=2
Neh1p2 eh1 b2b eh1t vddd pmos_lvt l=20n nfin=2
Neh1n1 eh1 b3 vss vss nmos_lvt l=20n nfin=1
Neh1n2 eh1 b2b vss vss nmos_lvt l=20n nfin=1
Neh2p1 eh2t b3b vddd vddd pmos_lvt l=20n nfin=2
Neh2p2 eh2 b2 eh2t vddd pmos_lvt l=20n nfin=2
Neh2n1 eh2 b3b vss vss nmos_lvt l=20n nfin=1
Neh2n2 eh2 b2 vss vss nmos_lvt l=20n nfin=1
Ngh2np1 gh2n b3 vddd vddd pmos_lvt l=20n nfin=1
Ngh2np2 gh2n b2 vddd vddd pmos_lvt l=20n nfin=1
Ngh2nn1 gh2n b3 gh2nt vss nmos_lvt l=20n nfin=2
Ngh2nn2 gh2nt b2 vss vss nmos_lvt l=20n nfin=2
Ngh2p gh2 gh2n vddd vddd pmos_lvt l=20n nfin=1
Ngh2n gh2 gh2n vss vss nmos_lvt l=20n nfin=1
Ngl0np1 gl0nt b1 vddd vddd pmos_lvt l=20n nfin=2
Ngl0np2 gl0n b0 gl0nt vddd pmos_lvt l=20n nfin=2
Ngl0nn1 gl0n b1 vss vss nmos_lvt l=20n nfin=1
Ngl0nn2 gl0n b0 vss vss nmos_lvt l=20n nfin=1
Ngl0p gl0 gl0n vddd vddd pmos_lvt l=20n nfin=1
Ngl0n gl0 gl0n vss vss nmos_lvt l=20n nfin=1
Ngl2np1 gl2n b1 vddd vddd pmos_lvt l=20n nfin=1
Ngl2np2 gl2n b0 vddd vddd pmos_lvt l=20n nfin=1
Ngl2nn1 gl2n b1 gl2nt vss nmos_lvt l=20n nfin=2
Ngl2nn2 gl2nt b0 vss vss nmos_lvt l=20n nfin=2
Ngl2p gl2 gl2n vddd vddd pmos_lvt l=20n nfin=1
Ngl2n gl2 gl2n vss vss nmos_lvt l=20n nfin=1
Xt0 gh0 eh0 gl0 u0 ub0 vddd vss pi_th
Xt1 gh0 eh0 b1 u1 ub1 vddd vss pi_th
Xt2 gh0 eh0 gl2 u2 ub2 vddd vss pi_th
* u3 = gh0: buffered from the compare terms
Nu3ap u3 eh0 vddd vddd pmos_lvt l=20n nfin=2
Nu3an u3 eh0 vss vss nmos_lvt l=20n nfin=2
Nu3bp ub3 u3 vddd vddd pmos_lvt l=20n nfin=2
Nu3bn ub3 u3 vss vss nmos_lvt l=20n nfin=2
Xt4 b3 eh1 gl0 u4 ub4 vddd vss pi_th
Xt5 b3 eh1 b1 u5 ub5 vddd vss pi_th
Xt6 b3 eh1 gl2 u6 ub6 vddd vss pi_th
* u7 = gh1: buffered from the compare terms
Nu7ap u7 b3b vddd vddd pmos_lvt l=20n nfin=2
Nu7an u7 b3b vss vss nmos_lvt l=20n nfin=2
Nu7bp ub7 u7 vddd vddd pmos_lvt l=20n nfin=2
Nu7bn ub7 u7 vss vss nmos_lvt l=20n nfin=2
Xt8 gh2 eh2 gl0 u8 ub8 vddd vss pi_th
Xt9 gh2 eh2 b1 u9 ub9 vddd vss pi_th
Xt10 gh2 eh2 gl2 u10 ub10 vddd vss pi_th
* u11 = gh2: buffered from the compare terms
Nu11ap u11 gh2n vddd vddd pmos_lvt l=20n nfin=2
Nu11an u11 gh2n vss vss nmos_lvt l=20n nfin=2
Nu11bp ub11 u11 vddd vddd pmos_lvt l=20n nfin=2
Nu11bn ub11 u11 vss vss nmos_lvt l=20n nfin=2
Xt12 vss gh2 gl0 u12 ub12 vddd vss pi_th
Xt13 vss gh2 b1 u13 ub13 vddd vss pi_th
Xt14 vss gh2 gl2 u14 ub14 vddd vss pi_th
* unit 15 follows c5
Nu15p u15 r5b vddd vddd pmos_lvt l=20n nfin=2
Nu15n u15 r5b vss vss nmos_lvt l=20n nfin=2
Nub15p ub15 u15 vddd vddd pmos_lvt l=20n nfin=2
Nub15n ub15 u15 vss vss nmos_lvt l=20n nfin=2
* fine bit: f0n drives the channels of the four fine capacitors
Nf0ap f0a r0 vddd vddd pmos_lvt l=20n nfin=2
Nf0an f0a r0 vss vss nmos_lvt l=20n nfin=2
Nf0bp f0b f0a vddd vddd pmos_lvt l=20n nfin=2
Nf0bn f0b f0a vss vss nmos_lvt l=20n nfin=2
Nf0np f0n f0b vddd vddd pmos_lvt l=20n nfin=4
Nf0nn f0n f0b vss vss nmos_lvt l=20n nfin=4
Cw_ckf ckf vss {0.15f*cap_scale*wire_scale}
Cw_ckfn ckfn vss {0.15f*cap_scale*wire_scale}
Cw_sx sx vss {0.15f*cap_scale*wire_scale}
Cw_sy sy vss {0.15f*cap_scale*wire_scale}
Cw_lx lx vss {0.15f*cap_scale*wire_scale}
Cw_lxb lxb vss {0.15f*cap_scale*wire_scale}
Cw_f0n f0n vss {0.15f*cap_scale*wire_scale}
.ends pi_ctl

.subckt pi i_p i_n q_p q_n c6 c5 c4 c3 c2 c1 c0 ck0 ck90 ck180 ck270 vddd vss
* ---- the two slices
XsI q_n i_p q_p i_n sx sxb sy syb lx lxb u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15 f0n ck0 ck180 tapi vddd
+ vss pi_slice
XsQ i_p q_p i_n q_n sx sxb sy syb lx lxb u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15 f0n ck90 ck270 tapq vddd
+ vss pi_slice
Xctl c6 c5 c4 c3 c2 c1 c0 tapi sx sxb sy syb lx lxb u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12
+ u13 u14 u15
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15 f0n vddd vss pi_ctl
* tapq: the dummy of slice Q' (one flop-clock inverter's input, so the slices match)
Ntqp tqd tapq vddd vddd pmos_lvt l=20n nfin=2
Ntqn tqd tapq vss vss nmos_lvt l=20n nfin=2
Cw_tqd tqd vss {0.15f*cap_scale*wire_scale}
Cw_ck0 ck0 vss {0.15f*cap_scale*wire_scale}
Cw_ck90 ck90 vss {0.15f*cap_scale*wire_scale}
Cw_ck180 ck180 vss {0.15f*cap_scale*wire_scale}
Cw_ck270 ck270 vss {0.15f*cap_scale*wire_scale}
.ends pi
