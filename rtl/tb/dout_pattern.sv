`timescale 1ns/1ps

// DOUT stand-in with a chosen number of ones in each counted stretch, spread over the stretch

module dout_pattern #(
    parameter int POS_ONES = 80,
    parameter int NEG_ONES = 48,
    parameter int CYCLES = 128
) (
    input logic clk,
    input logic rst,
    input logic tp,
    output logic dout
);

    int index = 0;
    int ones;

    initial dout = 1'b1;

    // Decides on the rising edge and presets to 1 in reset, as the comparator does
    always @(posedge clk) begin
        if (rst) begin
            dout <= 1'b1;
            index <= 0;
        end else begin
            ones = tp ? POS_ONES : NEG_ONES;
            dout <= index < CYCLES && ((index + 1) * ones) / CYCLES != (index * ones) / CYCLES;
            index <= index + 1;
        end
    end

endmodule
