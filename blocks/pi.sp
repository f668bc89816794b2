* pi: 7-bit phase interpolator on the 2 GHz quadrature
* ("tickcleantx: architecture", Blocks; "tickcleantx: design review", R10).
*
* Two slices, I' (ck0, ck180) and Q' (ck90, ck270). Each slice is a linear-integrator
* interpolator: eight identical tri-state-inverter units share one mixing node m; unit j drives
* m from bank X or bank Y (thermometer, one unit a step). The slow mixing node, AC-coupled into a
* self-biased first inverter, crosses its trip point only after both bank edges have passed, so
* the crossing moves linearly with the weight: 8 coarse steps of 15.6 ps a quadrant. Two
* switched capacitors (1 and 2 units) on the sharp node n2 add 3 fine steps inside each coarse
* step (c1, c0), sized on ss_hot and ss_cold tune decks so that 3 fine steps stay below one
* coarse step (R10).
* Known limit: a unit that changes bank leaves the mixing node off its new waveform for some
* cycles (the integrator has no fast DC restoring), so the first cycle after a coarse step comes
* about 4 ps early at ss_hot and ss_cold (tune decks; the static bench's first-cycle phase sees it).
* Quadrants (c6 c5): bank X takes I-role or its complement, bank Y Q-role or its complement;
* the bank that switches polarity at a quadrant seam has weight 0 on both sides of it.
* Wiring: I' roles (I, Q, Ib, Qb) = (Qb, I, Q, Ib), so code 0 puts ck0 one chain delay after
* i_p's rise; Q' roles = (I, Q, Ib, Qb), i.e. Q' sits at code + 32 by wiring.
*
* Retiming (second review's case, R10): all seven bits are captured together on the rise of
* ck0, taken one stage after slice I's mixing node (tap of n1, some 40 ps before the ck0 port),
* by seven static master-slave flops (clock p1 -> ckfn -> ckf); the decode behind them is
* static. Why ck0: it is the phase that launches the code (word_clk = ck0 / 2), so the bus has
* the whole cycle to settle, and the new enables reach the slices after slice I's mixing node
* has crossed and before slice Q's crosses (intent: the middle of the 125 ps between them;
* the dynamic bench run is the check). Every code step toggles one unit or one fine
* capacitor, in both slices together.
* Code bus arrival window: the bus may change from 420 ps to 90 ps before the capturing ck0
* rise at the port (80 to 410 ps after the ck0 rise before it); the dynamic pi bench puts the
* changing bits at both limits, alternately.
* Start-up: the mixing nodes centre themselves in a few ns after power-up, and the first
* inverters' inputs reach their trip points with the 3 ns feedback time constant; the DC operating
* point has no unique answer (latches), so benches ramp the supply from 0 (uic).

* ---- one slice: inputs a (I-role), b (Q-role), ab, bb; selects; enables u0..u7 and ub0..ub7.
* Two mixing nodes: m from banks X, Y and mb from their complements, so m and mb make the same
* waveform half a period apart: cka and ckb each take their rise from the same kind of crossing
* of their own node, so the cka-to-ckb spacing does not rest on the duty of one slow node
* (a single node with an inverted output gave 175 ps instead of 250 at tt).
.subckt pi_slice a b ab bb sx sxb sy syb u0 u1 u2 u3 u4 u5 u6 u7 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7
+ f0 f1 cka ckb tap vddd vss
* bank inputs: X = sx ? ab : a, Y = sy ? bb : b, Xb and Yb the complements (transmission gates,
* nfin=1: each drives 8 tri-state gates straight from the 50 ohm pins)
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
* eight units a node: X tri-state on when u_j = 0, Y tri-state on when u_j = 1; nfin=1 (about
* 15 uA a unit) against Cmix sets the integrator slope
Xu0 x y u0 ub0 m vddd vss pi_unit
Xu1 x y u1 ub1 m vddd vss pi_unit
Xu2 x y u2 ub2 m vddd vss pi_unit
Xu3 x y u3 ub3 m vddd vss pi_unit
Xu4 x y u4 ub4 m vddd vss pi_unit
Xu5 x y u5 ub5 m vddd vss pi_unit
Xu6 x y u6 ub6 m vddd vss pi_unit
Xu7 x y u7 ub7 m vddd vss pi_unit
Xv0 xb yb u0 ub0 mb vddd vss pi_unit
Xv1 xb yb u1 ub1 mb vddd vss pi_unit
Xv2 xb yb u2 ub2 mb vddd vss pi_unit
Xv3 xb yb u3 ub3 mb vddd vss pi_unit
Xv4 xb yb u4 ub4 mb vddd vss pi_unit
Xv5 xb yb u5 ub5 mb vddd vss pi_unit
Xv6 xb yb u6 ub6 mb vddd vss pi_unit
Xv7 xb yb u7 ub7 mb vddd vss pi_unit
* mixing capacitance: 150 fF keeps the triangle at 0.16-0.48 V at tt, inside the stacks'
* linear range at every weight (70 fF gave coarse steps of 19 to 12 ps, 150 fF 18 to 15 ps);
* its self-centring takes a few ns after power-up
Cmix m vss {150f*cap_scale}
Cmixb mb vss {150f*cap_scale}
* inv1 on each node (p 3 fins, n 2). A weak
* cross-coupled pair between n1 and n1b was tried and dropped: with the slow triangles it held
* the pair at the middle codes (see the project's failure notes)
* The first inverters take m and mb through 20 fF coupling capacitors and are self-biased by
* 150 kohm from their outputs, so each input sits at its own trip point at every corner (tau
* about 3 ns; the feedback's 2 uA is about 1/7 of the coupled current at the crossing, and the
* input keeps 0.15 V of the triangle at ss_cold). Without them the triangle on m
* centred where the unit stacks balance, which at ss_hot lay below the inverter's trip point:
* the phases stopped after about 9 ns (see the project's failure notes, pi attempt 6)
Cc_m m g {20f*cap_scale}
Rf_m n1 g {150k*res_scale}
Cc_mb mb gb {20f*cap_scale}
Rf_mb n1b gb {150k*res_scale}
Nm1p n1 g vddd vddd pmos_lvt l=20n nfin=3
Nm1n n1 g vss vss nmos_lvt l=20n nfin=2
Nb1p n1b gb vddd vddd pmos_lvt l=20n nfin=3
Nb1n n1b gb vss vss nmos_lvt l=20n nfin=2
* inv2 (nfin=2: sharpens the edge that the fine capacitors load)
Nm2p n2 n1 vddd vddd pmos_lvt l=20n nfin=2
Nm2n n2 n1 vss vss nmos_lvt l=20n nfin=2
Nb2p n2b n1b vddd vddd pmos_lvt l=20n nfin=2
Nb2n n2b n1b vss vss nmos_lvt l=20n nfin=2
* tap for the code flops' clock, in phase with cka (a dummy of the same load on slice Q)
Ntp tap n1 vddd vddd pmos_lvt l=20n nfin=1
Ntn tap n1 vss vss nmos_lvt l=20n nfin=1
Ntbp tapb n1b vddd vddd pmos_lvt l=20n nfin=1
Ntbn tapb n1b vss vss nmos_lvt l=20n nfin=1
* fine steps: bottom-plate switched capacitors on n2 and n2b, 1 and 2 units (f0 = c0, f1 = c1);
* 0.45 fF a unit gave 9.1, 6.9, 5.7 ps at ss_cold (pi attempt 7); with the AC-coupled first
* inverter 0.3 fF gave 5.6, 5.0, 4.5 ps at ss_hot and 3.9, 3.7, 3.5 at ss_cold (tune decks, codes
* 0-3), against coarse steps of 13.5-18 ps: 0.27 fF aims at about 4.6 (ss_hot) and 3.4 (ss_cold)
Cf0 n2 x0 {0.27f*cap_scale}
Nf0 x0 f0 vss vss nmos_lvt l=20n nfin=2
Cf1 n2 x1 {2*0.27f*cap_scale}
Nf1 x1 f1 vss vss nmos_lvt l=20n nfin=2 m=2
Cg0 n2b y0 {0.27f*cap_scale}
Ng0 y0 f0 vss vss nmos_lvt l=20n nfin=2
Cg1 n2b y1 {2*0.27f*cap_scale}
Ng1 y1 f1 vss vss nmos_lvt l=20n nfin=2 m=2
* drivers: three mux4 clock pins and 1 fF of net, about 8 fF, 20-25 ps edges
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
Cw_g g vss {0.15f*cap_scale*wire_scale}
Cw_gb gb vss {0.15f*cap_scale*wire_scale}
Cw_n1 n1 vss {0.15f*cap_scale*wire_scale}
Cw_n1b n1b vss {0.15f*cap_scale*wire_scale}
Cw_n2 n2 vss {0.15f*cap_scale*wire_scale}
Cw_n2b n2b vss {0.15f*cap_scale*wire_scale}
Cw_tap tap vss {0.15f*cap_scale*wire_scale}
Cw_tapb tapb vss {0.15f*cap_scale*wire_scale}
.ends pi_slice

* ---- one unit: two tri-state inverters onto m (enable devices at the rails). The p input
* device has two fins so that the p stack matches the n stack at mid-rail at every corner
* (22.4/21.7 uA tt, 15.2/13.8 ss_hot, 17.6/17.1 ss_cold, 32.5/33.6 ff_cold): the triangle on m
* then centres near mid-rail
.subckt pi_unit x y u ub m vddd vss
Nxpe px u vddd vddd pmos_lvt l=20n nfin=1
Nxp m x px vddd pmos_lvt l=20n nfin=2
Nxn m x nx vss nmos_lvt l=20n nfin=1
Nxne nx ub vss vss nmos_lvt l=20n nfin=1
Nype py ub vddd vddd pmos_lvt l=20n nfin=1
Nyp m y py vddd pmos_lvt l=20n nfin=2
Nyn m y ny vss nmos_lvt l=20n nfin=1
Nyne ny u vss vss nmos_lvt l=20n nfin=1
.ends pi_unit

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

* ---- capture and decode, shared by both slices
.subckt pi_ctl c6 c5 c4 c3 c2 c1 c0 tapi sx sxb sy syb u0 u1 u2 u3 u4 u5 u6 u7
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 f0 f1 vddd vss
* flop clock: tapi is ck0's phase inverted; p1 (nfin=2) rises with ck0, ckfn (nfin=4) falls,
* ckf (nfin=4) rises with ck0. The seven flops put 28 gates on ckf and on ckfn: a single
* nfin=2 inverter gave a 0.08-0.57 V clock at ss_hot and the flops raced through
Nc1p p1 tapi vddd vddd pmos_lvt l=20n nfin=2
Nc1n p1 tapi vss vss nmos_lvt l=20n nfin=2
Ncnp ckfn p1 vddd vddd pmos_lvt l=20n nfin=4
Ncnn ckfn p1 vss vss nmos_lvt l=20n nfin=4
Nckp ckf ckfn vddd vddd pmos_lvt l=20n nfin=4
Nckn ckf ckfn vss vss nmos_lvt l=20n nfin=4
Cw_p1 p1 vss {0.15f*cap_scale*wire_scale}
* seven code flops, all on ckf's rise
Xd6 c6 r6 r6b ckf ckfn vddd vss pi_dff
Xd5 c5 r5 r5b ckf ckfn vddd vss pi_dff
Xd4 c4 r4 r4b ckf ckfn vddd vss pi_dff
Xd3 c3 r3 r3b ckf ckfn vddd vss pi_dff
Xd2 c2 r2 r2b ckf ckfn vddd vss pi_dff
Xd1 c1 r1 r1b ckf ckfn vddd vss pi_dff
Xd0 c0 r0 r0b ckf ckfn vddd vss pi_dff
* quadrant: sy = c6 (bank Y uses Q-role complement in quadrants 2, 3), sx = c6 xor c5
Xsx r6 r6b r5 r5b sx vddd vss pi_xor
Xsxb r6b r6 r5 r5b sxb vddd vss pi_xor
Nsyp sy r6b vddd vddd pmos_lvt l=20n nfin=1
Nsyn sy r6b vss vss nmos_lvt l=20n nfin=1
Nsybp syb sy vddd vddd pmos_lvt l=20n nfin=1
Nsybn syb sy vss vss nmos_lvt l=20n nfin=1
* coarse: b = (c4 c3 c2) xor c5; unit m (0..6) takes Y when b > m; unit 7 takes Y when c5.
* In odd quadrants this counts 8 - k units, and every code step toggles one unit only.
Xb4 r4 r4b r5 r5b b4 vddd vss pi_xor
Xb3 r3 r3b r5 r5b b3 vddd vss pi_xor
Xb2 r2 r2b r5 r5b b2 vddd vss pi_xor
* ub0 = nor3(b4, b3, b2)
Nt0p1 t0a b4 vddd vddd pmos_lvt l=20n nfin=1
Nt0p2 t0b b3 t0a vddd pmos_lvt l=20n nfin=1
Nt0p3 ub0 b2 t0b vddd pmos_lvt l=20n nfin=1
Nt0n1 ub0 b4 vss vss nmos_lvt l=20n nfin=1
Nt0n2 ub0 b3 vss vss nmos_lvt l=20n nfin=1
Nt0n3 ub0 b2 vss vss nmos_lvt l=20n nfin=1
* ub1 = nor2(b4, b3)
Nt1p1 t1a b4 vddd vddd pmos_lvt l=20n nfin=1
Nt1p2 ub1 b3 t1a vddd pmos_lvt l=20n nfin=1
Nt1n1 ub1 b4 vss vss nmos_lvt l=20n nfin=1
Nt1n2 ub1 b3 vss vss nmos_lvt l=20n nfin=1
* ub2 = not(b4 | b3 & b2)
Nt2p1 t2a b4 vddd vddd pmos_lvt l=20n nfin=1
Nt2p2 ub2 b3 t2a vddd pmos_lvt l=20n nfin=1
Nt2p3 ub2 b2 t2a vddd pmos_lvt l=20n nfin=1
Nt2n1 ub2 b4 vss vss nmos_lvt l=20n nfin=1
Nt2n2 ub2 b3 t2b vss nmos_lvt l=20n nfin=1
Nt2n3 t2b b2 vss vss nmos_lvt l=20n nfin=1
* u3 = b4: inverted twice for drive (ub3, u3)
Nt3p ub3 b4 vddd vddd pmos_lvt l=20n nfin=1
Nt3n ub3 b4 vss vss nmos_lvt l=20n nfin=1
* ub4 = not(b4 & (b3 | b2))
Nt4p1 ub4 b4 vddd vddd pmos_lvt l=20n nfin=1
Nt4p2 t4a b3 vddd vddd pmos_lvt l=20n nfin=1
Nt4p3 ub4 b2 t4a vddd pmos_lvt l=20n nfin=1
Nt4n1 ub4 b4 t4b vss nmos_lvt l=20n nfin=1
Nt4n2 t4b b3 vss vss nmos_lvt l=20n nfin=1
Nt4n3 t4b b2 vss vss nmos_lvt l=20n nfin=1
* ub5 = nand2(b4, b3)
Nt5p1 ub5 b4 vddd vddd pmos_lvt l=20n nfin=1
Nt5p2 ub5 b3 vddd vddd pmos_lvt l=20n nfin=1
Nt5n1 ub5 b4 t5a vss nmos_lvt l=20n nfin=1
Nt5n2 t5a b3 vss vss nmos_lvt l=20n nfin=1
* ub6 = nand3(b4, b3, b2)
Nt6p1 ub6 b4 vddd vddd pmos_lvt l=20n nfin=1
Nt6p2 ub6 b3 vddd vddd pmos_lvt l=20n nfin=1
Nt6p3 ub6 b2 vddd vddd pmos_lvt l=20n nfin=1
Nt6n1 ub6 b4 t6a vss nmos_lvt l=20n nfin=1
Nt6n2 t6a b3 t6b vss nmos_lvt l=20n nfin=1
Nt6n3 t6b b2 vss vss nmos_lvt l=20n nfin=1
* u = not ub (each drives 4 tri-state enable gates; ub drives 4 more)
Nu0p u0 ub0 vddd vddd pmos_lvt l=20n nfin=1
Nu0n u0 ub0 vss vss nmos_lvt l=20n nfin=1
Nu1p u1 ub1 vddd vddd pmos_lvt l=20n nfin=1
Nu1n u1 ub1 vss vss nmos_lvt l=20n nfin=1
Nu2p u2 ub2 vddd vddd pmos_lvt l=20n nfin=1
Nu2n u2 ub2 vss vss nmos_lvt l=20n nfin=1
Nu3p u3 ub3 vddd vddd pmos_lvt l=20n nfin=1
Nu3n u3 ub3 vss vss nmos_lvt l=20n nfin=1
Nu4p u4 ub4 vddd vddd pmos_lvt l=20n nfin=1
Nu4n u4 ub4 vss vss nmos_lvt l=20n nfin=1
Nu5p u5 ub5 vddd vddd pmos_lvt l=20n nfin=1
Nu5n u5 ub5 vss vss nmos_lvt l=20n nfin=1
Nu6p u6 ub6 vddd vddd pmos_lvt l=20n nfin=1
Nu6n u6 ub6 vss vss nmos_lvt l=20n nfin=1
* unit 7 follows c5 straight from its flop (r5, r5b are static)
Nu7p u7 r5b vddd vddd pmos_lvt l=20n nfin=1
Nu7n u7 r5b vss vss nmos_lvt l=20n nfin=1
Nv7p ub7 u7 vddd vddd pmos_lvt l=20n nfin=1
Nv7n ub7 u7 vss vss nmos_lvt l=20n nfin=1
* fine bits, one inverter pair each (delays them toward the coarse enables, isolates the flop)
Nf0ap f0a r0 vddd vddd pmos_lvt l=20n nfin=1
Nf0an f0a r0 vss vss nmos_lvt l=20n nfin=1
Nf0p f0 f0a vddd vddd pmos_lvt l=20n nfin=1
Nf0n f0 f0a vss vss nmos_lvt l=20n nfin=1
Nf1ap f1a r1 vddd vddd pmos_lvt l=20n nfin=1
Nf1an f1a r1 vss vss nmos_lvt l=20n nfin=1
Nf1p f1 f1a vddd vddd pmos_lvt l=20n nfin=1
Nf1n f1 f1a vss vss nmos_lvt l=20n nfin=1
Cw_ckf ckf vss {0.15f*cap_scale*wire_scale}
Cw_ckfn ckfn vss {0.15f*cap_scale*wire_scale}
Cw_sx sx vss {0.15f*cap_scale*wire_scale}
Cw_sy sy vss {0.15f*cap_scale*wire_scale}
Cw_b4 b4 vss {0.15f*cap_scale*wire_scale}
Cw_b3 b3 vss {0.15f*cap_scale*wire_scale}
Cw_b2 b2 vss {0.15f*cap_scale*wire_scale}
Cw_u0 u0 vss {0.15f*cap_scale*wire_scale}
Cw_u7 u7 vss {0.15f*cap_scale*wire_scale}
Cw_f0 f0 vss {0.15f*cap_scale*wire_scale}
Cw_f1 f1 vss {0.15f*cap_scale*wire_scale}
.ends pi_ctl


.subckt pi i_p i_n q_p q_n c6 c5 c4 c3 c2 c1 c0 ck0 ck90 ck180 ck270 vddd vss
* ---- the two slices
XsI q_n i_p q_p i_n sx sxb sy syb u0 u1 u2 u3 u4 u5 u6 u7 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7
+ f0 f1 ck0 ck180 tapi vddd vss pi_slice
XsQ i_p q_p i_n q_n sx sxb sy syb u0 u1 u2 u3 u4 u5 u6 u7 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7
+ f0 f1 ck90 ck270 tapq vddd vss pi_slice
Xctl c6 c5 c4 c3 c2 c1 c0 tapi sx sxb sy syb u0 u1 u2 u3 u4 u5 u6 u7
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 f0 f1 vddd vss pi_ctl
* tapq is the dummy tap load of slice Q (one inverter input, so the slices match)
Ntqp tqd tapq vddd vddd pmos_lvt l=20n nfin=2
Ntqn tqd tapq vss vss nmos_lvt l=20n nfin=2
Cw_ck0 ck0 vss {0.15f*cap_scale*wire_scale}
Cw_ck90 ck90 vss {0.15f*cap_scale*wire_scale}
Cw_ck180 ck180 vss {0.15f*cap_scale*wire_scale}
Cw_ck270 ck270 vss {0.15f*cap_scale*wire_scale}
.ends pi
