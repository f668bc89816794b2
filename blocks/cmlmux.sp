* cmlmux: CML 2:1 selector and output driver
.subckt cmlmux a_p a_n b_p b_n ck_p ck_n vbn out_p out_n vdda vss

* loads
Rlp vdda out_p {50*res_scale}
Rln vdda out_n {50*res_scale}

* static tail, 640 fins
* The tail sits at the knee, so its drain node x must not dip at a select edge. The bias
* replica's 8 one-fin tails match these unit fins at 1/80.
Nt01 x vbn vss vss nmos_lvt l=20n nfin=10 m=4   $ 16 lines: mismatch averages to 2.5 mV
Nt02 x vbn vss vss nmos_lvt l=20n nfin=10 m=4
Nt03 x vbn vss vss nmos_lvt l=20n nfin=10 m=4
Nt04 x vbn vss vss nmos_lvt l=20n nfin=10 m=4
Nt05 x vbn vss vss nmos_lvt l=20n nfin=10 m=4
Nt06 x vbn vss vss nmos_lvt l=20n nfin=10 m=4
Nt07 x vbn vss vss nmos_lvt l=20n nfin=10 m=4
Nt08 x vbn vss vss nmos_lvt l=20n nfin=10 m=4
Nt09 x vbn vss vss nmos_lvt l=20n nfin=10 m=4
Nt10 x vbn vss vss nmos_lvt l=20n nfin=10 m=4
Nt11 x vbn vss vss nmos_lvt l=20n nfin=10 m=4
Nt12 x vbn vss vss nmos_lvt l=20n nfin=10 m=4
Nt13 x vbn vss vss nmos_lvt l=20n nfin=10 m=4
Nt14 x vbn vss vss nmos_lvt l=20n nfin=10 m=4
Nt15 x vbn vss vss nmos_lvt l=20n nfin=10 m=4
Nt16 x vbn vss vss nmos_lvt l=20n nfin=10 m=4

* data devices, 480 fins a side, all four on x
* Vgs about 0.5 V at ss_cold at 8 mA, as the replica's 6 one-fin devices. Four lines a side
* so that their mismatch, which moves x and so the tail current, averages.
Nda_p1 out_n ga_p x vss nmos_lvt l=20n nfin=30 m=4
Nda_p2 out_n ga_p x vss nmos_lvt l=20n nfin=30 m=4
Nda_p3 out_n ga_p x vss nmos_lvt l=20n nfin=30 m=4
Nda_p4 out_n ga_p x vss nmos_lvt l=20n nfin=30 m=4
Nda_n1 out_p ga_n x vss nmos_lvt l=20n nfin=30 m=4
Nda_n2 out_p ga_n x vss nmos_lvt l=20n nfin=30 m=4
Nda_n3 out_p ga_n x vss nmos_lvt l=20n nfin=30 m=4
Nda_n4 out_p ga_n x vss nmos_lvt l=20n nfin=30 m=4
Ndb_p1 out_n gb_p x vss nmos_lvt l=20n nfin=30 m=4
Ndb_p2 out_n gb_p x vss nmos_lvt l=20n nfin=30 m=4
Ndb_p3 out_n gb_p x vss nmos_lvt l=20n nfin=30 m=4
Ndb_p4 out_n gb_p x vss nmos_lvt l=20n nfin=30 m=4
Ndb_n1 out_p gb_n x vss nmos_lvt l=20n nfin=30 m=4
Ndb_n2 out_p gb_n x vss nmos_lvt l=20n nfin=30 m=4
Ndb_n3 out_p gb_n x vss nmos_lvt l=20n nfin=30 m=4
Ndb_n4 out_p gb_n x vss nmos_lvt l=20n nfin=30 m=4

* select stage of pair a, ga = a and not ck_p
* Each gate is a NOR of the other data rail and the clock, on vdda like the loads. The
* pull-up is strong and the clock pull-down weak, so at a select edge the incoming gate is
* high before the outgoing one lets go: in a run of equal bits both devices on that side
* share the tail current for a moment, and x stays up. On the tail bench at tt, a 12-fin
* pull-down (48-fin pull-ups) let the tail current dip to 7.3 mA, and a 3-fin one slowed the
* pad edge to 40 ps.
NSka ha ck_p vdda vdda pmos_lvt l=20n nfin=64     $ shared by both sides, one is high at a time
NSpa_p ga_p a_n ha vdda pmos_lvt l=20n nfin=64    $ 24 fF gate up in about 10 ps
NSpa_n ga_n a_p ha vdda pmos_lvt l=20n nfin=64
NSca_p ga_p ck_p vss vss nmos_lvt l=20n nfin=9    $ weak: outgoing gate falls after the incoming rises
NSca_n ga_n ck_p vss vss nmos_lvt l=20n nfin=9
NSza_p ga_p a_n vss vss nmos_lvt l=20n nfin=6     $ holds a low gate against the drain's kick
NSza_n ga_n a_p vss vss nmos_lvt l=20n nfin=6

* select stage of pair b, gb = b and not ck_n
NSkb hb ck_n vdda vdda pmos_lvt l=20n nfin=64
NSpb_p gb_p b_n hb vdda pmos_lvt l=20n nfin=64
NSpb_n gb_n b_p hb vdda pmos_lvt l=20n nfin=64
NScb_p gb_p ck_n vss vss nmos_lvt l=20n nfin=9
NScb_n gb_n ck_n vss vss nmos_lvt l=20n nfin=9
NSzb_p gb_p b_n vss vss nmos_lvt l=20n nfin=6
NSzb_n gb_n b_p vss vss nmos_lvt l=20n nfin=6

* wire loads
Cw_out_p out_p vss {0.15f*cap_scale*wire_scale*wire_scale_group}
Cw_out_n out_n vss {0.15f*cap_scale*wire_scale*wire_scale_group}
Cw_x x vss {0.15f*cap_scale*wire_scale*wire_scale_group}
Cw_ga_p ga_p vss {0.15f*cap_scale*wire_scale*wire_scale_group}
Cw_ga_n ga_n vss {0.15f*cap_scale*wire_scale*wire_scale_group}
Cw_gb_p gb_p vss {0.15f*cap_scale*wire_scale*wire_scale_group}
Cw_gb_n gb_n vss {0.15f*cap_scale*wire_scale*wire_scale_group}
Cw_ha ha vss {0.15f*cap_scale*wire_scale*wire_scale_group}
Cw_hb hb vss {0.15f*cap_scale*wire_scale*wire_scale_group}
.ends cmlmux
