// Offset calibration of one slicer, with the vote length that the settings hold after reset.
module offset_trim_top (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        half,          // 0 even, 1 odd
    input  logic [31:0] received,
    output logic [4:0]  vote_cycles,
    output logic        voting,        // the word on received is counted at the next edge
    output logic        busy,
    output logic        done,
    output logic [5:0]  trim,
    output logic        saturated
);
    /* verilator lint_off PINCONNECTEMPTY */
    settings settings (
        .clk, .rst_n, .address(8'h00), .write(1'b0), .write_data(32'h0), .read_data(),
        .start(), .prbs31(), .continue_on_cal_fail(), .preset_high(), .preset_low(),
        .settle_cycles(), .step_settle_cycles(), .vote_cycles, .window_cycles(), .search_step(),
        .check_cycles(), .timeouts()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    offset_cal offset_cal (
        .clk, .rst_n, .enable(1'b1), .start, .half, .odd_first(1'b0), .received, .vote_cycles,
        .busy, .done, .trim, .saturated
    );

    assign voting = offset_cal.state == offset_cal.VOTE;
endmodule
