`timescale 1ps/1ps
// tx_cosim: the data path as ngspice's d_cosim runs it on Icarus (simulation="ivlng").
// One input vector and one output vector; ivlng maps a vector port big-endian, so the
// first net in the SPICE bracket is the port's most significant bit:
//   ain  = {rst_n, ck180, ck0}       SPICE: [rst_n ck180 ck0]
//   dout = {word_clk, d[7:0]}        SPICE: [word_clk d7 d6 d5 d4 d3 d2 d1 d0]
// Inside: reset synchroniser, word_clk = ck0 / 2, PRBS7 on word_clk, ser16to8.
//
// TCO_PS is the clock-to-output delay put on every output: the routed logic's slow
// corner clock-to-output, 60 ps until the flow gives its own (design review R2).
// It is never zero. This wrapper is for simulation only; the delay is not synthesised.
module tx_cosim #(
    parameter int TCO_PS = 60
) (
    input  logic [2:0] ain,
    output logic [8:0] dout
);
    logic ck0, ck180, rst_n_pin;
    assign {rst_n_pin, ck180, ck0} = ain;

    // Reset synchroniser in the ck0 domain (rst_n from the bench is asynchronous).
    logic [2:0] rs;
    always_ff @(posedge ck0) rs <= {rs[1:0], rst_n_pin};
    logic rst_ck_n;
    assign rst_ck_n = rs[2];

    // Word clock: ck0 / 2, held low in reset.
    logic word_clk;
    always_ff @(posedge ck0) begin
        if (!rst_ck_n) word_clk <= 1'b0;
        else           word_clk <= ~word_clk;
    end

    // Word-domain reset, released two word_clk falls after the divider starts; it
    // changes only where word_clk falls, so it is steady at every word_clk rise and
    // the word domain sees two rises in reset.
    logic [1:0] rw;
    always_ff @(posedge ck0) begin
        if (!rst_ck_n)     rw <= 2'b00;
        else if (word_clk) rw <= {rw[0], 1'b1};
    end

    logic [15:0] word;
    prbs u_prbs (
        .word_clk (word_clk),
        .rst_n    (rw[1]),
        .en       (1'b1),
        .word     (word)
    );

    logic [7:0] d;
    ser16to8 u_ser (
        .ck0      (ck0),
        .ck180    (ck180),
        .word_clk (word_clk),
        .rst_n    (rst_ck_n),
        .word     (word),
        .d        (d)
    );

    assign #(TCO_PS) dout = {word_clk, d};
endmodule
