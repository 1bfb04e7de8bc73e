`timescale 1ns/1ps

// Self-checking bench of the decimation filter, which compares its words with the reference's on a stream read
// from a file

module decimator_tb;

    localparam realtime PERIOD = 976.5625;
    localparam realtime DOUT_DELAY = 50.0;
    localparam int START_EDGE = 5;
    localparam int PRINTED = 20;

    logic clk = 1'b0;
    logic rstn = 1'b1;
    logic dout = 1'b1;
    logic [1:0] mode = 2'd0;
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

    // Stimulus and reference
    logic decisions [$];
    int expected_edge [$];
    int expected_word [$];
    logic expected_settling [$];
    int selected_mode;
    string stream_file;
    string reference_file;

    task automatic read_stream(string path);
        int file;
        int character;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "can't open the stream %s", path);
        character = $fgetc(file);
        while (character != -1) begin
            if (character == "0" || character == "1") decisions.push_back(character == "1");
            else if (character != " " && character != "\n" && character != "\r" && character != "\t")
                $fatal(1, "the stream %s holds a character other than 0 and 1", path);
            character = $fgetc(file);
        end
        $fclose(file);
        if (decisions.size() == 0) $fatal(1, "the stream %s is empty", path);
    endtask

    // Each reference line holds the edge that writes a word (the start edge is 0), the word and its settling flag
    task automatic read_reference(string path);
        int file;
        int fields;
        int edge_index, value, flag;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "can't open the reference %s", path);
        fields = $fscanf(file, "%d %d %d\n", edge_index, value, flag);
        while (fields == 3) begin
            if (flag != 0 && flag != 1) $fatal(1, "the reference %s holds a settling flag of %0d", path, flag);
            expected_edge.push_back(edge_index);
            expected_word.push_back(value);
            expected_settling.push_back(flag == 1);
            fields = $fscanf(file, "%d %d %d\n", edge_index, value, flag);
        end
        if (fields != -1) $fatal(1, "the reference %s has a line that is not 'edge word settling'", path);
        $fclose(file);
    endtask

    // Counts
    int failures = 0;
    int unknowns = 0;
    int checks = 0;
    int written = 0;

    task automatic fail(string message);
        failures++;
        if (failures <= PRINTED) $display("check failed: mode %0d: %s", selected_mode, message);
    endtask

    function automatic string output_name(int index);
        case (index)
            2: return "word";
            1: return "valid";
            default: return "settling";
        endcase
    endfunction

    task automatic check_known();
        logic [2:0] flags;
        flags = {^word, valid, settling};
        checks++;
        for (int index = 0; index < 3; index++) begin
            if (flags[index] !== 1'b0 && flags[index] !== 1'b1) begin
                unknowns++;
                if (unknowns <= PRINTED)
                    $display("unknown output %s at %0t", output_name(index), $time);
            end
        end
    endtask

    // Falling edges counted from the release of RSTN, so that edge START_EDGE takes decision 0
    logic checking = 1'b0;
    logic running = 1'b0;
    int edge_count = 0;

    always @(negedge clk) if (running) edge_count <= edge_count + 1;

    // DOUT for the next falling edge, set after the rising edge like the comparator's
    always @(posedge clk) begin
        int index;
        index = edge_count + 1 - START_EDGE;
        #(DOUT_DELAY);
        if (running && index >= 0 && index < decisions.size()) dout = decisions[index];
        else dout = 1'b1;
    end

    // Outputs of the last falling edge, read half a period later
    always @(posedge clk) begin
        if (checking) check_known();
        if (running && valid === 1'b1) begin
            if (written >= expected_word.size()) begin
                fail($sformatf("extra word %0d (%0d) at edge %0d", written, word, edge_count - START_EDGE));
            end else begin
                checks += 3;
                if (edge_count - START_EDGE != expected_edge[written])
                    fail($sformatf("word %0d at edge %0d, expected at edge %0d", written, edge_count - START_EDGE,
                                   expected_edge[written]));
                if (word !== expected_word[written])
                    fail($sformatf("word %0d is %0d, expected %0d", written, word, expected_word[written]));
                if (settling !== expected_settling[written])
                    fail($sformatf("word %0d has settling %b, expected %b", written, settling,
                                   expected_settling[written]));
            end
            written++;
        end
    end

    initial begin
        if (!$value$plusargs("mode=%d", selected_mode)) $fatal(1, "no +mode=N");
        if (selected_mode < 0 || selected_mode > 2) $fatal(1, "mode %0d is not 0, 1 or 2", selected_mode);
        if (!$value$plusargs("stream=%s", stream_file)) $fatal(1, "no +stream=FILE");
        if (!$value$plusargs("reference=%s", reference_file)) $fatal(1, "no +reference=FILE");
        read_stream(stream_file);
        read_reference(reference_file);
        mode = 2'(selected_mode);

        // RSTN starts high and is pulled low, because the flops reset on its falling edge alone
        repeat (2) @(negedge clk);
        #(PERIOD / 4) rstn = 1'b0;
        checking = 1'b1;
        repeat (3) @(negedge clk);
        #(PERIOD / 4) rstn = 1'b1;
        running = 1'b1;

        // Up to the edge of the last decision, and its outputs
        wait (edge_count == START_EDGE + decisions.size() - 1);
        @(posedge clk);
        #1;

        checks++;
        if (written < expected_word.size())
            fail($sformatf("%0d words missing of %0d", expected_word.size() - written, expected_word.size()));

        $display("reference words = %0d", expected_word.size());
        $display("words = %0d", written);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
