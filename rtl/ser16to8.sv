`timescale 1ps/1ps
// 16:8 serialiser

module ser16to8 (
    input  logic        ck0,
    input  logic        ck180,
    input  logic        rst_n,
    input  logic        word_en,
    input  logic [15:0] word,
    output logic [7:0]  d
);
    logic [15:0] wreg;
    logic        hi_half;
    logic [3:0]  d_lo;
    logic [3:0]  d_hi;

    // d[2k] feeds mux E window k and d[2k+1] mux O window k. Windows 2-3 (d[7:4]) launch on
    // ck0's rise and windows 0-1 (d[3:0]) on ck180's, so each input is steady through its
    // window. The word is taken on the ck0 rises between word enables, half a word period
    // after its launch.
    always_ff @(posedge ck0 or negedge rst_n) begin
        if (!rst_n) begin
            wreg    <= '0;
            hi_half <= 1'b0;
            d_hi    <= '0;
        end else if (!word_en) begin
            // take the next word, and bits 12 to 15 of this one
            wreg    <= word;
            hi_half <= 1'b0;
            d_hi    <= wreg[15:12];
        end else begin
            // bits 4 to 7 now, 8 to 11 on the next ck180
            hi_half <= 1'b1;
            d_hi    <= wreg[7:4];
        end
    end

    // Half-cycle paths of 250 ps from the ck0 registers
    always_ff @(posedge ck180 or negedge rst_n) begin
        if (!rst_n)
            d_lo <= '0;
        else
            d_lo <= hi_half ? wreg[11:8] : wreg[3:0];
    end

    assign d = {d_hi, d_lo};
endmodule
