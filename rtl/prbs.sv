`timescale 1ps/1ps
// prbs: PRBS7 generator (x^7 + x^6 + 1), sixteen bits a word-clock cycle.
//
// Sequence: b[n] = b[n-6] ^ b[n-7], seed b[0..6] = 1 (the all-ones state).
// Word k holds b[16k .. 16k+15]; word bit 0 is the earlier bit, sent first.
// The period is 127 bits. PRBS15 and PRBS31 come later.
//
// Synchronous active-low reset: state back to the seed, word to zero. With en
// low the word and state hold. The first enabled edge after reset gives b[0..15].
module prbs (
    input  logic        word_clk,
    input  logic        rst_n,
    input  logic        en,
    output logic [15:0] word
);
    localparam logic [6:0] SEED = 7'h7F;

    // s[j] = b[n+j]: the next seven bits of the sequence.
    logic [6:0]  s;
    logic [22:0] b;    // the next 16 bits and the 7 after them

    always_comb begin
        b[6:0] = s;
        for (int i = 7; i < 23; i++)
            b[i] = b[i-6] ^ b[i-7];
    end

    always_ff @(posedge word_clk) begin
        if (!rst_n) begin
            s    <= SEED;
            word <= '0;
        end else if (en) begin
            word <= b[15:0];
            s    <= b[22:16];
        end
    end
endmodule
