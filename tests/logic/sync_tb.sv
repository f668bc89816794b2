`timescale 1ps/1ps
// Synchroniser test harness

module sync_tb (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic d,
    input  logic toggle,
    output logic q,
    output logic rst_out_n,
    output logic pulse
);
    sync_bit #(.STAGES(2)) u_bit (.clk(clk), .rst_n(rst_n), .d(d), .q(q));
    sync_reset #(.STAGES(2)) u_reset (.clk(clk), .rst_n_in(rst_n), .rst_n(rst_out_n));
    sync_toggle u_toggle (.clk(clk), .rst_n(rst_n), .en(en), .toggle(toggle), .pulse(pulse));
endmodule
