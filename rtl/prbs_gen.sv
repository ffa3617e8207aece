// Parallel PRBS7 or PRBS31 source, 32 bits a cycle.
module prbs_gen (
    input  logic        clk,
    input  logic        prbs31,
    input  logic        load,
    input  logic [31:0] seed,   // the 32 bits that precede the next word
    output logic [31:0] word    // bit 0 is the earliest
);
    logic [63:0] bits;

    // x^7 + x^6 + 1 and x^31 + x^28 + 1
    always_comb begin
        bits = {32'b0, load ? seed : word};
        for (int n = 32; n < 64; n++)
            bits[n] = prbs31 ? bits[n-31] ^ bits[n-28] : bits[n-7] ^ bits[n-6];
    end

    // The checker seeds the word from the data before it compares against it, so it has no reset.
    always_ff @(posedge clk) word <= bits[63:32];
endmodule
