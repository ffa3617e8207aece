// Widens the demux word from 8 bits at clk_word to 32 bits at clk_core.
module gearbox (
    input  logic        clk_word,
    input  logic        clk_core,
    input  logic [7:0]  data,       // {qe3..qe0, qo3..qo0}
    input  logic        odd_first,  // the odd half holds the earlier bit of each pair
    output logic [31:0] word        // bit 0 is the earliest
);
    logic [7:0]  captured;
    logic [7:0]  serial;
    logic [31:0] history;

    always_ff @(posedge clk_word) captured <= data;

    // INTERLEAVE THE HALVES
    always_comb
        for (int i = 0; i < 4; i++) begin
            serial[2*i]   = odd_first ? captured[i]   : captured[4+i];
            serial[2*i+1] = odd_first ? captured[4+i] : captured[i];
        end

    always_ff @(posedge clk_word) history <= {serial, history[31:8]};

    // Rising edges of the two clocks coincide, so this samples the four bytes completed by the
    // previous clk_word edge.
    always_ff @(posedge clk_core) word <= history;
endmodule
