`timescale 1ps/1ps
// Transmitter core logic

module tx_core (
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
    output logic [7:0]  status
);
    logic ck0, ck180;
    assign {ck180, ck0} = ck2;

    logic       rst_ck_n, rst_w_n;
    logic [1:0] word_reset;

    logic        manual, word_source, retrain;
    logic [1:0]  prbs_sel;
    logic [6:0]  man_pi;
    logic [4:0]  man_dcc;
    logic [15:0] bias_wait, align_timeout, duty_timeout;
    logic [3:0]  cal_k;
    logic [7:0]  lock_reversals;

    logic        loop_en, duty_run;
    logic [2:0]  step;
    logic [6:0]  seq_status;
    logic        early_sync, locked, trained_valid;
    logic [6:0]  loop_code, trained;
    logic [4:0]  cal_code;
    logic        cal_busy, cal_pattern, cal_done, cal_pinned;
    logic [15:0] count_1010, count_0101, count_samples, bytes_lost;
    logic [7:0]  smp_byte;
    logic        smp_valid, smp_lost;
    logic [15:0] word_in, prbs_word, tx_word;

    // Reset and word clock in the ck0 domain
    sync_reset #(.STAGES(3)) u_ck0_reset (.clk(ck0), .rst_n_in(rst_n), .rst_n(rst_ck_n));

    always_ff @(posedge ck0 or negedge rst_ck_n) begin
        if (!rst_ck_n) word_clk <= 1'b0;
        else           word_clk <= ~word_clk;
    end

    // Release the word domain where word_clk falls, so every word_clk rise sees a steady reset
    always_ff @(posedge ck0 or negedge rst_ck_n) begin
        if (!rst_ck_n)     word_reset <= 2'b00;
        else if (word_clk) word_reset <= {word_reset[0], 1'b1};
    end
    assign rst_w_n = word_reset[1];

    regs u_regs (
        .clk(word_clk), .rst_n(rst_w_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata),
        .manual(manual), .prbs_sel(prbs_sel), .word_source(word_source), .man_pi(man_pi),
        .man_dcc(man_dcc), .retrain(retrain), .bias_wait(bias_wait),
        .align_timeout(align_timeout), .duty_timeout(duty_timeout), .cal_k(cal_k),
        .lock_reversals(lock_reversals),
        .status(status), .step(step), .pi_code(loop_code), .locked(locked),
        .trained(trained), .trained_valid(trained_valid), .dcc(cal_code), .count_1010(count_1010),
        .count_0101(count_0101), .count_samples(count_samples), .bytes_lost(bytes_lost)
    );

    seq u_seq (
        .clk(word_clk), .rst_n(rst_w_n),
        .manual(manual), .retrain(retrain), .bias_wait(bias_wait),
        .align_timeout(align_timeout), .duty_timeout(duty_timeout),
        .align_done(trained_valid), .duty_done(cal_done), .duty_pinned(cal_pinned),
        .loop_en(loop_en), .duty_run(duty_run), .step(step), .status(seq_status)
    );

    // One bbpd decision a word cycle
    sync_bit #(.STAGES(2)) u_early (.clk(word_clk), .rst_n(rst_w_n), .d(early), .q(early_sync));

    align_loop u_loop (
        .clk(word_clk), .rst_n(rst_w_n),
        .en(loop_en), .start_code(man_pi), .early(early_sync), .lock_reversals(lock_reversals),
        .code(loop_code), .locked(locked), .trained(trained), .trained_valid(trained_valid)
    );

    smp_pack u_pack (
        .smp_ck(smp_ck), .rst_n_in(rst_n), .smp_q(smp_q),
        .word_clk(word_clk), .rst_n(rst_w_n),
        .byte_data(smp_byte), .byte_valid(smp_valid), .lost(smp_lost)
    );

    dcc_cal u_dcc (
        .clk(word_clk), .rst_n(rst_w_n),
        .follow(!loop_en), .follow_code(man_dcc), .run(duty_run), .k(cal_k),
        .byte_valid(smp_valid), .byte_data(smp_byte),
        .code(cal_code), .busy(cal_busy), .pattern(cal_pattern), .done(cal_done),
        .pinned(cal_pinned), .count_1010(count_1010), .count_0101(count_0101),
        .count_samples(count_samples)
    );

    // Count lost sampler bytes
    always_ff @(posedge word_clk or negedge rst_w_n) begin
        if (!rst_w_n)                       bytes_lost <= '0;
        else if (smp_lost && bytes_lost != '1) bytes_lost <= bytes_lost + 16'd1;
    end

    always_ff @(posedge word_clk or negedge rst_w_n) begin
        if (!rst_w_n) status <= '0;
        else          status <= {bytes_lost != '0, seq_status};
    end

    // Data source
    always_ff @(posedge word_clk or negedge rst_w_n) begin
        if (!rst_w_n) word_in <= '0;
        else          word_in <= word;
    end

    prbs u_prbs (.word_clk(word_clk), .rst_n(rst_w_n), .en(1'b1), .sel(prbs_sel), .word(prbs_word));

    // The calibration patterns are 1010 and 0101 in send order, bit 0 first
    always_comb begin
        if (cal_busy)         tx_word = cal_pattern ? 16'hAAAA : 16'h5555;
        else if (word_source) tx_word = word_in;
        else                  tx_word = prbs_word;
    end

    ser16to8 u_ser (
        .ck0(ck0), .ck180(ck180), .word_clk(word_clk), .rst_n(rst_ck_n), .word(tx_word), .d(d)
    );

    // Launch the code bus on ck180, 250 ps after the word clock, so it reaches the
    // interpolator 310 to 400 ps after a ck0 rise for a clock-to-output of 60 to 150 ps
    always_ff @(posedge ck180 or negedge rst_ck_n) begin
        if (!rst_ck_n) begin
            pi_code <= '0;
            dcc     <= 5'd8;
        end else begin
            pi_code <= loop_code;
            dcc     <= cal_code;
        end
    end
endmodule
