`timescale 1ps/1ps
// Control and status registers

module regs #(
    parameter logic        MANUAL_RESET    = 1'b0,
    parameter logic [1:0]  PRBS_SEL_RESET  = 2'd0,
    parameter logic [6:0]  MAN_PI_RESET    = 7'd0,
    parameter logic [4:0]  MAN_DCC_RESET   = 5'd8,
    parameter logic [15:0] BIAS_WAIT_RESET = 16'd1000
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        word_en,

    // APB port
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,

    // Control
    output logic        manual,
    output logic [1:0]  prbs_sel,
    output logic        word_source,
    output logic [6:0]  man_pi,
    output logic [4:0]  man_dcc,
    output logic        retrain,
    output logic [15:0] bias_wait,
    output logic [15:0] align_timeout,
    output logic [15:0] duty_timeout,
    output logic [3:0]  cal_k,
    output logic [7:0]  lock_reversals,

    // Readback
    input  logic [8:0]  status,
    input  logic [2:0]  step,
    input  logic [6:0]  pi_code,
    input  logic        locked,
    input  logic [6:0]  trained,
    input  logic        trained_valid,
    input  logic [4:0]  dcc,
    input  logic [15:0] count_ones,
    input  logic [15:0] count_1010,
    input  logic [15:0] count_0101,
    input  logic [15:0] count_samples,
    input  logic [15:0] bytes_lost
);
    localparam logic [7:0] CTRL          = 8'h00;
    localparam logic [7:0] MAN_PI        = 8'h04;
    localparam logic [7:0] MAN_DCC       = 8'h08;
    localparam logic [7:0] RETRAIN       = 8'h0C;
    localparam logic [7:0] BIAS_WAIT     = 8'h10;
    localparam logic [7:0] ALIGN_TIMEOUT = 8'h14;
    localparam logic [7:0] DUTY_TIMEOUT  = 8'h18;
    localparam logic [7:0] CAL_CFG       = 8'h1C;
    localparam logic [7:0] STATUS        = 8'h20;
    localparam logic [7:0] PI_CODE       = 8'h24;
    localparam logic [7:0] PI_TRAINED    = 8'h28;
    localparam logic [7:0] DCC_CODE      = 8'h2C;
    localparam logic [7:0] COUNT_1010    = 8'h30;
    localparam logic [7:0] COUNT_0101    = 8'h34;
    localparam logic [7:0] COUNT_SAMPLES = 8'h38;
    localparam logic [7:0] BYTES_LOST    = 8'h3C;
    localparam logic [7:0] COUNT_ONES    = 8'h40;

    logic write;
    assign write = psel && penable && pwrite;

    // Write on the access phase
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            manual         <= MANUAL_RESET;
            prbs_sel       <= PRBS_SEL_RESET;
            word_source    <= 1'b0;
            man_pi         <= MAN_PI_RESET;
            man_dcc        <= MAN_DCC_RESET;
            retrain        <= 1'b0;
            bias_wait      <= BIAS_WAIT_RESET;
            align_timeout  <= 16'd78;
            duty_timeout   <= 16'd781;
            cal_k          <= 4'd3;
            lock_reversals <= 8'd8;
        end else if (word_en) begin
            retrain <= write && paddr == RETRAIN && pwdata[0];
            if (write) begin
                case (paddr)
                    CTRL:          {word_source, prbs_sel, manual} <= pwdata[3:0];
                    MAN_PI:        man_pi <= pwdata[6:0];
                    MAN_DCC:       man_dcc <= pwdata[4:0];
                    BIAS_WAIT:     bias_wait <= pwdata;
                    ALIGN_TIMEOUT: align_timeout <= pwdata;
                    DUTY_TIMEOUT:  duty_timeout <= pwdata;
                    CAL_CFG: begin
                        cal_k          <= pwdata[3:0];
                        lock_reversals <= pwdata[15:8];
                    end
                    default: ;
                endcase
            end
        end
    end

    // Read mux
    always_comb begin
        prdata = '0;
        if (psel && !pwrite) begin
            case (paddr)
                CTRL:          prdata = {12'd0, word_source, prbs_sel, manual};
                MAN_PI:        prdata = {9'd0, man_pi};
                MAN_DCC:       prdata = {11'd0, man_dcc};
                BIAS_WAIT:     prdata = bias_wait;
                ALIGN_TIMEOUT: prdata = align_timeout;
                DUTY_TIMEOUT:  prdata = duty_timeout;
                CAL_CFG:       prdata = {lock_reversals, 4'd0, cal_k};
                STATUS:        prdata = {1'b0, step, 3'd0, status};
                PI_CODE:       prdata = {9'd0, pi_code};
                PI_TRAINED:    prdata = {trained_valid, locked, 7'd0, trained};
                DCC_CODE:      prdata = {11'd0, dcc};
                COUNT_1010:    prdata = count_1010;
                COUNT_0101:    prdata = count_0101;
                COUNT_SAMPLES: prdata = count_samples;
                BYTES_LOST:    prdata = bytes_lost;
                COUNT_ONES:    prdata = count_ones;
                default:       prdata = '0;
            endcase
        end
    end
endmodule
