// Successive-approximation offset trim of one slicer from majority votes in calibration mode.
module offset_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        start,
    input  logic        half,          // 0 even, 1 odd
    input  logic        odd_first,
    input  logic [31:0] received,
    input  logic [4:0]  vote_cycles,   // four decisions a cycle
    output logic        busy,
    output logic        done,          // one cycle, with saturated valid
    output logic [5:0]  trim,          // sign in bit 5, set moves the trip point down
    output logic        saturated
);
    localparam logic [3:0] PIPELINE_CYCLES = 4'd4;

    localparam logic [1:0] IDLE  = 2'd0;
    localparam logic [1:0] FLUSH = 2'd1;
    localparam logic [1:0] VOTE  = 2'd2;

    logic [1:0] state;
    logic [4:0] count;
    logic [6:0] ones;
    logic       sign;
    logic [4:0] magnitude;
    logic [4:0] trial_bit;             // zero during the sign vote
    logic       first_decision;
    logic [3:0] decisions;
    logic [2:0] decision_ones;
    logic [6:0] ones_next;
    logic       decision;
    logic       keep;

    assign busy = state != IDLE;
    assign trim = {sign, magnitude | trial_bit};

    // DECISIONS OF THE SLICER UNDER CALIBRATION
    // The even half sits on the even bits of the word unless the odd half comes first.
    always_comb
        for (int i = 0; i < 4; i++)
            decisions[i] = received[2*i + 32'(half ^ odd_first)];

    assign decision_ones = 3'(decisions[0]) + 3'(decisions[1]) + 3'(decisions[2]) + 3'(decisions[3]);
    assign ones_next     = ones + 7'(decision_ones);

    // Decision 1 means the trip point sits below the input, so the trim must move it up.
    assign decision = ones_next > {1'b0, vote_cycles, 1'b0};
    assign keep     = decision == first_decision;

    // CONTROL
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= IDLE;
            done      <= 1'b0;
            saturated <= 1'b0;
        end else begin
            done <= 1'b0;
            if (!enable) begin
                state <= IDLE;
            end else case (state)
                IDLE:
                    if (start) begin
                        saturated <= 1'b0;
                        state     <= FLUSH;
                    end

                FLUSH:
                    if (count == '0) state <= VOTE;

                // The last trial bit ends the search.
                VOTE:
                    if (count <= 5'd1) begin
                        if (trial_bit[0]) begin
                            saturated <= keep && (magnitude | trial_bit) == '1;
                            done      <= 1'b1;
                            state     <= IDLE;
                        end else begin
                            state <= FLUSH;
                        end
                    end

                default: state <= IDLE;
            endcase
        end

    // SEARCH
    // Loaded by a start before they are used, so they have no reset.
    always_ff @(posedge clk)
        case (state)
            IDLE:
                if (start) begin
                    sign      <= 1'b0;
                    magnitude <= '0;
                    trial_bit <= '0;
                    count     <= 5'(PIPELINE_CYCLES);
                end

            FLUSH:
                if (count == '0) begin
                    ones  <= '0;
                    count <= vote_cycles;
                end else begin
                    count <= count - 5'd1;
                end

            VOTE: begin
                ones <= ones_next;
                if (count > 5'd1) begin
                    count <= count - 5'd1;
                end else if (trial_bit == '0) begin
                    first_decision <= decision;
                    sign           <= !decision;
                    trial_bit      <= 5'b10000;
                    count          <= 5'(PIPELINE_CYCLES);
                end else begin
                    if (keep) magnitude <= magnitude | trial_bit;
                    trial_bit <= trial_bit >> 1;
                    count     <= 5'(PIPELINE_CYCLES);
                end
            end

            default: ;
        endcase
endmodule
