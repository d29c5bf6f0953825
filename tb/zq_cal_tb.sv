// Self-checking bench of the ZQ calibration.
`timescale 1ps / 1ps

module zq_cal_tb;

    localparam real VDDQ = 0.70;
    localparam real R_EXTERNAL = 240.0;

    logic            clk1g = 1'b0;
    logic            rst_n = 1'b0;
    logic            start = 1'b0;
    logic            zq_comp;
    logic            zq_swap, zq_select;
    logic [5:0]      zq_pd_code, zq_pu_code;
    logic            busy, done, zq_fail;
    logic [3:0][5:0] search_codes;

    zq_cal dut (.*);

    // a time-out shorter than one search
    logic            short_comp;
    logic            short_swap, short_select;
    logic [5:0]      short_pd, short_pu;
    logic            short_busy, short_done, short_fail;
    logic [3:0][5:0] short_codes;
    logic            short_start = 1'b0;

    zq_cal #(.TIMEOUT_CYCLES(40)) short_dut (
        .clk1g(clk1g), .rst_n(rst_n), .start(short_start), .zq_comp(short_comp),
        .zq_swap(short_swap), .zq_select(short_select), .zq_pd_code(short_pd), .zq_pu_code(short_pu),
        .busy(short_busy), .done(short_done), .zq_fail(short_fail), .search_codes(short_codes)
    );

    always #500 clk1g = ~clk1g;

    // LEGS AND COMPARATOR
    // Both legs fall 1.2% a code from 400 ohm at code 0, so 240 ohm sits near code 42.
    real offset = 0.0;    // V, at the comparator's positive input, exchanged by the swap
    int  open_reference = 0;  // 1 pin at ground, 2 pin at VDDQ
    int  stuck = -1;      // -1 none, else the comparator's fixed output

    function automatic real leg_ohm(input logic [5:0] code);
        return 400.0 * (0.988 ** code);
    endfunction

    function automatic logic compare(input logic swap, input logic select, input logic [5:0] pd, input logic [5:0] pu);
        real node;
        real reference;
        real difference;
        reference = VDDQ / 2.0;
        if (select) node = VDDQ * leg_ohm(pd) / (leg_ohm(pd) + leg_ohm(pu));
        else if (open_reference != 0) node = (open_reference == 2) ? VDDQ : 0.0;
        else node = VDDQ * leg_ohm(pd) / (leg_ohm(pd) + R_EXTERNAL);
        difference = node - reference;
        return (difference + (swap ? -offset : offset)) > 0.0;
    endfunction

    always @(negedge clk1g) begin
        zq_comp    <= (stuck >= 0) ? 1'(stuck) : compare(zq_swap, zq_select, zq_pd_code, zq_pu_code);
        short_comp <= compare(short_swap, short_select, short_pd, short_pu);
    end

    int failures = 0;
    int open_flagged = 0;
    int cases = 0;

    task automatic calibrate();
        int cycles;
        @(negedge clk1g) start = 1'b1;
        @(negedge clk1g) start = 1'b0;
        cycles = 0;
        while (!done && cycles < 2000) begin
            @(negedge clk1g);
            cycles++;
        end
    endtask

    function automatic bit near(input logic [5:0] code, input int target);
        return (int'(code) - target <= 1) && (target - int'(code) <= 1);
    endfunction

    // target codes are given with a tolerance of one code
    task automatic check(input string name, input bit expect_fail, input int pd_target, input int pu_target);
        bit ok;
        ok = done && zq_fail == expect_fail
             && (expect_fail || (near(zq_pd_code, pd_target) && near(zq_pu_code, pu_target)));
        cases++;
        if (!ok) failures++;
        $display("%s %s: pd %0d pu %0d searches %0d %0d %0d %0d zq_fail %0d (expected pd %0d pu %0d fail %0d)",
                 ok ? "PASS" : "FAIL", name, zq_pd_code, zq_pu_code, search_codes[0], search_codes[1],
                 search_codes[2], search_codes[3], zq_fail, pd_target, pu_target, expect_fail);
    endtask

    initial begin
        int pd_clean;
        int pu_clean;
        repeat (2) @(negedge clk1g);
        rst_n = 1'b1;

        // The pull-down code for 240 ohm is 42.3, and the pull-up code then
        // matches the pull-down leg.
        calibrate();
        pd_clean = zq_pd_code;
        pu_clean = zq_pu_code;
        check("no offset", 0, 42, 42);

        // comparator offset, averaged out in both steps
        offset = 0.015; calibrate();
        check("offset +15 mV", 0, pd_clean, pu_clean);
        cases++;
        if (!(int'(search_codes[0]) - int'(search_codes[1]) >= 10)) failures++;
        $display("%s +15 mV moves the swapped searches apart: %0d against %0d",
                 (int'(search_codes[0]) - int'(search_codes[1]) >= 10) ? "PASS" : "FAIL", search_codes[0], search_codes[1]);
        offset = -0.015; calibrate();
        check("offset -15 mV", 0, pd_clean, pu_clean);

        // one search at an end is a good part
        offset = 0.045; calibrate();
        check("offset +45 mV, one search at code 63", 0, pd_clean, pu_clean);

        // failures
        offset = 0.0;
        open_reference = 1; calibrate();
        check("open reference, pin at ground", 1, 0, 0);
        open_flagged = done && zq_fail;
        open_reference = 2; calibrate();
        check("open reference, pin at VDDQ", 1, 0, 0);
        open_flagged = open_flagged && done && zq_fail;
        open_reference = 0;
        stuck = 0; calibrate();
        check("comparator stuck low", 1, 0, 0);
        stuck = 1; calibrate();
        check("comparator stuck high", 1, 0, 0);
        stuck = -1;

        @(negedge clk1g) short_start = 1'b1;
        @(negedge clk1g) short_start = 1'b0;
        while (!short_done) @(negedge clk1g);
        cases++;
        if (!short_fail) failures++;
        $display("%s time-out: zq_fail %0d", short_fail ? "PASS" : "FAIL", short_fail);

        $display("zq_open_flagged = %0d", open_flagged);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
