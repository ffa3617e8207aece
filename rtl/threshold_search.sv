// Data-aided search of one slicer's threshold code for the centre of its error-free span.
module threshold_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        start,
    input  logic [1:0]  slicer,              // eh, el, oh, ol
    input  logic [6:0]  preset,
    input  logic        odd_first,
    input  logic [31:0] received,
    input  logic [31:0] errors,              // from the locked checker
    input  logic [7:0]  settle_cycles,       // after a jump of the code
    input  logic [7:0]  step_settle_cycles,  // after one step
    input  logic [7:0]  window_cycles,
    input  logic [1:0]  step,                // codes a step, 0 counts as 1
    output logic        busy,
    output logic        done,                // one cycle, with no_span valid
    output logic [6:0]  code,
    output logic        no_span
);
    localparam logic [8:0] PIPELINE_CYCLES = 9'd4;

    localparam logic [1:0] IDLE    = 2'd0;
    localparam logic [1:0] SETTLE  = 2'd1;
    localparam logic [1:0] MEASURE = 2'd2;
    localparam logic [1:0] CENTRE  = 2'd3;

    // Walk down from the preset, then up from above it. A preset that is not error-free falls
    // back to a scan upward from code 0.
    localparam logic [1:0] DOWN = 2'd0;
    localparam logic [1:0] UP   = 2'd1;
    localparam logic [1:0] SCAN = 2'd2;

    logic [1:0]  state;
    logic [1:0]  direction;
    logic [8:0]  count;
    logic        dirty;
    logic        found;
    logic [6:0]  low;
    logic [6:0]  high;
    logic        last_bit;
    logic        last_error;
    logic [31:0] previous;
    logic [31:0] previous_error;
    logic [31:0] selected;
    logic        first_parity;
    logic        previous_wanted;
    logic        dirty_next;
    logic [6:0]  centre;
    logic [6:0]  stride;
    logic        can_step_down;
    logic        can_step_up;
    logic        preset_can_step_up;
    logic [8:0]  jump_wait;
    logic [8:0]  step_wait;

    assign busy = state != IDLE;

    // BITS DECIDED BY THIS SLICER
    // The DFE picks the h slicer when the other half's last decision was 1. A bit that follows a
    // wrong decision is left out, because the slicer then saw the other previous bit's levels and
    // the error belongs to the other half.
    assign previous        = {received[30:0], last_bit};
    assign previous_error  = {errors[30:0], last_error};
    assign first_parity    = slicer[1] ^ odd_first;
    assign previous_wanted = !slicer[0];

    always_comb
        for (int k = 0; k < 32; k++)
            selected[k] = 1'(k) == first_parity && previous[k] == previous_wanted && !previous_error[k];

    assign dirty_next = dirty || (errors & selected) != '0;

    always_ff @(posedge clk) begin
        last_bit   <= received[31];
        last_error <= errors[31];
    end

    // STEPS
    assign stride             = step == 2'd0 ? 7'd1 : {5'b0, step};
    assign can_step_down      = code >= stride;
    assign can_step_up        = code <= 7'd127 - stride;
    assign preset_can_step_up = preset <= 7'd127 - stride;
    assign centre             = 7'(({1'b0, low} + {1'b0, high}) >> 1);
    assign jump_wait          = {1'b0, settle_cycles} + PIPELINE_CYCLES;
    assign step_wait          = {1'b0, step_settle_cycles} + PIPELINE_CYCLES;

    // SWEEP
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= IDLE;
            direction <= DOWN;
            count     <= '0;
            dirty     <= 1'b0;
            found     <= 1'b0;
            low       <= '0;
            high      <= '0;
            code      <= 7'd64;
            done      <= 1'b0;
            no_span   <= 1'b0;
        end else begin
            done <= 1'b0;
            if (!enable) begin
                state <= IDLE;
            end else case (state)
                IDLE:
                    if (start) begin
                        code      <= preset;
                        low       <= preset;
                        high      <= preset;
                        found     <= 1'b0;
                        no_span   <= 1'b0;
                        direction <= DOWN;
                        count     <= jump_wait;
                        state     <= SETTLE;
                    end

                SETTLE:
                    if (count == '0) begin
                        dirty <= 1'b0;
                        count <= {1'b0, window_cycles};
                        state <= MEASURE;
                    end else begin
                        count <= count - 9'd1;
                    end

                MEASURE: begin
                    dirty <= dirty_next;
                    if (count > 9'd1) begin
                        count <= count - 9'd1;
                    end else begin
                        state <= SETTLE;
                        count <= step_wait;
                        case (direction)
                            DOWN:
                                if (!dirty_next && can_step_down) begin
                                    low  <= code;
                                    code <= code - stride;
                                end else if (dirty_next && code == preset) begin
                                    code      <= 7'd0;
                                    direction <= SCAN;
                                    count     <= jump_wait;
                                end else begin
                                    if (!dirty_next) low <= code;
                                    if (preset_can_step_up) begin
                                        code      <= preset + stride;
                                        direction <= UP;
                                        count     <= jump_wait;
                                    end else begin
                                        state <= CENTRE;
                                    end
                                end

                            UP: begin
                                if (!dirty_next) high <= code;
                                if (!dirty_next && can_step_up) code  <= code + stride;
                                else                            state <= CENTRE;
                            end

                            default:
                                if (!dirty_next) begin
                                    if (!found) low <= code;
                                    found <= 1'b1;
                                    high  <= code;
                                    if (can_step_up) code  <= code + stride;
                                    else             state <= CENTRE;
                                end else if (found) begin
                                    state <= CENTRE;
                                end else if (can_step_up) begin
                                    code <= code + stride;
                                end else begin
                                    code    <= preset;
                                    no_span <= 1'b1;
                                    done    <= 1'b1;
                                    state   <= IDLE;
                                end
                        endcase
                    end
                end

                CENTRE: begin
                    code  <= centre;
                    done  <= 1'b1;
                    state <= IDLE;
                end
            endcase
        end
endmodule
