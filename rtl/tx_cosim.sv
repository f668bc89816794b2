`timescale 1ps/1ps
// Co-simulation wrapper for ngspice d_cosim

module tx_cosim #(
    // Slowest clock-to-output of d[7:0] in the routed logic, 162.7 ps rounded up: the flow
    // bench's run at 93289bf, timed by OpenSTA at the slow corner (SS libraries) at f9c6946
    parameter int TCO_PS  = 163,
    parameter int MANUAL  = 0,
    parameter int MAN_PI  = 0,
    parameter int MAN_DCC = 8,
    parameter int BIAS_WAIT = 0
) (
    input  logic [5:0]  ain,
    output logic [28:0] dout
);
    logic ck0, ck180, rst_n, early, smp_q, smp_ck;
    assign {smp_ck, smp_q, early, rst_n, ck180, ck0} = ain;

    logic        word_clk;
    logic        psel, penable, pwrite;
    logic [7:0]  paddr;
    logic [15:0] pwdata, prdata;
    logic [7:0]  d, status;
    logic [6:0]  core_pi;
    logic [4:0]  core_dcc;

    tx_core u_core (
        .ck2({ck180, ck0}), .rst_n(rst_n), .word(16'h0000), .word_clk(word_clk),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .early(early), .smp_q(smp_q), .smp_ck(smp_ck),
        .d(d), .pi_code(core_pi), .dcc(core_dcc), .status(status)
    );

    initial begin
        if (TCO_PS <= 0) $fatal(1, "TCO_PS must be positive");
        if (MAN_PI < 0 || MAN_PI > 127 || MAN_DCC < 0 || MAN_DCC > 16)
            $fatal(1, "MAN_PI must lie in 0..127 and MAN_DCC in 0..16");
    end

    // Bring-up script: manual codes and PRBS7, or a short bias wait, written right after reset
    task automatic apb_write(input logic [7:0] addr, input logic [15:0] data);
        @(posedge word_clk);
        psel    <= 1'b1;
        penable <= 1'b0;
        pwrite  <= 1'b1;
        paddr   <= addr;
        pwdata  <= data;
        @(posedge word_clk);
        penable <= 1'b1;
        @(posedge word_clk);
        psel    <= 1'b0;
        penable <= 1'b0;
        pwrite  <= 1'b0;
    endtask

    initial begin
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
        paddr   = '0;
        pwdata  = '0;
        if (MANUAL != 0 || BIAS_WAIT != 0) begin
            wait (rst_n === 1'b1);
            // Wait out the reset synchronisers of the ck0 and word domains
            repeat (3) @(posedge word_clk);
        end
        if (MANUAL != 0) begin
            apb_write(8'h04, 16'(MAN_PI));
            apb_write(8'h08, 16'(MAN_DCC));
            apb_write(8'h00, 16'h0001);
        end else if (BIAS_WAIT != 0) begin
            apb_write(8'h10, 16'(BIAS_WAIT));
        end
    end

    // Hold the manual codes until the core drives the same codes from its registers
    logic       released;
    logic [6:0] pi_out;
    logic [4:0] dcc_out;

    initial released = MANUAL == 0;
    always @(posedge ck180)
        if (status[3] && core_pi == 7'(MAN_PI) && core_dcc == 5'(MAN_DCC))
            released <= 1'b1;

    assign pi_out  = released ? core_pi : 7'(MAN_PI);
    assign dcc_out = released ? core_dcc : 5'(MAN_DCC);

    // Every output is delayed by TCO_PS as a transport delay
    logic [28:0] dout_now;
    assign dout_now = {status, word_clk, pi_out, dcc_out, d};
    always @(dout_now)
        dout <= #(TCO_PS) dout_now;
endmodule
