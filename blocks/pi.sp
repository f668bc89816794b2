* pi: phase interpolator, 2 + 4 + 1
* Code bus arrival window: c6..c0 may change from 80 to 410 ps after a rise of ck0 at the port.
* All seven bits are captured on the next rise of ck0 (taken at the first stage, three stages
* ahead of the port) and decoded inside.

* ---- one slice: two mixing nodes, m from banks x, y and mb from their complements
.subckt pi_slice a b ab bb sx sxb sy syb u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ f cka ckb tap vddd vss

* bank inputs: x = sx ? ab : a, y = sy ? bb : b
* nfin=2 transmission gates: each drives sixteen unit inputs from a 50 ohm pin
Nxa1 x sxb a vss nmos_lvt l=20n nfin=2
Nxa2 x sx a vddd pmos_lvt l=20n nfin=2
Nxb1 x sx ab vss nmos_lvt l=20n nfin=2
Nxb2 x sxb ab vddd pmos_lvt l=20n nfin=2
Nya1 y syb b vss nmos_lvt l=20n nfin=2
Nya2 y sy b vddd pmos_lvt l=20n nfin=2
Nyb1 y sy bb vss nmos_lvt l=20n nfin=2
Nyb2 y syb bb vddd pmos_lvt l=20n nfin=2
Nza1 xb sxb ab vss nmos_lvt l=20n nfin=2
Nza2 xb sx ab vddd pmos_lvt l=20n nfin=2
Nzb1 xb sx a vss nmos_lvt l=20n nfin=2
Nzb2 xb sxb a vddd pmos_lvt l=20n nfin=2
Nwa1 yb syb bb vss nmos_lvt l=20n nfin=2
Nwa2 yb sy bb vddd pmos_lvt l=20n nfin=2
Nwb1 yb sy b vss nmos_lvt l=20n nfin=2
Nwb2 yb syb b vddd pmos_lvt l=20n nfin=2

* sixteen units a node
Xu0 x y u0 ub0 d0 db0 m vddd vss pi_unit
Xu1 x y u1 ub1 d1 db1 m vddd vss pi_unit
Xu2 x y u2 ub2 d2 db2 m vddd vss pi_unit
Xu3 x y u3 ub3 d3 db3 m vddd vss pi_unit
Xu4 x y u4 ub4 d4 db4 m vddd vss pi_unit
Xu5 x y u5 ub5 d5 db5 m vddd vss pi_unit
Xu6 x y u6 ub6 d6 db6 m vddd vss pi_unit
Xu7 x y u7 ub7 d7 db7 m vddd vss pi_unit
Xu8 x y u8 ub8 d8 db8 m vddd vss pi_unit
Xu9 x y u9 ub9 d9 db9 m vddd vss pi_unit
Xu10 x y u10 ub10 d10 db10 m vddd vss pi_unit
Xu11 x y u11 ub11 d11 db11 m vddd vss pi_unit
Xu12 x y u12 ub12 d12 db12 m vddd vss pi_unit
Xu13 x y u13 ub13 d13 db13 m vddd vss pi_unit
Xu14 x y u14 ub14 d14 db14 m vddd vss pi_unit
Xu15 x y u15 ub15 d15 db15 m vddd vss pi_unit
Xv0 xb yb u0 ub0 d0 db0 mb vddd vss pi_unit
Xv1 xb yb u1 ub1 d1 db1 mb vddd vss pi_unit
Xv2 xb yb u2 ub2 d2 db2 mb vddd vss pi_unit
Xv3 xb yb u3 ub3 d3 db3 mb vddd vss pi_unit
Xv4 xb yb u4 ub4 d4 db4 mb vddd vss pi_unit
Xv5 xb yb u5 ub5 d5 db5 mb vddd vss pi_unit
Xv6 xb yb u6 ub6 d6 db6 mb vddd vss pi_unit
Xv7 xb yb u7 ub7 d7 db7 mb vddd vss pi_unit
Xv8 xb yb u8 ub8 d8 db8 mb vddd vss pi_unit
Xv9 xb yb u9 ub9 d9 db9 mb vddd vss pi_unit
Xv10 xb yb u10 ub10 d10 db10 mb vddd vss pi_unit
Xv11 xb yb u11 ub11 d11 db11 mb vddd vss pi_unit
Xv12 xb yb u12 ub12 d12 db12 mb vddd vss pi_unit
Xv13 xb yb u13 ub13 d13 db13 mb vddd vss pi_unit
Xv14 xb yb u14 ub14 d14 db14 mb vddd vss pi_unit
Xv15 xb yb u15 ub15 d15 db15 mb vddd vss pi_unit

* mixing capacitance
* 300 fF against sixteen one-fin units keeps each node's ramp going through the whole 125 ps
* between its two banks' edges at every corner, and small enough that the units stay saturated
Cmix m vss {300f*cap_scale}
Cmixb mb vss {300f*cap_scale}

* common-mode hold and differential leak
* Each node's level and its difference from the other otherwise settle only through the units'
* output conductance (about 1.1 ns), and the comparators' delay follows the common level.
* 2 kohm across m and mb brings the difference to about 0.25 ns, and inverters of 8 and 16 fins
* driven from the mean s hold the common level, so a held code drifts 0.06 ps a cycle at 2 ns
* (ss_cold tune deck, from a supply ramp) instead of 10 ps. The leak also makes the nodes lossy
* integrators (about 0.25 ns), so the coarse steps fall through each quadrant (10.4 to 5.8 ps at tt).
Rcm_m m s {1k*res_scale}
Rcm_mb mb s {1k*res_scale}
Ncm_mn m s vss vss nmos_lvt l=20n nfin=8
Ncm_mp m s vddd vddd pmos_lvt l=20n nfin=16
Ncm_bn mb s vss vss nmos_lvt l=20n nfin=8
Ncm_bp mb s vddd vddd pmos_lvt l=20n nfin=16

* first stage: two current comparators on m against mb
* Each n pair carries the two nodes' currents and a p mirror copies mb's (mb's for n1, m's for
* n1b), so n1 rises as m falls through mb, whatever their common level. Both nodes have the
* same slow common-mode move at start-up, which the comparison rejects.
Nc1a q1 mb vss vss nmos_lvt l=20n nfin=2
Nc1d q1 q1 vddd vddd pmos_lvt l=20n nfin=2
Nc1m n1 q1 vddd vddd pmos_lvt l=20n nfin=2
Nc1b n1 m vss vss nmos_lvt l=20n nfin=2
Nc2a q2 m vss vss nmos_lvt l=20n nfin=2
Nc2d q2 q2 vddd vddd pmos_lvt l=20n nfin=2
Nc2m n1b q2 vddd vddd pmos_lvt l=20n nfin=2
Nc2b n1b mb vss vss nmos_lvt l=20n nfin=2

* second stage
Nm2p n2 n1 vddd vddd pmos_lvt l=20n nfin=2
Nm2n n2 n1 vss vss nmos_lvt l=20n nfin=2
Nb2p n2b n1b vddd vddd pmos_lvt l=20n nfin=2
Nb2n n2b n1b vss vss nmos_lvt l=20n nfin=2

* capture-clock tap, in phase with cka
Ntp tap n1 vddd vddd pmos_lvt l=20n nfin=1
Ntn tap n1 vss vss nmos_lvt l=20n nfin=1
Ntbp tapb n1b vddd vddd pmos_lvt l=20n nfin=1
Ntbn tapb n1b vss vss nmos_lvt l=20n nfin=1

* fine step: bottom-plate switched capacitor on the second stage
* 0.4 fF gives 3.9-4.3 ps at ss_cold, 4.8-5.1 at ss_hot and 2.9 at tt (tune decks).
Cf n2 fx {0.4f*cap_scale}
Nf fx f vss vss nmos_lvt l=20n nfin=2
Cg n2b fy {0.4f*cap_scale}
Ng fy f vss vss nmos_lvt l=20n nfin=2

* output drivers: three mux4 clock pins and the net
Ndap cka n2 vddd vddd pmos_lvt l=20n nfin=3
Ndan cka n2 vss vss nmos_lvt l=20n nfin=3
Ndbp ckb n2b vddd vddd pmos_lvt l=20n nfin=3
Ndbn ckb n2b vss vss nmos_lvt l=20n nfin=3

Cw_x x vss {0.15f*cap_scale*wire_scale}
Cw_y y vss {0.15f*cap_scale*wire_scale}
Cw_xb xb vss {0.15f*cap_scale*wire_scale}
Cw_yb yb vss {0.15f*cap_scale*wire_scale}
Cw_m m vss {0.15f*cap_scale*wire_scale}
Cw_mb mb vss {0.15f*cap_scale*wire_scale}
Cw_s s vss {0.15f*cap_scale*wire_scale}
Cw_q1 q1 vss {0.15f*cap_scale*wire_scale}
Cw_q2 q2 vss {0.15f*cap_scale*wire_scale}
Cw_n1 n1 vss {0.15f*cap_scale*wire_scale}
Cw_n1b n1b vss {0.15f*cap_scale*wire_scale}
Cw_n2 n2 vss {0.15f*cap_scale*wire_scale}
Cw_n2b n2b vss {0.15f*cap_scale*wire_scale}
Cw_tap tap vss {0.15f*cap_scale*wire_scale}
Cw_tapb tapb vss {0.15f*cap_scale*wire_scale}
Cw_fx fx vss {0.15f*cap_scale*wire_scale}
Cw_fy fy vss {0.15f*cap_scale*wire_scale}
Cw_cka cka vss {0.15f*cap_scale*wire_scale}
Cw_ckb ckb vss {0.15f*cap_scale*wire_scale}
.ends pi_slice

.subckt pi_unit x y up upb un unb m vddd vss
Nxp px x vddd vddd pmos_lvt l=20n nfin=2
Nxpe m up px vddd pmos_lvt l=20n nfin=1
Nxne m unb nx vss nmos_lvt l=20n nfin=1
Nxn nx x vss vss nmos_lvt l=20n nfin=1
Nyp py y vddd vddd pmos_lvt l=20n nfin=2
Nype m upb py vddd pmos_lvt l=20n nfin=1
Nyne m un ny vss nmos_lvt l=20n nfin=1
Nyn ny y vss vss nmos_lvt l=20n nfin=1

* keep the disabled side's stack nodes at their rails
* Without these the operating point at ss_cold found no answer once m and mb were tied by the
* 2 kohm leak. 1 Mohm takes under 2 % of a unit's current.
Rpx px vddd {1meg*res_scale}
Rnx nx vss {1meg*res_scale}
Rpy py vddd {1meg*res_scale}
Rny ny vss {1meg*res_scale}
.ends pi_unit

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

* ---- gates

.subckt pi_xor d db s sb o vddd vss
N1 o sb d vss nmos_lvt l=20n nfin=1
N2 o s d vddd pmos_lvt l=20n nfin=1
N3 o s db vss nmos_lvt l=20n nfin=1
N4 o sb db vddd pmos_lvt l=20n nfin=1
.ends pi_xor

.subckt pi_inv a o vddd vss
Np o a vddd vddd pmos_lvt l=20n nfin=1
Nn o a vss vss nmos_lvt l=20n nfin=1
.ends pi_inv

.subckt pi_nand2 a b o vddd vss
Npa o a vddd vddd pmos_lvt l=20n nfin=1
Npb o b vddd vddd pmos_lvt l=20n nfin=1
Nna o a t vss nmos_lvt l=20n nfin=1
Nnb t b vss vss nmos_lvt l=20n nfin=1
.ends pi_nand2

.subckt pi_nor2 a b o vddd vss
Npa t a vddd vddd pmos_lvt l=20n nfin=1
Npb o b t vddd pmos_lvt l=20n nfin=1
Nna o a vss vss nmos_lvt l=20n nfin=1
Nnb o b vss vss nmos_lvt l=20n nfin=1
.ends pi_nor2

.subckt pi_nor3 a b c o vddd vss
Npa t a vddd vddd pmos_lvt l=20n nfin=1
Npb v b t vddd pmos_lvt l=20n nfin=1
Npc o c v vddd pmos_lvt l=20n nfin=1
Nna o a vss vss nmos_lvt l=20n nfin=1
Nnb o b vss vss nmos_lvt l=20n nfin=1
Nnc o c vss vss nmos_lvt l=20n nfin=1
.ends pi_nor3

.subckt pi_nand3 a b c o vddd vss
Npa o a vddd vddd pmos_lvt l=20n nfin=1
Npb o b vddd vddd pmos_lvt l=20n nfin=1
Npc o c vddd vddd pmos_lvt l=20n nfin=1
Nna o a t vss nmos_lvt l=20n nfin=1
Nnb t b v vss nmos_lvt l=20n nfin=1
Nnc v c vss vss nmos_lvt l=20n nfin=1
.ends pi_nand3

.subckt pi_aoi21 a b c o vddd vss
Npa t a vddd vddd pmos_lvt l=20n nfin=1
Npb o b t vddd pmos_lvt l=20n nfin=1
Npc o c t vddd pmos_lvt l=20n nfin=1
Nna o a vss vss nmos_lvt l=20n nfin=1
Nnb o b v vss nmos_lvt l=20n nfin=1
Nnc v c vss vss nmos_lvt l=20n nfin=1
.ends pi_aoi21

.subckt pi_oai21 a b c o vddd vss
Npa o a vddd vddd pmos_lvt l=20n nfin=1
Npb t b vddd vddd pmos_lvt l=20n nfin=1
Npc o c t vddd pmos_lvt l=20n nfin=1
Nna o a v vss nmos_lvt l=20n nfin=1
Nnb v b vss vss nmos_lvt l=20n nfin=1
Nnc v c vss vss nmos_lvt l=20n nfin=1
.ends pi_oai21

.subckt pi_therm r5 r5b r4 r4b r3 r3b r2 r2b r1 r1b u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15 vddd vss
Xb3 r4 r4b r5 r5b b3 vddd vss pi_xor
Xb2 r3 r3b r5 r5b b2 vddd vss pi_xor
Xb1 r2 r2b r5 r5b b1 vddd vss pi_xor
Xb0 r1 r1b r5 r5b b0 vddd vss pi_xor
Xb3i b3 b3b vddd vss pi_inv

* low three bits as a seven-step thermometer, inverted
Xs0 b2 b1 b0 sb0 vddd vss pi_nor3
Xs1 b2 b1 sb1 vddd vss pi_nor2
Xs2 b2 b1 b0 sb2 vddd vss pi_aoi21
Xs3 b2 sb3 vddd vss pi_inv
Xs4 b2 b1 b0 sb4 vddd vss pi_oai21
Xs5 b2 b1 sb5 vddd vss pi_nand2
Xs6 b2 b1 b0 sb6 vddd vss pi_nand3

* sixteen enables and their complements
Xt0 b3b sb0 u0 vddd vss pi_nand2
Xi0 u0 ub0 vddd vss pi_inv
Xt1 b3b sb1 u1 vddd vss pi_nand2
Xi1 u1 ub1 vddd vss pi_inv
Xt2 b3b sb2 u2 vddd vss pi_nand2
Xi2 u2 ub2 vddd vss pi_inv
Xt3 b3b sb3 u3 vddd vss pi_nand2
Xi3 u3 ub3 vddd vss pi_inv
Xt4 b3b sb4 u4 vddd vss pi_nand2
Xi4 u4 ub4 vddd vss pi_inv
Xt5 b3b sb5 u5 vddd vss pi_nand2
Xi5 u5 ub5 vddd vss pi_inv
Xt6 b3b sb6 u6 vddd vss pi_nand2
Xi6 u6 ub6 vddd vss pi_inv
Xt7 b3b u7 vddd vss pi_inv
Xi7 u7 ub7 vddd vss pi_inv
Xt8 b3b sb0 u8 vddd vss pi_nor2
Xi8 u8 ub8 vddd vss pi_inv
Xt9 b3b sb1 u9 vddd vss pi_nor2
Xi9 u9 ub9 vddd vss pi_inv
Xt10 b3b sb2 u10 vddd vss pi_nor2
Xi10 u10 ub10 vddd vss pi_inv
Xt11 b3b sb3 u11 vddd vss pi_nor2
Xi11 u11 ub11 vddd vss pi_inv
Xt12 b3b sb4 u12 vddd vss pi_nor2
Xi12 u12 ub12 vddd vss pi_inv
Xt13 b3b sb5 u13 vddd vss pi_nor2
Xi13 u13 ub13 vddd vss pi_inv
Xt14 b3b sb6 u14 vddd vss pi_nor2
Xi14 u14 ub14 vddd vss pi_inv
Xt15 r5b u15 vddd vss pi_inv
Xi15 u15 ub15 vddd vss pi_inv
.ends pi_therm

* ---- capture and decode, shared by both slices
.subckt pi_ctl c6 c5 c4 c3 c2 c1 c0 tap sx sxb sy syb
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ f vddd vss

* capture clock: ckf rises with ck0
* Seven flops load ckf and ckfn with 28 gates each, hence the four-fin stages.
Nc1p ckp tap vddd vddd pmos_lvt l=20n nfin=2
Nc1n ckp tap vss vss nmos_lvt l=20n nfin=2
Ncnp ckfn ckp vddd vddd pmos_lvt l=20n nfin=4
Ncnn ckfn ckp vss vss nmos_lvt l=20n nfin=4
Nckp ckf ckfn vddd vddd pmos_lvt l=20n nfin=4
Nckn ckf ckfn vss vss nmos_lvt l=20n nfin=4

* capture all seven bits
Xd6 c6 r6 r6b ckf ckfn vddd vss pi_dff
Xd5 c5 r5 r5b ckf ckfn vddd vss pi_dff
Xd4 c4 r4 r4b ckf ckfn vddd vss pi_dff
Xd3 c3 r3 r3b ckf ckfn vddd vss pi_dff
Xd2 c2 r2 r2b ckf ckfn vddd vss pi_dff
Xd1 c1 r1 r1b ckf ckfn vddd vss pi_dff
Xd0 c0 r0 r0b ckf ckfn vddd vss pi_dff

* bank polarity from the quadrant of code - 1
* A bank changes polarity between codes 32q and 32q + 1, where it carries no unit on either side.
Xz1 r4 r3 r2 za vddd vss pi_nor3
Xz2 r1 r0 zc vddd vss pi_nor2
Xz3 za zc zb vddd vss pi_nand2
Xz4 zb z vddd vss pi_inv
Xp0 r5 r5b z zb p0 vddd vss pi_xor
Xp0b r5b r5 z zb p0b vddd vss pi_xor
Xw1 zb r5 w vddd vss pi_nor2
Xw2 w wb vddd vss pi_inv
Xp1 r6 r6b w wb p1 vddd vss pi_xor
Xp1b r6b r6 w wb p1b vddd vss pi_xor
Xsx p1 p1b p0 p0b sx vddd vss pi_xor
Xsxb p1b p1 p0 p0b sxb vddd vss pi_xor
Xsy1 p1b sy vddd vss pi_inv
Xsy2 sy syb vddd vss pi_inv

* p-side enables from the capture
Xta r5 r5b r4 r4b r3 r3b r2 r2b r1 r1b u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15 vddd vss pi_therm

* n-side enables half a cycle later, on the fall of ckf
Xe5 r5 e5 e5b ckfn ckf vddd vss pi_dff
Xe4 r4 e4 e4b ckfn ckf vddd vss pi_dff
Xe3 r3 e3 e3b ckfn ckf vddd vss pi_dff
Xe2 r2 e2 e2b ckfn ckf vddd vss pi_dff
Xe1 r1 e1 e1b ckfn ckf vddd vss pi_dff
Xtb e5 e5b e4 e4b e3 e3b e2 e2b e1 e1b d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 vddd vss pi_therm

* fine bit
Xf1 r0 f0a vddd vss pi_inv
Xf2 f0a f vddd vss pi_inv

Cw_ckf ckf vss {0.15f*cap_scale*wire_scale}
Cw_ckfn ckfn vss {0.15f*cap_scale*wire_scale}
Cw_ckp ckp vss {0.15f*cap_scale*wire_scale}
Cw_p1 p1 vss {0.15f*cap_scale*wire_scale}
Cw_sx sx vss {0.15f*cap_scale*wire_scale}
Cw_sy sy vss {0.15f*cap_scale*wire_scale}
Cw_f f vss {0.15f*cap_scale*wire_scale}
.ends pi_ctl

* ---- stand-in for slice Q' on the shared nets (pi_islice only)
* The gates that slice Q' hangs on each enable, bank-select and fine net, as devices of the same
* type and fin count with drain and source at their own rail. Its switching drains are left out.
.subckt pi_qload sx sxb sy syb
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ f vddd vss
Nlu0 vddd u0 vddd vddd pmos_lvt l=20n nfin=2
Nlub0 vddd ub0 vddd vddd pmos_lvt l=20n nfin=2
Nld0 vss d0 vss vss nmos_lvt l=20n nfin=2
Nldb0 vss db0 vss vss nmos_lvt l=20n nfin=2
Nlu1 vddd u1 vddd vddd pmos_lvt l=20n nfin=2
Nlub1 vddd ub1 vddd vddd pmos_lvt l=20n nfin=2
Nld1 vss d1 vss vss nmos_lvt l=20n nfin=2
Nldb1 vss db1 vss vss nmos_lvt l=20n nfin=2
Nlu2 vddd u2 vddd vddd pmos_lvt l=20n nfin=2
Nlub2 vddd ub2 vddd vddd pmos_lvt l=20n nfin=2
Nld2 vss d2 vss vss nmos_lvt l=20n nfin=2
Nldb2 vss db2 vss vss nmos_lvt l=20n nfin=2
Nlu3 vddd u3 vddd vddd pmos_lvt l=20n nfin=2
Nlub3 vddd ub3 vddd vddd pmos_lvt l=20n nfin=2
Nld3 vss d3 vss vss nmos_lvt l=20n nfin=2
Nldb3 vss db3 vss vss nmos_lvt l=20n nfin=2
Nlu4 vddd u4 vddd vddd pmos_lvt l=20n nfin=2
Nlub4 vddd ub4 vddd vddd pmos_lvt l=20n nfin=2
Nld4 vss d4 vss vss nmos_lvt l=20n nfin=2
Nldb4 vss db4 vss vss nmos_lvt l=20n nfin=2
Nlu5 vddd u5 vddd vddd pmos_lvt l=20n nfin=2
Nlub5 vddd ub5 vddd vddd pmos_lvt l=20n nfin=2
Nld5 vss d5 vss vss nmos_lvt l=20n nfin=2
Nldb5 vss db5 vss vss nmos_lvt l=20n nfin=2
Nlu6 vddd u6 vddd vddd pmos_lvt l=20n nfin=2
Nlub6 vddd ub6 vddd vddd pmos_lvt l=20n nfin=2
Nld6 vss d6 vss vss nmos_lvt l=20n nfin=2
Nldb6 vss db6 vss vss nmos_lvt l=20n nfin=2
Nlu7 vddd u7 vddd vddd pmos_lvt l=20n nfin=2
Nlub7 vddd ub7 vddd vddd pmos_lvt l=20n nfin=2
Nld7 vss d7 vss vss nmos_lvt l=20n nfin=2
Nldb7 vss db7 vss vss nmos_lvt l=20n nfin=2
Nlu8 vddd u8 vddd vddd pmos_lvt l=20n nfin=2
Nlub8 vddd ub8 vddd vddd pmos_lvt l=20n nfin=2
Nld8 vss d8 vss vss nmos_lvt l=20n nfin=2
Nldb8 vss db8 vss vss nmos_lvt l=20n nfin=2
Nlu9 vddd u9 vddd vddd pmos_lvt l=20n nfin=2
Nlub9 vddd ub9 vddd vddd pmos_lvt l=20n nfin=2
Nld9 vss d9 vss vss nmos_lvt l=20n nfin=2
Nldb9 vss db9 vss vss nmos_lvt l=20n nfin=2
Nlu10 vddd u10 vddd vddd pmos_lvt l=20n nfin=2
Nlub10 vddd ub10 vddd vddd pmos_lvt l=20n nfin=2
Nld10 vss d10 vss vss nmos_lvt l=20n nfin=2
Nldb10 vss db10 vss vss nmos_lvt l=20n nfin=2
Nlu11 vddd u11 vddd vddd pmos_lvt l=20n nfin=2
Nlub11 vddd ub11 vddd vddd pmos_lvt l=20n nfin=2
Nld11 vss d11 vss vss nmos_lvt l=20n nfin=2
Nldb11 vss db11 vss vss nmos_lvt l=20n nfin=2
Nlu12 vddd u12 vddd vddd pmos_lvt l=20n nfin=2
Nlub12 vddd ub12 vddd vddd pmos_lvt l=20n nfin=2
Nld12 vss d12 vss vss nmos_lvt l=20n nfin=2
Nldb12 vss db12 vss vss nmos_lvt l=20n nfin=2
Nlu13 vddd u13 vddd vddd pmos_lvt l=20n nfin=2
Nlub13 vddd ub13 vddd vddd pmos_lvt l=20n nfin=2
Nld13 vss d13 vss vss nmos_lvt l=20n nfin=2
Nldb13 vss db13 vss vss nmos_lvt l=20n nfin=2
Nlu14 vddd u14 vddd vddd pmos_lvt l=20n nfin=2
Nlub14 vddd ub14 vddd vddd pmos_lvt l=20n nfin=2
Nld14 vss d14 vss vss nmos_lvt l=20n nfin=2
Nldb14 vss db14 vss vss nmos_lvt l=20n nfin=2
Nlu15 vddd u15 vddd vddd pmos_lvt l=20n nfin=2
Nlub15 vddd ub15 vddd vddd pmos_lvt l=20n nfin=2
Nld15 vss d15 vss vss nmos_lvt l=20n nfin=2
Nldb15 vss db15 vss vss nmos_lvt l=20n nfin=2
Nlsxp vddd sx vddd vddd pmos_lvt l=20n nfin=4
Nlsxn vss sx vss vss nmos_lvt l=20n nfin=4
Nlsxbp vddd sxb vddd vddd pmos_lvt l=20n nfin=4
Nlsxbn vss sxb vss vss nmos_lvt l=20n nfin=4
Nlsyp vddd sy vddd vddd pmos_lvt l=20n nfin=4
Nlsyn vss sy vss vss nmos_lvt l=20n nfin=4
Nlsybp vddd syb vddd vddd pmos_lvt l=20n nfin=4
Nlsybn vss syb vss vss nmos_lvt l=20n nfin=4
Nlf vss f vss vss nmos_lvt l=20n nfin=4
.ends pi_qload

* ---- the interpolator: I' at the code, Q' wired one quadrant on (code + 32)
.subckt pi i_p i_n q_p q_n c6 c5 c4 c3 c2 c1 c0 ck0 ck90 ck180 ck270 vddd vss
Xctl c6 c5 c4 c3 c2 c1 c0 tapi sx sxb sy syb
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ f vddd vss pi_ctl
XsI q_n i_p q_p i_n sx sxb sy syb
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ f ck0 ck180 tapi vddd vss pi_slice
XsQ i_p q_p i_n q_n sx sxb sy syb
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ f ck90 ck270 tapq vddd vss pi_slice

* load tapq as the capture chain loads tapi
Ntqp tqd tapq vddd vddd pmos_lvt l=20n nfin=2
Ntqn tqd tapq vss vss nmos_lvt l=20n nfin=2
.ends pi

* ---- slice I' alone, for benches: the same capture and decode, slice Q' as pi_qload
.subckt pi_islice i_p i_n q_p q_n c6 c5 c4 c3 c2 c1 c0 ck0 ck180 vddd vss
Xctl c6 c5 c4 c3 c2 c1 c0 tapi sx sxb sy syb
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ f vddd vss pi_ctl
XsI q_n i_p q_p i_n sx sxb sy syb
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ f ck0 ck180 tapi vddd vss pi_slice
Xq sx sxb sy syb
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ f vddd vss pi_qload
.ends pi_islice
