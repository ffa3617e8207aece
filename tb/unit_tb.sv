`timescale 1ns / 1ps
// Known-answer tests of the gearbox, the PRBS checker, offset calibration, the threshold search and ALIGN.
module unit_tb;
    logic clk = 1'b0;
    logic clk_word = 1'b0;
    logic rst_n = 1'b0;
    int   passed = 0;
    int   failed = 0;

    task automatic report(input string name, input bit ok, input string detail);
        $display("%s %s: %s", ok ? "pass" : "FAIL", name, detail);
        if (ok) passed++;
        else failed++;
    endtask

    // CLOCKS
    // clk is the core clock, four clk_word periods with rising edges together.
    initial
        forever begin
            for (int phase = 0; phase < 8; phase++) begin
                #1;
                clk_word = !clk_word;
                if (phase == 0) clk = 1'b1;
                if (phase == 4) clk = 1'b0;
            end
        end

    // REFERENCE PATTERNS
    // Fibonacci registers started from ones, bit 0 of a word sent first.
    logic [30:0] lfsr7 = '1;
    logic [30:0] lfsr31 = '1;

    task automatic next_word(inout logic [30:0] state, input bit prbs31, output logic [31:0] word);
        for (int i = 0; i < 32; i++) begin
            word[i] = prbs31 ? state[30] ^ state[27] : state[6] ^ state[5];
            state   = {state[29:0], word[i]};
        end
    endtask

    // PRBS CHECKER
    logic        check_enable = 1'b0;
    logic        check_prbs31 = 1'b0;
    logic [31:0] check_received;
    logic        check_clear = 1'b0;
    logic        check_locked;
    logic [31:0] check_errors;
    logic [15:0] check_count;

    prbs_check prbs_check (
        .clk, .rst_n, .enable(check_enable), .prbs31(check_prbs31), .received(check_received),
        .clear_count(check_clear), .locked(check_locked), .errors(check_errors), .error_count(check_count)
    );

    // The source sends one word a cycle without a break: 0 PRBS7, 1 PRBS31, 2 random, 3 zeros.
    // It flips one bit at cycle flip_one and bits 0 and 31 at cycle flip_two.
    int source_kind = 0;
    int cycle = 0;
    int flip_one = -1;
    int flip_two = -1;

    always @(negedge clk) begin
        logic [31:0] word;
        case (source_kind)
            0: next_word(lfsr7, 1'b0, word);
            1: next_word(lfsr31, 1'b1, word);
            2: word = $urandom;
            default: word = '0;
        endcase
        if (cycle == flip_one) word ^= 32'h0000_0020;
        if (cycle == flip_two) word ^= 32'h8000_0001;
        check_received <= word;
        cycle++;
    end

    task automatic checker_case(input string name, input int kind, input bit prbs31, input bit inject,
                                input bit expect_lock);
        @(negedge clk);
        source_kind  = kind;
        check_prbs31 = prbs31;
        check_enable = 1'b0;
        check_clear  = 1'b1;
        @(negedge clk);
        check_enable = 1'b1;
        check_clear  = 1'b0;
        repeat (20) @(negedge clk);
        if (!expect_lock) begin
            repeat (200) @(negedge clk);
            report({name, ".no_lock"}, !check_locked && check_count == 0,
                   $sformatf("locked %0d, error count %0d", check_locked, check_count));
            return;
        end
        report({name, ".lock"}, check_locked, $sformatf("locked %0d after 20 words", check_locked));
        check_clear = 1'b1;
        @(negedge clk) check_clear = 1'b0;
        if (inject) begin
            flip_one = cycle + 3;
            flip_two = cycle + 9;
        end
        repeat (40) @(negedge clk);
        report({name, ".count"}, check_count == (inject ? 16'd3 : 16'd0) && check_locked,
               $sformatf("%0d errors counted, %0d bits flipped", check_count, inject ? 3 : 0));
    endtask

    // GEARBOX
    logic [7:0]  gear_data = '0;
    logic        gear_odd_first = 1'b0;
    logic [31:0] gear_word;
    logic [7:0]  serial [0:4095];
    int          serial_next = 0;
    bit          gear_odd_format = 1'b0;

    gearbox gearbox (.clk_word, .clk_core(clk), .rst_n, .data(gear_data), .odd_first(gear_odd_first), .word(gear_word));

    // Demux word of the next 8 serial bits, with the even or the odd half holding the earlier bit.
    always @(posedge clk_word) begin
        logic [7:0] bits;
        bits = serial[serial_next % 4096];
        serial_next++;
        for (int i = 0; i < 4; i++) begin
            gear_data[4+i] <= gear_odd_format ? bits[2*i+1] : bits[2*i];
            gear_data[i]   <= gear_odd_format ? bits[2*i]   : bits[2*i+1];
        end
    end

    function automatic bit in_order(input logic [31:0] word);
        for (int start = 0; start < 4093; start++)
            if (word == {serial[start+3], serial[start+2], serial[start+1], serial[start]}) return 1'b1;
        return 1'b0;
    endfunction

    task automatic gearbox_case(input string name, input bit odd_format, input bit odd_first, input bit expect_order);
        int ordered;
        gear_odd_format = odd_format;
        gear_odd_first  = odd_first;
        repeat (4) @(posedge clk);
        ordered = 0;
        for (int i = 0; i < 16; i++) begin
            @(negedge clk);
            ordered += in_order(gear_word);
        end
        report(name, expect_order ? ordered == 16 : ordered == 0,
               $sformatf("%0d of 16 core words in serial order", ordered));
    endtask

    // GEARBOX AT A CLOCK LAG
    // A second gearbox takes the same demux words with its clk_core lagging clk by lag_ns, in
    // clk_word periods of 2 ns here. Each of its core words must equal the first gearbox's, for
    // any lag from zero to just under a clk_word period, the window of the toggle's sampling
    // with ideal clocks.
    real         lag_ns = 0.0;
    logic        clk_lag = 1'b0;
    logic [31:0] lag_word;

    always @(clk) clk_lag <= #(lag_ns) clk;

    gearbox gearbox_lag (.clk_word, .clk_core(clk_lag), .rst_n, .data(gear_data), .odd_first(gear_odd_first),
                         .word(lag_word));

    task automatic lag_case(input real lag);
        int same;
        lag_ns          = lag;
        gear_odd_format = 1'b0;
        gear_odd_first  = 1'b0;
        repeat (4) @(posedge clk);
        same = 0;
        for (int i = 0; i < 16; i++) begin
            @(negedge clk);
            same += lag_word == gear_word;
        end
        report($sformatf("gearbox.lag_%0d_ps", $rtoi(lag * 250.0)), same == 16,
               $sformatf("%0d of 16 core words equal at a clk_core lag of %.2f clk_word periods", same, lag / 2.0));
    endtask

    // OFFSET CALIBRATION
    // A slicer whose decision is 1 when 0 > offset + trim shift, with 2 mV a trim step. The
    // decision reaches the word two cycles late, on the bits of its own half only.
    logic        cal_enable = 1'b0;
    logic        cal_start = 1'b0;
    logic        cal_half = 1'b0;
    logic        cal_odd_first = 1'b0;
    logic [31:0] cal_received = '0;
    logic        cal_busy, cal_done, cal_saturated;
    logic [5:0]  cal_trim;
    real         cal_offset_mv = 0.0;
    logic [1:0]  cal_delay = '0;

    offset_cal offset_cal (
        .clk, .rst_n, .enable(cal_enable), .start(cal_start), .half(cal_half), .odd_first(cal_odd_first),
        .received(cal_received), .vote_cycles(5'd4),
        .busy(cal_busy), .done(cal_done), .trim(cal_trim), .saturated(cal_saturated)
    );

    always @(posedge clk) begin
        real shift;
        shift = (cal_trim[5] ? -2.0 : 2.0) * cal_trim[4:0];
        cal_delay <= {cal_delay[0], 0.0 > cal_offset_mv + shift};
        for (int k = 0; k < 32; k++)
            cal_received[k] <= (k % 2 == 32'(cal_half ^ cal_odd_first)) ? cal_delay[1] : !cal_delay[1];
    end

    task automatic cal_case(input real offset_mv, input bit half, input bit odd_first, input logic [5:0] expect_trim,
                            input bit expect_saturated);
        cal_offset_mv = offset_mv;
        cal_half      = half;
        cal_odd_first = odd_first;
        @(negedge clk) cal_enable = 1'b1;
        cal_start = 1'b1;
        @(negedge clk) cal_start = 1'b0;
        fork
            begin
                wait (cal_done);
            end
            begin
                repeat (500) @(posedge clk);
            end
        join_any
        disable fork;
        @(negedge clk);
        report($sformatf("offset_cal.%0.0f_mv_half_%0d_odd_first_%0d", offset_mv, half, odd_first),
               cal_trim == expect_trim && cal_saturated == expect_saturated,
               $sformatf("trim %0d saturated %0d, expected %0d and %0d", cal_trim, cal_saturated, expect_trim,
                         expect_saturated));
        cal_enable = 1'b0;
    endtask

    // THRESHOLD SEARCH
    // The slicer is error-free for codes from span_low to span_high. Its errors land on the bits
    // of its half whose previous bit selects it, and the partner's bits always carry errors,
    // which the search must ignore.
    logic        search_enable = 1'b0;
    logic        search_start = 1'b0;
    logic [1:0]  search_slicer = '0;
    logic [6:0]  search_preset = 7'd64;
    logic [1:0]  search_step = 2'd1;
    logic        search_odd_first = 1'b0;
    logic [31:0] search_received = 32'hcccc_cccc;
    logic [31:0] search_errors = '0;
    logic        search_busy, search_done, search_no_span;
    logic [6:0]  search_code;
    int          span_low = 0;
    int          span_high = -1;
    logic [6:0]  code_delay [2];

    threshold_search threshold_search (
        .clk, .rst_n, .enable(search_enable), .start(search_start), .slicer(search_slicer),
        .preset(search_preset), .odd_first(search_odd_first), .received(search_received),
        .errors(search_errors), .settle_cycles(8'd2), .step_settle_cycles(8'd1), .window_cycles(8'd2),
        .step(search_step), .busy(search_busy), .done(search_done), .code(search_code), .no_span(search_no_span)
    );

    always @(posedge clk) begin
        bit outside;
        code_delay[0] <= search_code;
        code_delay[1] <= code_delay[0];
        outside = int'(code_delay[1]) < span_low || int'(code_delay[1]) > span_high;
        for (int k = 1; k < 32; k++) begin
            bit own_half;
            bit own_previous;
            own_half     = k % 2 == 32'(search_slicer[1] ^ search_odd_first);
            own_previous = search_received[k-1] == !search_slicer[0];
            search_errors[k] <= own_half && (own_previous ? outside : 1'b1);
        end
        search_errors[0] <= 1'b0;
    end

    task automatic search_case(input string name, input int low, input int high, input int preset, input int step,
                               input logic [1:0] slicer, input bit odd_first, input int expect_code,
                               input bit expect_no_span);
        span_low         = low;
        span_high        = high;
        search_preset    = 7'(preset);
        search_step      = 2'(step);
        search_slicer    = slicer;
        search_odd_first = odd_first;
        @(negedge clk) search_enable = 1'b1;
        search_start = 1'b1;
        @(negedge clk) search_start = 1'b0;
        fork
            begin
                wait (search_done);
            end
            begin
                repeat (20000) @(posedge clk);
            end
        join_any
        disable fork;
        @(negedge clk);
        report({"threshold_search.", name}, search_code == 7'(expect_code) && search_no_span == expect_no_span,
               $sformatf("code %0d no_span %0d, expected %0d and %0d", search_code, search_no_span, expect_code,
                         expect_no_span));
        search_enable = 1'b0;
    endtask

    // LANE ALIGNMENT
    // A lane whose data is random until PRBS7 with the even half first starts late in ALIGN's first
    // try. At some start offsets the checker would take its lock from the last words of that order
    // just after odd_first has toggled, and the lane would go on with the wrong order.
    localparam int ALIGN_FIRST_OFFSET = 96;    // clk_word cycles after ALIGN is entered
    localparam int ALIGN_LAST_OFFSET  = 120;

    logic [7:0]  lane_data = '0;
    logic        lane_start = 1'b0;
    logic [17:0] lane_status;
    logic [31:0] lane_read;
    bit          lane_prbs = 1'b0;
    logic [30:0] lane_lfsr = '1;

    babrx_lane babrx_lane (
        .clk_word, .clk_core(clk), .rst_n, .data(lane_data), .start(lane_start), .tick(1'b0), .prbs31(1'b0),
        .continue_on_cal_fail(1'b1), .preset_high(7'd71), .preset_low(7'd57), .settle_cycles(8'd0),
        .step_settle_cycles(8'd0), .vote_cycles(5'd1), .window_cycles(8'd1), .search_step(2'd1),
        .check_cycles(10'd1), .timeouts({5{8'd255}}), .write_threshold(1'b0), .write_trim(1'b0),
        .clear_errors(1'b0), .write_data(32'h0), .read_register(2'd2), .cal(), .force_even(), .value_even(),
        .force_odd(), .value_odd(), .threshold(), .trim(), .read_data(lane_read), .done(), .failed()
    );

    assign lane_status = lane_read[17:0];

    always @(posedge clk_word) begin
        logic [7:0] bits;
        if (lane_prbs) begin
            for (int i = 0; i < 8; i++) begin
                bits[i]   = lane_lfsr[6] ^ lane_lfsr[5];
                lane_lfsr = {lane_lfsr[29:0], bits[i]};
            end
        end else begin
            bits = 8'($urandom);
        end
        for (int i = 0; i < 4; i++) begin
            lane_data[4+i] <= bits[2*i];
            lane_data[i]   <= bits[2*i+1];
        end
    end

    // Returns 1 if the lane left ALIGN with the even half first, 0 with the odd half first, and -1
    // if it never left ALIGN.
    task automatic align_case(input int offset, output int order_right);
        @(negedge clk);
        lane_prbs  = 1'b0;
        lane_start = 1'b1;
        @(negedge clk) lane_start = 1'b0;
        do @(negedge clk_word); while (lane_status[2:0] != 3'd3);
        repeat (offset) @(negedge clk_word);
        lane_prbs = 1'b1;
        for (int i = 0; i < 2000 && lane_status[2:0] == 3'd3; i++) @(negedge clk_word);
        if (lane_status[2:0] != 3'd4) order_right = -1;
        else                          order_right = lane_status[4] ? 0 : 1;
    endtask

    task automatic align_sweep();
        int    wrong = 0;
        int    stuck = 0;
        string offsets = "";
        for (int offset = ALIGN_FIRST_OFFSET; offset <= ALIGN_LAST_OFFSET; offset++) begin
            int order_right;
            align_case(offset, order_right);
            if (order_right == 0) offsets = {offsets, $sformatf(" %0d", offset)};
            wrong += order_right == 0;
            stuck += order_right < 0;
        end
        if (wrong != 0) offsets = {" (at", offsets, ")"};
        report("babrx_lane.align_after_toggle", wrong == 0 && stuck == 0,
               $sformatf("%0d of %0d start offsets locked on the odd half first%s, %0d never left ALIGN", wrong,
                         ALIGN_LAST_OFFSET - ALIGN_FIRST_OFFSET + 1, offsets, stuck));
    endtask

    // TESTS
    initial begin
        logic [30:0] state;
        real lags [6] = '{0.0, 0.2, 0.5, 0.9, 1.4, 1.9};   // ns, a clk_word period is 2 ns
        state = '1;
        for (int i = 0; i < 4096; i++) begin
            logic [31:0] word;
            next_word(state, 1'b0, word);
            serial[i] = word[7:0];
        end

        repeat (2) @(posedge clk);
        rst_n = 1'b1;

        checker_case("prbs_check.prbs7", 0, 1'b0, 1'b1, 1'b1);
        checker_case("prbs_check.prbs31", 1, 1'b1, 1'b1, 1'b1);
        checker_case("prbs_check.prbs7_clean", 0, 1'b0, 1'b0, 1'b1);
        checker_case("prbs_check.random", 2, 1'b0, 1'b0, 1'b0);
        checker_case("prbs_check.zeros", 3, 1'b0, 1'b0, 1'b0);
        checker_case("prbs_check.prbs7_as_prbs31", 0, 1'b1, 1'b0, 1'b0);

        gearbox_case("gearbox.even_first", 1'b0, 1'b0, 1'b1);
        gearbox_case("gearbox.odd_first", 1'b1, 1'b1, 1'b1);
        gearbox_case("gearbox.odd_data_even_order", 1'b1, 1'b0, 1'b0);
        gearbox_case("gearbox.even_data_odd_order", 1'b0, 1'b1, 1'b0);
        foreach (lags[i]) lag_case(lags[i]);

        cal_case(15.0, 1'b0, 1'b0, 6'h27, 1'b0);
        cal_case(-15.0, 1'b1, 1'b0, 6'h07, 1'b0);
        cal_case(61.0, 1'b0, 1'b1, 6'h3e, 1'b0);
        cal_case(90.0, 1'b1, 1'b1, 6'h3f, 1'b1);
        cal_case(-90.0, 1'b0, 1'b0, 6'h1f, 1'b1);

        search_case("eh_step_1", 30, 50, 45, 1, 2'd0, 1'b0, 40, 1'b0);
        search_case("eh_step_2", 30, 50, 45, 2, 2'd0, 1'b0, 40, 1'b0);
        search_case("el_low_preset", 30, 51, 44, 1, 2'd1, 1'b1, 40, 1'b0);
        search_case("oh_preset_outside", 70, 91, 20, 1, 2'd2, 1'b0, 80, 1'b0);
        search_case("ol_no_span", 1, 0, 50, 2, 2'd3, 1'b1, 50, 1'b1);
        search_case("eh_whole_range", 0, 127, 64, 1, 2'd0, 1'b0, 63, 1'b0);

        align_sweep();

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
