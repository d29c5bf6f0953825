// Trains dq_top on the model, then reads bursts with random arrival and checks the pick, codes and framing.
`timescale 1ps / 1fs

module model_tb;

    localparam int READ_LATENCY = 4;
    localparam int DATA_BITS = 160;
    localparam int CHECKED_WORDS = 7;
    localparam logic [6:0] DATA_SEED = 7'h7f;
    localparam int HISTORY = 64;

    logic              clk1g = 1'b0, clk2g = 1'b0, rst_n = 1'b0;
    logic [7:0]        addr = '0;
    logic [31:0]       wdata = '0;
    logic              we = 1'b0, re = 1'b0;
    logic [31:0]       rdata;
    logic [7:0][15:0]  tx_data = '0;
    logic [7:0][15:0]  rx_data;
    logic              read_due = 1'b0;
    logic [7:0][7:0]   ser_data, deser_data, capture, sel;
    logic [7:0]        rt_sel, edge_en, det_cal, odt_en, count_en, count_rst_n;
    logic [7:0][2:0]   count_low;
    logic [7:0]        count_high;
    logic [7:0][3:0]   det_code;
    logic [7:0][5:0]   edge_code, vref_code, h1_code;
    logic              zq_comp, zq_swap, zq_select;
    logic [5:0]        zq_pd_code, zq_pu_code;
    logic              ready, zq_fail;
    logic [7:0]        det_fail, train_fail;

    dq_top #(.READ_LATENCY(READ_LATENCY)) dut (.*);

    dq_model model (
        .clk1g(clk1g), .clk2g(clk2g), .ser_data(ser_data), .deser_data(deser_data), .capture(capture),
        .count_en(count_en), .count_rst_n(count_rst_n), .count_low(count_low), .count_high(count_high),
        .sel(sel), .rt_sel(rt_sel), .edge_en(edge_en), .det_cal(det_cal), .odt_en(odt_en),
        .det_code(det_code), .edge_code(edge_code), .vref_code(vref_code), .h1_code(h1_code),
        .zq_comp(zq_comp), .zq_swap(zq_swap), .zq_select(zq_select), .zq_pd_code(zq_pd_code),
        .zq_pu_code(zq_pu_code)
    );

    // CLOCKS
    // Both clocks change in one statement, so every flop of either domain samples before any updates.
    always #250 begin
        clk2g = ~clk2g;
        if (clk2g) clk1g = ~clk1g;
    end

    // REGISTER BUS
    task automatic write_register(input logic [7:0] address, input logic [31:0] value);
        @(negedge clk1g);
        addr = address; wdata = value; we = 1'b1;
        @(negedge clk1g);
        we = 1'b0;
    endtask

    // RANDOM ARRIVAL AND SPACING
    int unsigned seed_state;

    function automatic real uniform();
        seed_state = seed_state * 1664525 + 1013904223;
        return real'(seed_state >> 8) / 16777216.0;
    endfunction

    function automatic int aggressor_seed(input int burst, input int side);
        return 1 + ((burst * 29 + side * 61 + 5) % 127);
    endfunction

    int  reads = 0;
    real last_arrival;
    int  last_burst;

    task automatic issue_read(input real arrival_ui, input int burst);
        real due_edge;
        @(negedge clk1g);
        read_due = 1'b1;
        @(posedge clk1g);
        due_edge = $realtime;
        @(negedge clk1g);
        read_due = 1'b0;
        last_arrival = due_edge + READ_LATENCY * 1000.0 + arrival_ui * 62.5;
        last_burst = burst;
        model.dram_read_seeds(8'hff, last_arrival, int'(DATA_SEED), aggressor_seed(burst, 1), aggressor_seed(burst, 2), DATA_BITS);
        reads++;
    endtask

    // RECEIVED WORDS
    logic [15:0] history[8][HISTORY];
    int          history_head = 0;

    always @(posedge clk1g) begin
        for (int lane = 0; lane < 8; lane++) history[lane][history_head] <= rx_data[lane];
        history_head <= (history_head + 1) % HISTORY;
    end

    bit data_bits[DATA_BITS];

    function automatic void make_data();
        int state;
        state = int'(DATA_SEED);
        for (int i = 0; i < DATA_BITS; i++) begin
            bit next;
            next = ((state >> 6) ^ (state >> 5)) & 1;
            state = ((state << 1) | next) & 127;
            data_bits[i] = next;
        end
    endfunction

    // Framing: the burst's data must start at bit 0 of some word. A burst with no aligned copy is
    // searched at every bit slip, and counts as misframed if one fits better there.
    int misframed = 0, bit_errors = 0, bits_checked = 0, lost_bursts = 0;

    function automatic int word_errors(input int lane, input int first, input int slip);
        int errors, bit_index;
        errors = 0;
        for (int word = 0; word < CHECKED_WORDS; word++)
            for (int b = 0; b < 16; b++) begin
                bit_index = 16 * word + b - slip;
                if (bit_index >= 0) errors += int'(history[lane][(first + word) % HISTORY][b] != data_bits[bit_index]);
            end
        return errors;
    endfunction

    function automatic void check_lane_framing(input int lane, input int burst);
        int best, best_slip, errors;
        best = 1 << 30;
        best_slip = 0;
        for (int slip = 0; slip < 16; slip++) begin
            for (int first = 0; first < HISTORY - CHECKED_WORDS; first++) begin
                errors = word_errors(lane, (history_head + first) % HISTORY, slip);
                if (errors < best) begin best = errors; best_slip = slip; end
            end
            if (slip == 0 && best == 0) break;
        end
        if (best > CHECKED_WORDS * 4) begin
            lost_bursts++;
            $display("lost_burst %0d lane %0d arrival_ps %.3f", burst, lane, last_arrival);
        end else if (best_slip != 0) begin
            misframed++;
            $display("misframed_burst %0d lane %0d arrival_ps %.3f slip %0d k %0d first_low_ui %.3f", burst, lane, last_arrival,
                     best_slip, model.sel_phase(lane), model.first_low_ui[lane]);
        end else begin
            bit_errors += best;
            bits_checked += CHECKED_WORDS * 16;
        end
    endfunction

    // UNKNOWN OUTPUTS, counted in Icarus only since Verilator is two-state
    int unknown_cycles = 0;

    always @(posedge clk1g)
        if (rst_n && $isunknown({rdata, rx_data, ser_data, sel, rt_sel, edge_en, count_en, count_rst_n, det_cal, odt_en, det_code, edge_code,
                                 vref_code, h1_code, zq_swap, zq_select, zq_pd_code, zq_pu_code, ready, zq_fail,
                                 det_fail, train_fail}))
            unknown_cycles++;

    // SEARCH TRACE of one lane, with +trace_search=LANE
    // The detector lines are the snapshots that det_cal judges, after its settling wait at each code.
    localparam int DET_SETTLE_CYCLES = 2;  // dq_top's default
    int trace_lane = -1;

    for (genvar lane = 0; lane < 8; lane++) begin : g_trace
        always @(posedge clk1g) begin
            if (trace_lane == lane && dut.g_lane[lane].lane_logic.detector.sweeping
                && int'(dut.g_lane[lane].lane_logic.detector.waited) == DET_SETTLE_CYCLES)
                $display("detector lane %0d code %0d runs %0d shorter %0d longer %0d time_ns %.3f", lane,
                         dut.g_lane[lane].lane_logic.detector.code, dut.g_lane[lane].lane_logic.detector.run_count,
                         dut.g_lane[lane].lane_logic.detector.shorter, dut.g_lane[lane].lane_logic.detector.longer,
                         $realtime / 1000.0);
            if (trace_lane == lane && dut.g_lane[lane].lane_logic.search.use_result)
                $display("search lane %0d h1_sweep %0d code %0d errors %0d pick_ok %0d k %0d time_ns %.3f", lane,
                         dut.g_lane[lane].lane_logic.search.sweep_h1, dut.g_lane[lane].lane_logic.search.code,
                         dut.g_lane[lane].lane_logic.search.errors, dut.g_lane[lane].lane_logic.search.pick_ok,
                         model.sel_phase(lane), $realtime / 1000.0);
        end
    end

    // CODES
    int code_errors = 0;

    function automatic int signed_h1(input int lane);
        return h1_code[lane][5] ? int'(h1_code[lane]) - 64 : int'(h1_code[lane]);
    endfunction

    function automatic void check_codes();
        if (zq_pd_code == 0 || zq_pd_code == 63 || zq_pu_code == 0 || zq_pu_code == 63) code_errors++;
        for (int lane = 0; lane < 8; lane++) begin
            if (int'(vref_code[lane]) + signed_h1(lane) > 63 || int'(vref_code[lane]) - signed_h1(lane) < 0) code_errors++;
            if (signed_h1(lane) <= 0) code_errors++;
            if (edge_code[lane] == 0 || edge_code[lane] == 63) code_errors++;
            if (det_code[lane] == 15) code_errors++;
        end
    endfunction

    // RUN
    bit reading = 1'b0;

    initial begin
        forever begin
            wait (reading);
            issue_read(16.0 * uniform(), reads);
            repeat (39 + int'(16.0 * uniform())) @(negedge clk1g);
        end
    end

    initial begin
        int bursts, limit, misses_before, bursts_ok;
        int seed;
        bursts = 1000;
        seed = 1;
        void'($value$plusargs("bursts=%d", bursts));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("trace_search=%d", trace_lane));
        seed_state = seed;
        make_data();

        repeat (4) @(negedge clk1g);
        rst_n = 1'b1;
        repeat (4) @(negedge clk1g);

        // TRAINING, with reads coming from the start
        write_register(8'h00, 32'h0000_0011);
        reading = 1'b1;
        limit = 0;
        while (!ready && limit < 60000) begin
            @(negedge clk1g);
            limit++;
        end
        reading = 1'b0;
        $display("train_cycles = %0d", limit);
        $display("ready = %0d", ready);
        $display("zq_fail = %0d", zq_fail);
        $display("det_fail_lanes = %0d", $countones(det_fail));
        $display("train_fail_lanes = %0d", $countones(train_fail));
        for (int lane = 0; lane < 8; lane++)
            $display("trained lane %0d det %0d edge %0d vref %0d h1 %0d", lane, det_code[lane], edge_code[lane],
                     vref_code[lane], signed_h1(lane));
        check_codes();

        // BURSTS with the trained codes
        write_register(8'h00, 32'h0000_0012);
        repeat (60) @(negedge clk1g);
        model.settle_picks();
        model.clear_figures();
        bursts_ok = 0;
        for (int burst = 0; burst < bursts; burst++) begin
            misses_before = model.pick_bad;
            issue_read(16.0 * uniform(), burst);
            repeat (39 + int'(16.0 * uniform())) @(negedge clk1g);
            model.settle_picks();
            for (int lane = 0; lane < 8; lane++) check_lane_framing(lane, burst);
            if (model.pick_bad == misses_before) bursts_ok++;
            else $display("pick_miss_burst %0d arrival_ps %.3f", burst, last_arrival);
        end

        $display("bursts = %0d", bursts);
        $display("pick_ok_bursts = %0d", bursts_ok);
        $display("misframed_lane_bursts = %0d", misframed);
        $display("lost_lane_bursts = %0d", lost_bursts);
        $display("bit_errors = %0d", bit_errors);
        $display("bits_checked = %0d", bits_checked);
        $display("code_errors = %0d", code_errors);
        $display("unknown_cycles = %0d", unknown_cycles);
        $display("pd_code = %0d", zq_pd_code);
        $display("pu_code = %0d", zq_pu_code);
        $display("k = %0d", model.sel_phase(0));
        $display("det_code = %0d", det_code[0]);
        $display("edge_code = %0d", edge_code[0]);
        $display("vref_code = %0d", vref_code[0]);
        $display("h1_code = %0d", signed_h1(0));
        $display("last_arrival_ps = %.3f", last_arrival);
        $display("last_burst = %0d", last_burst);
        for (int lane = 0; lane < 8; lane++) begin
            $display("lane %0d k %0d", lane, model.sel_phase(lane));
            model.report_lane(lane);
        end
        model.report();
        $finish;
    end

endmodule
