* cmlmux: CML 2:1 selector and output driver
.subckt cmlmux a_p a_n b_p b_n ck_p ck_n vbn out_p out_n vdda vss

* loads
Rlp vdda out_p {50*res_scale}
Rln vdda out_n {50*res_scale}

* static tail, 64 two-high stacks of 20 fins over 20
* The tail sits at the knee, so its drain node x must not dip at a select edge. A stack needs
* more overdrive than one device for the same current, so its gm per mA is lower and a line's
* 10 mV of mismatch moves the current less; 128 lines average it further. The bias replica's
* 16 one-over-one-fin stacks match these at 1/80. The stacks' middle nodes are shared diffusion
* with no wire, so they carry no wire load.
Nt01 x vbn t01 vss nmos_lvt l=20n nfin=20
Ns01 t01 vbn vss vss nmos_lvt l=20n nfin=20
Nt02 x vbn t02 vss nmos_lvt l=20n nfin=20
Ns02 t02 vbn vss vss nmos_lvt l=20n nfin=20
Nt03 x vbn t03 vss nmos_lvt l=20n nfin=20
Ns03 t03 vbn vss vss nmos_lvt l=20n nfin=20
Nt04 x vbn t04 vss nmos_lvt l=20n nfin=20
Ns04 t04 vbn vss vss nmos_lvt l=20n nfin=20
Nt05 x vbn t05 vss nmos_lvt l=20n nfin=20
Ns05 t05 vbn vss vss nmos_lvt l=20n nfin=20
Nt06 x vbn t06 vss nmos_lvt l=20n nfin=20
Ns06 t06 vbn vss vss nmos_lvt l=20n nfin=20
Nt07 x vbn t07 vss nmos_lvt l=20n nfin=20
Ns07 t07 vbn vss vss nmos_lvt l=20n nfin=20
Nt08 x vbn t08 vss nmos_lvt l=20n nfin=20
Ns08 t08 vbn vss vss nmos_lvt l=20n nfin=20
Nt09 x vbn t09 vss nmos_lvt l=20n nfin=20
Ns09 t09 vbn vss vss nmos_lvt l=20n nfin=20
Nt10 x vbn t10 vss nmos_lvt l=20n nfin=20
Ns10 t10 vbn vss vss nmos_lvt l=20n nfin=20
Nt11 x vbn t11 vss nmos_lvt l=20n nfin=20
Ns11 t11 vbn vss vss nmos_lvt l=20n nfin=20
Nt12 x vbn t12 vss nmos_lvt l=20n nfin=20
Ns12 t12 vbn vss vss nmos_lvt l=20n nfin=20
Nt13 x vbn t13 vss nmos_lvt l=20n nfin=20
Ns13 t13 vbn vss vss nmos_lvt l=20n nfin=20
Nt14 x vbn t14 vss nmos_lvt l=20n nfin=20
Ns14 t14 vbn vss vss nmos_lvt l=20n nfin=20
Nt15 x vbn t15 vss nmos_lvt l=20n nfin=20
Ns15 t15 vbn vss vss nmos_lvt l=20n nfin=20
Nt16 x vbn t16 vss nmos_lvt l=20n nfin=20
Ns16 t16 vbn vss vss nmos_lvt l=20n nfin=20
Nt17 x vbn t17 vss nmos_lvt l=20n nfin=20
Ns17 t17 vbn vss vss nmos_lvt l=20n nfin=20
Nt18 x vbn t18 vss nmos_lvt l=20n nfin=20
Ns18 t18 vbn vss vss nmos_lvt l=20n nfin=20
Nt19 x vbn t19 vss nmos_lvt l=20n nfin=20
Ns19 t19 vbn vss vss nmos_lvt l=20n nfin=20
Nt20 x vbn t20 vss nmos_lvt l=20n nfin=20
Ns20 t20 vbn vss vss nmos_lvt l=20n nfin=20
Nt21 x vbn t21 vss nmos_lvt l=20n nfin=20
Ns21 t21 vbn vss vss nmos_lvt l=20n nfin=20
Nt22 x vbn t22 vss nmos_lvt l=20n nfin=20
Ns22 t22 vbn vss vss nmos_lvt l=20n nfin=20
Nt23 x vbn t23 vss nmos_lvt l=20n nfin=20
Ns23 t23 vbn vss vss nmos_lvt l=20n nfin=20
Nt24 x vbn t24 vss nmos_lvt l=20n nfin=20
Ns24 t24 vbn vss vss nmos_lvt l=20n nfin=20
Nt25 x vbn t25 vss nmos_lvt l=20n nfin=20
Ns25 t25 vbn vss vss nmos_lvt l=20n nfin=20
Nt26 x vbn t26 vss nmos_lvt l=20n nfin=20
Ns26 t26 vbn vss vss nmos_lvt l=20n nfin=20
Nt27 x vbn t27 vss nmos_lvt l=20n nfin=20
Ns27 t27 vbn vss vss nmos_lvt l=20n nfin=20
Nt28 x vbn t28 vss nmos_lvt l=20n nfin=20
Ns28 t28 vbn vss vss nmos_lvt l=20n nfin=20
Nt29 x vbn t29 vss nmos_lvt l=20n nfin=20
Ns29 t29 vbn vss vss nmos_lvt l=20n nfin=20
Nt30 x vbn t30 vss nmos_lvt l=20n nfin=20
Ns30 t30 vbn vss vss nmos_lvt l=20n nfin=20
Nt31 x vbn t31 vss nmos_lvt l=20n nfin=20
Ns31 t31 vbn vss vss nmos_lvt l=20n nfin=20
Nt32 x vbn t32 vss nmos_lvt l=20n nfin=20
Ns32 t32 vbn vss vss nmos_lvt l=20n nfin=20
Nt33 x vbn t33 vss nmos_lvt l=20n nfin=20
Ns33 t33 vbn vss vss nmos_lvt l=20n nfin=20
Nt34 x vbn t34 vss nmos_lvt l=20n nfin=20
Ns34 t34 vbn vss vss nmos_lvt l=20n nfin=20
Nt35 x vbn t35 vss nmos_lvt l=20n nfin=20
Ns35 t35 vbn vss vss nmos_lvt l=20n nfin=20
Nt36 x vbn t36 vss nmos_lvt l=20n nfin=20
Ns36 t36 vbn vss vss nmos_lvt l=20n nfin=20
Nt37 x vbn t37 vss nmos_lvt l=20n nfin=20
Ns37 t37 vbn vss vss nmos_lvt l=20n nfin=20
Nt38 x vbn t38 vss nmos_lvt l=20n nfin=20
Ns38 t38 vbn vss vss nmos_lvt l=20n nfin=20
Nt39 x vbn t39 vss nmos_lvt l=20n nfin=20
Ns39 t39 vbn vss vss nmos_lvt l=20n nfin=20
Nt40 x vbn t40 vss nmos_lvt l=20n nfin=20
Ns40 t40 vbn vss vss nmos_lvt l=20n nfin=20
Nt41 x vbn t41 vss nmos_lvt l=20n nfin=20
Ns41 t41 vbn vss vss nmos_lvt l=20n nfin=20
Nt42 x vbn t42 vss nmos_lvt l=20n nfin=20
Ns42 t42 vbn vss vss nmos_lvt l=20n nfin=20
Nt43 x vbn t43 vss nmos_lvt l=20n nfin=20
Ns43 t43 vbn vss vss nmos_lvt l=20n nfin=20
Nt44 x vbn t44 vss nmos_lvt l=20n nfin=20
Ns44 t44 vbn vss vss nmos_lvt l=20n nfin=20
Nt45 x vbn t45 vss nmos_lvt l=20n nfin=20
Ns45 t45 vbn vss vss nmos_lvt l=20n nfin=20
Nt46 x vbn t46 vss nmos_lvt l=20n nfin=20
Ns46 t46 vbn vss vss nmos_lvt l=20n nfin=20
Nt47 x vbn t47 vss nmos_lvt l=20n nfin=20
Ns47 t47 vbn vss vss nmos_lvt l=20n nfin=20
Nt48 x vbn t48 vss nmos_lvt l=20n nfin=20
Ns48 t48 vbn vss vss nmos_lvt l=20n nfin=20
Nt49 x vbn t49 vss nmos_lvt l=20n nfin=20
Ns49 t49 vbn vss vss nmos_lvt l=20n nfin=20
Nt50 x vbn t50 vss nmos_lvt l=20n nfin=20
Ns50 t50 vbn vss vss nmos_lvt l=20n nfin=20
Nt51 x vbn t51 vss nmos_lvt l=20n nfin=20
Ns51 t51 vbn vss vss nmos_lvt l=20n nfin=20
Nt52 x vbn t52 vss nmos_lvt l=20n nfin=20
Ns52 t52 vbn vss vss nmos_lvt l=20n nfin=20
Nt53 x vbn t53 vss nmos_lvt l=20n nfin=20
Ns53 t53 vbn vss vss nmos_lvt l=20n nfin=20
Nt54 x vbn t54 vss nmos_lvt l=20n nfin=20
Ns54 t54 vbn vss vss nmos_lvt l=20n nfin=20
Nt55 x vbn t55 vss nmos_lvt l=20n nfin=20
Ns55 t55 vbn vss vss nmos_lvt l=20n nfin=20
Nt56 x vbn t56 vss nmos_lvt l=20n nfin=20
Ns56 t56 vbn vss vss nmos_lvt l=20n nfin=20
Nt57 x vbn t57 vss nmos_lvt l=20n nfin=20
Ns57 t57 vbn vss vss nmos_lvt l=20n nfin=20
Nt58 x vbn t58 vss nmos_lvt l=20n nfin=20
Ns58 t58 vbn vss vss nmos_lvt l=20n nfin=20
Nt59 x vbn t59 vss nmos_lvt l=20n nfin=20
Ns59 t59 vbn vss vss nmos_lvt l=20n nfin=20
Nt60 x vbn t60 vss nmos_lvt l=20n nfin=20
Ns60 t60 vbn vss vss nmos_lvt l=20n nfin=20
Nt61 x vbn t61 vss nmos_lvt l=20n nfin=20
Ns61 t61 vbn vss vss nmos_lvt l=20n nfin=20
Nt62 x vbn t62 vss nmos_lvt l=20n nfin=20
Ns62 t62 vbn vss vss nmos_lvt l=20n nfin=20
Nt63 x vbn t63 vss nmos_lvt l=20n nfin=20
Ns63 t63 vbn vss vss nmos_lvt l=20n nfin=20
Nt64 x vbn t64 vss nmos_lvt l=20n nfin=20
Ns64 t64 vbn vss vss nmos_lvt l=20n nfin=20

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
