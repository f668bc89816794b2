`timescale 1ps/1ps
// Transmitter core logic

module tx_core #(
    // Reset values of the bring-up registers, the product's by default
    parameter int MANUAL     = 0,
    parameter int MAN_PI     = 0,
    parameter int MAN_DCC    = 8,
    parameter int PRBS_ORDER = 7,
    parameter int BIAS_WAIT  = 1000
) (
    input  logic [1:0]  ck2,
    input  logic        rst_n,
    input  logic [15:0] word,
    output logic        word_clk,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    input  logic        early,
    input  logic        smp_q,
    input  logic        smp_ck,
    output logic [7:0]  d,
    output logic [6:0]  pi_code,
    output logic [4:0]  dcc,
    output logic [8:0]  status
);
    localparam logic [1:0] PRBS_SEL = PRBS_ORDER == 31 ? 2'd2 : PRBS_ORDER == 15 ? 2'd1 : 2'd0;
    localparam logic [8:0] STATUS_RESET = MANUAL != 0 ? 9'h009 : 9'h000;

    logic ck0, ck180;
    assign {ck180, ck0} = ck2;

    logic        rst_w_n, word_en;

    logic        manual, word_source, retrain;
    logic [1:0]  prbs_sel;
    logic [6:0]  man_pi;
    logic [4:0]  man_dcc;
    logic [15:0] bias_wait, align_timeout, duty_timeout;
    logic [3:0]  cal_k;
    logic [7:0]  lock_reversals;

    logic        loop_en, duty_run;
    logic [2:0]  step;
    logic [7:0]  seq_status;
    logic        early_sync, locked, trained_valid;
    logic [6:0]  loop_code, trained;
    logic [6:0]  walk, walk_up, walk_down, walk_gap;
    logic [1:0]  walk_hold;
    logic        code_settled;
    logic [4:0]  cal_code;
    logic        cal_busy, cal_all_ones, cal_pattern, cal_done, cal_pinned, cal_dead;
    logic [15:0] count_ones, count_1010, count_0101, count_samples, bytes_lost;
    logic [7:0]  smp_byte;
    logic        smp_valid, smp_lost;
    logic [15:0] word_in, prbs_word, tx_word;

    // Release the reset on ck0
    sync_reset #(.STAGES(2)) u_reset (.clk(ck0), .rst_n_in(rst_n), .rst_n(rst_w_n));

    // Word enable and word clock. The word domain advances on the ck0 rises where word_clk
    // rises; word_clk clocks nothing here.
    always_ff @(posedge ck0 or negedge rst_w_n) begin
        if (!rst_w_n) begin
            word_en  <= 1'b0;
            word_clk <= 1'b1;
        end else begin
            word_en  <= ~word_en;
            word_clk <= word_en;
        end
    end

    regs #(
        .MANUAL_RESET(MANUAL != 0), .PRBS_SEL_RESET(PRBS_SEL), .MAN_PI_RESET(7'(MAN_PI)),
        .MAN_DCC_RESET(5'(MAN_DCC)), .BIAS_WAIT_RESET(16'(BIAS_WAIT))
    ) u_regs (
        .clk(ck0), .rst_n(rst_w_n), .word_en(word_en),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata),
        .manual(manual), .prbs_sel(prbs_sel), .word_source(word_source), .man_pi(man_pi),
        .man_dcc(man_dcc), .retrain(retrain), .bias_wait(bias_wait),
        .align_timeout(align_timeout), .duty_timeout(duty_timeout), .cal_k(cal_k),
        .lock_reversals(lock_reversals),
        .status(status), .step(step), .pi_code(loop_code), .locked(locked),
        .trained(trained), .trained_valid(trained_valid), .dcc(cal_code),
        .count_ones(count_ones), .count_1010(count_1010), .count_0101(count_0101),
        .count_samples(count_samples), .bytes_lost(bytes_lost)
    );

    seq #(.START_MANUAL(MANUAL != 0)) u_seq (
        .clk(ck0), .rst_n(rst_w_n), .word_en(word_en),
        .manual(manual), .retrain(retrain), .bias_wait(bias_wait),
        .align_timeout(align_timeout), .duty_timeout(duty_timeout),
        .align_done(trained_valid), .duty_done(cal_done), .duty_pinned(cal_pinned),
        .duty_dead(cal_dead), .code_settled(code_settled), .loop_en(loop_en),
        .duty_run(duty_run), .step(step), .status(seq_status)
    );

    // bbpd decisions, one a word taken by the loop
    sync_bit #(.STAGES(2)) u_early (.clk(ck0), .rst_n(rst_w_n), .d(early), .q(early_sync));

    align_loop #(.RESET_CODE(7'(MAN_PI))) u_loop (
        .clk(ck0), .rst_n(rst_w_n), .word_en(word_en),
        .en(loop_en), .start_code(man_pi), .early(early_sync), .lock_reversals(lock_reversals),
        .code(loop_code), .locked(locked), .trained(trained), .trained_valid(trained_valid)
    );

    smp_pack u_pack (
        .smp_ck(smp_ck), .rst_n_in(rst_n), .smp_q(smp_q),
        .ck0(ck0), .rst_n(rst_w_n), .word_en(word_en),
        .byte_data(smp_byte), .byte_valid(smp_valid), .lost(smp_lost)
    );

    dcc_cal #(.RESET_CODE(5'(MAN_DCC))) u_dcc (
        .clk(ck0), .rst_n(rst_w_n), .word_en(word_en),
        .follow(!loop_en), .follow_code(man_dcc), .run(duty_run), .k(cal_k),
        .byte_valid(smp_valid), .byte_data(smp_byte),
        .code(cal_code), .busy(cal_busy), .all_ones(cal_all_ones), .pattern(cal_pattern),
        .done(cal_done), .pinned(cal_pinned), .dead(cal_dead), .count_ones(count_ones),
        .count_1010(count_1010), .count_0101(count_0101), .count_samples(count_samples)
    );

    // Count lost sampler bytes
    always_ff @(posedge ck0 or negedge rst_w_n) begin
        if (!rst_w_n)
            bytes_lost <= '0;
        else if (word_en && smp_lost && bytes_lost != '1)
            bytes_lost <= bytes_lost + 16'd1;
    end

    always_ff @(posedge ck0 or negedge rst_w_n) begin
        if (!rst_w_n)     status <= STATUS_RESET;
        else if (word_en) status <= {bytes_lost != '0, seq_status};
    end

    // Data source
    always_ff @(posedge ck0 or negedge rst_w_n) begin
        if (!rst_w_n)     word_in <= '0;
        else if (word_en) word_in <= word;
    end

    prbs #(.RESET_SEL(PRBS_SEL)) u_prbs (
        .clk(ck0), .rst_n(rst_w_n), .en(word_en), .sel(prbs_sel), .word(prbs_word)
    );

    // The calibration sends all ones, then 1010 and 0101 in send order, bit 0 first
    always_comb begin
        if (cal_busy && cal_all_ones) tx_word = 16'hFFFF;
        else if (cal_busy)            tx_word = cal_pattern ? 16'hAAAA : 16'h5555;
        else if (word_source)         tx_word = word_in;
        else                          tx_word = prbs_word;
    end

    ser16to8 u_ser (
        .ck0(ck0), .ck180(ck180), .rst_n(rst_w_n), .word_en(word_en), .word(tx_word), .d(d)
    );

    // Walk toward the loop's code by one code at most every four ck0 cycles, the short way
    // round the turn. ck0 comes from the interpolator, which needs each code held two ck0
    // cycles, so a larger step could cost the word domain a cycle. The gap and both neighbours
    // are registered a cycle ahead, which the hold leaves room for.
    always_ff @(posedge ck0 or negedge rst_w_n) begin
        if (!rst_w_n) begin
            walk      <= 7'(MAN_PI);
            walk_up   <= 7'(MAN_PI + 1);
            walk_down <= 7'(MAN_PI - 1);
            walk_gap  <= '0;
            walk_hold <= '0;
        end else begin
            walk_gap  <= loop_code - walk;
            walk_up   <= walk + 7'd1;
            walk_down <= walk - 7'd1;
            if (walk_hold == 2'd3 && walk_gap != '0) begin
                walk      <= walk_gap[6] ? walk_down : walk_up;
                walk_hold <= '0;
            end else if (walk_hold != 2'd3) begin
                walk_hold <= walk_hold + 2'd1;
            end
        end
    end

    assign code_settled = walk_gap == '0;

    // Code bus, launched on ck0. The loop and the duty trim follow the manual codes until
    // training starts, so the bus leaves reset with them. Reset is not walked, and sets the bus
    // to MAN_PI at once while the word domain is held. The port registers drive nothing else,
    // to keep their clock-to-output short.
    always_ff @(posedge ck0 or negedge rst_w_n) begin
        if (!rst_w_n) begin
            pi_code <= 7'(MAN_PI);
            dcc     <= 5'(MAN_DCC);
        end else begin
            pi_code <= walk;
            dcc     <= cal_code;
        end
    end
endmodule
