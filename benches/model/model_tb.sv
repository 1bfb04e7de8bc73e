`timescale 1ns/1ps

// Testbench of the loop model: reset, then a tone, a DC level or a self-test polarity, with every decision
// (and for DC the states of both integrators) written to a file, and on request the last decisions before the
// record to a second file, as the decimation filter's history. The model's parameters come from
// model_parameters.svh, which the model bench writes for each corner. Four copies of the model with
// their own noise seeds run side by side, so that a spectrum can average its noise over them.
`include "model_parameters.svh"

module model_tb;

    localparam real PERIOD = 976.5625;
    localparam real FULL_SCALE = 0.5;
    localparam real TWO_PI = 6.283185307179586;
    localparam int POINTS = 65536;
    localparam int RECORDS = 4;

    logic clk;
    logic rst = 1'b1;
    logic te = 1'b0;
    logic tp = 1'b0;
    real vin = 0.0;
    logic dout;
    logic [RECORDS-1:1] other;

    eucans_model #(`MODEL_PARAMETERS, .SEED(`MODEL_SEED)) dut (.clk(clk), .rst(rst), .te(te), .tp(tp), .vin(vin),
                                                              .dout(dout));

    for (genvar k = 1; k < RECORDS; k++) begin : copies
        eucans_model #(`MODEL_PARAMETERS, .SEED(`MODEL_SEED + 64'(7919 * k))) dut (.clk(clk), .rst(rst), .te(te), .tp(tp),
                                                                            .vin(vin), .dout(other[k]));
    end

    // clk rises at (k + 1/2) PERIOD and falls at k PERIOD, as the transistor fixture does
    initial clk = 1'b0;
    always #(PERIOD / 2.0) clk = ~clk;

    // run settings: tone level in mB of full scale (level_mb), or DC in uV (dc_uv), or self-test (test)
    int level_mb = -500;
    int dc_uv = 0;
    int tone_bin = 57;
    int cycles = POINTS;
    int warmup = 1024;
    int lead = 0;
    int reset_cycles = 4;
    int test = 0;
    bit dc_mode = 1'b0;
    string out = "dout.txt";
    string lead_name;

    real amplitude;
    int file;
    int files[RECORDS-1:1];
    int lead_files[RECORDS];
    int ones;
    int n;
    int k;

    initial begin
        void'($value$plusargs("level_mb=%d", level_mb));
        if ($value$plusargs("dc_uv=%d", dc_uv)) dc_mode = 1'b1;
        void'($value$plusargs("tone_bin=%d", tone_bin));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("warmup=%d", warmup));
        void'($value$plusargs("lead=%d", lead));
        void'($value$plusargs("reset=%d", reset_cycles));
        void'($value$plusargs("test=%d", test));
        void'($value$plusargs("out=%s", out));
        if (dc_mode || test != 0) warmup = 0;
        if (lead > warmup) begin
            $display("model_tb: a lead of %0d decisions is longer than the warm-up of %0d", lead, warmup);
            $finish;
        end
        amplitude = FULL_SCALE * $pow(10.0, $itor(level_mb) / 2000.0);
        file = $fopen(out, "w");
        if (file == 0) begin
            $display("model_tb: can't open %s", out);
            $finish;
        end
        for (k = 1; k < RECORDS; k++) begin
            files[k] = $fopen($sformatf("%s.%0d", out, k), "w");
            if (files[k] == 0) begin
                $display("model_tb: can't open %s.%0d", out, k);
                $finish;
            end
        end

        for (k = 0; k < RECORDS && lead > 0; k++) begin
            if (k == 0) lead_name = {"lead_", out};
            else lead_name = $sformatf("lead_%s.%0d", out, k);
            lead_files[k] = $fopen(lead_name, "w");
            if (lead_files[k] == 0) begin
                $display("model_tb: can't open %s", lead_name);
                $finish;
            end
        end

        // test pins set in reset, as the sequencer does
        te = (test != 0);
        tp = (test > 0);

        // reset released in phase 2, 20 ns after clk falls
        repeat (reset_cycles) @(negedge clk);
        #20 rst = 1'b0;

        // one cycle a loop: the input for cycle n is set when phase 1 starts, and the decision is read at
        // the falling edge, which is where DOUT is sampled on the transistors
        ones = 0;
        for (n = -warmup; n < cycles; n++) begin
            @(posedge clk);
            if (dc_mode) vin = 1.0e-6 * $itor(dc_uv);
            else if (test == 0) vin = amplitude * $sin(TWO_PI * $itor(tone_bin) * $itor(n) / $itor(POINTS));
            if (dc_mode && n >= 0) $fwrite(file, "%0.9e %0.9e\n", dut.x1, dut.x2);
            @(negedge clk);
            if (n < 0 && n >= -lead) begin
                $fwrite(lead_files[0], "%0d", dout);
                for (k = 1; k < RECORDS; k++) $fwrite(lead_files[k], "%0d", other[k]);
            end
            if (n >= 0 && !dc_mode) begin
                $fwrite(file, "%0d", dout);
                for (k = 1; k < RECORDS; k++) $fwrite(files[k], "%0d", other[k]);
                if (n % 64 == 63) begin
                    $fwrite(file, "\n");
                    for (k = 1; k < RECORDS; k++) $fwrite(files[k], "\n");
                end
            end
            if (n >= 0) ones += dout;
        end

        // states after the last cycle
        @(posedge clk);
        if (dc_mode) $fwrite(file, "%0.9e %0.9e\n", dut.x1, dut.x2);
        $fclose(file);
        for (k = 1; k < RECORDS; k++) $fclose(files[k]);
        for (k = 0; k < RECORDS && lead > 0; k++) $fclose(lead_files[k]);
        $display("ones = %0d", ones);
        $finish;
    end

endmodule
