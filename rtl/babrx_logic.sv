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
    logic             core_reset_meta, core_rst_n;
    logic [15:0][31:0] read_chain;

    // RESET
    // Asserted at once, released on clk_core.
    always_ff @(posedge clk_core or negedge rst_n)
        if (!rst_n) {core_rst_n, core_reset_meta} <= 2'b00;
        else        {core_rst_n, core_reset_meta} <= {core_reset_meta, 1'b1};

    // REGISTERS
    // The register bus reaches every lane, and the lanes return their read words along four
    // chains of four lanes each, from lanes 0, 4, 8 and 12, so that a read crosses no more than
    // four lanes within its cycle.
    regs regs (
        .clk(clk_core), .rst_n(core_rst_n),
        .address(reg_address), .write(reg_write), .write_data(reg_write_data),
        .read_data(reg_read_data), .delay_code, .skew_code,
        .chain({read_chain[15], read_chain[11], read_chain[7], read_chain[3]})
    );

    // LANES
    for (genvar lane = 0; lane < 16; lane++) begin : lanes
        localparam logic [3:0] LANE_ID = lane;
        logic [31:0] read_in;

        // Lanes 0, 4, 8 and 12 head the chains.
        if (lane % 4 == 0) begin : head
            assign read_in = '0;
        end else begin : link
            assign read_in = read_chain[lane - 1];
        end

        lane_unit lane_unit (
            .clk_word, .clk_core, .rst_n(core_rst_n), .lane_id(LANE_ID), .data(data[lane]),
            .address(reg_address), .write(reg_write), .write_data(reg_write_data),
            .read_in, .read_out(read_chain[lane]),
            .cal(cal[lane]), .force_even(force_even[lane]), .value_even(value_even[lane]),
            .force_odd(force_odd[lane]), .value_odd(value_odd[lane]),
            .threshold(threshold[lane]), .trim(trim[lane]),
            .done(lane_done[lane]), .failed(lane_fail[lane])
        );
    end
endmodule
