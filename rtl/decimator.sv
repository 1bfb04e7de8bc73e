`timescale 1ns/1ps

// Decimation filter from DOUT to PCM words. A fourth-order CIC decimates by OSR/8, then a 43-tap FIR with
// the CIC's droop inverted decimates by 4, so words come at 16, 8 or 4 kS/s for OSR 128, 256 or 512. The FIR
// is computed as 11 running sums, one for each word in progress, and every CIC sample is multiplied into
// all of them by one shared multiplier in the 11 or 12 clocks that follow it. Every register switches on the
// falling edge of CLK, where DOUT is sampled, as in bist_seq.

module decimator (
    input  logic clk,
    input  logic rstn,
    input  logic dout,
    input  logic [1:0] mode,
    output logic signed [23:0] word,
    output logic valid,
    output logic settling
);

    localparam int CIC_WIDTH = 26;
    localparam int SAMPLE_WIDTH = 20;
    localparam int COEFFICIENT_WIDTH = 17;
    localparam int ACCUMULATOR_WIDTH = 38;
    localparam int SLOTS = 11;
    localparam int SETTLING_WORDS = 11;
    localparam int ROUNDING_SHIFT = 14;
    localparam logic [1:0] UNDEFINED = 2'd3;

    `include "decimator_coefficients.svh"

    // Reset release and mode pins, each through two flops
    logic run_meta, run;
    logic [1:0] mode_meta, mode_synced, mode_used;

    always_ff @(negedge clk or negedge rstn) begin
        if (!rstn) begin
            run_meta <= 1'b0;
            run <= 1'b0;
            mode_meta <= UNDEFINED;
            mode_synced <= UNDEFINED;
            mode_used <= UNDEFINED;
        end else begin
            run_meta <= 1'b1;
            run <= run_meta;
            mode_meta <= mode;
            mode_synced <= mode_meta;
            mode_used <= mode_synced;
        end
    end

    // The filter is held cleared in reset, for one edge after a mode change and while the mode is undefined.
    // The clear comes from a flop, so it is released just after a falling edge and the first decision is
    // taken at the next one. No word is written at the edge that sets the clear, which would leave a runt
    // valid pulse.
    logic clear_n;
    logic keep;

    assign keep = run && mode_used == mode_synced && mode_used != UNDEFINED;

    always_ff @(negedge clk or negedge rstn) begin
        if (!rstn) clear_n <= 1'b0;
        else clear_n <= keep;
    end

    // CIC ratio 16, 32 or 64
    logic [5:0] last_phase;
    always_comb begin
        case (mode_used)
            2'd0: last_phase = 6'd15;
            2'd1: last_phase = 6'd31;
            default: last_phase = 6'd63;
        endcase
    end

    // CIC integrators, one clock apart
    logic signed [CIC_WIDTH-1:0] integrator1, integrator2, integrator3, integrator4;
    logic signed [CIC_WIDTH-1:0] delay1, delay2, delay3, delay4;
    logic signed [CIC_WIDTH-1:0] comb1, comb2, comb3, comb4;
    logic [5:0] phase;

    assign comb1 = integrator4 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;
    assign comb4 = comb3 - delay4;

    // CIC output scaled so that a full-scale stream gives 2^18
    logic signed [SAMPLE_WIDTH-1:0] scaled;
    always_comb begin
        case (mode_used)
            2'd0: scaled = SAMPLE_WIDTH'(comb4 <<< 2);
            2'd1: scaled = SAMPLE_WIDTH'(comb4 >>> 2);
            default: scaled = SAMPLE_WIDTH'(comb4 >>> 6);
        endcase
    end

    // FIR: sample, running sums and the step through them
    logic signed [SAMPLE_WIDTH-1:0] sample;
    logic signed [ACCUMULATOR_WIDTH-1:0] sums [SLOTS];
    logic [1:0] sample_count;
    logic [1:0] offset;
    logic [3:0] step;
    logic stepping;
    logic [5:0] index;
    logic signed [COEFFICIENT_WIDTH-1:0] tap;
    logic signed [COEFFICIENT_WIDTH+SAMPLE_WIDTH-1:0] product;
    logic signed [ACCUMULATOR_WIDTH-1:0] updated;
    logic finishing;
    logic [3:0] words_written;

    assign index = {step[3:0], 2'b00} + 6'(offset);
    assign tap = coefficient(index);
    assign product = tap * sample;
    assign updated = sums[0] + product;
    assign finishing = offset == 2'd0;

    always_ff @(negedge clk or negedge clear_n) begin
        if (!clear_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            integrator4 <= '0;
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            delay4 <= '0;
            phase <= '0;
            sample <= '0;
            sample_count <= '0;
            offset <= '0;
            step <= '0;
            stepping <= 1'b0;
            for (int slot = 0; slot < SLOTS; slot++) sums[slot] <= '0;
            word <= '0;
            valid <= 1'b0;
            settling <= 1'b1;
            words_written <= '0;
        end else begin
            valid <= 1'b0;

            // integrators
            integrator1 <= integrator1 + (dout ? CIC_WIDTH'(1) : -CIC_WIDTH'(1));
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
            integrator4 <= integrator4 + integrator3;

            // combs, once a ratio
            phase <= phase == last_phase ? '0 : phase + 6'd1;
            if (phase == last_phase) begin
                delay1 <= integrator4;
                delay2 <= comb1;
                delay3 <= comb2;
                delay4 <= comb3;
                sample <= scaled;
                offset <= 2'd3 - sample_count;
                sample_count <= sample_count + 2'd1;
                step <= '0;
                stepping <= 1'b1;
            end

            // One sum a clock. The word in progress leaves at the first step after its last sample, and a
            // cleared sum takes its place at the end in one step more.
            if (stepping) begin
                for (int slot = 0; slot < SLOTS - 1; slot++) sums[slot] <= sums[slot + 1];
                if (step == 4'd0 && finishing) begin
                    sums[SLOTS - 1] <= '0;
                    if (keep) begin
                        word <= 24'((updated + (ACCUMULATOR_WIDTH'(1) <<< (ROUNDING_SHIFT - 1))) >>> ROUNDING_SHIFT);
                        valid <= 1'b1;
                        settling <= words_written < 4'(SETTLING_WORDS);
                        if (words_written < 4'(SETTLING_WORDS)) words_written <= words_written + 4'd1;
                    end
                end else if (step == 4'(SLOTS)) begin
                    sums[SLOTS - 1] <= sums[0];
                end else begin
                    sums[SLOTS - 1] <= updated;
                end
                if (step == 4'(SLOTS) || (step == 4'(SLOTS - 1) && !finishing)) stepping <= 1'b0;
                step <= step + 4'd1;
            end
        end
    end

endmodule
