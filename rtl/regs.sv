// Register block of the receive logic on clk_core: the clock path codes, and the read word that
// the lanes' four read chains return. The lanes keep their own settings and registers.
module regs (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [7:0]        address,
    input  logic              write,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0]       write_data,   // the clock codes use bits 11:8 and 6:0
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0]       read_data,
    output logic [6:0]        delay_code,
    output logic [3:0]        skew_code,
    input  logic [3:0][31:0]  chain         // the last word of each chain of lanes
);
    localparam logic [7:0] CLOCK_CODES = 8'h02;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            delay_code <= 7'd64;
            skew_code  <= 4'd8;
        end else if (write && address == CLOCK_CODES) begin
            delay_code <= write_data[6:0];
            skew_code  <= write_data[11:8];
        end

    // Read one cycle after the address, as the lanes answer within the cycle.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                        read_data <= '0;
        else if (address == CLOCK_CODES)   read_data <= {20'b0, skew_code, 1'b0, delay_code};
        else                               read_data <= chain[0] | chain[1] | chain[2] | chain[3];
endmodule
