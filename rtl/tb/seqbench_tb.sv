`timescale 1ns/1ps

// Self-checking bench of bist_seq, around the real-number model and around DOUT patterns of chosen counts

module seqbench_tb;

    localparam realtime PERIOD = 976.5625;
    localparam int SEQUENCE = 2 * (4 + 128);

    // DOUT patterns: ones at +Vref/4 and at -Vref/4, on and just outside every edge of the window
    localparam int PATTERNS = 16;
    localparam logic [8*PATTERNS-1:0] PATTERN_POS = {8'd80, 8'd77, 8'd83, 8'd77, 8'd83, 8'd76, 8'd84, 8'd80,
                                                     8'd80, 8'd76, 8'd84, 8'd48, 8'd0, 8'd128, 8'd76, 8'd84};
    localparam logic [8*PATTERNS-1:0] PATTERN_NEG = {8'd48, 8'd45, 8'd51, 8'd51, 8'd45, 8'd48, 8'd48, 8'd44,
                                                     8'd52, 8'd52, 8'd44, 8'd80, 8'd0, 8'd128, 8'd44, 8'd52};

    // Model runs: integrator 1 offset over about 6 counts each way in quarter-count steps,
    // and the test share of Cs1 over the same range of counts in opposite directions
    localparam int OFFSETS = 49;
    localparam real OFFSET_FIRST = -0.048;
    localparam real OFFSET_STEP = 0.002;
    localparam int SHARES = 51;
    localparam real SHARE_FIRST = 0.15;
    localparam real SHARE_STEP = 0.004;
    localparam int NOMINAL_OFFSET = 24;
    localparam int NOMINAL_SHARE = 25;
    localparam int RUNS = PATTERNS + OFFSETS + SHARES;

    function automatic int pattern_ones(logic [8*PATTERNS-1:0] table_bits, int index);
        return int'(table_bits[8 * (PATTERNS - 1 - index) +: 8]);
    endfunction

    logic clk = 1'b0;
    logic rstn;
    logic tm = 1'b0;

    int failures [RUNS];
    int checks [RUNS];
    int sequences [RUNS];
    int last_pos [RUNS];
    int last_neg [RUNS];
    logic last_pass [RUNS];

    initial begin
        #(PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // Sequencer, DOUT source and checker of each run
    for (genvar index = 0; index < PATTERNS; index++) begin : pattern
        logic dout, te, tp, rst, pass, done;
        bist_seq dut (.clk(clk), .rstn(rstn), .tm(tm), .dout(dout), .te(te), .tp(tp), .rst(rst), .pass(pass), .done(done));
        dout_pattern #(.POS_ONES(pattern_ones(PATTERN_POS, index)), .NEG_ONES(pattern_ones(PATTERN_NEG, index)))
            source (.clk(clk), .rst(rst), .tp(tp), .dout(dout));
        seq_checker #(.NAME("pattern"), .INDEX(index)) monitor (
            .clk(clk), .rstn(rstn), .tm(tm), .dout(dout), .te(te), .tp(tp), .rst(rst), .pass(pass), .done(done),
            .failures(failures[index]), .checks(checks[index]), .sequences(sequences[index]),
            .last_pos(last_pos[index]), .last_neg(last_neg[index]), .last_pass(last_pass[index]));
    end

    for (genvar index = 0; index < OFFSETS; index++) begin : offset
        localparam int RUN = PATTERNS + index;
        logic dout, te, tp, rst, pass, done;
        bist_seq dut (.clk(clk), .rstn(rstn), .tm(tm), .dout(dout), .te(te), .tp(tp), .rst(rst), .pass(pass), .done(done));
        eucans_model #(.OFFSET1(OFFSET_FIRST + OFFSET_STEP * index), .SEED(100 + index))
            modulator (.clk(clk), .rst(rst), .te(te), .tp(tp), .vin(0.0), .dout(dout));
        seq_checker #(.NAME("offset"), .INDEX(index)) monitor (
            .clk(clk), .rstn(rstn), .tm(tm), .dout(dout), .te(te), .tp(tp), .rst(rst), .pass(pass), .done(done),
            .failures(failures[RUN]), .checks(checks[RUN]), .sequences(sequences[RUN]),
            .last_pos(last_pos[RUN]), .last_neg(last_neg[RUN]), .last_pass(last_pass[RUN]));
    end

    for (genvar index = 0; index < SHARES; index++) begin : share
        localparam int RUN = PATTERNS + OFFSETS + index;
        logic dout, te, tp, rst, pass, done;
        bist_seq dut (.clk(clk), .rstn(rstn), .tm(tm), .dout(dout), .te(te), .tp(tp), .rst(rst), .pass(pass), .done(done));
        eucans_model #(.TEST_SHARE(SHARE_FIRST + SHARE_STEP * index), .SEED(200 + index))
            modulator (.clk(clk), .rst(rst), .te(te), .tp(tp), .vin(0.0), .dout(dout));
        seq_checker #(.NAME("share"), .INDEX(index)) monitor (
            .clk(clk), .rstn(rstn), .tm(tm), .dout(dout), .te(te), .tp(tp), .rst(rst), .pass(pass), .done(done),
            .failures(failures[RUN]), .checks(checks[RUN]), .sequences(sequences[RUN]),
            .last_pos(last_pos[RUN]), .last_neg(last_neg[RUN]), .last_pass(last_pass[RUN]));
    end

    int total_failures = 0;
    int total_checks = 0;

    task automatic bench_fail(string message);
        total_failures++;
        $display("check failed: %s", message);
    endtask

    task automatic wait_edges(int count);
        repeat (count) @(negedge clk);
        #(PERIOD / 3);
    endtask

    // Counts that the model runs must reach: each edge of both windows, and one count past it
    task automatic check_reached(string what, int wanted, logic positive);
        logic found = 1'b0;
        for (int run = PATTERNS; run < RUNS; run++)
            if ((positive ? last_pos[run] : last_neg[run]) == wanted) found = 1'b1;
        total_checks++;
        if (!found) bench_fail($sformatf("no model run gave %0d ones at %s", wanted, what));
    endtask

    // A model run failing at one polarity alone
    task automatic check_mixed(logic positive_out);
        logic found = 1'b0;
        logic pos_in, neg_in;
        for (int run = PATTERNS; run < RUNS; run++) begin
            pos_in = last_pos[run] >= 77 && last_pos[run] <= 83;
            neg_in = last_neg[run] >= 45 && last_neg[run] <= 51;
            if (positive_out ? !pos_in && neg_in : pos_in && !neg_in) found = 1'b1;
        end
        total_checks++;
        if (!found) bench_fail($sformatf("no model run out of the window at %s alone", positive_out ? "+Vref/4" : "-Vref/4"));
    endtask

    initial begin
        // Power-up reset, then idle
        rstn = 1'bx;
        #1 rstn = 1'b0;
        wait_edges(3);
        rstn = 1'b1;
        wait_edges(8);

        // Whole self-test, result held, TM low
        tm = 1'b1;
        wait_edges(SEQUENCE + 10);
        tm = 1'b0;
        wait_edges(8);

        // Self-test stopped by TM in its first count, then run whole
        tm = 1'b1;
        wait_edges(60);
        tm = 1'b0;
        wait_edges(8);
        tm = 1'b1;
        wait_edges(SEQUENCE + 6);
        tm = 1'b0;
        wait_edges(8);

        // RSTN pulled low during the second count with TM high, then the self-test again
        tm = 1'b1;
        wait_edges(200);
        #(PERIOD / 5) rstn = 1'b0;
        #(1.3 * PERIOD) rstn = 1'b1;
        wait_edges(SEQUENCE + 6);
        tm = 1'b0;
        wait_edges(8);

        // Each run completes three self-tests
        for (int run = 0; run < RUNS; run++) begin
            total_failures += failures[run];
            total_checks += checks[run] + 1;
            if (sequences[run] != 3) bench_fail($sformatf("run %0d completed %0d self-tests, not 3", run, sequences[run]));
        end

        // Patterns give back their own counts
        for (int run = 0; run < PATTERNS; run++) begin
            total_checks++;
            if (last_pos[run] != pattern_ones(PATTERN_POS, run) || last_neg[run] != pattern_ones(PATTERN_NEG, run))
                bench_fail($sformatf("pattern %0d counted %0d and %0d, made %0d and %0d", run, last_pos[run],
                                     last_neg[run], pattern_ones(PATTERN_POS, run), pattern_ones(PATTERN_NEG, run)));
        end

        // The nominal model gives the ideal counts from reset
        total_checks += 2;
        if (last_pos[PATTERNS + NOMINAL_OFFSET] != 80 || last_neg[PATTERNS + NOMINAL_OFFSET] != 48)
            bench_fail($sformatf("nominal model counted %0d and %0d, not 80 and 48",
                                 last_pos[PATTERNS + NOMINAL_OFFSET], last_neg[PATTERNS + NOMINAL_OFFSET]));
        if (last_pos[PATTERNS + OFFSETS + NOMINAL_SHARE] != 80 || last_neg[PATTERNS + OFFSETS + NOMINAL_SHARE] != 48)
            bench_fail($sformatf("nominal model counted %0d and %0d, not 80 and 48",
                                 last_pos[PATTERNS + OFFSETS + NOMINAL_SHARE], last_neg[PATTERNS + OFFSETS + NOMINAL_SHARE]));

        check_reached("+Vref/4", 76, 1'b1);
        check_reached("+Vref/4", 77, 1'b1);
        check_reached("+Vref/4", 83, 1'b1);
        check_reached("+Vref/4", 84, 1'b1);
        check_reached("-Vref/4", 44, 1'b0);
        check_reached("-Vref/4", 45, 1'b0);
        check_reached("-Vref/4", 51, 1'b0);
        check_reached("-Vref/4", 52, 1'b0);

        check_mixed(1'b1);
        check_mixed(1'b0);

        // Table of runs
        for (int run = 0; run < RUNS; run++) begin
            if (run < PATTERNS) $write("pattern %2d          ", run);
            else if (run < PATTERNS + OFFSETS)
                $write("offset %6.1f mV     ", 1e3 * (OFFSET_FIRST + OFFSET_STEP * (run - PATTERNS)));
            else $write("share %6.3f         ", SHARE_FIRST + SHARE_STEP * (run - PATTERNS - OFFSETS));
            $display("pos %3d neg %3d pass %b failures %0d", last_pos[run], last_neg[run], last_pass[run], failures[run]);
        end

        $display("checks = %0d", total_checks);
        $display("failures = %0d", total_failures);
        $finish;
    end

endmodule
