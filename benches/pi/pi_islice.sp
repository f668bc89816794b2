* Interpolator bench: slice I' alone
* Slice Q' is the same circuit one quadrant on, so slice I' covers every code of both slices.
* Built from the cell's own pi_slice and pi_ctl; slice Q' stays as gate load on the nets that
* both slices share. The quadrature inputs carry slice I' alone, which moves every edge alike.

* ---- load of one pi_slice on the shared nets: the fins of n and p gate it puts on each net, as
* one device of each kind with its channel at its rail
.subckt pi_sliceload sx sxb sy syb lx lxb u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15 f0n vddd vss
* bank polarities: two transmission gates a net
Nld_sx vss sx vss vss nmos_lvt l=20n nfin=2
Nldp_sx vddd sx vddd vddd pmos_lvt l=20n nfin=2
Nld_sxb vss sxb vss vss nmos_lvt l=20n nfin=2
Nldp_sxb vddd sxb vddd vddd pmos_lvt l=20n nfin=2
Nld_sy vss sy vss vss nmos_lvt l=20n nfin=2
Nldp_sy vddd sy vddd vddd pmos_lvt l=20n nfin=2
Nld_syb vss syb vss vss nmos_lvt l=20n nfin=2
Nldp_syb vddd syb vddd vddd pmos_lvt l=20n nfin=2
* lead select: one window gate in each of the two nodes
Nld_lx vss lx vss vss nmos_lvt l=20n nfin=4
Nldp_lx vddd lx vddd vddd pmos_lvt l=20n nfin=4
Nld_lxb vss lxb vss vss nmos_lvt l=20n nfin=4
Nldp_lxb vddd lxb vddd vddd pmos_lvt l=20n nfin=4
* unit enables: one one-fin enable in each node
Nld_u0 vss u0 vss vss nmos_lvt l=20n nfin=2
Nld_u1 vss u1 vss vss nmos_lvt l=20n nfin=2
Nld_u2 vss u2 vss vss nmos_lvt l=20n nfin=2
Nld_u3 vss u3 vss vss nmos_lvt l=20n nfin=2
Nld_u4 vss u4 vss vss nmos_lvt l=20n nfin=2
Nld_u5 vss u5 vss vss nmos_lvt l=20n nfin=2
Nld_u6 vss u6 vss vss nmos_lvt l=20n nfin=2
Nld_u7 vss u7 vss vss nmos_lvt l=20n nfin=2
Nld_u8 vss u8 vss vss nmos_lvt l=20n nfin=2
Nld_u9 vss u9 vss vss nmos_lvt l=20n nfin=2
Nld_u10 vss u10 vss vss nmos_lvt l=20n nfin=2
Nld_u11 vss u11 vss vss nmos_lvt l=20n nfin=2
Nld_u12 vss u12 vss vss nmos_lvt l=20n nfin=2
Nld_u13 vss u13 vss vss nmos_lvt l=20n nfin=2
Nld_u14 vss u14 vss vss nmos_lvt l=20n nfin=2
Nld_u15 vss u15 vss vss nmos_lvt l=20n nfin=2
Nld_ub0 vss ub0 vss vss nmos_lvt l=20n nfin=2
Nld_ub1 vss ub1 vss vss nmos_lvt l=20n nfin=2
Nld_ub2 vss ub2 vss vss nmos_lvt l=20n nfin=2
Nld_ub3 vss ub3 vss vss nmos_lvt l=20n nfin=2
Nld_ub4 vss ub4 vss vss nmos_lvt l=20n nfin=2
Nld_ub5 vss ub5 vss vss nmos_lvt l=20n nfin=2
Nld_ub6 vss ub6 vss vss nmos_lvt l=20n nfin=2
Nld_ub7 vss ub7 vss vss nmos_lvt l=20n nfin=2
Nld_ub8 vss ub8 vss vss nmos_lvt l=20n nfin=2
Nld_ub9 vss ub9 vss vss nmos_lvt l=20n nfin=2
Nld_ub10 vss ub10 vss vss nmos_lvt l=20n nfin=2
Nld_ub11 vss ub11 vss vss nmos_lvt l=20n nfin=2
Nld_ub12 vss ub12 vss vss nmos_lvt l=20n nfin=2
Nld_ub13 vss ub13 vss vss nmos_lvt l=20n nfin=2
Nld_ub14 vss ub14 vss vss nmos_lvt l=20n nfin=2
Nld_ub15 vss ub15 vss vss nmos_lvt l=20n nfin=2
* fine capacitors: f0n is their channel, 110 fins a node, gate at the restored level
Nld_f0n f0n vddd f0n vss nmos_lvt l=20n nfin=220
.ends pi_sliceload

.subckt pi_islice i_p i_n q_p q_n c6 c5 c4 c3 c2 c1 c0 ck0 ck180 vddd vss
XsI q_n i_p q_p i_n sx sxb sy syb lx lxb u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15 f0n ck0 ck180 tapi vddd vss pi_slice
Xctl c6 c5 c4 c3 c2 c1 c0 tapi sx sxb sy syb lx lxb u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15 f0n vddd vss pi_ctl
Xqld sx sxb sy syb lx lxb u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15 f0n vddd vss pi_sliceload
Cw_ck0 ck0 vss {0.15f*cap_scale*wire_scale}
Cw_ck180 ck180 vss {0.15f*cap_scale*wire_scale}
.ends pi_islice
