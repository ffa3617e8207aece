// One lane's logic as the top places it: the lane's own copy of the settings, its time-out tick,
// its training logic and its place on the read chain. The unit is hardened once and placed 16
// times, so everything that tells the lanes apart comes in on lane_id.
module lane_unit (
    input  logic             clk_word,
    input  logic             clk_core,
    input  logic             rst_n,
    input  logic [3:0]       lane_id,
    input  logic [7:0]       data,
    // register bus
    input  logic [7:0]       address,
    input  logic             write,
    input  logic [31:0]      write_data,
    input  logic [31:0]      read_in,       // the chain's word from the lane before, zero at its head
    output logic [31:0]      read_out,      // read_in with this lane's answer added
    // lane controls
    output logic             cal,
    output logic             force_even,
    output logic             value_even,
    output logic             force_odd,
    output logic             value_odd,
    output logic [3:0][6:0]  threshold,
    output logic [3:0][5:0]  trim,
    // status
    output logic             done,
    output logic             failed
);
    localparam logic [7:0] LANE_ENABLE  = 8'h01;
    localparam logic [7:0] LANE_SUMMARY = 8'h0b;

    localparam logic [1:0] LANE_THRESHOLD = 2'd0;
    localparam logic [1:0] LANE_TRIM      = 2'd1;
    localparam logic [1:0] LANE_ERRORS    = 2'd3;

    logic             start, prbs31, continue_on_cal_fail;
    logic [6:0]       preset_high, preset_low;
    logic [7:0]       settle_cycles, step_settle_cycles, window_cycles;
    logic [1:0]       search_step;
    logic [4:0]       vote_cycles;
    logic [9:0]       check_cycles;
    logic [4:0][7:0]  timeouts;
    logic [31:0]      setting_word, lane_word, answer;
    logic [15:0]      lane_bit;
    logic             enabled;
    logic             selected;
    logic [5:0]       tick_count;
    logic             tick;

    // SETTINGS
    settings settings (
        .clk(clk_core), .rst_n, .address, .write, .write_data, .read_data(setting_word),
        .start, .prbs31, .continue_on_cal_fail, .preset_high, .preset_low,
        .settle_cycles, .step_settle_cycles, .vote_cycles, .window_cycles, .search_step, .check_cycles,
        .timeouts
    );

    // This lane's bit of LANE_ENABLE.
    assign lane_bit = 16'b1 << lane_id;

    always_ff @(posedge clk_core or negedge rst_n)
        if (!rst_n)                                 enabled <= 1'b1;
        else if (write && address == LANE_ENABLE)   enabled <= |(write_data[15:0] & lane_bit);

    // TIME-OUT TICK
    // Every lane counts from the same reset, so the ticks of all lanes coincide.
    always_ff @(posedge clk_core or negedge rst_n)
        if (!rst_n) tick_count <= '0;
        else        tick_count <= tick_count + 6'd1;

    assign tick = tick_count == '1;

    // LANE REGISTERS
    assign selected = address[7:6] == 2'b10 && address[5:2] == lane_id;

    babrx_lane babrx_lane (
        .clk_word, .clk_core, .rst_n, .data,
        .start(start && enabled), .tick, .prbs31, .continue_on_cal_fail,
        .preset_high, .preset_low,
        .settle_cycles, .step_settle_cycles, .vote_cycles, .window_cycles, .search_step,
        .check_cycles, .timeouts,
        .write_threshold(write && selected && address[1:0] == LANE_THRESHOLD),
        .write_trim(write && selected && address[1:0] == LANE_TRIM),
        .clear_errors(write && selected && address[1:0] == LANE_ERRORS),
        .write_data, .read_register(address[1:0]),
        .cal, .force_even, .value_even, .force_odd, .value_odd, .threshold, .trim,
        .read_data(lane_word), .done, .failed
    );

    // READ CHAIN
    // The selected lane returns its register, every lane its own bits of LANE_ENABLE and
    // LANE_SUMMARY, and lane 0 the shared settings. Nothing else is driven, so the lanes' words
    // are simply ORed along the chain.
    always_comb begin
        answer = '0;
        if (selected)                          answer = lane_word;
        else if (address == LANE_ENABLE)       answer = {16'b0, enabled ? lane_bit : 16'b0};
        else if (address == LANE_SUMMARY)      answer = {failed ? lane_bit : 16'b0, done ? lane_bit : 16'b0};
        else if (lane_id == 4'd0)              answer = setting_word;
    end

    assign read_out = read_in | answer;
endmodule
