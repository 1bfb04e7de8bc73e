`timescale 1ns/1ps

// Reset test of the decimation filter through every kind of start, with its outputs known from the first reset on

module decimator_reset_tb;

    localparam realtime PERIOD = 976.5625;
    localparam realtime DOUT_DELAY = 50.0;
    localparam int START_EDGE = 5;
    localparam int SETTLING_WORDS = 11;
    localparam int WORDS = SETTLING_WORDS + 2;
    localparam int HELD_EDGES = 800;
    localparam logic [15:0] PATTERN_SEED = 16'hace1;
    localparam int PRINTED = 20;

    logic clk = 1'b0;
    logic rstn = 1'b1;
    logic dout;
    logic dout_known = 1'b0;
    logic [1:0] mode = 2'bxx;
    logic signed [23:0] word;
    logic valid;
    logic settling;

    decimator dut (.clk(clk), .rstn(rstn), .dout(dout), .mode(mode), .word(word), .valid(valid),
                   .settling(settling));

    // Clock as on the chip: falls at k periods, rises half a period later
    initial begin
        #(PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // DOUT stand-in with about three ones in four, restarted at every start so that each start sees the same
    // decisions. It changes after the rising edge like the comparator.
    logic [15:0] lfsr = PATTERN_SEED;

    always @(posedge clk) begin
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        #(DOUT_DELAY);
        dout = dout_known ? lfsr[0] | lfsr[1] : 1'bx;
    end

    // Counts
    logic checking = 1'b0;
    int unknowns = 0;
    int failures = 0;
    int checks = 0;

    function automatic string output_name(int index);
        case (index)
            2: return "word";
            1: return "valid";
            default: return "settling";
        endcase
    endfunction

    task automatic check_known(string where);
        logic [2:0] flags;
        flags = {^word, valid, settling};
        checks++;
        for (int index = 0; index < 3; index++) begin
            if (flags[index] !== 1'b0 && flags[index] !== 1'b1) begin
                unknowns++;
                if (unknowns <= PRINTED) $display("unknown output %s %s at %0t", output_name(index), where, $time);
            end
        end
    endtask

    always @(negedge clk) if (checking) #1 check_known("after a falling edge");
    always @(word, valid, settling) if (checking) #0 check_known("on a change");

    task automatic fail(string message);
        failures++;
        if (failures <= PRINTED) $display("check failed: %s at %0t", message, $time);
    endtask

    task automatic check_cleared(string what);
        checks++;
        if (word !== '0 || valid !== 1'b0 || settling !== 1'b1)
            fail($sformatf("%s: word %0d, valid %b, settling %b instead of 0, 0 and 1", what, word, valid, settling));
    endtask

    // Falling edges since the last start, which is made a fraction of a period after an edge
    int since = 0;

    task automatic next_edge();
        @(negedge clk);
        #1;
        since++;
    endtask

    task automatic restart_count();
        since = 0;
        lfsr = PATTERN_SEED;
    endtask

    function automatic int ratio(int selected);
        return selected == 0 ? 16 : selected == 1 ? 32 : 64;
    endfunction

    // Words of the first start in each mode, for the later ones
    int first_words [3][WORDS];
    logic recorded [3] = '{1'b0, 1'b0, 1'b0};

    // After a start the filter is held cleared from edge held_from up to its first word. Words then come every
    // 4R edges counted from edge START_EDGE, settle with the first 11 and equal those of the first start in the
    // same mode, which saw the same decisions.
    task automatic follow_start(string what, int selected, int held_from);
        int period;
        int first;
        int index;
        logic strobe;
        period = 4 * ratio(selected);
        first = START_EDGE + period;
        while (since < START_EDGE + period * WORDS) begin
            next_edge();
            if (since >= held_from && since < first) begin
                check_cleared($sformatf("%s, edge %0d", what, since));
            end else if (since >= first) begin
                strobe = (since - START_EDGE) % period == 0;
                checks++;
                if (valid !== strobe)
                    fail($sformatf("%s: valid %b at edge %0d, words come at %0d + %0d m", what, valid, since,
                                   START_EDGE, period));
                if (strobe && valid === 1'b1) begin
                    index = (since - START_EDGE) / period - 1;
                    checks++;
                    if (settling !== (index < SETTLING_WORDS))
                        fail($sformatf("%s: word %0d has settling %b", what, index, settling));
                    checks++;
                    if (!recorded[selected]) first_words[selected][index] = word;
                    else if (word !== first_words[selected][index])
                        fail($sformatf("%s: word %0d is %0d, the first start in mode %0d gave %0d", what, index, word,
                                       selected, first_words[selected][index]));
                end
            end
        end
        recorded[selected] = 1'b1;
    endtask

    task automatic change_mode(int selected);
        @(negedge clk);
        #(PERIOD / 3);
        mode = 2'(selected);
        restart_count();
    endtask

    // Undefined mode held, the filter cleared from the third edge on
    task automatic hold_undefined();
        change_mode(3);
        while (since < HELD_EDGES) begin
            next_edge();
            if (since >= 3) check_cleared($sformatf("mode 3, edge %0d", since));
        end
    endtask

    task automatic run_edges(int count);
        repeat (count) next_edge();
    endtask

    initial begin
        // First reset, with the mode pins and DOUT unknown while RSTN is low
        repeat (2) @(negedge clk);
        #(PERIOD / 4) rstn = 1'b0;
        checking = 1'b1;
        #10 check_known("right after RSTN falls");
        check_cleared("in reset");
        repeat (2) @(negedge clk);
        #(PERIOD / 3) mode = 2'd0;
        dout_known = 1'b1;

        // Reset released
        @(negedge clk);
        #(PERIOD / 4) rstn = 1'b1;
        restart_count();
        follow_start("reset released in mode 0", 0, 1);
        run_edges(37);

        // Mode changes while running, both ways
        change_mode(1);
        follow_start("mode 0 to 1", 1, 3);
        run_edges(75);
        change_mode(0);
        follow_start("mode 1 to 0", 0, 3);
        run_edges(21);

        // Undefined mode, then back to a defined one
        hold_undefined();
        change_mode(1);
        follow_start("mode 3 to 1", 1, 1);
        run_edges(50);

        // RSTN pulled low in the middle of a word and released
        @(negedge clk);
        #(PERIOD / 5) rstn = 1'b0;
        #10 check_cleared("right after RSTN falls while running");
        repeat (2) @(negedge clk);
        #(PERIOD / 4) rstn = 1'b1;
        restart_count();
        follow_start("reset released in mode 1", 1, 1);
        run_edges(90);

        // OSR 512, and the way back from the undefined mode to it
        change_mode(2);
        follow_start("mode 1 to 2", 2, 3);
        run_edges(130);
        hold_undefined();
        change_mode(2);
        follow_start("mode 3 to 2", 2, 1);
        run_edges(10);

        checking = 1'b0;
        $display("reset checks = %0d", checks);
        $display("unknown_outputs = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
