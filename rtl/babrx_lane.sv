// Training logic and code registers of one lane.
module babrx_lane (
    input  logic             clk_word,
    input  logic             clk_core,
    input  logic             rst_n,
    input  logic [7:0]       data,
    // configuration
    input  logic             start,
    input  logic             tick,
    input  logic             prbs31,
    input  logic             continue_on_cal_fail,
    input  logic [6:0]       preset_high,
    input  logic [6:0]       preset_low,
    input  logic [7:0]       settle_cycles,
    input  logic [7:0]       step_settle_cycles,
    input  logic [4:0]       vote_cycles,
    input  logic [7:0]       window_cycles,
    input  logic [1:0]       search_step,
    input  logic [9:0]       check_cycles,
    input  logic [4:0][7:0]  timeouts,
    // register writes
    input  logic             write_threshold,
    input  logic             write_trim,
    input  logic             clear_errors,
    input  logic [31:0]      write_data,
    input  logic [1:0]       read_register,   // threshold, trim, status, errors
    // lane controls
    output logic             cal,
    output logic             force_even,
    output logic             value_even,
    output logic             force_odd,
    output logic             value_odd,
    output logic [3:0][6:0]  threshold,
    output logic [3:0][5:0]  trim,
    // status
    output logic [31:0]      read_data,
    output logic             done,
    output logic             failed
);
    localparam logic [2:0] CAL    = 3'd1;
    localparam logic [2:0] ALIGN  = 3'd3;
    localparam logic [2:0] SEARCH = 3'd4;
    localparam logic [2:0] DONE   = 3'd6;
    localparam logic [2:0] FAIL   = 3'd7;

    logic [31:0] received;
    logic [31:0] errors;
    logic        locked;
    logic        odd_first;
    logic [2:0]  state;
    logic [1:0]  slicer;
    logic        cal_start, cal_busy, cal_done, cal_saturated;
    logic [5:0]  cal_trim;
    logic        search_start, search_busy, search_done, search_no_span;
    logic [6:0]  search_code;
    logic        sequencer_clear;
    logic        hold_checker;
    logic        load_cal_codes, load_presets;
    logic [2:0]  fail_state;
    logic [3:0]  cal_fail, search_fail;
    logic        timeout_fail, check_fail;
    logic [3:0][6:0] presets;
    logic        check_enable;
    logic [17:0] status;
    logic [15:0] error_count;

    // DATA PATH
    gearbox gearbox (.clk_word, .clk_core, .rst_n, .data, .odd_first, .word(received));

    assign check_enable = state >= ALIGN && state != FAIL && !hold_checker;

    prbs_check prbs_check (
        .clk(clk_core), .rst_n, .enable(check_enable), .prbs31, .received,
        .clear_count(clear_errors || sequencer_clear), .locked, .errors, .error_count
    );

    // TRAINING
    sequencer sequencer (
        .clk(clk_core), .rst_n, .start, .tick, .continue_on_cal_fail,
        .settle_cycles, .check_cycles, .timeouts,
        .cal_start, .cal_done, .cal_saturated,
        .search_start, .search_done, .search_no_span,
        .locked, .error_count, .clear_errors(sequencer_clear), .hold_checker,
        .load_cal_codes, .load_presets,
        .state, .slicer, .odd_first, .fail_state,
        .cal_fail, .search_fail, .timeout_fail, .check_fail
    );

    // A start disables offset_cal and threshold_search for a cycle. A start during CAL then restarts
    // the calibration, and a search cut short is idle by the time load_cal_codes sets the thresholds
    // to 64, so its last code cannot overwrite eh's.
    offset_cal offset_cal (
        .clk(clk_core), .rst_n, .enable(state == CAL && !start), .start(cal_start), .half(slicer[1]), .odd_first,
        .received, .vote_cycles,
        .busy(cal_busy), .done(cal_done), .trim(cal_trim), .saturated(cal_saturated)
    );

    threshold_search threshold_search (
        .clk(clk_core), .rst_n, .enable(state == SEARCH && !start), .start(search_start), .slicer,
        .preset(presets[slicer]), .odd_first, .received, .errors,
        .settle_cycles, .step_settle_cycles, .window_cycles, .step(search_step),
        .busy(search_busy), .done(search_done), .code(search_code), .no_span(search_no_span)
    );

    // CODE REGISTERS
    assign presets = {preset_low, preset_high, preset_low, preset_high};

    always_ff @(posedge clk_core or negedge rst_n)
        if (!rst_n) begin
            threshold <= {4{7'd64}};
            trim      <= '0;
        end else begin
            if (load_cal_codes) begin
                threshold <= {4{7'd64}};
                trim      <= '0;
            end
            if (load_presets) threshold <= presets;
            if (cal_busy || cal_done) trim[slicer] <= cal_trim;
            if (search_busy || search_done) threshold[slicer] <= search_code;
            for (int s = 0; s < 4; s++) begin
                if (write_threshold) threshold[s] <= write_data[8*s +: 7];
                if (write_trim)      trim[s]      <= write_data[8*s +: 6];
            end
        end

    // LANE CONTROLS
    always_ff @(posedge clk_core or negedge rst_n)
        if (!rst_n) begin
            cal        <= 1'b0;
            force_even <= 1'b0;
            value_even <= 1'b0;
            force_odd  <= 1'b0;
            value_odd  <= 1'b0;
        end else begin
            cal        <= state == CAL;
            force_even <= state == CAL;
            force_odd  <= state == CAL;
            value_even <= state == CAL && !slicer[0];
            value_odd  <= state == CAL && !slicer[0];
        end

    // STATUS
    assign status = {check_fail, timeout_fail, search_fail, cal_fail, fail_state, odd_first, locked, state};

    // REGISTER READ
    always_comb
        case (read_register)
            2'd0:    read_data = {1'b0, threshold[3], 1'b0, threshold[2], 1'b0, threshold[1], 1'b0, threshold[0]};
            2'd1:    read_data = {2'b0, trim[3], 2'b0, trim[2], 2'b0, trim[1], 2'b0, trim[0]};
            2'd2:    read_data = {14'b0, status};
            default: read_data = {16'b0, error_count};
        endcase
    assign done   = state == DONE;
    assign failed = state == FAIL;
endmodule
