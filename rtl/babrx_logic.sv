// Receive logic of babrx for 16 lanes and the clock path codes.
module babrx_logic (
    input  logic                  clk_word,        // 2 GHz
    input  logic                  clk_core,        // 500 MHz, rising edges with clk_word
    input  logic                  rst_n,
    input  logic [15:0][7:0]      data,            // demux words at clk_word
    // lane controls
    output logic [15:0]           cal,
    output logic [15:0]           force_even,
    output logic [15:0]           value_even,
    output logic [15:0]           force_odd,
    output logic [15:0]           value_odd,
    output logic [15:0][3:0][6:0] threshold,       // eh, el, oh, ol
    output logic [15:0][3:0][5:0] trim,
    // clock path
    output logic [6:0]            delay_code,
    output logic [3:0]            skew_code,
    // status
    output logic [15:0]           lane_done,
    output logic [15:0]           lane_fail,
    // register bus
    input  logic [7:0]            reg_address,
    input  logic                  reg_write,
    input  logic [31:0]           reg_write_data,
    output logic [31:0]           reg_read_data
);
    logic       core_reset_meta, core_rst_n;
    logic [5:0] tick_count;
    logic       tick;

    logic              start, prbs31, continue_on_cal_fail;
    logic [15:0]       lane_enable;
    logic [6:0]        preset_high, preset_low;
    logic [7:0]        settle_cycles, step_settle_cycles, window_cycles;
    logic [1:0]        search_step;
    logic [4:0]        vote_cycles;
    logic [9:0]        check_cycles;
    logic [4:0][7:0]   timeouts;
    logic [15:0]       write_threshold, write_trim, clear_errors;
    logic [1:0]        lane_register;
    logic [15:0][31:0] lane_read_data;

    // RESET
    // Asserted at once, released on clk_core.
    always_ff @(posedge clk_core or negedge rst_n)
        if (!rst_n) {core_rst_n, core_reset_meta} <= 2'b00;
        else        {core_rst_n, core_reset_meta} <= {core_reset_meta, 1'b1};

    // TIME-OUT TICK
    always_ff @(posedge clk_core or negedge core_rst_n)
        if (!core_rst_n) tick_count <= '0;
        else             tick_count <= tick_count + 6'd1;

    assign tick = tick_count == '1;

    // REGISTERS
    regs regs (
        .clk(clk_core), .rst_n(core_rst_n),
        .address(reg_address), .write(reg_write), .write_data(reg_write_data),
        .read_data(reg_read_data),
        .start, .prbs31, .continue_on_cal_fail, .lane_enable, .delay_code, .skew_code,
        .preset_high, .preset_low,
        .settle_cycles, .step_settle_cycles, .vote_cycles, .window_cycles, .search_step, .check_cycles,
        .timeouts, .write_threshold, .write_trim, .clear_errors,
        .lane_register, .lane_read_data, .done(lane_done), .failed(lane_fail)
    );

    // LANES
    for (genvar lane = 0; lane < 16; lane++) begin : lanes
        babrx_lane babrx_lane (
            .clk_word, .clk_core, .rst_n(core_rst_n), .data(data[lane]),
            .start(start && lane_enable[lane]), .tick, .prbs31, .continue_on_cal_fail,
            .preset_high, .preset_low,
            .settle_cycles, .step_settle_cycles, .vote_cycles, .window_cycles, .search_step,
            .check_cycles, .timeouts,
            .write_threshold(write_threshold[lane]), .write_trim(write_trim[lane]),
            .clear_errors(clear_errors[lane]), .write_data(reg_write_data), .read_register(lane_register),
            .cal(cal[lane]), .force_even(force_even[lane]), .value_even(value_even[lane]),
            .force_odd(force_odd[lane]), .value_odd(value_odd[lane]),
            .threshold(threshold[lane]), .trim(trim[lane]),
            .read_data(lane_read_data[lane]),
            .done(lane_done[lane]), .failed(lane_fail[lane])
        );
    end
endmodule
