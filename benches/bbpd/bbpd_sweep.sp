* bbpd vernier sweep: ckr's rise walks across ck_p's rising mid-point, one step a rise.
* Written by bbpd_tb.py with the timing filled in.
.param res_scale=1 cap_scale=1 wire_scale=1 wire_scale_group=1
{includes}
* ideal complementary 8 GHz clock, 20 ps 10-90 % edges (as clkbuf8's ck_p/ck_n)
Vckp ck_p 0 PULSE(0 {{vdd}} {td} {tr} {tr} {pw} {per})
Vckn ck_n 0 PULSE({{vdd}} 0 {td} {tr} {tr} {pw} {per})
* replica mux q: 1,0,1,0 CMOS stream, rising every per_r
Vckr ckr 0 PULSE(0 {{vdd}} {td_r} {tr} {tr} {pw_r} {per_r})
Vdd vddd 0 {{vdd}}
* block-to-block net loads, as top/tx_lane.sp gives them
Cckp ck_p 0 {{1f*cap_scale*wire_scale}}
Cckn ck_n 0 {{1f*cap_scale*wire_scale}}
Cckr ckr 0 {{1f*cap_scale*wire_scale}}
Cear early 0 {{1f*cap_scale*wire_scale}}
X1 ckr ck_p ck_n early vddd 0 bbpd
.control
set num_threads=1
tran {tstep} {tstop}
let ivdd = i(Vdd)
wrdata {out} v(ckr) v(ck_p) v(early) ivdd
echo "analysis done"
.endc
.end
