`timescale 1ps/1ps
// Synchronisers

// Level synchroniser
module sync_bit #(
    parameter int STAGES = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);
    logic [STAGES-1:0] s;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) s <= '0;
        else        s <= {s[STAGES-2:0], d};
    end

    assign q = s[STAGES-1];
endmodule

// Reset synchroniser, asserted at once and released on the clock
module sync_reset #(
    parameter int STAGES = 2
) (
    input  logic clk,
    input  logic rst_n_in,
    output logic rst_n
);
    logic [STAGES-1:0] s;

    always_ff @(posedge clk or negedge rst_n_in) begin
        if (!rst_n_in) s <= '0;
        else           s <= {s[STAGES-2:0], 1'b1};
    end

    assign rst_n = s[STAGES-1];
endmodule

// Toggle handshake, receiving side
module sync_toggle (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic toggle,
    output logic pulse
);
    logic level, seen;

    // The stages run on every clock edge, so each has a whole period to settle; the pulse
    // holds until an enabled edge takes it.
    sync_bit #(.STAGES(2)) u_level (.clk(clk), .rst_n(rst_n), .d(toggle), .q(level));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)  seen <= 1'b0;
        else if (en) seen <= level;
    end

    assign pulse = level ^ seen;
endmodule
