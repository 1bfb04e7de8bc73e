`timescale 1ns/1ps

// StrongARM comparator with its SR latch: decides the sign of x plus its offset and noise on the rising
// clk edge, and holds the decision until the next one. Reset presets the latch to d = 1.
module model_comparator #(
    parameter real OFFSET = 0.0
) (
    input logic clk,
    input logic rst,
    input real x,
    input real noise,
    output logic d
);

    initial d = 1'b1;

    always @(posedge clk) begin
        if (rst) d <= 1'b1;
        else d <= (x + OFFSET + noise >= 0.0);
    end

endmodule
