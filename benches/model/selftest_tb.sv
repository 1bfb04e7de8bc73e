`timescale 1ns/1ps

// The self-test on the loop model: bist_seq drives the model with the pins and clock of the transistor
// self-test deck, and every falling clk edge is written with RST and DOUT as they stand just before it.
// The model's parameters come from model_parameters.svh.
`include "model_parameters.svh"

module selftest_tb;

    localparam real PERIOD = 976.5625;

    logic clk;
    logic rstn;
    logic tm = 1'b0;
    logic dout, te, tp, rst, pass, done;
    logic rst_late;

    // RST may reach the model later than the falling edge that moves it (rst_delay in ps)
    int rst_delay = 0;
    string out = "selftest.txt";
    int file;
    int edges = 0;

    bist_seq sequencer (.clk(clk), .rstn(rstn), .tm(tm), .dout(dout), .te(te), .tp(tp), .rst(rst), .pass(pass),
                        .done(done));

    eucans_model #(`MODEL_PARAMETERS, .SEED(`MODEL_SEED)) modulator (.clk(clk), .rst(rst_late), .te(te), .tp(tp),
                                                                   .vin(0.0), .dout(dout));

    always @(rst) rst_late <= #(rst_delay * 1ps) rst;

    // clk rises at (k + 1/2) PERIOD and falls at k PERIOD, as the transistor fixture does
    initial clk = 1'b0;
    always #(PERIOD / 2.0) clk = ~clk;

    // the sequencer's registers move on this edge too, after these values are read
    always @(negedge clk) begin
        $fwrite(file, "%0d %0d\n", rst, dout);
        edges++;
    end

    initial begin
        void'($value$plusargs("rst_delay=%d", rst_delay));
        void'($value$plusargs("out=%s", out));
        file = $fopen(out, "w");
        if (file == 0) begin
            $display("selftest_tb: can't open %s", out);
            $finish;
        end
        rst_late = 1'b1;

        // RSTN released a quarter cycle after power-up, TM raised at once. RSTN starts unknown so that its
        // fall is an edge for the sequencer's asynchronous reset.
        rstn = 1'bx;
        #1 rstn = 1'b0;
        #4 tm = 1'b1;
        #(PERIOD / 4.0 - 5.0) rstn = 1'b1;

        wait (done);
        repeat (2) @(negedge clk);
        #1;
        $fclose(file);
        $display("pass = %0d", pass);
        $display("edges = %0d", edges);
        $finish;
    end

    initial begin
        #(400 * PERIOD);
        $display("selftest_tb: DONE never rose");
        $finish;
    end

endmodule
