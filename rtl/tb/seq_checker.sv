`timescale 1ns/1ps

// Protocol checker and scoreboard of one bist_seq. It keeps its own count of DOUT over the counted cycles
// and predicts PASS from the self-test window of the specification.

module seq_checker #(
    parameter NAME = "run",
    parameter int INDEX = 0,
    parameter int MESSAGES = 8
) (
    input logic clk,
    input logic rstn,
    input logic tm,
    input logic dout,
    input logic te,
    input logic tp,
    input logic rst,
    input logic pass,
    input logic done,
    output int failures,
    output int checks,
    output int sequences,
    output int last_pos,
    output int last_neg,
    output logic last_pass
);

    // Self-test of the specification, set here on their own and not taken from the design
    localparam int RESET = 4;
    localparam int CYCLES = 128;
    localparam int POS_LOW = 77;
    localparam int POS_HIGH = 83;
    localparam int NEG_LOW = 45;
    localparam int NEG_HIGH = 51;

    // Edges allowed for TM and the reset release to pass their synchronisers
    localparam int LATENCY = 3;

    localparam int RESET_END = RESET;
    localparam int POS_END = RESET + CYCLES;
    localparam int NEG_RESET_END = 2 * RESET + CYCLES;
    localparam int NEG_END = 2 * RESET + 2 * CYCLES;

    typedef enum {SETTLING, IDLE, WAITING, RUNNING, HOLDING} mode_t;

    mode_t mode = SETTLING;
    int settle = LATENCY;
    int waited = 0;
    int step = 0;
    int pos_ones = 0;
    int neg_ones = 0;
    logic predicted = 1'b0;
    realtime last_fall = -1.0;
    realtime last_reset = -1.0;

    initial begin
        failures = 0;
        checks = 0;
        sequences = 0;
        last_pos = -1;
        last_neg = -1;
        last_pass = 1'b0;
    end

    task automatic fail(string message);
        failures++;
        if (failures <= MESSAGES) $display("%0s %0d: check failed at %0t ns: %s", NAME, INDEX, $time, message);
    endtask

    task automatic expect_outputs(logic want_te, logic want_tp, logic want_rst, logic want_pass, logic want_done,
                                  string where);
        checks++;
        if ({te, tp, rst, pass, done} !== {want_te, want_tp, want_rst, want_pass, want_done})
            fail($sformatf("%s: te tp rst pass done = %b %b %b %b %b, expected %b %b %b %b %b", where,
                           te, tp, rst, pass, done, want_te, want_tp, want_rst, want_pass, want_done));
    endtask

    function automatic logic in_window(int ones, int low, int high);
        return ones >= low && ones <= high;
    endfunction

    // Outputs move only in the time step of a falling CLK edge, or when RSTN falls
    always @(te, tp, rst, pass, done) begin
        if (rstn === 1'b1 && $realtime != last_fall && $realtime != last_reset)
            fail("an output changed away from a falling CLK edge");
    end

    always @(negedge rstn) begin
        last_reset = $realtime;
        #1;
        expect_outputs(1'b0, 1'b0, 1'b1, 1'b0, 1'b0, "right after RSTN falls");
    end

    always @(negedge clk) begin
        logic sampled_dout;
        logic sampled_tm;

        last_fall = $realtime;
        sampled_dout = dout;
        sampled_tm = tm;
        #1;

        if (rstn !== 1'b1) begin
            expect_outputs(1'b0, 1'b0, 1'b1, 1'b0, 1'b0, "while RSTN is low");
            mode = SETTLING;
            settle = LATENCY;
        end else if (sampled_tm !== 1'b1 && (mode == RUNNING || mode == HOLDING || mode == WAITING)) begin
            // TM fell: the outputs may keep their values until it has passed its synchroniser
            mode = SETTLING;
            settle = LATENCY - 1;
        end else begin
            case (mode)
                SETTLING: begin
                    if (settle > 0) begin
                        settle--;
                        if (sampled_tm === 1'b1) begin
                            mode = WAITING;
                            waited = LATENCY - settle;
                        end
                    end else if (sampled_tm === 1'b1) begin
                        mode = WAITING;
                        waited = 0;
                    end else begin
                        mode = IDLE;
                        expect_outputs(1'b0, 1'b0, 1'b0, 1'b0, 1'b0, "idle with TM low");
                    end
                end

                IDLE: begin
                    if (sampled_tm === 1'b1) begin
                        mode = WAITING;
                        waited = 0;
                    end
                    if (te === 1'b1) fail("TE rose before TM had passed its synchroniser");
                    else expect_outputs(1'b0, 1'b0, 1'b0, 1'b0, 1'b0, "idle with TM low");
                end

                WAITING: begin
                    if (te === 1'b1) begin
                        mode = RUNNING;
                        step = 0;
                        pos_ones = 0;
                        neg_ones = 0;
                        expect_outputs(1'b1, 1'b1, 1'b1, 1'b0, 1'b0, "at the start of the self-test");
                    end else if (waited >= LATENCY) begin
                        fail($sformatf("the self-test did not start within %0d edges of TM", LATENCY + 1));
                        mode = IDLE;
                    end else begin
                        waited++;
                        checks++;
                        if (tp !== 1'b0 || pass !== 1'b0 || done !== 1'b0)
                            fail("TP, PASS or DONE moved before the self-test started");
                    end
                end

                RUNNING: begin
                    step++;
                    if (step > RESET_END && step <= POS_END) pos_ones += int'(sampled_dout === 1'b1);
                    if (step > NEG_RESET_END && step <= NEG_END) neg_ones += int'(sampled_dout === 1'b1);
                    checks++;
                    if (sampled_dout !== 1'b0 && sampled_dout !== 1'b1) fail("DOUT unknown at a falling edge");

                    if (step < RESET_END) expect_outputs(1'b1, 1'b1, 1'b1, 1'b0, 1'b0, "in the first reset");
                    else if (step < POS_END) expect_outputs(1'b1, 1'b1, 1'b0, 1'b0, 1'b0, "counting at +Vref/4");
                    else if (step < NEG_RESET_END) expect_outputs(1'b1, 1'b0, 1'b1, 1'b0, 1'b0, "in the second reset");
                    else if (step < NEG_END) expect_outputs(1'b1, 1'b0, 1'b0, 1'b0, 1'b0, "counting at -Vref/4");
                    else begin
                        predicted = in_window(pos_ones, POS_LOW, POS_HIGH) && in_window(neg_ones, NEG_LOW, NEG_HIGH);
                        expect_outputs(1'b0, 1'b0, 1'b0, predicted, 1'b1,
                                       $sformatf("at the end, with %0d and %0d ones", pos_ones, neg_ones));
                        sequences++;
                        last_pos = pos_ones;
                        last_neg = neg_ones;
                        last_pass = predicted;
                        mode = HOLDING;
                    end
                end

                HOLDING: begin
                    expect_outputs(1'b0, 1'b0, 1'b0, predicted, 1'b1, "holding the result while TM is high");
                end
            endcase
        end
    end

endmodule
