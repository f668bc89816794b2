`timescale 1ps/1ps
// PRBS generator, sixteen bits a word

module prbs #(
    parameter logic [1:0] RESET_SEL = 2'd0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [1:0]  sel,
    output logic [15:0] word
);
    localparam logic [1:0] PRBS7  = 2'd0;
    localparam logic [1:0] PRBS15 = 2'd1;
    localparam logic [1:0] PRBS31 = 2'd2;

    // s[j] is the next bit j of the sequence, and every order starts from all ones
    logic [30:0] s, start;
    logic [1:0]  sel_q;
    logic [22:0] b7;
    logic [30:0] b15;
    logic [46:0] b31;

    // Restart from the seed on a change of order, because a PRBS31 state can hold seven zeros
    assign start = sel != sel_q ? '1 : s;

    // Unroll sixteen steps of each polynomial
    always_comb begin
        b7[6:0] = start[6:0];
        for (int i = 7; i < 23; i++)
            b7[i] = b7[i-6] ^ b7[i-7];
        b15[14:0] = start[14:0];
        for (int i = 15; i < 31; i++)
            b15[i] = b15[i-14] ^ b15[i-15];
        b31[30:0] = start;
        for (int i = 31; i < 47; i++)
            b31[i] = b31[i-28] ^ b31[i-31];
    end

    // The word is read straight from the state, so the first word is there out of reset
    always_comb begin
        case (sel)
            PRBS15:  word = b15[15:0];
            PRBS31:  word = b31[15:0];
            default: word = b7[15:0];
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s     <= '1;
            sel_q <= RESET_SEL;
        end else begin
            sel_q <= sel;
            if (!en)
                s <= start;
            else case (sel)
                PRBS15:  s <= {16'h0000, b15[30:16]};
                PRBS31:  s <= b31[46:16];
                default: s <= {24'h000000, b7[22:16]};
            endcase
        end
    end
endmodule
