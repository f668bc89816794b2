`timescale 1ps/1ps
// Sampler decisions packed into bytes

module smp_pack (
    input  logic       smp_ck,
    input  logic       rst_n_in,
    input  logic       smp_q,
    input  logic       ck0,
    input  logic       rst_n,
    input  logic       word_en,
    output logic [7:0] byte_data,
    output logic       byte_valid,
    output logic       lost
);
    logic       smp_rst_n;
    logic [7:0] shift, hold;
    logic [2:0] fill;
    logic       req, ack, ack_seen, lost_toggle, take, lost_pulse;
    logic [7:0] full_byte;

    sync_reset #(.STAGES(3)) u_smp_reset (.clk(smp_ck), .rst_n_in(rst_n_in), .rst_n(smp_rst_n));

    // Pack eight decisions, the earliest in bit 0
    assign full_byte = {smp_q, shift[7:1]};

    always_ff @(posedge smp_ck or negedge smp_rst_n) begin
        if (!smp_rst_n) begin
            shift       <= '0;
            fill        <= '0;
            hold        <= '0;
            req         <= 1'b0;
            lost_toggle <= 1'b0;
        end else begin
            shift <= full_byte;
            fill  <= fill + 3'd1;
            if (fill == 3'd7) begin
                // Hand the byte over only once the last one was taken
                if (req == ack_seen) begin
                    hold <= full_byte;
                    req  <= ~req;
                end else begin
                    lost_toggle <= ~lost_toggle;
                end
            end
        end
    end

    sync_bit #(.STAGES(2)) u_ack (.clk(smp_ck), .rst_n(smp_rst_n), .d(ack), .q(ack_seen));

    // Word side: hold is steady for two ck0 cycles before the request is seen
    sync_toggle u_req (.clk(ck0), .rst_n(rst_n), .en(word_en), .toggle(req), .pulse(take));
    sync_toggle u_lost (.clk(ck0), .rst_n(rst_n), .en(word_en), .toggle(lost_toggle),
                        .pulse(lost_pulse));

    always_ff @(posedge ck0 or negedge rst_n) begin
        if (!rst_n) begin
            ack        <= 1'b0;
            byte_data  <= '0;
            byte_valid <= 1'b0;
            lost       <= 1'b0;
        end else if (word_en) begin
            byte_valid <= take;
            lost       <= lost_pulse;
            if (take) begin
                byte_data <= hold;
                ack       <= ~ack;
            end
        end
    end
endmodule
