* sampler: StrongARM comparator at the pad, clocked by the bench's 0.97 GHz cks, with an SR
* latch holding q for the whole sampler cycle. q = 1 when in_p > in_n at ck's rise.
* Ports and function as "tickcleantx: architecture", Blocks. Offset is not trimmed: it cancels
* in the duty calibration ("tickcleantx: architecture", Phase alignment and duty calibration).
*
* Input pair type: nmos. The pad's common mode is about vdd - 0.1 V (CML into 50 ohm to vdda),
* so an nmos pair sees Vgs = 0.6 V less the tail's few tens of mV, well above an lvt
* threshold at every corner; a pmos pair would see Vsg of about 0.1 V and stay off.
* ck = 0: reset (all four internal nodes precharged to vddd, q held by the SR latch).
* ck = 1: the tail conducts, the pair discharges xn/xp at rates set by in_p/in_n, the
* cross-coupled pairs regenerate outn/outp to the rails, and one of s/r sets the latch.
.subckt sampler in_p in_n ck q vddd vss
* --- StrongARM core ---
* tail: 6 fins, about 1.5x the pair, so the tail turns on hard within the clock edge
Ntail tl ck vss vss nmos_lvt l=20n nfin=6
* input pair: 4 fins a side; the pad sees 0.07-0.33 fF a side (bench sampler, four corners)
Ninp xn in_p tl vss nmos_lvt l=20n nfin=4
Ninn xp in_n tl vss nmos_lvt l=20n nfin=4
* latch nmos: 3 fins, below the pair so the pair's difference sets which side falls first
Nlnn outn outp xn vss nmos_lvt l=20n nfin=3
Nlnp outp outn xp vss nmos_lvt l=20n nfin=3
* latch pmos: 2 fins, enough to restore the winning side to vddd within the cycle
Nlpn outn outp vddd vddd pmos_lvt l=20n nfin=2
Nlpp outp outn vddd vddd pmos_lvt l=20n nfin=2
* reset pmos: 2 fins on the outputs, 1 on xn/xp; all reset well inside the 515 ps low phase
Nron outn ck vddd vddd pmos_lvt l=20n nfin=2
Nrop outp ck vddd vddd pmos_lvt l=20n nfin=2
Nrxn xn ck vddd vddd pmos_lvt l=20n nfin=1
Nrxp xp ck vddd vddd pmos_lvt l=20n nfin=1
* --- buffers: equal loads on outn/outp; threshold set low (2n:1p) so the common fall of
* both outputs before regeneration does not set and reset the latch together ---
Nisn s outn vss vss nmos_lvt l=20n nfin=2
Nisp s outn vddd vddd pmos_lvt l=20n nfin=1
Nirn r outp vss vss nmos_lvt l=20n nfin=2
Nirp r outp vddd vddd pmos_lvt l=20n nfin=1
* --- NOR SR latch: s = 1 (in_p won) sets qi = 1; r = 1 resets; both 0 during reset: hold ---
* qi = NOR(r, qbi); qbi = NOR(s, qi); pmos stacks 2 fins, nmos 1 fin (ratio for the stack)
Nq1p m1 r vddd vddd pmos_lvt l=20n nfin=2
Nq2p qi qbi m1 vddd pmos_lvt l=20n nfin=2
Nq1n qi r vss vss nmos_lvt l=20n nfin=1
Nq2n qi qbi vss vss nmos_lvt l=20n nfin=1
Nb1p m2 s vddd vddd pmos_lvt l=20n nfin=2
Nb2p qbi qi m2 vddd pmos_lvt l=20n nfin=2
Nb1n qbi s vss vss nmos_lvt l=20n nfin=1
Nb2n qbi qi vss vss nmos_lvt l=20n nfin=1
* --- output: q = NOT qbi = qi; 2/3 fins drive the 1 fF net and the logic's input ---
Nqon q qbi vss vss nmos_lvt l=20n nfin=2
Nqop q qbi vddd vddd pmos_lvt l=20n nfin=3
* balance: qi carries a dummy inverter gate like qbi's output inverter, so the latch is symmetric
Nqdn qd qi vss vss nmos_lvt l=20n nfin=2
Nqdp qd qi vddd vddd pmos_lvt l=20n nfin=3
* --- wire loads of the leaf's internal nets ("tickcleantx: block conventions") ---
Cw_tl tl vss {0.15f*cap_scale*wire_scale}
Cw_xn xn vss {0.15f*cap_scale*wire_scale}
Cw_xp xp vss {0.15f*cap_scale*wire_scale}
Cw_outn outn vss {0.15f*cap_scale*wire_scale}
Cw_outp outp vss {0.15f*cap_scale*wire_scale}
Cw_s s vss {0.15f*cap_scale*wire_scale}
Cw_r r vss {0.15f*cap_scale*wire_scale}
Cw_m1 m1 vss {0.15f*cap_scale*wire_scale}
Cw_m2 m2 vss {0.15f*cap_scale*wire_scale}
Cw_qi qi vss {0.15f*cap_scale*wire_scale}
Cw_qbi qbi vss {0.15f*cap_scale*wire_scale}
Cw_qd qd vss {0.15f*cap_scale*wire_scale}
.ends sampler
