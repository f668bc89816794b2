* GENERATED FILE: written by benches/channel/make_channel.py; edit that script, not this file.
* tickcleantx channel: package plus short board trace, coupled RLGC ladder + ideal T lines.
* Design target (the script's own ABCD model, not a simulation): SDD21 = -6.150 dB at 8 GHz.
* The bench (benches/channel/channel_bench.py) measures it in ngspice.
* 8 pi sections of 5 ps (odd mode at 8 GHz), then T lines of 110 ps; Zodd 50 ohm (100 ohm differential), Zeven 61.1 ohm in the ladder.
* Skin: R per side = 2*sqrt(1+f/19.9MHz) ohm in all, 40.1 ohm at 8 GHz; dielectric: G (odd) = 12.48 mS*(f/8GHz) in all.
* Loss scale 0.9794 of the matched-line estimate; 55% conductor at 8 GHz.
* A fixture, not die: resistors and capacitors are NOT scaled by res_scale/cap_scale.
* No DC path to ground: every shunt branch holds a capacitor, so the common mode passes.
.subckt channel inp inn outp outn
* -- section 1
Rpdc0 inp p0_a 0.25  $ DC resistance, 2 ohm per side in all
Lp0 p0_a p0_c0 1.83709e-10  $ external L per side: Zodd 50 ohm, 5 ps at 8 GHz
Rps0_0 p0_c0 p0_c1 0.196263  $ skin cell, corner 0.02 GHz
Lps0_0 p0_c0 p0_c1 1.56181e-09  $ its internal inductance
Rps0_1 p0_c1 p0_c2 0.522797  $ skin cell, corner 0.15 GHz
Lps0_1 p0_c1 p0_c2 5.54705e-10  $ its internal inductance
Rps0_2 p0_c2 p0_c3 1.71782  $ skin cell, corner 1.1 GHz
Lps0_2 p0_c2 p0_c3 2.48544e-10  $ its internal inductance
Rps0_3 p0_c3 p0_c4 4.35256  $ skin cell, corner 8 GHz
Lps0_3 p0_c3 p0_c4 8.65914e-11  $ its internal inductance
Rps0_4 p0_c4 p1 14.024  $ skin cell, corner 60 GHz
Lps0_4 p0_c4 p1 3.71998e-11  $ its internal inductance
Rndc0 inn n0_a 0.25  $ DC resistance, 2 ohm per side in all
Ln0 n0_a n0_c0 1.83709e-10  $ external L per side: Zodd 50 ohm, 5 ps at 8 GHz
Rns0_0 n0_c0 n0_c1 0.196263  $ skin cell, corner 0.02 GHz
Lns0_0 n0_c0 n0_c1 1.56181e-09  $ its internal inductance
Rns0_1 n0_c1 n0_c2 0.522797  $ skin cell, corner 0.15 GHz
Lns0_1 n0_c1 n0_c2 5.54705e-10  $ its internal inductance
Rns0_2 n0_c2 n0_c3 1.71782  $ skin cell, corner 1.1 GHz
Lns0_2 n0_c2 n0_c3 2.48544e-10  $ its internal inductance
Rns0_3 n0_c3 n0_c4 4.35256  $ skin cell, corner 8 GHz
Lns0_3 n0_c3 n0_c4 8.65914e-11  $ its internal inductance
Rns0_4 n0_c4 n1 14.024  $ skin cell, corner 60 GHz
Lns0_4 n0_c4 n1 3.71998e-11  $ its internal inductance
K0 Lp0 Ln0 0.1  $ mutual inductance between P and N
* -- section 2
Rpdc1 p1 p1_a 0.25  $ DC resistance, 2 ohm per side in all
Lp1 p1_a p1_c0 1.83709e-10  $ external L per side: Zodd 50 ohm, 5 ps at 8 GHz
Rps1_0 p1_c0 p1_c1 0.196263  $ skin cell, corner 0.02 GHz
Lps1_0 p1_c0 p1_c1 1.56181e-09  $ its internal inductance
Rps1_1 p1_c1 p1_c2 0.522797  $ skin cell, corner 0.15 GHz
Lps1_1 p1_c1 p1_c2 5.54705e-10  $ its internal inductance
Rps1_2 p1_c2 p1_c3 1.71782  $ skin cell, corner 1.1 GHz
Lps1_2 p1_c2 p1_c3 2.48544e-10  $ its internal inductance
Rps1_3 p1_c3 p1_c4 4.35256  $ skin cell, corner 8 GHz
Lps1_3 p1_c3 p1_c4 8.65914e-11  $ its internal inductance
Rps1_4 p1_c4 p2 14.024  $ skin cell, corner 60 GHz
Lps1_4 p1_c4 p2 3.71998e-11  $ its internal inductance
Rndc1 n1 n1_a 0.25  $ DC resistance, 2 ohm per side in all
Ln1 n1_a n1_c0 1.83709e-10  $ external L per side: Zodd 50 ohm, 5 ps at 8 GHz
Rns1_0 n1_c0 n1_c1 0.196263  $ skin cell, corner 0.02 GHz
Lns1_0 n1_c0 n1_c1 1.56181e-09  $ its internal inductance
Rns1_1 n1_c1 n1_c2 0.522797  $ skin cell, corner 0.15 GHz
Lns1_1 n1_c1 n1_c2 5.54705e-10  $ its internal inductance
Rns1_2 n1_c2 n1_c3 1.71782  $ skin cell, corner 1.1 GHz
Lns1_2 n1_c2 n1_c3 2.48544e-10  $ its internal inductance
Rns1_3 n1_c3 n1_c4 4.35256  $ skin cell, corner 8 GHz
Lns1_3 n1_c3 n1_c4 8.65914e-11  $ its internal inductance
Rns1_4 n1_c4 n2 14.024  $ skin cell, corner 60 GHz
Lns1_4 n1_c4 n2 3.71998e-11  $ its internal inductance
K1 Lp1 Ln1 0.1  $ mutual inductance between P and N
* -- section 3
Rpdc2 p2 p2_a 0.25  $ DC resistance, 2 ohm per side in all
Lp2 p2_a p2_c0 1.83709e-10  $ external L per side: Zodd 50 ohm, 5 ps at 8 GHz
Rps2_0 p2_c0 p2_c1 0.196263  $ skin cell, corner 0.02 GHz
Lps2_0 p2_c0 p2_c1 1.56181e-09  $ its internal inductance
Rps2_1 p2_c1 p2_c2 0.522797  $ skin cell, corner 0.15 GHz
Lps2_1 p2_c1 p2_c2 5.54705e-10  $ its internal inductance
Rps2_2 p2_c2 p2_c3 1.71782  $ skin cell, corner 1.1 GHz
Lps2_2 p2_c2 p2_c3 2.48544e-10  $ its internal inductance
Rps2_3 p2_c3 p2_c4 4.35256  $ skin cell, corner 8 GHz
Lps2_3 p2_c3 p2_c4 8.65914e-11  $ its internal inductance
Rps2_4 p2_c4 p3 14.024  $ skin cell, corner 60 GHz
Lps2_4 p2_c4 p3 3.71998e-11  $ its internal inductance
Rndc2 n2 n2_a 0.25  $ DC resistance, 2 ohm per side in all
Ln2 n2_a n2_c0 1.83709e-10  $ external L per side: Zodd 50 ohm, 5 ps at 8 GHz
Rns2_0 n2_c0 n2_c1 0.196263  $ skin cell, corner 0.02 GHz
Lns2_0 n2_c0 n2_c1 1.56181e-09  $ its internal inductance
Rns2_1 n2_c1 n2_c2 0.522797  $ skin cell, corner 0.15 GHz
Lns2_1 n2_c1 n2_c2 5.54705e-10  $ its internal inductance
Rns2_2 n2_c2 n2_c3 1.71782  $ skin cell, corner 1.1 GHz
Lns2_2 n2_c2 n2_c3 2.48544e-10  $ its internal inductance
Rns2_3 n2_c3 n2_c4 4.35256  $ skin cell, corner 8 GHz
Lns2_3 n2_c3 n2_c4 8.65914e-11  $ its internal inductance
Rns2_4 n2_c4 n3 14.024  $ skin cell, corner 60 GHz
Lns2_4 n2_c4 n3 3.71998e-11  $ its internal inductance
K2 Lp2 Ln2 0.1  $ mutual inductance between P and N
* -- section 4
Rpdc3 p3 p3_a 0.25  $ DC resistance, 2 ohm per side in all
Lp3 p3_a p3_c0 1.83709e-10  $ external L per side: Zodd 50 ohm, 5 ps at 8 GHz
Rps3_0 p3_c0 p3_c1 0.196263  $ skin cell, corner 0.02 GHz
Lps3_0 p3_c0 p3_c1 1.56181e-09  $ its internal inductance
Rps3_1 p3_c1 p3_c2 0.522797  $ skin cell, corner 0.15 GHz
Lps3_1 p3_c1 p3_c2 5.54705e-10  $ its internal inductance
Rps3_2 p3_c2 p3_c3 1.71782  $ skin cell, corner 1.1 GHz
Lps3_2 p3_c2 p3_c3 2.48544e-10  $ its internal inductance
Rps3_3 p3_c3 p3_c4 4.35256  $ skin cell, corner 8 GHz
Lps3_3 p3_c3 p3_c4 8.65914e-11  $ its internal inductance
Rps3_4 p3_c4 p4 14.024  $ skin cell, corner 60 GHz
Lps3_4 p3_c4 p4 3.71998e-11  $ its internal inductance
Rndc3 n3 n3_a 0.25  $ DC resistance, 2 ohm per side in all
Ln3 n3_a n3_c0 1.83709e-10  $ external L per side: Zodd 50 ohm, 5 ps at 8 GHz
Rns3_0 n3_c0 n3_c1 0.196263  $ skin cell, corner 0.02 GHz
Lns3_0 n3_c0 n3_c1 1.56181e-09  $ its internal inductance
Rns3_1 n3_c1 n3_c2 0.522797  $ skin cell, corner 0.15 GHz
Lns3_1 n3_c1 n3_c2 5.54705e-10  $ its internal inductance
Rns3_2 n3_c2 n3_c3 1.71782  $ skin cell, corner 1.1 GHz
Lns3_2 n3_c2 n3_c3 2.48544e-10  $ its internal inductance
Rns3_3 n3_c3 n3_c4 4.35256  $ skin cell, corner 8 GHz
Lns3_3 n3_c3 n3_c4 8.65914e-11  $ its internal inductance
Rns3_4 n3_c4 n4 14.024  $ skin cell, corner 60 GHz
Lns3_4 n3_c4 n4 3.71998e-11  $ its internal inductance
K3 Lp3 Ln3 0.1  $ mutual inductance between P and N
* -- section 5
Rpdc4 p4 p4_a 0.25  $ DC resistance, 2 ohm per side in all
Lp4 p4_a p4_c0 1.83709e-10  $ external L per side: Zodd 50 ohm, 5 ps at 8 GHz
Rps4_0 p4_c0 p4_c1 0.196263  $ skin cell, corner 0.02 GHz
Lps4_0 p4_c0 p4_c1 1.56181e-09  $ its internal inductance
Rps4_1 p4_c1 p4_c2 0.522797  $ skin cell, corner 0.15 GHz
Lps4_1 p4_c1 p4_c2 5.54705e-10  $ its internal inductance
Rps4_2 p4_c2 p4_c3 1.71782  $ skin cell, corner 1.1 GHz
Lps4_2 p4_c2 p4_c3 2.48544e-10  $ its internal inductance
Rps4_3 p4_c3 p4_c4 4.35256  $ skin cell, corner 8 GHz
Lps4_3 p4_c3 p4_c4 8.65914e-11  $ its internal inductance
Rps4_4 p4_c4 p5 14.024  $ skin cell, corner 60 GHz
Lps4_4 p4_c4 p5 3.71998e-11  $ its internal inductance
Rndc4 n4 n4_a 0.25  $ DC resistance, 2 ohm per side in all
Ln4 n4_a n4_c0 1.83709e-10  $ external L per side: Zodd 50 ohm, 5 ps at 8 GHz
Rns4_0 n4_c0 n4_c1 0.196263  $ skin cell, corner 0.02 GHz
Lns4_0 n4_c0 n4_c1 1.56181e-09  $ its internal inductance
Rns4_1 n4_c1 n4_c2 0.522797  $ skin cell, corner 0.15 GHz
Lns4_1 n4_c1 n4_c2 5.54705e-10  $ its internal inductance
Rns4_2 n4_c2 n4_c3 1.71782  $ skin cell, corner 1.1 GHz
Lns4_2 n4_c2 n4_c3 2.48544e-10  $ its internal inductance
Rns4_3 n4_c3 n4_c4 4.35256  $ skin cell, corner 8 GHz
Lns4_3 n4_c3 n4_c4 8.65914e-11  $ its internal inductance
Rns4_4 n4_c4 n5 14.024  $ skin cell, corner 60 GHz
Lns4_4 n4_c4 n5 3.71998e-11  $ its internal inductance
K4 Lp4 Ln4 0.1  $ mutual inductance between P and N
* -- section 6
Rpdc5 p5 p5_a 0.25  $ DC resistance, 2 ohm per side in all
Lp5 p5_a p5_c0 1.83709e-10  $ external L per side: Zodd 50 ohm, 5 ps at 8 GHz
Rps5_0 p5_c0 p5_c1 0.196263  $ skin cell, corner 0.02 GHz
Lps5_0 p5_c0 p5_c1 1.56181e-09  $ its internal inductance
Rps5_1 p5_c1 p5_c2 0.522797  $ skin cell, corner 0.15 GHz
Lps5_1 p5_c1 p5_c2 5.54705e-10  $ its internal inductance
Rps5_2 p5_c2 p5_c3 1.71782  $ skin cell, corner 1.1 GHz
Lps5_2 p5_c2 p5_c3 2.48544e-10  $ its internal inductance
Rps5_3 p5_c3 p5_c4 4.35256  $ skin cell, corner 8 GHz
Lps5_3 p5_c3 p5_c4 8.65914e-11  $ its internal inductance
Rps5_4 p5_c4 p6 14.024  $ skin cell, corner 60 GHz
Lps5_4 p5_c4 p6 3.71998e-11  $ its internal inductance
Rndc5 n5 n5_a 0.25  $ DC resistance, 2 ohm per side in all
Ln5 n5_a n5_c0 1.83709e-10  $ external L per side: Zodd 50 ohm, 5 ps at 8 GHz
Rns5_0 n5_c0 n5_c1 0.196263  $ skin cell, corner 0.02 GHz
Lns5_0 n5_c0 n5_c1 1.56181e-09  $ its internal inductance
Rns5_1 n5_c1 n5_c2 0.522797  $ skin cell, corner 0.15 GHz
Lns5_1 n5_c1 n5_c2 5.54705e-10  $ its internal inductance
Rns5_2 n5_c2 n5_c3 1.71782  $ skin cell, corner 1.1 GHz
Lns5_2 n5_c2 n5_c3 2.48544e-10  $ its internal inductance
Rns5_3 n5_c3 n5_c4 4.35256  $ skin cell, corner 8 GHz
Lns5_3 n5_c3 n5_c4 8.65914e-11  $ its internal inductance
Rns5_4 n5_c4 n6 14.024  $ skin cell, corner 60 GHz
Lns5_4 n5_c4 n6 3.71998e-11  $ its internal inductance
K5 Lp5 Ln5 0.1  $ mutual inductance between P and N
* -- section 7
Rpdc6 p6 p6_a 0.25  $ DC resistance, 2 ohm per side in all
Lp6 p6_a p6_c0 1.83709e-10  $ external L per side: Zodd 50 ohm, 5 ps at 8 GHz
Rps6_0 p6_c0 p6_c1 0.196263  $ skin cell, corner 0.02 GHz
Lps6_0 p6_c0 p6_c1 1.56181e-09  $ its internal inductance
Rps6_1 p6_c1 p6_c2 0.522797  $ skin cell, corner 0.15 GHz
Lps6_1 p6_c1 p6_c2 5.54705e-10  $ its internal inductance
Rps6_2 p6_c2 p6_c3 1.71782  $ skin cell, corner 1.1 GHz
Lps6_2 p6_c2 p6_c3 2.48544e-10  $ its internal inductance
Rps6_3 p6_c3 p6_c4 4.35256  $ skin cell, corner 8 GHz
Lps6_3 p6_c3 p6_c4 8.65914e-11  $ its internal inductance
Rps6_4 p6_c4 p7 14.024  $ skin cell, corner 60 GHz
Lps6_4 p6_c4 p7 3.71998e-11  $ its internal inductance
Rndc6 n6 n6_a 0.25  $ DC resistance, 2 ohm per side in all
Ln6 n6_a n6_c0 1.83709e-10  $ external L per side: Zodd 50 ohm, 5 ps at 8 GHz
Rns6_0 n6_c0 n6_c1 0.196263  $ skin cell, corner 0.02 GHz
Lns6_0 n6_c0 n6_c1 1.56181e-09  $ its internal inductance
Rns6_1 n6_c1 n6_c2 0.522797  $ skin cell, corner 0.15 GHz
Lns6_1 n6_c1 n6_c2 5.54705e-10  $ its internal inductance
Rns6_2 n6_c2 n6_c3 1.71782  $ skin cell, corner 1.1 GHz
Lns6_2 n6_c2 n6_c3 2.48544e-10  $ its internal inductance
Rns6_3 n6_c3 n6_c4 4.35256  $ skin cell, corner 8 GHz
Lns6_3 n6_c3 n6_c4 8.65914e-11  $ its internal inductance
Rns6_4 n6_c4 n7 14.024  $ skin cell, corner 60 GHz
Lns6_4 n6_c4 n7 3.71998e-11  $ its internal inductance
K6 Lp6 Ln6 0.1  $ mutual inductance between P and N
* -- section 8
Rpdc7 p7 p7_a 0.25  $ DC resistance, 2 ohm per side in all
Lp7 p7_a p7_c0 1.83709e-10  $ external L per side: Zodd 50 ohm, 5 ps at 8 GHz
Rps7_0 p7_c0 p7_c1 0.196263  $ skin cell, corner 0.02 GHz
Lps7_0 p7_c0 p7_c1 1.56181e-09  $ its internal inductance
Rps7_1 p7_c1 p7_c2 0.522797  $ skin cell, corner 0.15 GHz
Lps7_1 p7_c1 p7_c2 5.54705e-10  $ its internal inductance
Rps7_2 p7_c2 p7_c3 1.71782  $ skin cell, corner 1.1 GHz
Lps7_2 p7_c2 p7_c3 2.48544e-10  $ its internal inductance
Rps7_3 p7_c3 p7_c4 4.35256  $ skin cell, corner 8 GHz
Lps7_3 p7_c3 p7_c4 8.65914e-11  $ its internal inductance
Rps7_4 p7_c4 p8 14.024  $ skin cell, corner 60 GHz
Lps7_4 p7_c4 p8 3.71998e-11  $ its internal inductance
Rndc7 n7 n7_a 0.25  $ DC resistance, 2 ohm per side in all
Ln7 n7_a n7_c0 1.83709e-10  $ external L per side: Zodd 50 ohm, 5 ps at 8 GHz
Rns7_0 n7_c0 n7_c1 0.196263  $ skin cell, corner 0.02 GHz
Lns7_0 n7_c0 n7_c1 1.56181e-09  $ its internal inductance
Rns7_1 n7_c1 n7_c2 0.522797  $ skin cell, corner 0.15 GHz
Lns7_1 n7_c1 n7_c2 5.54705e-10  $ its internal inductance
Rns7_2 n7_c2 n7_c3 1.71782  $ skin cell, corner 1.1 GHz
Lns7_2 n7_c2 n7_c3 2.48544e-10  $ its internal inductance
Rns7_3 n7_c3 n7_c4 4.35256  $ skin cell, corner 8 GHz
Lns7_3 n7_c3 n7_c4 8.65914e-11  $ its internal inductance
Rns7_4 n7_c4 n8 14.024  $ skin cell, corner 60 GHz
Lns7_4 n7_c4 n8 3.71998e-11  $ its internal inductance
K7 Lp7 Ln7 0.1  $ mutual inductance between P and N
* -- shunt at node 0 (half)
Cpg0 inp 0 1.69369e-14  $ P to ground, high-frequency part
Cng0 inn 0 1.69369e-14  $ N to ground
Cm0 inp inn 1.88188e-15  $ P-N coupling, Cm/(Cg+Cm) = 0.1
Rdp0_0 inp dp0_0 12023.4  $ dielectric cell, corner 0.5 GHz
Cdp0_0 dp0_0 0 2.64741e-14
Rdn0_0 inn dn0_0 12023.4  $ dielectric cell, corner 0.5 GHz
Cdn0_0 dn0_0 0 2.64741e-14
Rdm0_0 inp dm0_0 108211  $ dielectric cell, corner 0.5 GHz
Cdm0_0 dm0_0 inn 2.94157e-15
Rdp0_1 inp dp0_1 3345.27  $ dielectric cell, corner 4 GHz
Cdp0_1 dp0_1 0 1.1894e-14
Rdn0_1 inn dn0_1 3345.27  $ dielectric cell, corner 4 GHz
Cdn0_1 dn0_1 0 1.1894e-14
Rdm0_1 inp dm0_1 30107.4  $ dielectric cell, corner 4 GHz
Cdm0_1 dm0_1 inn 1.32156e-15
Rdp0_2 inp dp0_2 230.473  $ dielectric cell, corner 30 GHz
Cdp0_2 dp0_2 0 2.30186e-14
Rdn0_2 inn dn0_2 230.473  $ dielectric cell, corner 30 GHz
Cdn0_2 dn0_2 0 2.30186e-14
Rdm0_2 inp dm0_2 2074.26  $ dielectric cell, corner 30 GHz
Cdm0_2 dm0_2 inn 2.55762e-15
* -- shunt at node 1
Cpg1 p1 0 3.38738e-14  $ P to ground, high-frequency part
Cng1 n1 0 3.38738e-14  $ N to ground
Cm1 p1 n1 3.76376e-15  $ P-N coupling, Cm/(Cg+Cm) = 0.1
Rdp1_0 p1 dp1_0 6011.72  $ dielectric cell, corner 0.5 GHz
Cdp1_0 dp1_0 0 5.29483e-14
Rdn1_0 n1 dn1_0 6011.72  $ dielectric cell, corner 0.5 GHz
Cdn1_0 dn1_0 0 5.29483e-14
Rdm1_0 p1 dm1_0 54105.4  $ dielectric cell, corner 0.5 GHz
Cdm1_0 dm1_0 n1 5.88314e-15
Rdp1_1 p1 dp1_1 1672.63  $ dielectric cell, corner 4 GHz
Cdp1_1 dp1_1 0 2.37881e-14
Rdn1_1 n1 dn1_1 1672.63  $ dielectric cell, corner 4 GHz
Cdn1_1 dn1_1 0 2.37881e-14
Rdm1_1 p1 dm1_1 15053.7  $ dielectric cell, corner 4 GHz
Cdm1_1 dm1_1 n1 2.64312e-15
Rdp1_2 p1 dp1_2 115.237  $ dielectric cell, corner 30 GHz
Cdp1_2 dp1_2 0 4.60371e-14
Rdn1_2 n1 dn1_2 115.237  $ dielectric cell, corner 30 GHz
Cdn1_2 dn1_2 0 4.60371e-14
Rdm1_2 p1 dm1_2 1037.13  $ dielectric cell, corner 30 GHz
Cdm1_2 dm1_2 n1 5.11523e-15
* -- shunt at node 2
Cpg2 p2 0 3.38738e-14  $ P to ground, high-frequency part
Cng2 n2 0 3.38738e-14  $ N to ground
Cm2 p2 n2 3.76376e-15  $ P-N coupling, Cm/(Cg+Cm) = 0.1
Rdp2_0 p2 dp2_0 6011.72  $ dielectric cell, corner 0.5 GHz
Cdp2_0 dp2_0 0 5.29483e-14
Rdn2_0 n2 dn2_0 6011.72  $ dielectric cell, corner 0.5 GHz
Cdn2_0 dn2_0 0 5.29483e-14
Rdm2_0 p2 dm2_0 54105.4  $ dielectric cell, corner 0.5 GHz
Cdm2_0 dm2_0 n2 5.88314e-15
Rdp2_1 p2 dp2_1 1672.63  $ dielectric cell, corner 4 GHz
Cdp2_1 dp2_1 0 2.37881e-14
Rdn2_1 n2 dn2_1 1672.63  $ dielectric cell, corner 4 GHz
Cdn2_1 dn2_1 0 2.37881e-14
Rdm2_1 p2 dm2_1 15053.7  $ dielectric cell, corner 4 GHz
Cdm2_1 dm2_1 n2 2.64312e-15
Rdp2_2 p2 dp2_2 115.237  $ dielectric cell, corner 30 GHz
Cdp2_2 dp2_2 0 4.60371e-14
Rdn2_2 n2 dn2_2 115.237  $ dielectric cell, corner 30 GHz
Cdn2_2 dn2_2 0 4.60371e-14
Rdm2_2 p2 dm2_2 1037.13  $ dielectric cell, corner 30 GHz
Cdm2_2 dm2_2 n2 5.11523e-15
* -- shunt at node 3
Cpg3 p3 0 3.38738e-14  $ P to ground, high-frequency part
Cng3 n3 0 3.38738e-14  $ N to ground
Cm3 p3 n3 3.76376e-15  $ P-N coupling, Cm/(Cg+Cm) = 0.1
Rdp3_0 p3 dp3_0 6011.72  $ dielectric cell, corner 0.5 GHz
Cdp3_0 dp3_0 0 5.29483e-14
Rdn3_0 n3 dn3_0 6011.72  $ dielectric cell, corner 0.5 GHz
Cdn3_0 dn3_0 0 5.29483e-14
Rdm3_0 p3 dm3_0 54105.4  $ dielectric cell, corner 0.5 GHz
Cdm3_0 dm3_0 n3 5.88314e-15
Rdp3_1 p3 dp3_1 1672.63  $ dielectric cell, corner 4 GHz
Cdp3_1 dp3_1 0 2.37881e-14
Rdn3_1 n3 dn3_1 1672.63  $ dielectric cell, corner 4 GHz
Cdn3_1 dn3_1 0 2.37881e-14
Rdm3_1 p3 dm3_1 15053.7  $ dielectric cell, corner 4 GHz
Cdm3_1 dm3_1 n3 2.64312e-15
Rdp3_2 p3 dp3_2 115.237  $ dielectric cell, corner 30 GHz
Cdp3_2 dp3_2 0 4.60371e-14
Rdn3_2 n3 dn3_2 115.237  $ dielectric cell, corner 30 GHz
Cdn3_2 dn3_2 0 4.60371e-14
Rdm3_2 p3 dm3_2 1037.13  $ dielectric cell, corner 30 GHz
Cdm3_2 dm3_2 n3 5.11523e-15
* -- shunt at node 4
Cpg4 p4 0 3.38738e-14  $ P to ground, high-frequency part
Cng4 n4 0 3.38738e-14  $ N to ground
Cm4 p4 n4 3.76376e-15  $ P-N coupling, Cm/(Cg+Cm) = 0.1
Rdp4_0 p4 dp4_0 6011.72  $ dielectric cell, corner 0.5 GHz
Cdp4_0 dp4_0 0 5.29483e-14
Rdn4_0 n4 dn4_0 6011.72  $ dielectric cell, corner 0.5 GHz
Cdn4_0 dn4_0 0 5.29483e-14
Rdm4_0 p4 dm4_0 54105.4  $ dielectric cell, corner 0.5 GHz
Cdm4_0 dm4_0 n4 5.88314e-15
Rdp4_1 p4 dp4_1 1672.63  $ dielectric cell, corner 4 GHz
Cdp4_1 dp4_1 0 2.37881e-14
Rdn4_1 n4 dn4_1 1672.63  $ dielectric cell, corner 4 GHz
Cdn4_1 dn4_1 0 2.37881e-14
Rdm4_1 p4 dm4_1 15053.7  $ dielectric cell, corner 4 GHz
Cdm4_1 dm4_1 n4 2.64312e-15
Rdp4_2 p4 dp4_2 115.237  $ dielectric cell, corner 30 GHz
Cdp4_2 dp4_2 0 4.60371e-14
Rdn4_2 n4 dn4_2 115.237  $ dielectric cell, corner 30 GHz
Cdn4_2 dn4_2 0 4.60371e-14
Rdm4_2 p4 dm4_2 1037.13  $ dielectric cell, corner 30 GHz
Cdm4_2 dm4_2 n4 5.11523e-15
* -- shunt at node 5
Cpg5 p5 0 3.38738e-14  $ P to ground, high-frequency part
Cng5 n5 0 3.38738e-14  $ N to ground
Cm5 p5 n5 3.76376e-15  $ P-N coupling, Cm/(Cg+Cm) = 0.1
Rdp5_0 p5 dp5_0 6011.72  $ dielectric cell, corner 0.5 GHz
Cdp5_0 dp5_0 0 5.29483e-14
Rdn5_0 n5 dn5_0 6011.72  $ dielectric cell, corner 0.5 GHz
Cdn5_0 dn5_0 0 5.29483e-14
Rdm5_0 p5 dm5_0 54105.4  $ dielectric cell, corner 0.5 GHz
Cdm5_0 dm5_0 n5 5.88314e-15
Rdp5_1 p5 dp5_1 1672.63  $ dielectric cell, corner 4 GHz
Cdp5_1 dp5_1 0 2.37881e-14
Rdn5_1 n5 dn5_1 1672.63  $ dielectric cell, corner 4 GHz
Cdn5_1 dn5_1 0 2.37881e-14
Rdm5_1 p5 dm5_1 15053.7  $ dielectric cell, corner 4 GHz
Cdm5_1 dm5_1 n5 2.64312e-15
Rdp5_2 p5 dp5_2 115.237  $ dielectric cell, corner 30 GHz
Cdp5_2 dp5_2 0 4.60371e-14
Rdn5_2 n5 dn5_2 115.237  $ dielectric cell, corner 30 GHz
Cdn5_2 dn5_2 0 4.60371e-14
Rdm5_2 p5 dm5_2 1037.13  $ dielectric cell, corner 30 GHz
Cdm5_2 dm5_2 n5 5.11523e-15
* -- shunt at node 6
Cpg6 p6 0 3.38738e-14  $ P to ground, high-frequency part
Cng6 n6 0 3.38738e-14  $ N to ground
Cm6 p6 n6 3.76376e-15  $ P-N coupling, Cm/(Cg+Cm) = 0.1
Rdp6_0 p6 dp6_0 6011.72  $ dielectric cell, corner 0.5 GHz
Cdp6_0 dp6_0 0 5.29483e-14
Rdn6_0 n6 dn6_0 6011.72  $ dielectric cell, corner 0.5 GHz
Cdn6_0 dn6_0 0 5.29483e-14
Rdm6_0 p6 dm6_0 54105.4  $ dielectric cell, corner 0.5 GHz
Cdm6_0 dm6_0 n6 5.88314e-15
Rdp6_1 p6 dp6_1 1672.63  $ dielectric cell, corner 4 GHz
Cdp6_1 dp6_1 0 2.37881e-14
Rdn6_1 n6 dn6_1 1672.63  $ dielectric cell, corner 4 GHz
Cdn6_1 dn6_1 0 2.37881e-14
Rdm6_1 p6 dm6_1 15053.7  $ dielectric cell, corner 4 GHz
Cdm6_1 dm6_1 n6 2.64312e-15
Rdp6_2 p6 dp6_2 115.237  $ dielectric cell, corner 30 GHz
Cdp6_2 dp6_2 0 4.60371e-14
Rdn6_2 n6 dn6_2 115.237  $ dielectric cell, corner 30 GHz
Cdn6_2 dn6_2 0 4.60371e-14
Rdm6_2 p6 dm6_2 1037.13  $ dielectric cell, corner 30 GHz
Cdm6_2 dm6_2 n6 5.11523e-15
* -- shunt at node 7
Cpg7 p7 0 3.38738e-14  $ P to ground, high-frequency part
Cng7 n7 0 3.38738e-14  $ N to ground
Cm7 p7 n7 3.76376e-15  $ P-N coupling, Cm/(Cg+Cm) = 0.1
Rdp7_0 p7 dp7_0 6011.72  $ dielectric cell, corner 0.5 GHz
Cdp7_0 dp7_0 0 5.29483e-14
Rdn7_0 n7 dn7_0 6011.72  $ dielectric cell, corner 0.5 GHz
Cdn7_0 dn7_0 0 5.29483e-14
Rdm7_0 p7 dm7_0 54105.4  $ dielectric cell, corner 0.5 GHz
Cdm7_0 dm7_0 n7 5.88314e-15
Rdp7_1 p7 dp7_1 1672.63  $ dielectric cell, corner 4 GHz
Cdp7_1 dp7_1 0 2.37881e-14
Rdn7_1 n7 dn7_1 1672.63  $ dielectric cell, corner 4 GHz
Cdn7_1 dn7_1 0 2.37881e-14
Rdm7_1 p7 dm7_1 15053.7  $ dielectric cell, corner 4 GHz
Cdm7_1 dm7_1 n7 2.64312e-15
Rdp7_2 p7 dp7_2 115.237  $ dielectric cell, corner 30 GHz
Cdp7_2 dp7_2 0 4.60371e-14
Rdn7_2 n7 dn7_2 115.237  $ dielectric cell, corner 30 GHz
Cdn7_2 dn7_2 0 4.60371e-14
Rdm7_2 p7 dm7_2 1037.13  $ dielectric cell, corner 30 GHz
Cdm7_2 dm7_2 n7 5.11523e-15
* -- shunt at node 8 (half)
Cpg8 p8 0 1.69369e-14  $ P to ground, high-frequency part
Cng8 n8 0 1.69369e-14  $ N to ground
Cm8 p8 n8 1.88188e-15  $ P-N coupling, Cm/(Cg+Cm) = 0.1
Rdp8_0 p8 dp8_0 12023.4  $ dielectric cell, corner 0.5 GHz
Cdp8_0 dp8_0 0 2.64741e-14
Rdn8_0 n8 dn8_0 12023.4  $ dielectric cell, corner 0.5 GHz
Cdn8_0 dn8_0 0 2.64741e-14
Rdm8_0 p8 dm8_0 108211  $ dielectric cell, corner 0.5 GHz
Cdm8_0 dm8_0 n8 2.94157e-15
Rdp8_1 p8 dp8_1 3345.27  $ dielectric cell, corner 4 GHz
Cdp8_1 dp8_1 0 1.1894e-14
Rdn8_1 n8 dn8_1 3345.27  $ dielectric cell, corner 4 GHz
Cdn8_1 dn8_1 0 1.1894e-14
Rdm8_1 p8 dm8_1 30107.4  $ dielectric cell, corner 4 GHz
Cdm8_1 dm8_1 n8 1.32156e-15
Rdp8_2 p8 dp8_2 230.473  $ dielectric cell, corner 30 GHz
Cdp8_2 dp8_2 0 2.30186e-14
Rdn8_2 n8 dn8_2 230.473  $ dielectric cell, corner 30 GHz
Cdn8_2 dn8_2 0 2.30186e-14
Rdm8_2 p8 dm8_2 2074.26  $ dielectric cell, corner 30 GHz
Cdm8_2 dm8_2 n8 2.55762e-15
* -- bulk delay: lossless line per side, 50 ohm, rel=10 (fewer breakpoints)
Tp p8 0 outp 0 z0=50 td=1.1e-10 rel=10
Tn n8 0 outn 0 z0=50 td=1.1e-10 rel=10
.ends channel
