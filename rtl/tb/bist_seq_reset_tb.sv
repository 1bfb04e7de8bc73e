`timescale 1ns/1ps

// Reset test of bist_seq: every output is known once RSTN has been low, and stays known

module bist_seq_reset_tb;

    localparam realtime PERIOD = 976.5625;
    localparam int SEQUENCE_CYCLES = 2 * (4 + 128) + 8;

    logic clk = 1'b0;
    logic rstn;
    logic tm;
    logic dout;
    logic dout_known = 1'b0;
    logic te, tp, rst, pass, done;
    logic [15:0] lfsr = 16'h1;
    logic checking = 1'b0;
    int unknowns = 0;
    int checks = 0;

    bist_seq dut (.clk(clk), .rstn(rstn), .tm(tm), .dout(dout), .te(te), .tp(tp), .rst(rst), .pass(pass), .done(done));

    // Clock as on the bench: rises at (k + 1/2) periods, falls at k periods
    initial begin
        #(PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // DOUT stand-in, changing after the rising edge like the comparator
    always @(posedge clk) lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};

    assign dout = dout_known ? lfsr[0] : 1'bx;

    task automatic check(string where);
        logic [4:0] outputs;
        outputs = {te, tp, rst, pass, done};
        checks++;
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknowns++;
                $display("unknown output %s = %b %s at %0t", bit_name(bit_index), outputs[bit_index], where, $time);
            end
        end
    endtask

    function automatic string bit_name(int bit_index);
        case (bit_index)
            4: return "te";
            3: return "tp";
            2: return "rst";
            1: return "pass";
            default: return "done";
        endcase
    endfunction

    // Both clock edges and every output change, once reset has been applied
    always @(posedge clk) if (checking) check("at a rising edge");
    always @(negedge clk) if (checking) #1 check("after a falling edge");
    always @(te, tp, rst, pass, done) if (checking) #0 check("on a change");

    initial begin
        // Unknown inputs while RSTN is low. RSTN falls from unknown after time zero, so that its edge
        // cannot race the start of the sequencer's processes.
        rstn = 1'bx;
        tm = 1'bx;
        #1 rstn = 1'b0;
        #10;
        checking = 1'b1;
        check("with RSTN low and TM and DOUT unknown");
        repeat (3) @(negedge clk);

        // Idle, then one whole self-test, then TM low
        tm = 1'b0;
        dout_known = 1'b1;
        #(PERIOD / 4) rstn = 1'b1;
        repeat (6) @(negedge clk);
        #(PERIOD / 3) tm = 1'b1;
        repeat (SEQUENCE_CYCLES) @(negedge clk);
        #(PERIOD / 3) tm = 1'b0;
        repeat (6) @(negedge clk);

        // RSTN pulled low in the middle of a count and released while TM stays high
        #(PERIOD / 3) tm = 1'b1;
        repeat (60) @(negedge clk);
        #(PERIOD / 5) rstn = 1'b0;
        #10 check("right after RSTN falls");
        #(PERIOD) rstn = 1'b1;
        repeat (SEQUENCE_CYCLES) @(negedge clk);

        // TM dropped during the second reset
        #(PERIOD / 3) tm = 1'b0;
        repeat (6) @(negedge clk);
        #(PERIOD / 3) tm = 1'b1;
        repeat (4 + 128 + 5) @(negedge clk);
        #(PERIOD / 3) tm = 1'b0;
        repeat (6) @(negedge clk);

        $display("reset checks = %0d", checks);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
