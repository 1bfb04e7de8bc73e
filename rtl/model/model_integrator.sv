`timescale 1ns/1ps

// Switched-capacitor integrator around an OTA of finite DC gain, updated once a cycle at the end of
// phase 1 (falling clk), with the charge that its sampling capacitors deliver in phase 2.
// The charge balance at the summing node gives both the leak and the gain error:
//   x[n+1] = ((CI (1 + 1/A) + CP/A) x[n] + q[n]) / (CI (1 + 1/A) + (CP + CS)/A)
// where q is the sampled charge and CS the capacitance that phase 2 connects to the summing node. The
// output then moves by (1 - SETTLE) of that step and is clipped at +-RANGE. Reset holds it at zero.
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

    real target;
    real moved;

    assign target = (HOLD * x + charge) / TOTAL;
    assign moved = x + (1.0 - SETTLE) * (target - x);

    initial x = 0.0;

    always @(negedge clk) begin
        if (rst) x <= 0.0;
        else if (moved > RANGE) x <= RANGE;
        else if (moved < -RANGE) x <= -RANGE;
        else x <= moved;
    end

endmodule
