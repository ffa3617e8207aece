// Training sequence of one lane, with a time-out on every working state.
module sequencer (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             tick,                 // one cycle in 64
    input  logic             continue_on_cal_fail,
    input  logic [7:0]       settle_cycles,
    input  logic [9:0]       check_cycles,
    input  logic [4:0][7:0]  timeouts,             // ticks, CAL to CHECK
    // offset calibration
    output logic             cal_start,
    input  logic             cal_done,
    input  logic             cal_saturated,
    // threshold search
    output logic             search_start,
    input  logic             search_done,
    input  logic             search_no_span,
    // checker
    input  logic             locked,
    input  logic [15:0]      error_count,
    output logic             clear_errors,
    output logic             hold_checker,
    // code loads
    output logic             load_cal_codes,
    output logic             load_presets,
    // state
    output logic [2:0]       state,
    output logic [1:0]       slicer,
    output logic             odd_first,
    output logic [2:0]       fail_state,
    output logic [3:0]       cal_fail,             // trim saturated, per slicer
    output logic [3:0]       search_fail,          // no error-free span, per slicer
    output logic             timeout_fail,
    output logic             check_fail
);
    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] CAL    = 3'd1;
    localparam logic [2:0] PRESET = 3'd2;
    localparam logic [2:0] ALIGN  = 3'd3;
    localparam logic [2:0] SEARCH = 3'd4;
    localparam logic [2:0] CHECK  = 3'd5;
    localparam logic [2:0] DONE   = 3'd6;
    localparam logic [2:0] FAIL   = 3'd7;

    localparam logic [10:0] PIPELINE_CYCLES   = 11'd4;
    localparam logic [10:0] ALIGN_TRY_CYCLES  = 11'd32;
    localparam logic [10:0] ALIGN_HOLD_CYCLES = 11'd2;    // after the cycle of a toggle
    localparam logic [10:0] COUNT_CYCLES      = 11'd2;    // clear and registered error count

    logic [10:0] count, count_next;
    logic        settling, settling_next;
    logic [7:0]  timer, timer_next;   // ticks left in this state
    logic        check_window;
    logic        timed_out;
    logic [3:0]  cal_fail_result;     // cal_fail with the current slicer's result

    logic [7:0]  cal_ticks, preset_ticks, align_ticks, search_ticks, check_ticks;
    logic [2:0]  state_next;
    logic [1:0]  slicer_next;
    logic        odd_first_next;
    logic [2:0]  fail_state_next;
    logic [3:0]  cal_fail_next, search_fail_next;
    logic        timeout_fail_next, check_fail_next;
    logic        cal_start_next, search_start_next, clear_errors_next;
    logic        load_cal_codes_next, load_presets_next;

    // TIME-OUT
    // Named fields, because Icarus warns on a constant select of the packed array in always_comb.
    assign {check_ticks, search_ticks, align_ticks, preset_ticks, cal_ticks} = timeouts;

    // CHECK's timer stops while the window counts, so its time-out comes on top of check_cycles.
    assign check_window = state == CHECK && !settling;
    assign timed_out    = state >= CAL && state <= CHECK && !check_window && tick && timer == '0;

    // ALIGN HOLD-OFF
    // The core word of a toggle's cycle is still in the old half order, and a lock taken from it
    // would be seen in the next cycle with the new order, so the checker is held cleared in that
    // cycle. The hold also covers the two cycles after the toggle, which the gearbox no longer
    // needs, and the same decode holds it for the first two cycles of ALIGN. Both are harmless.
    assign hold_checker = state == ALIGN &&
                          ((count == '0 && !locked) || count > ALIGN_TRY_CYCLES - ALIGN_HOLD_CYCLES);

    always_comb begin
        cal_fail_result = cal_fail;
        cal_fail_result[slicer] = cal_saturated;
    end

    // NEXT STATE
    always_comb begin
        state_next          = state;
        count_next          = count;
        settling_next       = settling;
        timer_next          = timer;
        slicer_next         = slicer;
        odd_first_next      = odd_first;
        fail_state_next     = fail_state;
        cal_fail_next       = cal_fail;
        search_fail_next    = search_fail;
        timeout_fail_next   = timeout_fail;
        check_fail_next     = check_fail;
        cal_start_next      = 1'b0;
        search_start_next   = 1'b0;
        clear_errors_next   = 1'b0;
        load_cal_codes_next = 1'b0;
        load_presets_next   = 1'b0;
        if (tick && timer != '0 && !check_window) timer_next = timer - 8'd1;

        if (start) begin
            state_next          = CAL;
            timer_next          = cal_ticks;
            slicer_next         = '0;
            odd_first_next      = 1'b0;
            fail_state_next     = IDLE;
            cal_fail_next       = '0;
            search_fail_next    = '0;
            timeout_fail_next   = 1'b0;
            check_fail_next     = 1'b0;
            load_cal_codes_next = 1'b1;
            settling_next       = 1'b1;
            count_next          = {3'b0, settle_cycles} + PIPELINE_CYCLES;
        end else if (timed_out) begin
            fail_state_next   = state;
            timeout_fail_next = 1'b1;
            state_next        = FAIL;
        end else case (state)
            CAL:
                if (settling) begin
                    if (count == '0) begin
                        settling_next  = 1'b0;
                        cal_start_next = 1'b1;
                    end else begin
                        count_next = count - 11'd1;
                    end
                end else if (cal_done) begin
                    cal_fail_next = cal_fail_result;
                    if (slicer != 2'd3) begin
                        slicer_next    = slicer + 2'd1;
                        cal_start_next = 1'b1;
                    end else if (cal_fail_result != '0 && !continue_on_cal_fail) begin
                        fail_state_next = CAL;
                        state_next      = FAIL;
                    end else begin
                        load_presets_next = 1'b1;
                        count_next        = {3'b0, settle_cycles} + PIPELINE_CYCLES;
                        timer_next        = preset_ticks;
                        state_next        = PRESET;
                    end
                end

            PRESET:
                if (count != '0) begin
                    count_next = count - 11'd1;
                end else begin
                    odd_first_next = 1'b0;
                    count_next     = ALIGN_TRY_CYCLES;
                    timer_next     = align_ticks;
                    state_next     = ALIGN;
                end

            // Try each order of the halves in turn until the checker locks.
            ALIGN:
                if (locked) begin
                    slicer_next       = '0;
                    search_start_next = 1'b1;
                    timer_next        = search_ticks;
                    state_next        = SEARCH;
                end else if (count == '0) begin
                    odd_first_next = !odd_first;
                    count_next     = ALIGN_TRY_CYCLES;
                end else begin
                    count_next = count - 11'd1;
                end

            SEARCH:
                if (search_done) begin
                    if (search_no_span) begin
                        search_fail_next[slicer] = 1'b1;
                        fail_state_next          = SEARCH;
                        state_next               = FAIL;
                    end else if (slicer != 2'd3) begin
                        slicer_next       = slicer + 2'd1;
                        search_start_next = 1'b1;
                    end else begin
                        settling_next = 1'b1;
                        count_next    = {3'b0, settle_cycles} + PIPELINE_CYCLES;
                        timer_next    = check_ticks;
                        state_next    = CHECK;
                    end
                end

            // The window runs COUNT_CYCLES longer than check_cycles, so that the decision sees the
            // errors of exactly check_cycles words after the clear.
            CHECK:
                if (settling) begin
                    if (count == '0) begin
                        settling_next     = 1'b0;
                        clear_errors_next = 1'b1;
                        count_next        = {1'b0, check_cycles} + COUNT_CYCLES;
                    end else begin
                        count_next = count - 11'd1;
                    end
                end else if (count != '0) begin
                    count_next = count - 11'd1;
                end else if (error_count == '0) begin
                    state_next = DONE;
                end else begin
                    check_fail_next = 1'b1;
                    fail_state_next = CHECK;
                    state_next      = FAIL;
                end

            default: ;
        endcase
    end

    // REGISTERS
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state          <= IDLE;
            settling       <= 1'b0;
            slicer         <= '0;
            odd_first      <= 1'b0;
            fail_state     <= IDLE;
            cal_fail       <= '0;
            search_fail    <= '0;
            timeout_fail   <= 1'b0;
            check_fail     <= 1'b0;
            cal_start      <= 1'b0;
            search_start   <= 1'b0;
            clear_errors   <= 1'b0;
            load_cal_codes <= 1'b0;
            load_presets   <= 1'b0;
        end else begin
            state          <= state_next;
            settling       <= settling_next;
            slicer         <= slicer_next;
            odd_first      <= odd_first_next;
            fail_state     <= fail_state_next;
            cal_fail       <= cal_fail_next;
            search_fail    <= search_fail_next;
            timeout_fail   <= timeout_fail_next;
            check_fail     <= check_fail_next;
            cal_start      <= cal_start_next;
            search_start   <= search_start_next;
            clear_errors   <= clear_errors_next;
            load_cal_codes <= load_cal_codes_next;
            load_presets   <= load_presets_next;
        end

    // Each state loads the count and the timer on entry, and IDLE uses neither, so they have no reset.
    always_ff @(posedge clk) begin
        count <= count_next;
        timer <= timer_next;
    end
endmodule
