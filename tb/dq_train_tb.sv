// Self-checking bench of the training sequencer with detector calibrations and stand-in lanes.
`timescale 1ps / 1ps

module dq_train_tb;

    logic clk1g = 1'b0, rst_n = 1'b0;
    logic train = 1'b0, read_due = 1'b0, recal_enable = 1'b1;
    logic zq_start, zq_done = 1'b0;
    logic burst_start, cal_start, cal_resume, cal_abort, trim_start, search_start, offset_search;
    logic [7:0] burst_busy = '0, cal_busy, cal_paused, trim_busy = '0, trim_fail = '0, search_busy = '0;
    logic [7:0][3:0] search_flags = '0;
    logic [7:0] offset_found = '0, offset_store, offset_full = '0;
    logic [7:0] boundary_learned = 8'hff;
    logic ready, busy;
    logic [2:0] timeout_state;
    logic [7:0] offset_fail, train_fail;

    dq_train #(.RECAL_PERIOD(200), .BURST_TIMEOUT(3000)) dut (.*);

    always #500 clk1g = ~clk1g;

    // DETECTORS
    // Every lane first counts two low phases at code 9, so one calibration
    // takes about 50 cycles.
    logic [7:0][3:0] det_code;
    logic [7:0]      det_cal, det_done, det_fail;
    logic [7:0][7:0] snapshot;

    for (genvar lane = 0; lane < 8; lane++) begin : g_lane
        assign snapshot[lane] = !det_cal[lane] ? 8'hff : (det_code[lane] >= 4'd9) ? 8'b1100_1100 : 8'b1110_1110;

        det_cal detector (
            .clk1g(clk1g), .rst_n(rst_n), .start(cal_start), .resume(cal_resume), .abort(cal_abort),
            .snapshot(snapshot[lane]), .det_cal(det_cal[lane]), .paused(cal_paused[lane]),
            .det_code(det_code[lane]), .done(det_done[lane]), .det_fail(det_fail[lane]), .runs()
        );
    end

    assign cal_busy = det_cal;

    // LANES
    // A burst keeps the lanes busy for 20 cycles. The trim and the search
    // each take a number of bursts, and every offset search finds its offset.
    int trim_bursts_needed = 3;
    int search_bursts_needed = 5;
    int trim_bursts, search_bursts;
    int zq_countdown = -1;

    always @(posedge clk1g) begin
        zq_done <= (zq_countdown == 0);
        if (zq_start) zq_countdown <= 10;
        else if (zq_countdown >= 0) zq_countdown <= zq_countdown - 1;

        if (trim_start) begin trim_busy <= '1; trim_bursts <= 0; end
        if (search_start) begin search_busy <= '1; search_bursts <= 0; end
    end

    // A stand-in lane keeps an offset after two stores from bursts that started with its boundary
    // learned. A lane learns it after learn_after[lane] bursts of the first offset step, or never.
    int stores [8];
    int learn_after [8] = '{0, 0, 0, 0, 0, 0, 0, 0};
    int offset_step_bursts = 0;
    logic [7:0] framed_by_count = '0;
    logic search_before = 1'b0;

    always @(posedge clk1g) begin
        search_before <= offset_search;
        if (offset_search && !search_before) begin
            for (int lane = 0; lane < 8; lane++) stores[lane] = 0;
            offset_full <= '0;
        end else begin
            for (int lane = 0; lane < 8; lane++) begin
                if (offset_store[lane] && framed_by_count[lane]) begin
                    stores[lane]++;
                    if (stores[lane] >= 2) offset_full[lane] <= 1'b1;
                end
            end
        end
    end

    initial begin
        forever begin
            @(posedge clk1g);
            if (burst_start) begin
                burst_busy <= '1;
                offset_found <= '0;
                framed_by_count <= boundary_learned;
                repeat (20) @(posedge clk1g);
                if (int'(dut.state) == 4) begin
                    offset_step_bursts++;
                    for (int lane = 0; lane < 8; lane++)
                        if (learn_after[lane] >= 0 && offset_step_bursts >= learn_after[lane]) boundary_learned[lane] <= 1'b1;
                end
                burst_busy <= '0;
                offset_found <= offset_search ? 8'hff : 8'h00;
                if (|trim_busy && ++trim_bursts >= trim_bursts_needed) trim_busy <= '0;
                if (|search_busy && ++search_bursts >= search_bursts_needed) search_busy <= '0;
            end
        end
    end

    // READS
    // Every read_due must start a burst within three cycles, even one that
    // comes during a calibration.
    int dues = 0, starts = 0, dues_in_cal = 0, late = 0;
    int due_cycle = -1, cycle = 0;

    always @(posedge clk1g) begin
        cycle++;
        if (read_due) begin
            dues++;
            due_cycle = cycle;
            if (|det_cal) dues_in_cal++;
        end
        if (burst_start) begin
            starts++;
            if (cycle - due_cycle > 3) late++;
        end
    end

    task automatic read_now();
        @(negedge clk1g) read_due = 1'b1;
        @(negedge clk1g) read_due = 1'b0;
    endtask

    task automatic read_during_calibration();
        wait (|det_cal);
        repeat (7) @(negedge clk1g);
        read_now();
    endtask

    // a bench that hangs fails
    initial begin
        #20_000_000;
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
        repeat (3) @(negedge clk1g);
        rst_n = 1'b1;

        // training, with a read during the first calibration
        @(negedge clk1g) train = 1'b1;
        @(negedge clk1g) train = 1'b0;
        read_during_calibration();
        repeat (30) @(negedge clk1g);
        check("calibration paused by the read resumes", |det_cal || (int'(dut.state) != 2));
        wait (int'(dut.state) == 3);
        check("detector calibration finished at code 9 on every lane", det_code == {8{4'd9}} && det_fail == '0);
        while (!ready) begin
            repeat (30) @(negedge clk1g);
            read_now();
        end
        check("training reaches ready without failures", train_fail == '0 && timeout_state == 3'd0);

        // calibration on the timer, with reads during it
        repeat (3) begin
            read_during_calibration();
            repeat (30) @(negedge clk1g);
        end
        wait (!(|det_cal) && !(|cal_paused) && !(|burst_busy));
        repeat (5) @(negedge clk1g);
        check("timer calibrations finish at code 9", det_code == {8{4'd9}} && det_fail == '0);
        check($sformatf("every read_due started a burst within three cycles (%0d of %0d, %0d during calibration, %0d late)",
                        starts, dues, dues_in_cal, late), starts == dues && late == 0 && dues_in_cal == 4);

        // a trim that never ends times out and is flagged
        trim_bursts_needed = 1000;
        @(negedge clk1g) train = 1'b1;
        @(negedge clk1g) train = 1'b0;
        fork
            begin
                while (!ready) begin
                    repeat (30) @(negedge clk1g);
                    read_now();
                end
            end
            begin
                repeat (20000) @(negedge clk1g);
            end
        join_any
        disable fork;
        check($sformatf("trim time-out flagged (state %0d, train_fail %b)", timeout_state, train_fail),
              ready && timeout_state == 3'd3 && train_fail == 8'hff);

        // Lane 3 learns its stop boundary only after 47 bursts of the offset step and still keeps an
        // offset. Lane 5 never learns, and fails after OFFSET_BURSTS bursts instead of holding training.
        trim_bursts_needed = 3;
        boundary_learned = 8'b1101_0111;
        learn_after[3] = 47;
        learn_after[5] = -1;
        offset_step_bursts = 0;
        @(negedge clk1g) train = 1'b1;
        @(negedge clk1g) train = 1'b0;
        fork
            begin
                while (!ready) begin
                    repeat (30) @(negedge clk1g);
                    read_now();
                end
            end
            begin
                repeat (20000) @(negedge clk1g);
            end
        join_any
        disable fork;
        check($sformatf("late learning keeps an offset, no learning fails the lane (offset_fail %b, train_fail %b, %0d bursts)",
                        offset_fail, train_fail, offset_step_bursts),
              ready && timeout_state == 3'd0 && offset_fail == 8'b0010_0000 && train_fail == 8'b0010_0000
              && offset_step_bursts <= 52);

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
