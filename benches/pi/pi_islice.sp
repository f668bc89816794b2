* Interpolator bench: slice I' alone
* Slice Q' is the same circuit one quadrant on, so slice I' covers every code of both slices.
* Built from the cell's own pi_slice and pi_ctl; slice Q' stays as a gate load on the nets
* that both slices share.

* ---- gate load of one slice on the shared nets: each net carries as many fins of n and p
* gate as a pi_slice puts on it, as one device of each kind with its channel at its rail
.subckt pi_sliceload sx sxb sy syb xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7
+ yp0 yp1 yp2 yp3 yp4 yp5 yp6 yp7 yn0 yn1 yn2 yn3 yn4 yn5 yn6 yn7
+ f0 f1 vddd vss
Nld_sx vss sx vss vss nmos_lvt l=20n nfin=2
Nldp_sx vddd sx vddd vddd pmos_lvt l=20n nfin=2
Nld_sxb vss sxb vss vss nmos_lvt l=20n nfin=2
Nldp_sxb vddd sxb vddd vddd pmos_lvt l=20n nfin=2
Nld_sy vss sy vss vss nmos_lvt l=20n nfin=2
Nldp_sy vddd sy vddd vddd pmos_lvt l=20n nfin=2
Nld_syb vss syb vss vss nmos_lvt l=20n nfin=2
Nldp_syb vddd syb vddd vddd pmos_lvt l=20n nfin=2
Nldp_xp0 vddd xp0 vddd vddd pmos_lvt l=20n nfin=2
Nld_xn0 vss xn0 vss vss nmos_lvt l=20n nfin=2
Nldp_yp0 vddd yp0 vddd vddd pmos_lvt l=20n nfin=2
Nld_yn0 vss yn0 vss vss nmos_lvt l=20n nfin=2
Nldp_xp1 vddd xp1 vddd vddd pmos_lvt l=20n nfin=2
Nld_xn1 vss xn1 vss vss nmos_lvt l=20n nfin=2
Nldp_yp1 vddd yp1 vddd vddd pmos_lvt l=20n nfin=2
Nld_yn1 vss yn1 vss vss nmos_lvt l=20n nfin=2
Nldp_xp2 vddd xp2 vddd vddd pmos_lvt l=20n nfin=2
Nld_xn2 vss xn2 vss vss nmos_lvt l=20n nfin=2
Nldp_yp2 vddd yp2 vddd vddd pmos_lvt l=20n nfin=2
Nld_yn2 vss yn2 vss vss nmos_lvt l=20n nfin=2
Nldp_xp3 vddd xp3 vddd vddd pmos_lvt l=20n nfin=2
Nld_xn3 vss xn3 vss vss nmos_lvt l=20n nfin=2
Nldp_yp3 vddd yp3 vddd vddd pmos_lvt l=20n nfin=2
Nld_yn3 vss yn3 vss vss nmos_lvt l=20n nfin=2
Nldp_xp4 vddd xp4 vddd vddd pmos_lvt l=20n nfin=2
Nld_xn4 vss xn4 vss vss nmos_lvt l=20n nfin=2
Nldp_yp4 vddd yp4 vddd vddd pmos_lvt l=20n nfin=2
Nld_yn4 vss yn4 vss vss nmos_lvt l=20n nfin=2
Nldp_xp5 vddd xp5 vddd vddd pmos_lvt l=20n nfin=2
Nld_xn5 vss xn5 vss vss nmos_lvt l=20n nfin=2
Nldp_yp5 vddd yp5 vddd vddd pmos_lvt l=20n nfin=2
Nld_yn5 vss yn5 vss vss nmos_lvt l=20n nfin=2
Nldp_xp6 vddd xp6 vddd vddd pmos_lvt l=20n nfin=2
Nld_xn6 vss xn6 vss vss nmos_lvt l=20n nfin=2
Nldp_yp6 vddd yp6 vddd vddd pmos_lvt l=20n nfin=2
Nld_yn6 vss yn6 vss vss nmos_lvt l=20n nfin=2
Nldp_xp7 vddd xp7 vddd vddd pmos_lvt l=20n nfin=2
Nld_xn7 vss xn7 vss vss nmos_lvt l=20n nfin=2
Nldp_yp7 vddd yp7 vddd vddd pmos_lvt l=20n nfin=2
Nld_yn7 vss yn7 vss vss nmos_lvt l=20n nfin=2
Nld_f0 vss f0 vss vss nmos_lvt l=20n nfin=4
Nld_f1 vss f1 vss vss nmos_lvt l=20n nfin=8
.ends pi_sliceload

.subckt pi_islice i_p i_n q_p q_n c6 c5 c4 c3 c2 c1 c0 ck0 ck180 vddd vss
XsI q_n i_p q_p i_n sx sxb sy syb xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7
+ yp0 yp1 yp2 yp3 yp4 yp5 yp6 yp7 yn0 yn1 yn2 yn3 yn4 yn5 yn6 yn7
+ f0 f1 ck0 ck180 tapi vddd vss pi_slice
Xctl c6 c5 c4 c3 c2 c1 c0 tapi sx sxb sy syb xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7
+ yp0 yp1 yp2 yp3 yp4 yp5 yp6 yp7 yn0 yn1 yn2 yn3 yn4 yn5 yn6 yn7
+ f0 f1 vddd vss pi_ctl
Xqld sx sxb sy syb xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7
+ yp0 yp1 yp2 yp3 yp4 yp5 yp6 yp7 yn0 yn1 yn2 yn3 yn4 yn5 yn6 yn7
+ f0 f1 vddd vss pi_sliceload
Cw_ck0 ck0 vss {0.15f*cap_scale*wire_scale}
Cw_ck180 ck180 vss {0.15f*cap_scale*wire_scale}
.ends pi_islice
