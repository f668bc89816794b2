* bbpd: bang-bang phase detector. A sense-amplifier flip-flop clocked by ckr (the replica
* mux's q, rising at the start of windows 0 and 2) samples the clean 8 GHz pair
* differentially: early = 1 when ck_p is below ck_n at ckr's rise (the replica edge leads
* ck8's rise), early = 0 when ck_p is above. The SR latch holds early from one ckr rise to the
* next; the replica's two rises a 2 GHz cycle meet ck8 at the same phase, so early holds its
* value over the whole 500 ps cycle for the word-clock logic.
* Ports and function as "tickcleantx: architecture", Blocks; offset budget 3 ps.
*
* Differential sampling: ck_p and ck_n cross at vddd/2 with equal and opposite slopes, so the
* pair's decision point is their crossing, ck_p's rising mid-point, whatever the pair's
* threshold. Input pair type: nmos, at a crossing Vgs of vddd/2 less the tail's drop; a pmos
* pair sees the same Vsg, and nmos is the faster of the two.
* ckr = 0: reset (internal nodes at vddd, early held). ckr = 1: evaluate and set the latch.
.subckt bbpd ckr ck_p ck_n early vddd vss
* --- aperture compensation: the sense amplifier decides some picoseconds after ckr's
* mid-point (its aperture delay: the tail turns on and the pair integrates). The clock pair
* reaches the pair through two inverters, a delay made of the same kind of pull-up and
* pull-down as the aperture, so it tracks it over corners. Each path has one rising and one
* falling stage, so ckd_p and ckd_n still cross at ck_p's delayed mid-point.
* Sizes set at tt by the offset sweep (bench bbpd, tt): 2/2 and 2/2 fins left the flip 3.1 ps
* late at tt, ss_cold and ff_cold alike (the delay tracks the aperture), 4/2 left 1.4 ps,
* 6/2 0.6 ps. Stage 1: 6 fins (fast, light load from stage 2); stage 2: 2 fins (drives the
* 2-fin pair). Load on each clock pin: one 6 n + 6 p fin inverter gate. The inverters stay
* one line a device: 50 mV on any one of them moves the flip 0.15 ps or less at ss_hot. ---
Nd1pn d1p ck_p vss vss nmos_lvt l=20n nfin=6
Nd1pp d1p ck_p vddd vddd pmos_lvt l=20n nfin=6
Nd2pn ckd_p d1p vss vss nmos_lvt l=20n nfin=2
Nd2pp ckd_p d1p vddd vddd pmos_lvt l=20n nfin=2
Nd1nn d1n ck_n vss vss nmos_lvt l=20n nfin=6
Nd1np d1n ck_n vddd vddd pmos_lvt l=20n nfin=6
Nd2nn ckd_n d1n vss vss nmos_lvt l=20n nfin=2
Nd2np ckd_n d1n vddd vddd pmos_lvt l=20n nfin=2
* --- StrongARM core; the "a" side wins when ck_n > ck_p (early) ---
* tail: 8 fins, large so the tail turns on early in ckr's edge (short, fixed aperture delay).
* Its threshold sets the aperture, about 0.35 ps of offset for 10 mV at ss_hot, so it is drawn
* as eight one-fin lines that each draw their own threshold
Ntail1 tl ckr vss vss nmos_lvt l=20n nfin=1
Ntail2 tl ckr vss vss nmos_lvt l=20n nfin=1
Ntail3 tl ckr vss vss nmos_lvt l=20n nfin=1
Ntail4 tl ckr vss vss nmos_lvt l=20n nfin=1
Ntail5 tl ckr vss vss nmos_lvt l=20n nfin=1
Ntail6 tl ckr vss vss nmos_lvt l=20n nfin=1
Ntail7 tl ckr vss vss nmos_lvt l=20n nfin=1
Ntail8 tl ckr vss vss nmos_lvt l=20n nfin=1
* input pair: 2 fins a side; small, as the pair's gates load and kick back on the clean clock.
* Drawn as one-fin lines, each with its own threshold, to halve the offset's variance
Nina1 xa ckd_n tl vss nmos_lvt l=20n nfin=1
Nina2 xa ckd_n tl vss nmos_lvt l=20n nfin=1
Ninb1 xb ckd_p tl vss nmos_lvt l=20n nfin=1
Ninb2 xb ckd_p tl vss nmos_lvt l=20n nfin=1
* latch nmos 2 fins, latch pmos 2 fins: regenerates within the 125 ps ckr high phase.
* One-fin lines, as the input pair, for the latch's share of the offset
Nlna1 oa ob xa vss nmos_lvt l=20n nfin=1
Nlna2 oa ob xa vss nmos_lvt l=20n nfin=1
Nlnb1 ob oa xb vss nmos_lvt l=20n nfin=1
Nlnb2 ob oa xb vss nmos_lvt l=20n nfin=1
Nlpa1 oa ob vddd vddd pmos_lvt l=20n nfin=1
Nlpa2 oa ob vddd vddd pmos_lvt l=20n nfin=1
Nlpb1 ob oa vddd vddd pmos_lvt l=20n nfin=1
Nlpb2 ob oa vddd vddd pmos_lvt l=20n nfin=1
* reset pmos: 2 fins on the outputs, 1 on xa/xb; reset inside ckr's 125 ps low phase
Nroa oa ckr vddd vddd pmos_lvt l=20n nfin=2
Nrob ob ckr vddd vddd pmos_lvt l=20n nfin=2
Nrxa xa ckr vddd vddd pmos_lvt l=20n nfin=1
Nrxb xb ckr vddd vddd pmos_lvt l=20n nfin=1
* --- buffers: equal loads on oa/ob, threshold set low (2n:1p) against the common fall ---
Nisn s oa vss vss nmos_lvt l=20n nfin=2
Nisp s oa vddd vddd pmos_lvt l=20n nfin=1
Nirn r ob vss vss nmos_lvt l=20n nfin=2
Nirp r ob vddd vddd pmos_lvt l=20n nfin=1
* --- NOR SR latch: s = 1 (a side won: early) sets qi; r resets; both 0 in reset: hold ---
* qi = NOR(r, qbi); qbi = NOR(s, qi); pmos stacks 2 fins, nmos 1 fin (ratio for the stack)
Nq1p m1 r vddd vddd pmos_lvt l=20n nfin=2
Nq2p qi qbi m1 vddd pmos_lvt l=20n nfin=2
Nq1n qi r vss vss nmos_lvt l=20n nfin=1
Nq2n qi qbi vss vss nmos_lvt l=20n nfin=1
Nb1p m2 s vddd vddd pmos_lvt l=20n nfin=2
Nb2p qbi qi m2 vddd pmos_lvt l=20n nfin=2
Nb1n qbi s vss vss nmos_lvt l=20n nfin=1
Nb2n qbi qi vss vss nmos_lvt l=20n nfin=1
* --- output: early = NOT qbi; 2/3 fins drive the 1 fF net and the logic's input ---
Neon early qbi vss vss nmos_lvt l=20n nfin=2
Neop early qbi vddd vddd pmos_lvt l=20n nfin=3
* balance: a dummy inverter gate on qi, like qbi's output inverter
Nedn qd qi vss vss nmos_lvt l=20n nfin=2
Nedp qd qi vddd vddd pmos_lvt l=20n nfin=3
* --- wire loads of the leaf's internal nets ("tickcleantx: block conventions") ---
Cw_d1p d1p vss {0.15f*cap_scale*wire_scale}
Cw_d1n d1n vss {0.15f*cap_scale*wire_scale}
Cw_ckd_p ckd_p vss {0.15f*cap_scale*wire_scale}
Cw_ckd_n ckd_n vss {0.15f*cap_scale*wire_scale}
Cw_tl tl vss {0.15f*cap_scale*wire_scale}
Cw_xa xa vss {0.15f*cap_scale*wire_scale}
Cw_xb xb vss {0.15f*cap_scale*wire_scale}
Cw_oa oa vss {0.15f*cap_scale*wire_scale}
Cw_ob ob vss {0.15f*cap_scale*wire_scale}
Cw_s s vss {0.15f*cap_scale*wire_scale}
Cw_r r vss {0.15f*cap_scale*wire_scale}
Cw_m1 m1 vss {0.15f*cap_scale*wire_scale}
Cw_m2 m2 vss {0.15f*cap_scale*wire_scale}
Cw_qi qi vss {0.15f*cap_scale*wire_scale}
Cw_qbi qbi vss {0.15f*cap_scale*wire_scale}
Cw_qd qd vss {0.15f*cap_scale*wire_scale}
.ends bbpd
