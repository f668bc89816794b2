`timescale 1ps/1ps
// Phase alignment loop

module align_loop #(
    parameter logic [6:0] RESET_CODE = 7'd0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       word_en,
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
    logic        decided, vote_up, applied;
    logic        last_up, have_last;
    logic [7:0]  reversals;

    // Mean of a block of 64 updates, as offsets from the code at its start so the wrap cancels
    logic [6:0]  base, block_base;
    logic [5:0]  block;
    logic signed [7:0]  offset;
    logic signed [13:0] sum, block_sum, rounded;
    logic        block_done, mean_ready;

    assign votes_next = votes + early;

    // An update comes every sixteen words, so each one runs through a pipeline of one word a
    // stage: vote, move the code, count it into the block, round the mean, add the base.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code          <= RESET_CODE;
            taken         <= '0;
            votes         <= '0;
            decided       <= 1'b0;
            vote_up       <= 1'b0;
            applied       <= 1'b0;
            last_up       <= 1'b0;
            have_last     <= 1'b0;
            reversals     <= '0;
            locked        <= 1'b0;
            base          <= '0;
            block_base    <= '0;
            block         <= '0;
            offset        <= '0;
            sum           <= '0;
            block_sum     <= '0;
            block_done    <= 1'b0;
            rounded       <= '0;
            mean_ready    <= 1'b0;
            trained       <= '0;
            trained_valid <= 1'b0;
        end else if (word_en && !en) begin
            // Open loop: follow the start code and forget the history
            code          <= start_code;
            taken         <= '0;
            votes         <= '0;
            decided       <= 1'b0;
            applied       <= 1'b0;
            have_last     <= 1'b0;
            reversals     <= '0;
            locked        <= 1'b0;
            block_done    <= 1'b0;
            mean_ready    <= 1'b0;
            trained_valid <= 1'b0;
        end else if (word_en) begin
            // Vote on sixteen decisions, a tie moves nothing
            taken   <= taken + 4'd1;
            votes   <= taken == 4'd15 ? 5'd0 : votes_next;
            decided <= taken == 4'd15 && votes_next != 5'd8;
            vote_up <= votes_next > 5'd8;

            // Move the code by one
            applied <= decided;
            if (decided) begin
                code      <= vote_up ? code + 7'd1 : code - 7'd1;
                last_up   <= vote_up;
                have_last <= 1'b1;
                if (have_last && vote_up != last_up && reversals != 8'hFF)
                    reversals <= reversals + 8'd1;
                if (locked)
                    offset <= vote_up ? offset + 8'sd1 : offset - 8'sd1;
            end

            // Count the moved code into the block, the first block starting at lock
            block_done <= 1'b0;
            if (applied) begin
                if (!locked) begin
                    if (reversals >= lock_reversals) begin
                        locked <= 1'b1;
                        base   <= code;
                        block  <= '0;
                        offset <= '0;
                        sum    <= '0;
                    end
                end else if (block == 6'd63) begin
                    block_sum  <= sum + {{6{offset[7]}}, offset};
                    block_base <= base;
                    block_done <= 1'b1;
                    base       <= code;
                    block      <= '0;
                    offset     <= '0;
                    sum        <= '0;
                end else begin
                    block <= block + 6'd1;
                    sum   <= sum + {{6{offset[7]}}, offset};
                end
            end

            // Round the mean, then add it to the block's base
            mean_ready <= block_done;
            if (block_done)
                rounded <= (block_sum + 14'sd32) >>> 6;
            if (mean_ready) begin
                trained       <= block_base + rounded[6:0];
                trained_valid <= 1'b1;
            end
        end
    end
endmodule
