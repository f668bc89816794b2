`timescale 1ps/1ps
// Phase alignment loop

module align_loop (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [6:0] start_code,
    input  logic       early,
    input  logic [7:0] lock_reversals,
    output logic [6:0] code,
    output logic       locked,
    output logic [6:0] trained,
    output logic       trained_valid
);
    logic [3:0]  taken;
    logic [4:0]  votes, votes_next;
    logic        last_up, have_last;
    logic [7:0]  reversals, reversals_next;
    logic        update, up;
    logic [6:0]  code_next;

    // Mean of a block of 64 updates, as offsets from the code at its start so the wrap cancels
    logic [6:0]  base;
    logic [5:0]  block;
    logic signed [7:0]  offset, offset_next;
    logic signed [13:0] sum, sum_next, rounded;

    // Vote on sixteen decisions, a tie moves nothing
    assign votes_next = votes + early;
    assign update     = en && taken == 4'd15 && votes_next != 5'd8;
    assign up         = votes_next > 5'd8;
    assign code_next  = up ? code + 7'd1 : code - 7'd1;

    assign reversals_next = (have_last && up != last_up && reversals != 8'hFF)
                          ? reversals + 8'd1 : reversals;
    assign offset_next = up ? offset + 8'sd1 : offset - 8'sd1;
    assign sum_next    = sum + {{6{offset_next[7]}}, offset_next};
    assign rounded     = (sum_next + 14'sd32) >>> 6;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code          <= '0;
            taken         <= '0;
            votes         <= '0;
            last_up       <= 1'b0;
            have_last     <= 1'b0;
            reversals     <= '0;
            locked        <= 1'b0;
            base          <= '0;
            block         <= '0;
            offset        <= '0;
            sum           <= '0;
            trained       <= '0;
            trained_valid <= 1'b0;
        end else if (!en) begin
            // Open loop: follow the start code and forget the history
            code          <= start_code;
            taken         <= '0;
            votes         <= '0;
            have_last     <= 1'b0;
            reversals     <= '0;
            locked        <= 1'b0;
            trained_valid <= 1'b0;
        end else begin
            taken <= taken + 4'd1;
            votes <= taken == 4'd15 ? 5'd0 : votes_next;

            if (update) begin
                code      <= code_next;
                last_up   <= up;
                have_last <= 1'b1;
                reversals <= reversals_next;

                if (!locked) begin
                    // Start the first block at lock
                    if (reversals_next >= lock_reversals) begin
                        locked <= 1'b1;
                        base   <= code_next;
                        block  <= '0;
                        offset <= '0;
                        sum    <= '0;
                    end
                end else if (block == 6'd63) begin
                    trained       <= base + rounded[6:0];
                    trained_valid <= 1'b1;
                    base          <= code_next;
                    block         <= '0;
                    offset        <= '0;
                    sum           <= '0;
                end else begin
                    block  <= block + 6'd1;
                    offset <= offset_next;
                    sum    <= sum_next;
                end
            end
        end
    end
endmodule
