`timescale 1ns/1ps

// bist_seq as one input and one output vector for ngspice's d_cosim, whose first pin is the top bit, with the
// decimation filter beside it in each mode on the same pins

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

    // Words of each mode, one line each: mode, index, word, settling. The file is opened in the folder
    // that ngspice runs in.
    localparam string WORD_FILE = "decimator_words.txt";
    integer words_file;

    initial begin
        words_file = $fopen(WORD_FILE, "w");
        if (words_file == 0) $display("bist_seq_cosim: can't open %s", WORD_FILE);
    end

    for (genvar mode = 0; mode < 3; mode++) begin : filter
        logic signed [23:0] word;
        logic valid, settling;
        integer index = 0;

        decimator decimator (
            .clk(pins_in[3]), .rstn(pins_in[2]), .dout(pins_in[0]), .mode(2'(mode)),
            .word(word), .valid(valid), .settling(settling));

        // Taken at the rising edge, half a cycle after the falling edge that wrote it, and flushed at once so
        // that the file holds every word written so far however the run ends
        always @(posedge pins_in[3]) begin
            if (valid && words_file != 0) begin
                $fdisplay(words_file, "%0d %0d %0d %0d", mode, index, word, settling);
                $fflush(words_file);
                index = index + 1;
            end
        end
    end

endmodule
