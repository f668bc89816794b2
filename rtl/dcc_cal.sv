`timescale 1ps/1ps
// Duty calibration

module dcc_cal #(
    parameter logic [4:0] RESET_CODE = 5'd8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        word_en,
    input  logic        follow,
    input  logic [4:0]  follow_code,
    input  logic        run,
    input  logic [3:0]  k,
    input  logic        byte_valid,
    input  logic [7:0]  byte_data,
    output logic [4:0]  code,
    output logic        busy,
    output logic        all_ones,
    output logic        pattern,
    output logic        done,
    output logic        pinned,
    output logic        dead,
    output logic [15:0] count_ones,
    output logic [15:0] count_1010,
    output logic [15:0] count_0101,
    output logic [15:0] count_samples
);
    localparam logic [4:0] CODE_MAX = 5'd16;
    localparam logic [2:0] DISCARD_BYTES = 3'd4;

    typedef enum logic [3:0] {IDLE, DISCARD, COUNT, EVAL, SIZE, DECIDE, TOTAL, WEIGH, CHECK}
        state_t;
    state_t state;

    logic        run_q;
    logic [2:0]  discarded;
    logic [12:0] bytes_needed, bytes_last;
    logic [7:0]  bytes_lo, ones_lo, ones_hi;
    logic [4:0]  bytes_hi;
    logic        bytes_carry, ones_carry;
    logic [8:0]  ones_lo_next;
    logic [15:0] ones_total;
    logic [3:0]  weight, byte_ones;
    logic        byte_taken;
    logic [3:0]  k_used;
    logic        have_prev;
    logic [4:0]  prev_code;
    logic signed [16:0] diff, prev_diff;
    logic [16:0] diff_mag, prev_mag;
    logic [15:0] three_quarters;
    logic [17:0] ones_floor, ones_x5;
    logic        out_of_band;

    // N = 97 * 2^k samples, k from 3 to 9, counted as whole bytes
    assign k_used       = k < 4'd3 ? 4'd3 : (k > 4'd9 ? 4'd9 : k);
    assign bytes_needed = 13'd97 << (k_used - 4'd3);

    // Limits of a live output. N is eight samples a byte, so a quarter of N is two a byte. The
    // all-ones count must reach 95 % of N, tested as 5 ones >= 19 N / 4 = 38 bytes_needed, and
    // each side is formed in a register of its own (bytes_needed holds through a calibration).
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            three_quarters <= '0;
            ones_floor     <= '0;
            ones_x5        <= '0;
        end else begin
            three_quarters <= {bytes_needed, 2'b00} + {bytes_needed, 1'b0};
            ones_floor     <= {bytes_needed, 5'b00000} + three_quarters;
            ones_x5        <= {count_ones, 2'b00} + count_ones;
        end
    end

    always_comb begin
        weight = '0;
        for (int i = 0; i < 8; i++)
            weight = weight + byte_data[i];
    end

    // The counts run a byte at a time, each low byte's carry added to the high part a word
    // later, because the synthesis maps a wide add as one linear carry chain. Bytes come eight
    // words apart, so a carry is always in before the next byte.
    assign ones_lo_next = ones_lo + byte_ones;
    assign ones_total   = {ones_hi + ones_carry, ones_lo};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            run_q         <= 1'b0;
            code          <= RESET_CODE;
            all_ones      <= 1'b0;
            pattern       <= 1'b0;
            done          <= 1'b0;
            pinned        <= 1'b0;
            dead          <= 1'b0;
            byte_taken    <= 1'b0;
            byte_ones     <= '0;
            discarded     <= '0;
            bytes_lo      <= '0;
            bytes_hi      <= '0;
            bytes_carry   <= 1'b0;
            bytes_last    <= '0;
            ones_lo       <= '0;
            ones_hi       <= '0;
            ones_carry    <= 1'b0;
            have_prev     <= 1'b0;
            prev_code     <= '0;
            diff          <= '0;
            diff_mag      <= '0;
            prev_diff     <= '0;
            prev_mag      <= '0;
            out_of_band   <= 1'b0;
            count_ones    <= '0;
            count_1010    <= '0;
            count_0101    <= '0;
            count_samples <= '0;
        end else if (word_en) begin
            run_q      <= run;
            done       <= 1'b0;
            pinned     <= 1'b0;
            dead       <= 1'b0;
            bytes_last <= bytes_needed - 13'd1;

            // Count a byte's ones a word before adding them, to keep the two out of one period
            byte_taken <= byte_valid;
            byte_ones  <= weight;

            // Add the last word's carries to the high parts
            bytes_hi    <= bytes_hi + bytes_carry;
            bytes_carry <= 1'b0;
            ones_hi     <= ones_hi + ones_carry;
            ones_carry  <= 1'b0;

            if (!run) begin
                state <= IDLE;
                if (follow)
                    code <= follow_code > CODE_MAX ? CODE_MAX : follow_code;
            end else begin
                case (state)
                    // Start on the all-ones word, which tells a live output from a dead one
                    IDLE:
                        if (!run_q) begin
                            state     <= DISCARD;
                            all_ones  <= 1'b1;
                            pattern   <= 1'b0;
                            discarded <= '0;
                            have_prev <= 1'b0;
                        end

                    // Drop the bytes already in flight from the previous pattern or code
                    DISCARD:
                        if (byte_taken) begin
                            discarded <= discarded + 3'd1;
                            if (discarded == DISCARD_BYTES - 3'd1) begin
                                state       <= COUNT;
                                bytes_lo    <= '0;
                                bytes_hi    <= '0;
                                bytes_carry <= 1'b0;
                                ones_lo     <= '0;
                                ones_hi     <= '0;
                                ones_carry  <= 1'b0;
                            end
                        end

                    COUNT:
                        if (byte_taken) begin
                            {bytes_carry, bytes_lo} <= bytes_lo + 9'd1;
                            {ones_carry, ones_lo}   <= ones_lo_next;
                            if ({bytes_hi, bytes_lo} == bytes_last)
                                state <= TOTAL;
                        end

                    // The last byte's carry is in the total a word after the byte
                    TOTAL: begin
                        count_samples <= {bytes_needed, 3'd0};
                        discarded     <= '0;
                        if (all_ones) begin
                            count_ones <= ones_total;
                            state      <= WEIGH;
                        end else if (!pattern) begin
                            count_1010 <= ones_total;
                            pattern    <= 1'b1;
                            state      <= DISCARD;
                        end else begin
                            count_0101 <= ones_total;
                            state      <= EVAL;
                        end
                    end

                    // Let ones_x5 take the new count
                    WEIGH:
                        state <= CHECK;

                    // A stuck sampler, random decisions or a pad with no swing read well under
                    // 95 % ones here
                    CHECK:
                        if (ones_x5 < ones_floor) begin
                            dead  <= 1'b1;
                            state <= IDLE;
                        end else begin
                            all_ones <= 1'b0;
                            state    <= DISCARD;
                        end

                    // Take the difference and its size in stages of their own. Positive diff
                    // means the even UI is the longer, and a higher code shortens it. A live
                    // pattern reads 25 to 75 % ones, which leaves out a count of 0 or of N.
                    EVAL: begin
                        diff        <= $signed({1'b0, count_1010}) - $signed({1'b0, count_0101});
                        out_of_band <= count_1010 < {bytes_needed, 1'b0}
                                       || count_0101 < {bytes_needed, 1'b0}
                                       || count_1010 > three_quarters
                                       || count_0101 > three_quarters;
                        state       <= SIZE;
                    end

                    SIZE: begin
                        diff_mag <= diff < 0 ? -diff : diff;
                        state    <= DECIDE;
                    end

                    DECIDE: begin
                        pattern   <= 1'b0;
                        state     <= DISCARD;
                        prev_code <= code;
                        prev_diff <= diff;
                        prev_mag  <= diff_mag;
                        have_prev <= 1'b1;

                        if (out_of_band) begin
                            dead  <= 1'b1;
                            state <= IDLE;
                        end else if (diff == 0) begin
                            done  <= 1'b1;
                            state <= IDLE;
                        end else if (have_prev && (diff < 0) != (prev_diff < 0)) begin
                            // End on the better code of the bracketing pair
                            done  <= 1'b1;
                            state <= IDLE;
                            if (prev_mag < diff_mag)
                                code <= prev_code;
                        end else if (diff > 0) begin
                            if (code >= CODE_MAX) begin
                                pinned <= 1'b1;
                                state  <= IDLE;
                            end else begin
                                code <= code + 5'd1;
                            end
                        end else begin
                            if (code == 5'd0) begin
                                pinned <= 1'b1;
                                state  <= IDLE;
                            end else begin
                                code <= code - 5'd1;
                            end
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    assign busy = state != IDLE;
endmodule
