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

    logic [1:0]  state, state_next;
    logic [1:0]  direction, direction_next;
    logic [8:0]  count, count_next;
    logic        dirty, dirty_next;
    logic        found, found_next;
    logic [6:0]  low, low_next;
    logic [6:0]  high, high_next;
    logic [6:0]  code_next;
    logic        done_next;
    logic        no_span_next;
    logic        last_bit;
    logic        last_error;
    logic [31:0] previous;
    logic [31:0] previous_error;
    logic [31:0] selected;
    logic        first_parity;
    logic        previous_wanted;
    logic        window_dirty;        // an error in the window so far, this word included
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

    assign window_dirty = dirty || (errors & selected) != '0;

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
    always_comb begin
        state_next     = state;
        direction_next = direction;
        count_next     = count;
        dirty_next     = dirty;
        found_next     = found;
        low_next       = low;
        high_next      = high;
        code_next      = code;
        done_next      = 1'b0;
        no_span_next   = no_span;
        if (!enable) begin
            state_next = IDLE;
        end else case (state)
            IDLE:
                if (start) begin
                    code_next      = preset;
                    low_next       = preset;
                    high_next      = preset;
                    found_next     = 1'b0;
                    no_span_next   = 1'b0;
                    direction_next = DOWN;
                    count_next     = jump_wait;
                    state_next     = SETTLE;
                end

            SETTLE:
                if (count == '0) begin
                    dirty_next = 1'b0;
                    count_next = {1'b0, window_cycles};
                    state_next = MEASURE;
                end else begin
                    count_next = count - 9'd1;
                end

            MEASURE: begin
                dirty_next = window_dirty;
                if (count > 9'd1) begin
                    count_next = count - 9'd1;
                end else begin
                    state_next = SETTLE;
                    count_next = step_wait;
                    case (direction)
                        DOWN:
                            if (!window_dirty && can_step_down) begin
                                low_next  = code;
                                code_next = code - stride;
                            end else if (window_dirty && code == preset) begin
                                code_next      = 7'd0;
                                direction_next = SCAN;
                                count_next     = jump_wait;
                            end else begin
                                if (!window_dirty) low_next = code;
                                if (preset_can_step_up) begin
                                    code_next      = preset + stride;
                                    direction_next = UP;
                                    count_next     = jump_wait;
                                end else begin
                                    state_next = CENTRE;
                                end
                            end

                        UP: begin
                            if (!window_dirty) high_next = code;
                            if (!window_dirty && can_step_up) code_next  = code + stride;
                            else                            state_next = CENTRE;
                        end

                        default:
                            if (!window_dirty) begin
                                if (!found) low_next = code;
                                found_next = 1'b1;
                                high_next  = code;
                                if (can_step_up) code_next  = code + stride;
                                else             state_next = CENTRE;
                            end else if (found) begin
                                state_next = CENTRE;
                            end else if (can_step_up) begin
                                code_next = code + stride;
                            end else begin
                                code_next    = preset;
                                no_span_next = 1'b1;
                                done_next    = 1'b1;
                                state_next   = IDLE;
                            end
                    endcase
                end
            end

            CENTRE: begin
                code_next  = centre;
                done_next  = 1'b1;
                state_next = IDLE;
            end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state   <= IDLE;
            done    <= 1'b0;
            no_span <= 1'b0;
        end else begin
            state   <= state_next;
            done    <= done_next;
            no_span <= no_span_next;
        end

    // A start loads the sweep registers before they are used, so they have no reset.
    always_ff @(posedge clk) begin
        direction <= direction_next;
        count     <= count_next;
        dirty     <= dirty_next;
        found     <= found_next;
        low       <= low_next;
        high      <= high_next;
        code      <= code_next;
    end
endmodule
