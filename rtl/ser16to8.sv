`timescale 1ps/1ps
// ser16to8: the 16:8 stage at 2 GHz, between the word domain and the two CMOS 4:1 muxes.
//
// d[2k] feeds mux E window k (even bits), d[2k+1] feeds mux O window k (odd bits),
// k = 0..3. Window k runs from ck_k's rise to ck_(k+1)'s rise (ck90 and ck270 lie
// 125 ps after ck0 and ck180). In each 2 GHz cycle d[i] carries bit i of the current
// group of eight, so the pad order is w0 E, w0 O, w1 E, w1 O, ... = bits 0..7 of the group.
// A word's bits 0..7 go out in the first 2 GHz cycle, 8..15 in the second.
//
// Launch (design review R2): d[3:0] (windows 0-1) change on ck180's rise, d[7:4]
// (windows 2-3) on ck0's rise, so each input is steady through its window:
//   ck180 rise at T-250 ps -> d[3:0] steady over [T-250+tco, T+250), windows 0-1 = [T, T+250)
//   ck0 rise at T          -> d[7:4] steady over [T+tco, T+500),     windows 2-3 = [T+250, T+500)
// Each launch belongs to the window that opens next.
//
// Word domain: word_clk = ck0 / 2, so word_clk rises on one ck0 rise (edge A) and
// falls on the next (edge B). word_clk is read as data on ck0: its value just before
// a ck0 rise is 0 at edge A and 1 at edge B. The word is captured at edge B, half a
// word period from its own launch at edge A (500 ps of setup and of hold).
//
// Pipeline, for a word W launched by the word domain at word_clk's rise (edge A, time 0):
//     500 ps  edge B       wreg <= W
//     750 ps  ck180 rise   d[3:0] <= W[3:0]
//    1000 ps  edge A       d[7:4] <= W[7:4]     cycle of bits 0..7 opens (window 0)
//    1250 ps  ck180 rise   d[3:0] <= W[11:8]
//    1500 ps  edge B       d[7:4] <= W[15:12]   cycle of bits 8..15 opens; wreg <= next word
// Latency: one word-clock period (1000 ps, two ck0 cycles) from the word_clk rise that
// launches a word to the opening of window 0 for its bit 0. Bits 0..7 go out in the
// 2 GHz cycle that starts at the next word_clk rise, bits 8..15 in the one that starts
// at the following word_clk fall.
//
// Reset: synchronous, active low, seen by both clock domains; d is 0 in reset.
module ser16to8 (
    input  logic        ck0,
    input  logic        ck180,
    input  logic        word_clk,
    input  logic        rst_n,
    input  logic [15:0] word,
    output logic [7:0]  d
);
    logic [15:0] wreg;     // the word being sent, captured at edge B
    logic        hi_half;  // 1: the next ck180 launch carries bits 8..11
    logic [3:0]  d_lo;     // d[3:0], windows 0-1, ck180 domain
    logic [3:0]  d_hi;     // d[7:4], windows 2-3, ck0 domain

    always_ff @(posedge ck0) begin
        if (!rst_n) begin
            wreg    <= '0;
            hi_half <= 1'b0;
            d_hi    <= '0;
        end else if (word_clk) begin       // edge B: word_clk falls here
            wreg    <= word;
            hi_half <= 1'b0;
            d_hi    <= wreg[15:12];
        end else begin                     // edge A: word_clk rises here
            hi_half <= 1'b1;
            d_hi    <= wreg[7:4];
        end
    end

    // Half-cycle paths (250 ps) from wreg and hi_half in the ck0 domain.
    always_ff @(posedge ck180) begin
        if (!rst_n)
            d_lo <= '0;
        else
            d_lo <= hi_half ? wreg[11:8] : wreg[3:0];
    end

    assign d = {d_hi, d_lo};
endmodule
