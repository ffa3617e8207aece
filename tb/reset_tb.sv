// Reset test of babrx_logic: counts output bits that are X or Z after reset.
module reset_tb;
    logic                  clk_word = 1'b0;
    logic                  clk_core = 1'b0;
    logic                  rst_n = 1'b0;
    logic [127:0]          data;     // lane L in bits 8L+7 to 8L
    logic [15:0]           cal, force_even, value_even, force_odd, value_odd;
    logic [15:0][3:0][6:0] threshold;
    logic [15:0][3:0][5:0] trim;
    logic [6:0]            delay_code;
    logic [3:0]            skew_code;
    logic [15:0]           lane_done, lane_fail;
    logic [7:0]            reg_address = 8'h00;
    logic                  reg_write = 1'b0;
    logic [31:0]           reg_write_data = 32'h0;
    logic [31:0]           reg_read_data;
    int                    unknown_outputs = 0;

    babrx_logic dut (.*);

    // CLOCKS
    // clk_core rises with every fourth rising edge of clk_word. One process drives both clocks, so
    // those edges fall in the same time step.
    initial
        forever begin
            for (int phase = 0; phase < 8; phase++) begin
                #1;
                clk_word = !clk_word;
                if (phase == 0) clk_core = 1'b1;
                if (phase == 4) clk_core = 1'b0;
            end
        end

    // DATA PATTERN
    // A fixed word rotated by one bit each clk_word cycle.
    initial data = 128'h3c5a_96e1_0ff0_a55a_c33c_7e81_1248_edb7;

    always @(posedge clk_word) data <= {data[126:0], data[127]};

    // CHECK
    task automatic count_unknown(input string when);
        logic [1058:0] outputs;
        int            count;
        outputs = {cal, force_even, value_even, force_odd, value_odd, threshold, trim,
                   delay_code, skew_code, lane_done, lane_fail, reg_read_data};
        count = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        $display("%0d output bits unknown %s", count, when);
        unknown_outputs += count;
    endtask

    initial begin
        repeat (10) @(posedge clk_core);
        #1 count_unknown("during reset");

        rst_n = 1'b1;
        repeat (20) @(posedge clk_core);
        #1 count_unknown("after reset");

        // Start training on the pattern and read a lane register.
        @(negedge clk_core);
        reg_address    = 8'h00;
        reg_write_data = 32'h1;
        reg_write      = 1'b1;
        @(negedge clk_core);
        reg_write      = 1'b0;
        reg_address    = 8'h82;
        repeat (400) @(posedge clk_core);
        #1 count_unknown("400 clk_core cycles after start");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset test complete");
        $finish;
    end
endmodule
