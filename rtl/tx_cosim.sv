`timescale 1ps/1ps
// Co-simulation wrapper for ngspice d_cosim

module tx_cosim #(
    // Slowest clock-to-output of d[7:0] and of the code bus in the routed logic, rounded up:
    // 184.55 and 214.07 ps at the slow corner with the 5 % derate (flow at 3576557)
    parameter int TCO_D_PS    = 185,
    parameter int TCO_CODE_PS = 215,
    parameter int MANUAL      = 0,
    parameter int MAN_PI      = 0,
    parameter int MAN_DCC     = 8,
    parameter int PRBS_ORDER  = 7,
    parameter int BIAS_WAIT   = 1000
) (
    input  logic [5:0]  ain,
    output logic [28:0] dout
);
    logic ck0, ck180, rst_n, early, smp_q, smp_ck;
    assign {smp_ck, smp_q, early, rst_n, ck180, ck0} = ain;

    logic        word_clk;
    logic [15:0] prdata;
    logic [7:0]  d;
    logic [8:0]  status;
    logic [6:0]  pi_code;
    logic [4:0]  dcc;

    // No register bus: the bring-up values are tx_core's reset values
    tx_core #(
        .MANUAL(MANUAL), .MAN_PI(MAN_PI), .MAN_DCC(MAN_DCC), .PRBS_ORDER(PRBS_ORDER),
        .BIAS_WAIT(BIAS_WAIT)
    ) u_core (
        .ck2({ck180, ck0}), .rst_n(rst_n), .word(16'h0000), .word_clk(word_clk),
        .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(8'h00), .pwdata(16'h0000),
        .prdata(prdata), .early(early), .smp_q(smp_q), .smp_ck(smp_ck),
        .d(d), .pi_code(pi_code), .dcc(dcc), .status(status)
    );

    initial begin
        if (TCO_D_PS <= 0 || TCO_CODE_PS <= 0)
            $fatal(1, "TCO_D_PS and TCO_CODE_PS must be positive");
        if (MAN_PI < 0 || MAN_PI > 127 || MAN_DCC < 0 || MAN_DCC > 16)
            $fatal(1, "MAN_PI must lie in 0..127 and MAN_DCC in 0..16");
        if (PRBS_ORDER != 7 && PRBS_ORDER != 15 && PRBS_ORDER != 31)
            $fatal(1, "PRBS_ORDER must be 7, 15 or 31");
        if (BIAS_WAIT < 0 || BIAS_WAIT > 65535)
            $fatal(1, "BIAS_WAIT must lie in 0..65535");
    end

    cosim_outputs #(.TCO_D_PS(TCO_D_PS), .TCO_CODE_PS(TCO_CODE_PS)) u_out (
        .status(status), .word_clk(word_clk), .pi_code(pi_code), .dcc(dcc), .d(d), .dout(dout)
    );
endmodule

// Output vector of the co-simulation wrappers
module cosim_outputs #(
    parameter int TCO_D_PS    = 179,
    parameter int TCO_CODE_PS = 219
) (
    input  logic [8:0]  status,
    input  logic        word_clk,
    input  logic [6:0]  pi_code,
    input  logic [4:0]  dcc,
    input  logic [7:0]  d,
    output logic [28:0] dout
);
    // Delay the code bus by TCO_CODE_PS and every other output by TCO_D_PS, as transport delays.
    // status[8] (smp_lost) stays inside, so the output vector keeps its 29 bits.
    logic [11:0] code_now, code_out;
    logic [16:0] rest_now, rest_out;
    assign code_now = {pi_code, dcc};
    assign rest_now = {status[7:0], word_clk, d};
    always @(code_now)
        code_out <= #(TCO_CODE_PS) code_now;
    always @(rest_now)
        rest_out <= #(TCO_D_PS) rest_now;

    assign dout = {rest_out[16:8], code_out, rest_out[7:0]};
endmodule
