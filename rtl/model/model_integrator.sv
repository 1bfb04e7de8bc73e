`timescale 1ns/1ps

// Switched-capacitor integrator around an OTA of finite DC gain, updated once a cycle at the end of
// phase 1 (falling clk), with the charge that its sampling capacitors deliver in phase 2.
// The charge balance at the summing node gives both the leak and the gain error:
//   x[n+1] = ((CI (1 + 1/A) + CP/A) x[n] + q[n]) / (CI (1 + 1/A) + (CP + CS)/A)
// where q is the sampled charge and CS the capacitance that phase 2 connects to the summing node.
// SETTLE is the part of that step that the output still misses when phase 2 ends (the settling bench's
// figure). The charge at the summing node ties the node to the output while phase 2 lasts, so the node is
// then off by CI / (CI + CS + CP) of the missing part, and that charge leaves with CS when the phase-2
// switches open. In phase 1 the OTA pulls the isolated node back and delivers the rest, so the step lost
// for good is
//   LOST = SETTLE CS / (CI + CS + CP)
// and the output moves by (1 - LOST) of the step, clipped at +-RANGE. Reset holds it at zero.
module model_integrator #(
    parameter real CI = 14.0e-12,
    parameter real CS = 2.0e-12,
    parameter real CP = 2.0e-12,
    parameter real GAIN = 1.0e4,
    parameter real SETTLE = 0.0,
    parameter real RANGE = 0.5
) (
    input logic clk,
    input logic rst,
    input real charge,
    output real x
);

    localparam real HOLD = CI * (1.0 + 1.0 / GAIN) + CP / GAIN;
    localparam real TOTAL = HOLD + CS / GAIN;
    localparam real LOST = SETTLE * CS / (CI + CS + CP);

    real target;
    real moved;

    assign target = (HOLD * x + charge) / TOTAL;
    assign moved = x + (1.0 - LOST) * (target - x);

    initial x = 0.0;

    always @(negedge clk) begin
        if (rst) x <= 0.0;
        else if (moved > RANGE) x <= RANGE;
        else if (moved < -RANGE) x <= -RANGE;
        else x <= moved;
    end

endmodule
