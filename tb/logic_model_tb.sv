// Closed-loop bench of dq_top around the real-number model of the lanes and ZQ.
`timescale 1ps / 1fs

module logic_model_tb;

    localparam int READ_LATENCY = 4;
    localparam int DATA_BITS = 254;         // two PRBS7 periods, more than the checked words
    localparam logic [6:0] PRBS_SEED = 7'h7f;
    localparam int RECAL_PERIOD = 300;

    logic              clk1g = 1'b0, clk2g = 1'b0, rst_n = 1'b0;
    logic [7:0]        addr = '0;
    logic [31:0]       wdata = '0;
    logic              we = 1'b0, re = 1'b0;
    logic [31:0]       rdata;
    logic [7:0][15:0]  tx_data = '0;
    logic [7:0][15:0]  rx_data;
    logic              read_due = 1'b0;
    logic [7:0][7:0]   ser_data, deser_data, deser_line, capture, sel;
    logic [7:0]        rt_sel, edge_en, det_cal, odt_en, count_en, count_rst_n;
    logic [7:0][2:0]   count_low;
    logic [7:0]        count_high;
    logic [7:0][3:0]   det_code;
    logic [7:0][5:0]   edge_code, vref_code, h1_code;
    logic              zq_comp, zq_swap, zq_select;
    logic [5:0]        zq_pd_code, zq_pu_code;
    logic              ready, zq_fail;
    logic [7:0]        det_fail, train_fail;

    dq_top #(.READ_LATENCY(READ_LATENCY), .RECAL_PERIOD(RECAL_PERIOD)) dut (.*);

    dq_model model (
        .clk1g(clk1g), .clk2g(clk2g), .ser_data(ser_data), .deser_data(deser_line), .capture(capture),
        .count_en(count_en), .count_rst_n(count_rst_n), .count_low(count_low), .count_high(count_high),
        .sel(sel), .rt_sel(rt_sel), .edge_en(edge_en), .det_cal(det_cal), .odt_en(odt_en),
        .det_code(det_code), .edge_code(edge_code), .vref_code(vref_code), .h1_code(h1_code),
        .zq_comp(zq_comp), .zq_swap(zq_swap), .zq_select(zq_select), .zq_pd_code(zq_pd_code),
        .zq_pu_code(zq_pu_code)
    );

    // CLOCKS
    // Both clocks change in the same statement, so every flop of either domain
    // samples before any of them updates.
    always #250 begin
        clk2g = ~clk2g;
        if (clk2g) clk1g = ~clk1g;
    end

    // LATE FIRST LOW
    // With +late_lows=N, the lanes in +late_lanes (hex mask) lose the first N lows of every burst on the
    // deserialised stream, as when the previous burst's k sampled the first preamble bits on their
    // edges. The pick and the arrival counters still see the whole preamble.
    int         late_lows = 0;
    logic [7:0] late_lanes = '0;
    int         lows_left [8];

    initial begin
        if (!$value$plusargs("late_lows=%d", late_lows)) late_lows = 0;
        if (!$value$plusargs("late_lanes=%h", late_lanes)) late_lanes = '0;
        for (int lane = 0; lane < 8; lane++) lows_left[lane] = 0;
    end

    always_comb begin
        for (int lane = 0; lane < 8; lane++) begin
            int left;
            left = lows_left[lane];
            for (int i = 0; i < 8; i++) begin
                deser_data[lane][i] = deser_line[lane][i];
                if (!deser_line[lane][i] && left > 0) begin
                    deser_data[lane][i] = 1'b1;
                    left--;
                end
            end
        end
    end

    always @(posedge clk2g) begin
        for (int lane = 0; lane < 8; lane++) begin
            int dropped;
            dropped = 0;
            for (int i = 0; i < 8; i++) if (!deser_line[lane][i] && dropped < lows_left[lane]) dropped++;
            if (dut.burst_start && late_lanes[lane]) lows_left[lane] <= late_lows;
            else lows_left[lane] <= lows_left[lane] - dropped;
        end
    end

    // REGISTER BUS
    task automatic write_register(input logic [7:0] address, input logic [31:0] value);
        @(negedge clk1g);
        addr = address; wdata = value; we = 1'b1;
        @(negedge clk1g);
        we = 1'b0;
    endtask

    task automatic read_register(input logic [7:0] address, output logic [31:0] value);
        @(negedge clk1g);
        addr = address; re = 1'b1;
        @(negedge clk1g);
        re = 1'b0;
        value = rdata;
    endtask

    // ODT
    // A burst is on the line from its first preamble bit to its last data bit plus the channel's
    // delay to the pulse peak (5.5 UI), and ODT must be on all that time on every lane.
    localparam real LINE_DELAY = 6.0 * 62.5;

    real on_line [$];
    int  odt_cut = 0;

    always @(posedge clk1g) begin
        // odt_en still holds its value of the cycle that ends here
        for (int burst = 0; burst < on_line.size(); burst++) begin
            real first, last;
            first = on_line[burst];
            last  = on_line[burst] + (96 + DATA_BITS) * 62.5 + LINE_DELAY;
            if (first < $realtime && last > $realtime - 1000.0 && odt_en != '1) begin
                odt_cut++;
                if (odt_cut <= 10) $display("ODT off at %0t on lanes %b during the burst from %0t", $realtime, ~odt_en, first);
            end
        end
        while (on_line.size() > 0 && on_line[0] + (96 + DATA_BITS) * 62.5 + LINE_DELAY < $realtime - 1000.0)
            void'(on_line.pop_front());
    end

    // DRAM END
    // read_due is seen on one clk1g edge, and the burst arrives anywhere in
    // the clk1g period READ_LATENCY cycles later.
    int  seed_state = 12345;
    int  reads = 0;
    int  reads_during_cal = 0;
    bit  reading = 1'b0;

    function automatic real uniform();
        seed_state = (seed_state * 1103515245 + 12345) & 32'h7fff_ffff;
        return real'(seed_state) / 2147483648.0;
    endfunction

    task automatic issue_read(input real arrival_ui);
        real due_edge;
        @(negedge clk1g);
        read_due = 1'b1;
        @(posedge clk1g);
        due_edge = $realtime;
        if (|det_cal) reads_during_cal++;
        @(negedge clk1g);
        read_due = 1'b0;
        model.dram_read(8'hff, due_edge + READ_LATENCY * 1000.0 + arrival_ui * 62.5, int'(PRBS_SEED), DATA_BITS);
        on_line.push_back(due_edge + READ_LATENCY * 1000.0 + arrival_ui * 62.5);
        reads++;
    endtask

    // LEARNING
    // lanes whose stop boundary was learned during the first offset step
    logic [7:0] learned_before = '0;
    int         learned_in_offset = 0;

    always @(posedge clk1g) begin
        for (int lane = 0; lane < 8; lane++) begin
            if (dut.boundary_learned[lane] && !learned_before[lane] && int'(dut.sequencer.state) == 4)
                learned_in_offset++;
        end
        learned_before <= dut.boundary_learned;
    end

    // Reads keep coming at random spacing, from 40 to 55 cycles, while reading is set.
    initial begin
        forever begin
            wait (reading);
            issue_read(16.0 * uniform());
            repeat (39 + int'(16.0 * uniform())) @(negedge clk1g);
        end
    end

    // UNKNOWN OUTPUTS
    int unknown_cycles = 0;

    always @(posedge clk1g) begin
        if (rst_n && ^{rdata, rx_data, ser_data, sel, rt_sel, edge_en, count_en, count_rst_n, det_cal, odt_en, det_code, edge_code,
                       vref_code, h1_code, zq_swap, zq_select, zq_pd_code, zq_pu_code, ready, zq_fail,
                       det_fail, train_fail} === 1'bx)
            unknown_cycles++;
    end

    // TRACE
    bit trace;
    initial trace = $test$plusargs("trace");

    always @(posedge clk1g) begin
        if (trace && dut.burst_end[1])
            $display("%t burst lane 1: state %0d pick done %0d fail %0d k %0d arrival %0d lows_even %0d frame_fail %0d errors %0d vref %0d h1 %0d det %0d edge %0d",
                     $realtime, dut.sequencer.state, dut.g_lane[1].lane_logic.pick_done, dut.g_lane[1].lane_logic.pick_fail,
                     dut.k[1], dut.g_lane[1].lane_logic.arrival, dut.g_lane[1].lane_logic.lows_even,
                     dut.g_lane[1].lane_logic.frame_fail, dut.burst_errors[1], vref_code[1], $signed(h1_code[1]),
                     det_code[1], edge_code[1]);
        if (trace && det_cal[0])
            $display("%t cal lane 0: code %0d snapshot %b", $realtime, det_code[0], dut.g_lane[0].lane_logic.snapshot);
    end

    // A misframed burst gets about half its 128 checked bits wrong, and a
    // framed one only the slicers' own errors.
    int misframed = 0;

    for (genvar lane = 0; lane < 8; lane++) begin : g_trace
        always @(posedge clk1g)
            if (dut.burst_end[lane] && ready && dut.check_enable && dut.burst_errors[lane] >= 32) begin
                misframed++;
                $display("misframed lane %0d at %0t: errors %0d k %0d k_before %0d first_low_ui %.3f", lane, $realtime,
                         dut.burst_errors[lane], dut.k[lane], dut.g_lane[lane].lane_logic.frame.k_before, model.first_low_ui[lane]);
            end
        always @(posedge clk1g)
            if (trace && dut.burst_end[lane] && ready && dut.burst_errors[lane] != 0)
                $display("%t errors lane %0d: %0d k %0d k_before %0d arrival %0d old %0d new %0d lows_even %0d frame_fail %0d first_low_ui %.3f first_bits %b from %.3f", $realtime, lane,
                         dut.burst_errors[lane], dut.k[lane], dut.g_lane[lane].lane_logic.frame.k_before,
                         dut.g_lane[lane].lane_logic.arrival, dut.g_lane[lane].lane_logic.frame.arrival_old,
                         dut.g_lane[lane].lane_logic.frame.arrival_new, dut.g_lane[lane].lane_logic.lows_even,
                         dut.g_lane[lane].lane_logic.frame_fail, model.first_low_ui[lane], model.first_bits[lane], model.first_bits_ui[lane]);
        always @(posedge clk1g)
            if (trace && dut.burst_end[lane] && ready && dut.burst_errors[lane] == 0)
                $display("%t clean lane %0d: k %0d k_before %0d arrival %0d old %0d new %0d lows_even %0d first_low_ui %.3f first_bits %b from %.3f", $realtime, lane,
                         dut.k[lane], dut.g_lane[lane].lane_logic.frame.k_before,
                         dut.g_lane[lane].lane_logic.arrival, dut.g_lane[lane].lane_logic.frame.arrival_old,
                         dut.g_lane[lane].lane_logic.frame.arrival_new, dut.g_lane[lane].lane_logic.lows_even, model.first_low_ui[lane], model.first_bits[lane], model.first_bits_ui[lane]);
    end

    // CASES
    // a bench that hangs fails
    initial begin
        #200_000_000;
        $fatal(1, "watchdog: the bench did not finish");
    end

    int failures = 0;
    int cases = 0;

    task automatic check(input string name, input bit ok);
        cases++;
        if (!ok) failures++;
        $display("%s %s", ok ? "PASS" : "FAIL", name);
    endtask

    initial begin
        string mode;
        logic [31:0] value;
        int limit;
        int errors_total;
        int first_misses;
        int read_count;

        if (!$value$plusargs("case=%s", mode)) mode = "train";
        if (!$value$plusargs("reads=%d", read_count)) read_count = 128;
        $display("case %s", mode);

        repeat (4) @(negedge clk1g);
        rst_n = 1'b1;
        repeat (4) @(negedge clk1g);

        // training, with reads from the start
        write_register(8'h00, 32'h0000_0011);
        reading = 1'b1;
        limit = 0;
        while (!ready && limit < 40000) begin
            @(negedge clk1g);
            limit++;
            if (mode == "zq_open" && dut.zq_done) break;
            if (mode == "det_counts" && int'(dut.sequencer.state) == 3) break;
        end
        read_register(8'h01, value);
        $display("status %h after %0d cycles, zq %0d %0d, reads %0d", value, limit, zq_pd_code, zq_pu_code, reads);
        for (int lane = 0; lane < 8; lane++) begin
            logic [31:0] frame, search;
            read_register(8'h20 + 8'(lane), frame);
            read_register(8'h28 + 8'(lane), search);
            $display("lane %0d: det %0d edge %0d vref %0d h1 %0d offset %0d k %0d search flags %b pick misses %0d trim fail %0d",
                     lane, det_code[lane], edge_code[lane], vref_code[lane], $signed(h1_code[lane]),
                     frame[3:0], frame[14:12], search[3:0], search[15:8], search[16]);
        end

        case (mode)
            "zq_open": begin
                check("open ZQ reference sets zq_fail", zq_fail);
                $display("zq_open_flagged = %0d", zq_fail);
            end

            "det_counts": begin
                check("aliased count sequence keeps code 0 on every lane", det_code == '0 && det_fail == '0);
            end

            // data decisions forced error-free for h1 from 2 to 9 only
            "h1_window": begin
                check("training finished", ready);
                for (int lane = 0; lane < 8; lane++)
                    check($sformatf("lane %0d h1 centred on the forced window (%0d)", lane, $signed(h1_code[lane])),
                          $signed(h1_code[lane]) == 5 && !train_fail[lane]);
            end

            default: begin
                check("training finished", ready);
                check("no calibration failed", !zq_fail && det_fail == '0 && train_fail == '0);
                for (int lane = 0; lane < 8; lane++) begin
                    logic [31:0] frame;
                    read_register(8'h20 + 8'(lane), frame);
                    check($sformatf("lane %0d offset found", lane), !frame[8]);
                end

                // Reads with the trained codes, eight (by default) at every UI of arrival over a
                // clk1g period. The detector calibration runs every 300 cycles, so
                // some read_due come while it runs.
                first_misses = model.pick_bad;
                write_register(8'h00, 32'h0000_0012);
                reading = 1'b0;
                repeat (60) @(negedge clk1g);
                reads_during_cal = 0;
                for (int read = 0; read < read_count; read++) begin
                    repeat (40 + int'(30.0 * uniform())) @(negedge clk1g);
                    issue_read(real'(read % 16) + uniform());
                end
                repeat (80) @(negedge clk1g);
                errors_total = 0;
                for (int lane = 0; lane < 8; lane++) begin
                    read_register(8'h30 + 8'(lane), value);
                    errors_total += value;
                end
                check($sformatf("%0d reads over all 16 UI of arrival framed (%0d of %0d lane bursts misframed)",
                                read_count, misframed, 8 * read_count),
                      misframed == 0);
                if ($test$plusargs("matched"))
                    check($sformatf("no PRBS errors without noise, jitter or offset (%0d)", errors_total), errors_total == 0);
                $display("read_bit_errors = %0d", errors_total);
                check($sformatf("picks within 0.3 UI after training (%0d misses)", model.pick_bad - first_misses),
                      model.pick_bad == first_misses);
                check($sformatf("some read_due came during a detector calibration (%0d)", reads_during_cal),
                      reads_during_cal > 0);
                check($sformatf("ODT on over every burst of %0d data bits (%0d cycles off)", DATA_BITS, odt_cut),
                      odt_cut == 0);
                check($sformatf("offsets kept with learning ending inside the offset step (%0d lanes)", learned_in_offset),
                      learned_in_offset > 0);
            end
        endcase

        check("no unknown outputs", unknown_cycles == 0 && model.x_inputs == 0);
        model.report();
        $display("reads = %0d", reads);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
