// Made-up case for tests/unit/test_flow.py, in the form of the final netlist that flow/flow.py reads
module tx_core (ck2, d);
 input [1:0] ck2;
 output [7:0] d;

 DFFHQNx1_ASAP7_75t_L \u_ser.d_lo[0]$_SDFF_PN0_  (.CLK(ck2[1]),
    .D(_000_),
    .QN(_001_));
 INVx1_ASAP7_75t_L _100_ (.A(_001_),
    .Y(d[0]));
 BUFx8_ASAP7_75t_L clkbuf_0_ck2_1_ (.A(ck2[1]),
    .Y(clknet_0_ck2_1_));
endmodule
