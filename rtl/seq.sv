`timescale 1ps/1ps
// Training sequencer

module seq #(
    parameter logic START_MANUAL = 1'b0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        word_en,
    input  logic        manual,
    input  logic        retrain,
    input  logic [15:0] bias_wait,
    input  logic [15:0] align_timeout,
    input  logic [15:0] duty_timeout,
    input  logic        align_done,
    input  logic        duty_done,
    input  logic        duty_pinned,
    input  logic        duty_dead,
    input  logic        code_settled,
    output logic        loop_en,
    output logic        duty_run,
    output logic [2:0]  step,
    output logic [7:0]  status
);
    localparam logic [2:0] BIAS    = 3'd0;
    localparam logic [2:0] ALIGN   = 3'd1;
    localparam logic [2:0] DUTY    = 3'd2;
    localparam logic [2:0] MISSION = 3'd3;
    localparam logic [2:0] FAIL    = 3'd4;
    localparam logic [2:0] MANUAL  = 3'd5;

    logic [23:0] elapsed;
    logic [1:0]  carry;
    logic        mission, aligned, duty_ok, manual_on;
    logic        align_late, duty_late, pinned, dead;
    logic        align_over, duty_over, bias_over, counting;

    // Compare the elapsed count in a register stage of its own, so the count and the compares
    // do not share one ck0 period. A compare is used only once the count has run a word since
    // its restart (counting), because the stage still holds the old count's result there.
    // Time-outs count in units of 256 word cycles, and 0 turns one off.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_over  <= 1'b0;
            align_over <= 1'b0;
            duty_over  <= 1'b0;
        end else if (word_en) begin
            bias_over  <= elapsed[15:0] >= bias_wait;
            align_over <= align_timeout != 0 && elapsed[23:8] >= align_timeout;
            duty_over  <= duty_timeout != 0 && elapsed[23:8] >= duty_timeout;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step       <= START_MANUAL ? MANUAL : BIAS;
            elapsed    <= '0;
            counting   <= 1'b0;
            carry      <= '0;
            mission    <= START_MANUAL;
            aligned    <= 1'b0;
            duty_ok    <= 1'b0;
            manual_on  <= START_MANUAL;
            align_late <= 1'b0;
            duty_late  <= 1'b0;
            pinned     <= 1'b0;
            dead       <= 1'b0;
        end else if (word_en && manual && step != MANUAL) begin
            step       <= MANUAL;
            elapsed    <= '0;
            counting   <= 1'b0;
            carry      <= '0;
            mission    <= 1'b1;
            manual_on  <= 1'b1;
            aligned    <= 1'b0;
            duty_ok    <= 1'b0;
            align_late <= 1'b0;
            duty_late  <= 1'b0;
            pinned     <= 1'b0;
            dead       <= 1'b0;
        end else if (word_en) begin
            // Count a byte at a time, each byte's carry registered a word ahead, because the
            // synthesis maps a wide increment as one linear carry chain. The count wraps after
            // 2^24 words, past the longest time-out.
            counting     <= 1'b1;
            elapsed[7:0] <= elapsed[7:0] + 8'd1;
            carry[0]     <= elapsed[7:0] == 8'hFE;
            carry[1]     <= elapsed[7:0] == 8'hFE && elapsed[15:8] == 8'hFF;
            if (carry[0])
                elapsed[15:8] <= elapsed[15:8] + 8'd1;
            if (carry[1])
                elapsed[23:16] <= elapsed[23:16] + 8'd1;

            // Start alignment only once pi_code has walked to the start code
            case (step)
                BIAS:
                    if (counting && bias_over && code_settled) begin
                        step     <= ALIGN;
                        elapsed  <= '0;
                        counting <= 1'b0;
                        carry    <= '0;
                    end

                ALIGN:
                    if (align_done) begin
                        step     <= DUTY;
                        elapsed  <= '0;
                        counting <= 1'b0;
                        carry    <= '0;
                        aligned  <= 1'b1;
                    end else if (counting && align_over) begin
                        step       <= FAIL;
                        align_late <= 1'b1;
                    end

                DUTY:
                    if (duty_done) begin
                        step    <= MISSION;
                        mission <= 1'b1;
                        duty_ok <= 1'b1;
                    end else if (duty_pinned) begin
                        step   <= FAIL;
                        pinned <= 1'b1;
                    end else if (duty_dead) begin
                        step <= FAIL;
                        dead <= 1'b1;
                    end else if (counting && duty_over) begin
                        step      <= FAIL;
                        duty_late <= 1'b1;
                    end

                MISSION, FAIL:
                    if (retrain && aligned) begin
                        step      <= DUTY;
                        elapsed   <= '0;
                        counting  <= 1'b0;
                        carry     <= '0;
                        mission   <= 1'b0;
                        duty_ok   <= 1'b0;
                        duty_late <= 1'b0;
                        pinned    <= 1'b0;
                        dead      <= 1'b0;
                    end

                MANUAL:
                    if (!manual && code_settled) begin
                        step      <= ALIGN;
                        elapsed   <= '0;
                        counting  <= 1'b0;
                        carry     <= '0;
                        mission   <= 1'b0;
                        manual_on <= 1'b0;
                    end

                default: step <= FAIL;
            endcase
        end
    end

    // The loop stays closed through duty calibration, mission and failure
    assign loop_en  = step == ALIGN || step == DUTY || step == MISSION || step == FAIL;
    assign duty_run = step == DUTY;
    assign status   = {dead, pinned, duty_late, align_late, manual_on, duty_ok, aligned, mission};
endmodule
