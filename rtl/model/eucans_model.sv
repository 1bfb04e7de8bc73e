`timescale 1ns/1ps

// Real-number model of the EUCANS loop, one step a clock cycle. Integrator 1 takes the input (or in test
// mode the quarter of Cs1 on +-Vref) minus the DAC, integrator 2 takes x1 minus its own DAC charge, and the
// comparator decides the sign of x2 on the rising clk edge. Each block carries the finite gain, settling,
// range, offset and noise that the block benches measure. Reset holds both integrators at zero and the
// decision at 1, as the transistor circuit does.
module eucans_model #(
    // Defaults are the figures of the model bench at tt (integrator 1 extracted, the other blocks schematic)

    // references, clock and temperature
    parameter real VREF = 0.5,
    parameter real FS = 1.024e6,
    parameter real TEMP_C = 27.0,

    // integrator 1 (capacitors of one side, output range of the differential output)
    parameter real CS1 = 2.001e-12,
    parameter real CI1 = 14.007e-12,
    parameter real CP1 = 2.22e-12,
    parameter real TEST_SHARE = 0.25,
    parameter real GAIN1 = 1.258e4,
    parameter real SETTLE1 = 1.0e-6,
    parameter real RANGE1 = 0.693,
    parameter real OFFSET1 = 0.0,

    // integrator 2
    parameter real CX2 = 0.34995e-12,
    parameter real CR2 = 0.099986e-12,
    parameter real CI2 = 1.74975e-12,
    parameter real CP2 = 0.129e-12,
    parameter real GAIN2 = 5.88e3,
    parameter real SETTLE2 = -2.0e-6,
    parameter real RANGE2 = 0.662,
    parameter real OFFSET2 = 0.0,

    // comparator, at x2
    parameter real OFFSET_COMP = 0.0,
    parameter real COMP_NOISE = 1.0e-3,

    // OTA1 input-referred noise: in-band density, white density and the closed loop's noise bandwidth
    parameter real OTA1_INBAND_DENSITY = 109.7e-9,
    parameter real OTA1_WHITE_DENSITY = 22.5e-9,
    parameter real OTA1_NOISE_BANDWIDTH = 12.37e6,

    // noise scale (0 for a noiseless run) and seed
    parameter real NOISE = 1.0,
    parameter longint SEED = 2016
) (
    input logic clk,
    input logic rst,
    input logic te,
    input logic tp,
    input real vin,
    output logic dout
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real KELVIN = TEMP_C + 273.15;

    // kT/C of each sampling capacitor, both halves and both phases, differential volts
    localparam real SIGMA_CS1 = NOISE * $sqrt(4.0 * BOLTZMANN * KELVIN / CS1);
    localparam real SIGMA_CX2 = NOISE * $sqrt(4.0 * BOLTZMANN * KELVIN / CX2);
    localparam real SIGMA_CR2 = NOISE * $sqrt(4.0 * BOLTZMANN * KELVIN / CR2);

    // OTA1 noise as white noise at the input with the same in-band power
    localparam real SIGMA_OTA1 = NOISE * $sqrt(OTA1_INBAND_DENSITY * OTA1_INBAND_DENSITY * FS / 2.0
                                               + OTA1_WHITE_DENSITY * OTA1_WHITE_DENSITY * OTA1_NOISE_BANDWIDTH);
    localparam real SIGMA_COMP = NOISE * COMP_NOISE;

    // test levels and reset, latched as swdec latches them
    logic test_enable;
    logic test_positive;
    logic reset_integrators;
    logic reset_held;

    initial begin
        test_enable = 1'b0;
        test_positive = 1'b0;
        reset_integrators = 1'b1;
        reset_held = 1'b1;
    end

    always @(posedge clk) begin
        test_enable <= te;
        test_positive <= tp;
    end

    // RST passes a phase-2 latch and then a phase-1 latch, so the integrators leave reset at the first rising
    // clk after RST moves, wherever in the cycle it moves, and the comparator's preset follows in phase 2
    always @(posedge clk) reset_integrators <= rst;
    always @(negedge clk) reset_held <= reset_integrators;

    // noise sources
    real noise_cs1, noise_ota1, noise_cx2, noise_cr2, noise_comp;

    model_noise #(.SEED(SEED), .SIGMA(SIGMA_CS1)) cs1_noise (.clk(clk), .value(noise_cs1));
    model_noise #(.SEED(SEED + 64'd1), .SIGMA(SIGMA_OTA1)) ota1_noise (.clk(clk), .value(noise_ota1));
    model_noise #(.SEED(SEED + 64'd2), .SIGMA(SIGMA_CX2)) cx2_noise (.clk(clk), .value(noise_cx2));
    model_noise #(.SEED(SEED + 64'd3), .SIGMA(SIGMA_CR2)) cr2_noise (.clk(clk), .value(noise_cr2));
    model_noise #(.SEED(SEED + 64'd4), .SIGMA(SIGMA_COMP)) comp_noise (.clk(clk), .value(noise_comp));

    // input sampled by Cs1 and the DAC level
    real u, v;

    assign u = test_enable ? (test_positive ? TEST_SHARE * VREF : -TEST_SHARE * VREF) : vin;
    assign v = dout ? VREF : -VREF;

    // loop
    real x1, x2, charge1, charge2;

    assign charge1 = CS1 * (u + OFFSET1 + noise_ota1 + noise_cs1 - v);
    assign charge2 = CX2 * (x1 + noise_cx2) - CR2 * (v + noise_cr2) + (CX2 + CR2) * OFFSET2;

    model_integrator #(.CI(CI1), .CS(CS1), .CP(CP1), .GAIN(GAIN1), .SETTLE(SETTLE1), .RANGE(RANGE1))
        integrator1 (.clk(clk), .rst(reset_integrators), .charge(charge1), .x(x1));

    model_integrator #(.CI(CI2), .CS(CX2 + CR2), .CP(CP2), .GAIN(GAIN2), .SETTLE(SETTLE2), .RANGE(RANGE2))
        integrator2 (.clk(clk), .rst(reset_integrators), .charge(charge2), .x(x2));

    model_comparator #(.OFFSET(OFFSET_COMP))
        comparator (.clk(clk), .rst(reset_held), .x(x2), .noise(noise_comp), .d(dout));

endmodule
