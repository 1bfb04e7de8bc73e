`timescale 1ns/1ps

// The self-test deck's pins on the cosim wrapper: RSTN rises a quarter cycle in, after the first event that
// d_cosim delivers, DOUT holds each decision from 50 ns after CLK rises, and the run ends 60 ns after the
// last falling edge

module selftest_cosim_tb;

    localparam real PERIOD = 976.5625;

    logic clk = 1'b0, rstn, tm = 1'b0, dout = 1'b1;
    wire [4:0] pins_out;
    integer bits_file, edge_number, decision;
    string bits_name;

    bist_seq_cosim wrapper (.pins_in({clk, rstn, tm, dout}), .pins_out(pins_out));

    initial begin
        if (!$value$plusargs("bits=%s", bits_name)) $fatal(1, "no +bits=FILE");
        bits_file = $fopen(bits_name, "r");
        if (bits_file == 0) $fatal(1, "can't read %s", bits_name);
        #1 rstn = 1'b0;
        #(PERIOD / 4 - 1) rstn = 1'b1;
        for (edge_number = 1; $fscanf(bits_file, "%d", decision) == 1; edge_number++) begin
            #(PERIOD * (edge_number - 0.5) - $realtime) clk = 1'b1;
            #50 dout = decision[0];
            #(PERIOD * edge_number - $realtime) clk = 1'b0;
        end
        #60 $finish;
    end

endmodule
