// Self-checking bench of the detector calibration.
`timescale 1ps / 1ps

module det_cal_tb;

    logic       clk1g = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       resume = 1'b0;
    logic       abort = 1'b0;
    logic       paused;
    logic [7:0] snapshot;
    logic       det_cal;
    logic [3:0] det_code;
    logic       done;
    logic       det_fail;
    logic [3:0] runs;

    det_cal dut (.*);

    always #500 clk1g = ~clk1g;

    // DETECTOR
    // The two low runs at each code come from a table; a run of length
    // zero leaves its ones in place.
    int first_run [16];
    int second_run [16];

    always @* begin
        snapshot = 8'hff;
        for (int i = 0; i < first_run[det_code]; i++) snapshot[i] = 1'b0;
        for (int i = 0; i < second_run[det_code]; i++) snapshot[4 + i] = 1'b0;
        if (!det_cal) snapshot = 8'hff;
    end

    // a bench that hangs fails
    initial begin
        #5_000_000;
        $fatal(1, "watchdog: the bench did not finish");
    end

    int failures = 0;
    int cases = 0;

    // one digit a code from code 0, then the tail up to code 15
    task automatic load(input string counts, input int tail);
        for (int i = 0; i < 16; i++) begin
            first_run[i] = (i < counts.len()) ? counts[i] - "0" : tail;
            second_run[i] = first_run[i];
        end
    endtask

    task automatic calibrate(output int cycles);
        @(negedge clk1g) start = 1'b1;
        @(negedge clk1g) start = 1'b0;
        cycles = 0;
        while (!done && cycles < 200) begin
            @(negedge clk1g);
            cycles++;
        end
    endtask

    task automatic check(input string name, input bit expect_fail, input int expected_code);
        bit ok;
        ok = done && det_fail == expect_fail && !det_cal && (expect_fail || det_code == 4'(expected_code));
        cases++;
        if (!ok) failures++;
        $display("%s %s: det_code = %0d det_fail = %0d (expected code %0d fail %0d)",
                 ok ? "PASS" : "FAIL", name, det_code, det_fail, expected_code, expect_fail);
    endtask

    initial begin
        int cycles;
        repeat (2) @(negedge clk1g);
        rst_n = 1'b1;

        // aliased count sequence, the first code counts two
        load("23433210", 0); calibrate(cycles);
        check("counts 2 3 4 3 3 2 1 0", 0, 0);

        load("01123432", 1); calibrate(cycles);
        check("first two at code 3", 0, 3);

        // a count of three is taken as two: the sample at the pulse's start was caught
        load("01343210", 0); calibrate(cycles);
        check("first count of three at code 2", 0, 2);

        // a step past three, then the fold back through three and two
        load("01443210", 0); calibrate(cycles);
        check("count falls before the alias", 1, 0);

        // the end of the trim range is not taken
        load("011111111111111", 2); calibrate(cycles);
        check("two only at code 15", 1, 0);

        // runs of four are not taken
        load("01444444", 4); calibrate(cycles);
        check("runs of four only", 1, 0);

        load("11111111", 1); calibrate(cycles);
        check("no code counts two", 1, 0);

        // unequal runs are not taken
        load("11223333", 3);
        second_run[2] = 1; calibrate(cycles);
        check("runs of two and one skipped", 0, 3);

        // a failed calibration keeps the last good code
        load("11233333", 3); calibrate(cycles);
        load("01410000", 0); calibrate(cycles);
        check("fail keeps code 2", 1, 0);
        cases++;
        if (det_code != 4'd2) failures++;
        $display("%s code after the failed run: %0d", det_code == 4'd2 ? "PASS" : "FAIL", det_code);

        // abort restores the good code at once
        load("00000022", 2);
        @(negedge clk1g) start = 1'b1;
        @(negedge clk1g) start = 1'b0;
        repeat (7) @(negedge clk1g);
        abort = 1'b1;
        @(negedge clk1g) abort = 1'b0;
        cases++;
        if (det_cal || det_code != 4'd2 || done || !paused) failures++;
        $display("%s abort: det_cal = %0d det_code = %0d paused = %0d", (!det_cal && det_code == 4'd2 && paused) ? "PASS" : "FAIL",
                 det_cal, det_code, paused);

        // resume goes on upward from the code reached
        repeat (5) @(negedge clk1g);
        @(negedge clk1g) resume = 1'b1;
        @(negedge clk1g) resume = 1'b0;
        while (!done) @(negedge clk1g);
        check("resumed sweep finds code 6", 0, 6);

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
