`timescale 1ns/1ps

// bist_seq as one input and one output vector for ngspice's d_cosim, whose first pin is the top bit

module bist_seq_cosim #(
    parameter int COUNT_CYCLES = 128,
    parameter int EXPECT_POS = 80,
    parameter int EXPECT_NEG = 48
) (
    input wire [3:0] pins_in,
    output wire [4:0] pins_out
);

    logic te, tp, rst, pass, done;

    bist_seq #(.COUNT_CYCLES(COUNT_CYCLES), .EXPECT_POS(EXPECT_POS), .EXPECT_NEG(EXPECT_NEG)) sequencer (
        .clk(pins_in[3]), .rstn(pins_in[2]), .tm(pins_in[1]), .dout(pins_in[0]),
        .te(te), .tp(tp), .rst(rst), .pass(pass), .done(done));

    // RST leaves inverted and the bench inverts it back, so that the pin is in reset from the first instant:
    // d_cosim holds every output low until the first input event reaches Icarus
    assign pins_out = {te, tp, ~rst, pass, done};

endmodule
