// Settings that every lane shares, as one lane keeps them on clk_core. Each lane holds its own
// copy, written by the same register writes, so the settings never cross the die: only the
// register bus does.
module settings (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [7:0]        address,
    input  logic              write,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0]       write_data,   // no setting uses bits 31:30
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0]       read_data,    // the addressed setting, zero elsewhere
    output logic              start,        // one cycle after a write of CONTROL with bit 0 set
    output logic              prbs31,
    output logic              continue_on_cal_fail,
    output logic [6:0]        preset_high,
    output logic [6:0]        preset_low,
    output logic [7:0]        settle_cycles,
    output logic [7:0]        step_settle_cycles,
    output logic [4:0]        vote_cycles,
    output logic [7:0]        window_cycles,
    output logic [1:0]        search_step,
    output logic [9:0]        check_cycles,
    output logic [4:0][7:0]   timeouts
);
    localparam logic [7:0] CONTROL     = 8'h00;
    localparam logic [7:0] PRESET      = 8'h03;
    localparam logic [7:0] DAC_SETTLE  = 8'h04;
    localparam logic [7:0] WINDOWS     = 8'h05;
    localparam logic [7:0] TIMEOUT_CAL = 8'h06;   // to TIMEOUT_CHECK at 8'h0a

    logic [5:0] h1_code;
    logic [6:0] centre_code;
    logic [7:0] sum_high;
    logic [7:0] difference_low;

    // PRESETS
    // Thresholds start h1 above and below the data centre, clipped to the DAC range.
    assign sum_high       = {1'b0, centre_code} + {2'b0, h1_code};
    assign difference_low = {1'b0, centre_code} - {2'b0, h1_code};
    assign preset_high    = sum_high[7] ? 7'd127 : sum_high[6:0];
    assign preset_low     = difference_low[7] ? 7'd0 : difference_low[6:0];

    // WRITES
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start                <= 1'b0;
            prbs31               <= 1'b0;
            continue_on_cal_fail <= 1'b0;
            h1_code              <= 6'd7;
            centre_code          <= 7'd64;
            settle_cycles        <= 8'd23;
            step_settle_cycles   <= 8'd4;
            vote_cycles          <= 5'd16;
            window_cycles        <= 8'd8;
            search_step          <= 2'd2;
            check_cycles         <= 10'd128;
            timeouts[0]          <= 8'd16;   // ticks of 128 ns
            timeouts[1]          <= 8'd2;
            timeouts[2]          <= 8'd8;
            timeouts[3]          <= 8'd112;
            timeouts[4]          <= 8'd8;
        end else begin
            start <= write && address == CONTROL && write_data[0];
            if (write)
                case (address)
                    CONTROL: begin
                        prbs31               <= write_data[1];
                        continue_on_cal_fail <= write_data[2];
                    end
                    PRESET: begin
                        h1_code     <= write_data[5:0];
                        centre_code <= write_data[14:8];
                    end
                    DAC_SETTLE: begin
                        settle_cycles      <= write_data[7:0];
                        step_settle_cycles <= write_data[15:8];
                    end
                    WINDOWS: begin
                        vote_cycles   <= write_data[4:0];
                        window_cycles <= write_data[15:8];
                        check_cycles  <= write_data[25:16];
                        search_step   <= write_data[29:28];
                    end
                    default:
                        for (int i = 0; i < 5; i++)
                            if (address == TIMEOUT_CAL + 8'(i)) timeouts[i] <= write_data[7:0];
                endcase
        end

    // READS
    always_comb begin
        read_data = '0;
        case (address)
            CONTROL:    read_data = {29'b0, continue_on_cal_fail, prbs31, 1'b0};
            PRESET:     read_data = {17'b0, centre_code, 2'b0, h1_code};
            DAC_SETTLE: read_data = {16'b0, step_settle_cycles, settle_cycles};
            WINDOWS:    read_data = {2'b0, search_step, 2'b0, check_cycles, window_cycles, 3'b0, vote_cycles};
            default:
                for (int i = 0; i < 5; i++)
                    if (address == TIMEOUT_CAL + 8'(i)) read_data = {24'b0, timeouts[i]};
        endcase
    end
endmodule
