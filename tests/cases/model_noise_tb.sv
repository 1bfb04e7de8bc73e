`timescale 1ns/1ps

// Draws of the model's noise source, one a clock edge, written to noise.txt
module model_noise_tb;

    logic clk;
    real value;
    int file;

    model_noise #(.SEED(7), .SIGMA(2.0)) source (.clk(clk), .value(value));

    initial begin
        clk = 1'b0;
        file = $fopen("noise.txt", "w");
        repeat (20000) begin
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            $fwrite(file, "%0.9e\n", value);
        end
        $fclose(file);
        $finish;
    end

endmodule
