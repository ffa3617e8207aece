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

    localparam logic [9:0] PIPELINE_CYCLES  = 10'd4;
    localparam logic [9:0] ALIGN_TRY_CYCLES = 10'd32;

    logic [9:0]  count;
    logic        settling;
    logic [7:0]  timer;               // ticks left in this state
    logic        timed_out;
    logic [3:0]  cal_fail_next;

    // TIME-OUT
    assign timed_out = state >= CAL && state <= CHECK && tick && timer == '0;

    always_comb begin
        cal_fail_next = cal_fail;
        cal_fail_next[slicer] = cal_saturated;
    end

    // STATES
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state          <= IDLE;
            count          <= '0;
            settling       <= 1'b0;
            timer          <= '0;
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
            cal_start      <= 1'b0;
            search_start   <= 1'b0;
            clear_errors   <= 1'b0;
            load_cal_codes <= 1'b0;
            load_presets   <= 1'b0;
            if (tick && timer != '0) timer <= timer - 8'd1;

            if (start) begin
                state          <= CAL;
                timer          <= timeouts[0];
                slicer         <= '0;
                odd_first      <= 1'b0;
                fail_state     <= IDLE;
                cal_fail       <= '0;
                search_fail    <= '0;
                timeout_fail   <= 1'b0;
                check_fail     <= 1'b0;
                load_cal_codes <= 1'b1;
                settling       <= 1'b1;
                count          <= {2'b0, settle_cycles} + PIPELINE_CYCLES;
            end else if (timed_out) begin
                fail_state   <= state;
                timeout_fail <= 1'b1;
                state        <= FAIL;
            end else case (state)
                CAL:
                    if (settling) begin
                        if (count == '0) begin
                            settling  <= 1'b0;
                            cal_start <= 1'b1;
                        end else begin
                            count <= count - 10'd1;
                        end
                    end else if (cal_done) begin
                        cal_fail <= cal_fail_next;
                        if (slicer != 2'd3) begin
                            slicer    <= slicer + 2'd1;
                            cal_start <= 1'b1;
                        end else if (cal_fail_next != '0 && !continue_on_cal_fail) begin
                            fail_state <= CAL;
                            state      <= FAIL;
                        end else begin
                            load_presets <= 1'b1;
                            count        <= {2'b0, settle_cycles} + PIPELINE_CYCLES;
                            timer        <= timeouts[1];
                            state        <= PRESET;
                        end
                    end

                PRESET:
                    if (count != '0) begin
                        count <= count - 10'd1;
                    end else begin
                        odd_first <= 1'b0;
                        count     <= ALIGN_TRY_CYCLES;
                        timer     <= timeouts[2];
                        state     <= ALIGN;
                    end

                // Try each order of the halves in turn until the checker locks.
                ALIGN:
                    if (locked) begin
                        slicer       <= '0;
                        search_start <= 1'b1;
                        timer        <= timeouts[3];
                        state        <= SEARCH;
                    end else if (count == '0) begin
                        odd_first <= !odd_first;
                        count     <= ALIGN_TRY_CYCLES;
                    end else begin
                        count <= count - 10'd1;
                    end

                SEARCH:
                    if (search_done) begin
                        if (search_no_span) begin
                            search_fail[slicer] <= 1'b1;
                            fail_state          <= SEARCH;
                            state               <= FAIL;
                        end else if (slicer != 2'd3) begin
                            slicer       <= slicer + 2'd1;
                            search_start <= 1'b1;
                        end else begin
                            settling <= 1'b1;
                            count    <= {2'b0, settle_cycles} + PIPELINE_CYCLES;
                            timer    <= timeouts[4];
                            state    <= CHECK;
                        end
                    end

                CHECK:
                    if (settling) begin
                        if (count == '0) begin
                            settling     <= 1'b0;
                            clear_errors <= 1'b1;
                            count        <= check_cycles;
                        end else begin
                            count <= count - 10'd1;
                        end
                    end else if (count != '0) begin
                        count <= count - 10'd1;
                    end else if (error_count == '0) begin
                        state <= DONE;
                    end else begin
                        check_fail <= 1'b1;
                        fail_state <= CHECK;
                        state      <= FAIL;
                    end

                default: ;
            endcase
        end
endmodule
