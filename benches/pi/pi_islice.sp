* Interpolator bench: slice I' alone
* Slice Q' is the same circuit one quadrant on, so slice I' covers every code of both slices.
* Built from the cell's own pi_slice and pi_ctl; slice Q' stays as a gate load on the nets
* that both slices share.

* ---- gate load of one slice on the shared nets: each net carries as many fins of n and p
* gate as a pi_slice puts on it, as one device of each kind with its channel at its rail
.subckt pi_sliceload sx sxb sy syb u0 u1 u2 u3 u4 u5 u6 u7 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7
+ f0 f1 vddd vss
Nld_sx vss sx vss vss nmos_lvt l=20n nfin=2
Nldp_sx vddd sx vddd vddd pmos_lvt l=20n nfin=2
Nld_sxb vss sxb vss vss nmos_lvt l=20n nfin=2
Nldp_sxb vddd sxb vddd vddd pmos_lvt l=20n nfin=2
Nld_sy vss sy vss vss nmos_lvt l=20n nfin=2
Nldp_sy vddd sy vddd vddd pmos_lvt l=20n nfin=2
Nld_syb vss syb vss vss nmos_lvt l=20n nfin=2
Nldp_syb vddd syb vddd vddd pmos_lvt l=20n nfin=2
Nld_u0 vss u0 vss vss nmos_lvt l=20n nfin=2
Nldp_u0 vddd u0 vddd vddd pmos_lvt l=20n nfin=2
Nld_u1 vss u1 vss vss nmos_lvt l=20n nfin=2
Nldp_u1 vddd u1 vddd vddd pmos_lvt l=20n nfin=2
Nld_u2 vss u2 vss vss nmos_lvt l=20n nfin=2
Nldp_u2 vddd u2 vddd vddd pmos_lvt l=20n nfin=2
Nld_u3 vss u3 vss vss nmos_lvt l=20n nfin=2
Nldp_u3 vddd u3 vddd vddd pmos_lvt l=20n nfin=2
Nld_u4 vss u4 vss vss nmos_lvt l=20n nfin=2
Nldp_u4 vddd u4 vddd vddd pmos_lvt l=20n nfin=2
Nld_u5 vss u5 vss vss nmos_lvt l=20n nfin=2
Nldp_u5 vddd u5 vddd vddd pmos_lvt l=20n nfin=2
Nld_u6 vss u6 vss vss nmos_lvt l=20n nfin=2
Nldp_u6 vddd u6 vddd vddd pmos_lvt l=20n nfin=2
Nld_u7 vss u7 vss vss nmos_lvt l=20n nfin=2
Nldp_u7 vddd u7 vddd vddd pmos_lvt l=20n nfin=2
Nld_ub0 vss ub0 vss vss nmos_lvt l=20n nfin=2
Nldp_ub0 vddd ub0 vddd vddd pmos_lvt l=20n nfin=2
Nld_ub1 vss ub1 vss vss nmos_lvt l=20n nfin=2
Nldp_ub1 vddd ub1 vddd vddd pmos_lvt l=20n nfin=2
Nld_ub2 vss ub2 vss vss nmos_lvt l=20n nfin=2
Nldp_ub2 vddd ub2 vddd vddd pmos_lvt l=20n nfin=2
Nld_ub3 vss ub3 vss vss nmos_lvt l=20n nfin=2
Nldp_ub3 vddd ub3 vddd vddd pmos_lvt l=20n nfin=2
Nld_ub4 vss ub4 vss vss nmos_lvt l=20n nfin=2
Nldp_ub4 vddd ub4 vddd vddd pmos_lvt l=20n nfin=2
Nld_ub5 vss ub5 vss vss nmos_lvt l=20n nfin=2
Nldp_ub5 vddd ub5 vddd vddd pmos_lvt l=20n nfin=2
Nld_ub6 vss ub6 vss vss nmos_lvt l=20n nfin=2
Nldp_ub6 vddd ub6 vddd vddd pmos_lvt l=20n nfin=2
Nld_ub7 vss ub7 vss vss nmos_lvt l=20n nfin=2
Nldp_ub7 vddd ub7 vddd vddd pmos_lvt l=20n nfin=2
Nld_f0 vss f0 vss vss nmos_lvt l=20n nfin=4
Nld_f1 vss f1 vss vss nmos_lvt l=20n nfin=8
.ends pi_sliceload

.subckt pi_islice i_p i_n q_p q_n c6 c5 c4 c3 c2 c1 c0 ck0 ck180 vddd vss
XsI q_n i_p q_p i_n sx sxb sy syb u0 u1 u2 u3 u4 u5 u6 u7 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7
+ f0 f1 ck0 ck180 tapi vddd vss pi_slice
Xctl c6 c5 c4 c3 c2 c1 c0 tapi sx sxb sy syb u0 u1 u2 u3 u4 u5 u6 u7
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 f0 f1 vddd vss pi_ctl
Xqld sx sxb sy syb u0 u1 u2 u3 u4 u5 u6 u7 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 f0 f1 vddd vss
+ pi_sliceload
Cw_ck0 ck0 vss {0.15f*cap_scale*wire_scale}
Cw_ck180 ck180 vss {0.15f*cap_scale*wire_scale}
.ends pi_islice
