// Self-seeding PRBS checker with lock flag and bit error counter.
module prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        prbs31,
    input  logic [31:0] received,
    input  logic        clear_count,
    output logic        locked,
    output logic [31:0] errors,       // per bit, meaningful while locked
    output logic [15:0] error_count   // saturates, one cycle behind the word
);
    localparam int LOCK_WORDS = 4;

    logic [31:0] expected;
    logic        seeded;
    logic [1:0]  clean_words;
    logic        reseed;
    logic [5:0]  popcount;
    logic [5:0]  word_errors;         // errors of the previous word
    logic [16:0] sum;

    // Reseed on the all-zero state as well, because a dead input would otherwise lock on zeros.
    assign errors = received ^ expected;
    assign reseed = !locked && (!seeded || errors != '0 || expected == '0);

    prbs_gen reference (
        .clk, .prbs31,
        .load(reseed), .seed(received), .word(expected)
    );

    // LOCK
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            seeded <= 1'b0;
            locked <= 1'b0;
        end else if (!enable) begin
            seeded <= 1'b0;
            locked <= 1'b0;
        end else if (!locked) begin
            if (reseed) seeded <= 1'b1;
            else if (clean_words == 2'(LOCK_WORDS - 1)) locked <= 1'b1;
        end

    always_ff @(posedge clk)
        if (!enable || reseed) clean_words <= '0;
        else if (!locked)      clean_words <= clean_words + 2'd1;

    // ERROR COUNT
    // The popcount is registered and added a cycle later, because popcount, add and saturation
    // together do not fit a clk_core period at the slow corner.
    always_comb begin
        popcount = '0;
        for (int i = 0; i < 32; i++) popcount += 6'(errors[i]);
    end

    always_ff @(posedge clk)
        word_errors <= locked && !clear_count ? popcount : '0;

    assign sum = {1'b0, error_count} + {11'b0, word_errors};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)           error_count <= '0;
        else if (clear_count) error_count <= '0;
        else                  error_count <= sum[16] ? '1 : sum[15:0];
endmodule
