`timescale 1ns/1ps

// Self-test sequencer of the modulator. While TM is high it resets both integrators, counts the ones of DOUT
// over COUNT_CYCLES cycles with a quarter of Cs1 on +Vref (TE and TP high), then resets again and counts
// with -Vref (TP low). DONE then rises with PASS high when both counts lie within WINDOW of their expected
// values, and both hold until TM falls. Every register switches on the falling edge of CLK, where DOUT is
// sampled, so TE, TP and RST settle in phase 2, well ahead of the latches in the switch decoder.

module bist_seq #(
    parameter int RESET_CYCLES = 4,
    parameter int COUNT_CYCLES = 128,
    parameter int EXPECT_POS = 80,
    parameter int EXPECT_NEG = 48,
    parameter int WINDOW = 3
) (
    input  logic clk,
    input  logic rstn,
    input  logic tm,
    input  logic dout,
    output logic te,
    output logic tp,
    output logic rst,
    output logic pass,
    output logic done
);

    localparam int POS_MIN = EXPECT_POS - WINDOW;
    localparam int POS_MAX = EXPECT_POS + WINDOW;
    localparam int NEG_MIN = EXPECT_NEG - WINDOW;
    localparam int NEG_MAX = EXPECT_NEG + WINDOW;
    localparam int WIDTH = $clog2(COUNT_CYCLES + 1);

    typedef enum logic [2:0] {
        IDLE,
        RESET_POS,
        COUNT_POS,
        RESET_NEG,
        COUNT_NEG,
        FINISHED
    } state_t;

    state_t state;
    logic [WIDTH-1:0] cycle;
    logic [WIDTH-1:0] ones;
    logic [WIDTH-1:0] total;
    logic pos_ok;
    logic run_meta;
    logic run;
    logic tm_meta;
    logic tm_synced;

    // Reset released and TM taken in through two flops each, since both come from the tester
    always_ff @(negedge clk or negedge rstn) begin
        if (!rstn) begin
            run_meta <= 1'b0;
            run <= 1'b0;
            tm_meta <= 1'b0;
            tm_synced <= 1'b0;
        end else begin
            run_meta <= 1'b1;
            run <= run_meta;
            tm_meta <= tm;
            tm_synced <= tm_meta;
        end
    end

    assign total = ones + WIDTH'(dout);

    always_ff @(negedge clk or negedge run) begin
        if (!run) begin
            state <= IDLE;
            cycle <= '0;
            ones <= '0;
            pos_ok <= 1'b0;
            te <= 1'b0;
            tp <= 1'b0;
            rst <= 1'b1;
            pass <= 1'b0;
            done <= 1'b0;
        end else if (!tm_synced) begin
            state <= IDLE;
            cycle <= '0;
            ones <= '0;
            pos_ok <= 1'b0;
            te <= 1'b0;
            tp <= 1'b0;
            rst <= 1'b0;
            pass <= 1'b0;
            done <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state <= RESET_POS;
                    cycle <= '0;
                    te <= 1'b1;
                    tp <= 1'b1;
                    rst <= 1'b1;
                end

                RESET_POS, RESET_NEG: begin
                    if (cycle == WIDTH'(RESET_CYCLES - 1)) begin
                        if (state == RESET_POS) state <= COUNT_POS;
                        else state <= COUNT_NEG;
                        cycle <= '0;
                        ones <= '0;
                        rst <= 1'b0;
                    end else begin
                        cycle <= cycle + 1'b1;
                    end
                end

                COUNT_POS: begin
                    if (cycle == WIDTH'(COUNT_CYCLES - 1)) begin
                        state <= RESET_NEG;
                        cycle <= '0;
                        pos_ok <= total >= WIDTH'(POS_MIN) && total <= WIDTH'(POS_MAX);
                        tp <= 1'b0;
                        rst <= 1'b1;
                    end else begin
                        cycle <= cycle + 1'b1;
                        ones <= total;
                    end
                end

                COUNT_NEG: begin
                    if (cycle == WIDTH'(COUNT_CYCLES - 1)) begin
                        state <= FINISHED;
                        pass <= pos_ok && total >= WIDTH'(NEG_MIN) && total <= WIDTH'(NEG_MAX);
                        done <= 1'b1;
                        te <= 1'b0;
                    end else begin
                        cycle <= cycle + 1'b1;
                        ones <= total;
                    end
                end

                default: begin
                    state <= FINISHED;
                end
            endcase
        end
    end

endmodule
