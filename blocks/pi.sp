* pi: 7-bit phase interpolator on the 2 GHz quadrature, first-cut transistors
* ("tickcleantx: architecture", Blocks; "tickcleantx: design review", R10).
*
* Two slices, I' (ck0, ck180) and Q' (ck90, ck270). Each slice is a linear-integrator
* interpolator: eight identical tri-state-inverter units share one mixing node m; unit j drives
* m from bank X or bank Y (thermometer, one unit a step). The slow mixing node crosses its trip
* point only after both bank edges have passed, so the crossing moves linearly with the
* weight: 8 coarse steps of 15.6 ps a quadrant. Two switched capacitors (1 and 2 units) on the
* sharp node n2 add 3 fine steps of about 3.9 ps inside each coarse step (c1, c0), sized at
* ss_hot and ss_cold so that 3 fine steps stay below one coarse step (R10).
* Quadrants (c6 c5): bank X takes I-role or its complement, bank Y Q-role or its complement;
* the bank that switches polarity at a quadrant seam has weight 0 on both sides of it.
* Wiring: I' roles (I, Q, Ib, Qb) = (Qb, I, Q, Ib), so code 0 puts ck0 one chain delay after
* i_p's rise; Q' roles = (I, Q, Ib, Qb), i.e. Q' sits at code + 32 by wiring.
*
* Retiming (second review's case, R10): all seven bits are captured together on the rise of
* ck0, taken one stage after I's mixing node (node n1 of slice I, about 40 ps before the ck0
* port), by seven master-slave flops; the decode behind them is static. The new enables
* reach both slices 55-85 ps after I's mixing node crosses and 40-70 ps before Q's does: both
* mixing nodes are then far from their trip points, so no slice sees a half-changed code and
* no runt pulse is made. ck0 is also the phase that launches the code (word_clk = ck0 / 2).
* Code bus arrival window: the bus may change from 420 ps to 90 ps before the capturing ck0
* rise at the port (60 to 410 ps after the ck0 rise that launched it); the dynamic pi bench
* skews the bits to both limits.
.subckt pi i_p i_n q_p q_n c6 c5 c4 c3 c2 c1 c0 ck0 ck90 ck180 ck270 vddd vss

* ---- one slice: inputs a (I-role), b (Q-role), ab, bb; selects; enables u0..u7 and ub0..ub7
.subckt pi_slice a b ab bb sx sxb sy syb u0 u1 u2 u3 u4 u5 u6 u7 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7
+ f0 f1 cka ckb tap vddd vss
* bank inputs: X = sx ? ab : a, Y = sy ? bb : b (transmission gates, nfin=1: 8 gate loads)
Nxa1 x a sxb vss nmos_lvt l=20n nfin=1
Nxa2 x a sx vddd pmos_lvt l=20n nfin=1
Nxb1 x ab sx vss nmos_lvt l=20n nfin=1
Nxb2 x ab sxb vddd pmos_lvt l=20n nfin=1
Nya1 y b syb vss nmos_lvt l=20n nfin=1
Nya2 y b sy vddd pmos_lvt l=20n nfin=1
Nyb1 y bb sy vss nmos_lvt l=20n nfin=1
Nyb2 y bb syb vddd pmos_lvt l=20n nfin=1
* eight units: X tri-state on when u_j = 0, Y tri-state on when u_j = 1; nfin=1 everywhere,
* the unit current (about 15 uA) against Cmix sets the integrator slope
Xu0 x y u0 ub0 m vddd vss pi_unit
Xu1 x y u1 ub1 m vddd vss pi_unit
Xu2 x y u2 ub2 m vddd vss pi_unit
Xu3 x y u3 ub3 m vddd vss pi_unit
Xu4 x y u4 ub4 m vddd vss pi_unit
Xu5 x y u5 ub5 m vddd vss pi_unit
Xu6 x y u6 ub6 m vddd vss pi_unit
Xu7 x y u7 ub7 m vddd vss pi_unit
* mixing capacitance: the triangle on m stays inside the rails at weight 8 (linear integrator)
Cmix m vss {20f*cap_scale}
* inv1 (small: its input is slow, so it stays small for crowbar current), inv2 (sharpens)
Nm1p n1 m vddd vddd pmos_lvt l=20n nfin=1
Nm1n n1 m vss vss nmos_lvt l=20n nfin=1
Nm2p n2 n1 vddd vddd pmos_lvt l=20n nfin=2
Nm2n n2 n1 vss vss nmos_lvt l=20n nfin=2
* tap for the code flops' clock (a dummy of the same load on the other slice keeps them equal)
Ntp tap n1 vddd vddd pmos_lvt l=20n nfin=1
Ntn tap n1 vss vss nmos_lvt l=20n nfin=1
* fine steps: bottom-plate switched capacitors on n2, 1 and 2 units (f0 = c0, f1 = c1)
Cf0 n2 x0 {0.6f*cap_scale}
Nf0 x0 f0 vss vss nmos_lvt l=20n nfin=2
Cf1 n2 x1 {1.2f*cap_scale}
Nf1 x1 f1 vss vss nmos_lvt l=20n nfin=2 m=2
* splitter: n2 -> inverter -> sa (in phase with a) and n2 -> always-on TG -> sb (matched delay),
* weak cross-coupled pair pulls their crossings together; then the output drivers
Nsap sa n2 vddd vddd pmos_lvt l=20n nfin=2
Nsan sa n2 vss vss nmos_lvt l=20n nfin=2
Nsbn sb vddd n2 vss nmos_lvt l=20n nfin=2
Nsbp sb vss n2 vddd pmos_lvt l=20n nfin=2
Nxcap sa sb vddd vddd pmos_lvt l=20n nfin=1
Nxcan sa sb vss vss nmos_lvt l=20n nfin=1
Nxcbp sb sa vddd vddd pmos_lvt l=20n nfin=1
Nxcbn sb sa vss vss nmos_lvt l=20n nfin=1
* drivers: three mux4 clock pins and 1 fF of net, about 8 fF, 20-25 ps edges
Ndap ckb sa vddd vddd pmos_lvt l=20n nfin=3
Ndan ckb sa vss vss nmos_lvt l=20n nfin=3
Ndbp cka sb vddd vddd pmos_lvt l=20n nfin=3
Ndbn cka sb vss vss nmos_lvt l=20n nfin=3
Cw_x x vss {0.15f*cap_scale*wire_scale}
Cw_y y vss {0.15f*cap_scale*wire_scale}
Cw_m m vss {0.15f*cap_scale*wire_scale}
Cw_n1 n1 vss {0.15f*cap_scale*wire_scale}
Cw_n2 n2 vss {0.15f*cap_scale*wire_scale}
Cw_sa sa vss {0.15f*cap_scale*wire_scale}
Cw_sb sb vss {0.15f*cap_scale*wire_scale}
Cw_tap tap vss {0.15f*cap_scale*wire_scale}
.ends pi_slice

* ---- one unit: two tri-state inverters onto m (enable devices at the rails)
.subckt pi_unit x y u ub m vddd vss
Nxpe px u vddd vddd pmos_lvt l=20n nfin=1
Nxp m x px vddd pmos_lvt l=20n nfin=1
Nxn m x nx vss nmos_lvt l=20n nfin=1
Nxne nx ub vss vss nmos_lvt l=20n nfin=1
Nype py ub vddd vddd pmos_lvt l=20n nfin=1
Nyp m y py vddd pmos_lvt l=20n nfin=1
Nyn m y ny vss nmos_lvt l=20n nfin=1
Nyne ny u vss vss nmos_lvt l=20n nfin=1
.ends pi_unit

* ---- dynamic master-slave flop, captures d on ck's rise; q = d, qb = not d (static outputs)
.subckt pi_dff d q qb ck ckn vddd vss
Nm1 a d ckn vss nmos_lvt l=20n nfin=1
Nm2 a d ck vddd pmos_lvt l=20n nfin=1
Nmip b a vddd vddd pmos_lvt l=20n nfin=1
Nmin b a vss vss nmos_lvt l=20n nfin=1
Ns1 s b ck vss nmos_lvt l=20n nfin=1
Ns2 s b ckn vddd pmos_lvt l=20n nfin=1
Nqp q s vddd vddd pmos_lvt l=20n nfin=1
Nqn q s vss vss nmos_lvt l=20n nfin=1
Nbp qb q vddd vddd pmos_lvt l=20n nfin=1
Nbn qb q vss vss nmos_lvt l=20n nfin=1
Cw_a a vss {0.15f*cap_scale*wire_scale}
Cw_b b vss {0.15f*cap_scale*wire_scale}
Cw_s s vss {0.15f*cap_scale*wire_scale}
.ends pi_dff

* ---- XOR by transmission gates: o = s ? db : d (inputs static CMOS)
.subckt pi_xor d db s sb o vddd vss
N1 o d sb vss nmos_lvt l=20n nfin=1
N2 o d s vddd pmos_lvt l=20n nfin=1
N3 o db s vss nmos_lvt l=20n nfin=1
N4 o db sb vddd pmos_lvt l=20n nfin=1
.ends pi_xor

* ---- the two slices
XsI q_n i_p q_p i_n sx sxb sy syb u0 u1 u2 u3 u4 u5 u6 u7 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7
+ f0 f1 ck0 ck180 tapi vddd vss pi_slice
XsQ i_p q_p i_n q_n sx sxb sy syb u0 u1 u2 u3 u4 u5 u6 u7 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7
+ f0 f1 ck90 ck270 tapq vddd vss pi_slice
* flop clock: tapi is ck0's phase inverted; ckf rises with ck0 (one more inverter), ckfn its complement
Nckp ckf tapi vddd vddd pmos_lvt l=20n nfin=2
Nckn ckf tapi vss vss nmos_lvt l=20n nfin=2
Ncnp ckfn ckf vddd vddd pmos_lvt l=20n nfin=2
Ncnn ckfn ckf vss vss nmos_lvt l=20n nfin=2
* tapq is the dummy tap load of slice Q (one inverter input, so the slices match)
Ntqp tqd tapq vddd vddd pmos_lvt l=20n nfin=2
Ntqn tqd tapq vss vss nmos_lvt l=20n nfin=2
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
Cw_ck0 ck0 vss {0.15f*cap_scale*wire_scale}
Cw_ck90 ck90 vss {0.15f*cap_scale*wire_scale}
Cw_ck180 ck180 vss {0.15f*cap_scale*wire_scale}
Cw_ck270 ck270 vss {0.15f*cap_scale*wire_scale}
.ends pi
