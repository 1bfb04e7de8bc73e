`timescale 1ns/1ps

// Seeded Gaussian source: a new draw of standard deviation SIGMA on every rising clock edge.
// We use our own xorshift64 generator and Box-Muller, so Icarus and Verilator give the same sequence.
module model_noise #(
    parameter longint SEED = 1,
    parameter real SIGMA = 0.0
) (
    input logic clk,
    output real value
);

    localparam real TWO_PI = 6.283185307179586;
    localparam real TWO_POW_26 = 67108864.0;
    localparam real TWO_POW_53 = 9007199254740992.0;

    // splitmix64 of the seed, so that neighbouring seeds give unrelated sequences
    function automatic logic [63:0] scramble(input logic [63:0] seed);
        logic [63:0] z;
        z = seed + 64'h9e3779b97f4a7c15;
        z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
        z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
        z = z ^ (z >> 31);
        return (z == 64'd0) ? 64'd1 : z;
    endfunction

    function automatic logic [63:0] next_state(input logic [63:0] x);
        logic [63:0] y;
        y = x ^ (x << 13);
        y = y ^ (y >> 7);
        return y ^ (y << 17);
    endfunction

    // uniform on (0, 1) from 53 bits, converted in two pieces that fit an int
    function automatic real uniform(input logic [52:0] bits);
        int high;
        int low;
        high = {5'd0, bits[52:26]};
        low = {6'd0, bits[25:0]};
        return ($itor(high) * TWO_POW_26 + $itor(low) + 0.5) / TWO_POW_53;
    endfunction

    logic [63:0] state;
    logic [63:0] first;
    logic [63:0] second;

    assign first = next_state(state);
    assign second = next_state(first);

    initial begin
        state = scramble(SEED);
        value = 0.0;
    end

    always @(posedge clk) begin
        value <= SIGMA * $sqrt(-2.0 * $ln(uniform(first[63:11]))) * $cos(TWO_PI * uniform(second[63:11]));
        state <= second;
    end

endmodule
