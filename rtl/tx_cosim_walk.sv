`timescale 1ps/1ps
// Co-simulation wrapper with one MAN_PI write

module tx_cosim_walk #(
    parameter int TCO_D_PS    = 179,
    parameter int TCO_CODE_PS = 219,
    parameter int MANUAL      = 1,
    parameter int MAN_PI      = 66,
    parameter int MAN_DCC     = 8,
    parameter int PRBS_ORDER  = 7,
    parameter int BIAS_WAIT   = 1000,
    // Word cycles after reset's release before the write's setup phase, and the code written
    parameter int WRITE_WORDS = 1,
    parameter int WRITE_PI    = 62
) (
    input  logic [5:0]  ain,
    output logic [28:0] dout
);
    localparam logic [7:0] MAN_PI_ADDR = 8'h04;

    logic ck0, ck180, rst_n, early, smp_q, smp_ck;
    assign {smp_ck, smp_q, early, rst_n, ck180, ck0} = ain;

    logic        word_clk;
    logic        psel, penable, pwrite;
    logic [7:0]  paddr;
    logic [15:0] pwdata, prdata;
    logic [7:0]  d;
    logic [8:0]  status;
    logic [6:0]  pi_code;
    logic [4:0]  dcc;

    tx_core #(
        .MANUAL(MANUAL), .MAN_PI(MAN_PI), .MAN_DCC(MAN_DCC), .PRBS_ORDER(PRBS_ORDER),
        .BIAS_WAIT(BIAS_WAIT)
    ) u_core (
        .ck2({ck180, ck0}), .rst_n(rst_n), .word(16'h0000), .word_clk(word_clk),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .early(early), .smp_q(smp_q), .smp_ck(smp_ck),
        .d(d), .pi_code(pi_code), .dcc(dcc), .status(status)
    );

    initial begin
        if (TCO_D_PS <= 0 || TCO_CODE_PS <= 0)
            $fatal(1, "TCO_D_PS and TCO_CODE_PS must be positive");
        if (MAN_PI < 0 || MAN_PI > 127 || WRITE_PI < 0 || WRITE_PI > 127)
            $fatal(1, "MAN_PI and WRITE_PI must lie in 0..127");
        if (MAN_DCC < 0 || MAN_DCC > 16)
            $fatal(1, "MAN_DCC must lie in 0..16");
        if (WRITE_WORDS < 0 || WRITE_WORDS > 65535)
            $fatal(1, "WRITE_WORDS must lie in 0..65535");
    end

    // APB master on word_clk: count word cycles, then setup, access and idle. word_clk rises on
    // the ck0 rises where the word domain samples, so each phase is held one whole word cycle.
    logic [16:0] words;
    always_ff @(posedge word_clk or negedge rst_n) begin
        if (!rst_n) begin
            words   <= '0;
            psel    <= 1'b0;
            penable <= 1'b0;
            pwrite  <= 1'b0;
            paddr   <= '0;
            pwdata  <= '0;
        end else begin
            if (words <= 17'(WRITE_WORDS) + 17'd1)
                words <= words + 17'd1;
            psel    <= words == 17'(WRITE_WORDS) || words == 17'(WRITE_WORDS) + 17'd1;
            penable <= words == 17'(WRITE_WORDS) + 17'd1;
            pwrite  <= 1'b1;
            paddr   <= MAN_PI_ADDR;
            pwdata  <= 16'(WRITE_PI);
        end
    end

    cosim_outputs #(.TCO_D_PS(TCO_D_PS), .TCO_CODE_PS(TCO_CODE_PS)) u_out (
        .status(status), .word_clk(word_clk), .pi_code(pi_code), .dcc(dcc), .d(d), .dout(dout)
    );
endmodule
