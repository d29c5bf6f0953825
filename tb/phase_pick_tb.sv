// Self-checking bench of the phase pick.
`timescale 1ps / 1ps

module phase_pick_tb;

    localparam logic [7:0] MAP = 8'b1000_1010;
    localparam logic [7:0] IDLE = 8'hff;
    localparam int HALF_PERIOD = 250;  // clk2g at 2 GHz
    localparam int MAX_LINES = 64;

    logic       clk2g = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       cal = 1'b0;
    logic [7:0] capture = IDLE;
    logic       edge_en;
    logic [7:0] sel;
    logic [2:0] k;
    logic       rt_sel;
    logic       done;
    logic       fail;

    phase_pick #(.RT_SEL_MAP(MAP)) dut (
        .clk2g(clk2g), .rst_n(rst_n), .start(start), .cal(cal), .hold(1'b0), .capture(capture), .snapshot(),
        .edge_en(edge_en), .sel(sel), .k(k), .rt_sel(rt_sel), .done(done), .fail(fail)
    );

    always #HALF_PERIOD clk2g = ~clk2g;

    // STIMULUS AND RESULTS
    logic [7:0] lines [MAX_LINES];
    int line_count;
    int cal_lines = 0;  // lines presented with cal high
    int done_cycle;
    int fail_cycle;
    int failures = 0;
    int cases = 0;
    int unknown_cycles = 0;
    bit early_flag;

    // Ones everywhere except the half UI (two phases) after each trailing edge.
    function automatic logic [7:0] snapshot(input int first, input int second);
        logic [7:0] value;
        value = IDLE;
        value[(first + 1) % 8] = 1'b0;
        value[(first + 2) % 8] = 1'b0;
        value[(second + 1) % 8] = 1'b0;
        value[(second + 2) % 8] = 1'b0;
        return value;
    endfunction

    task automatic clear_lines();
        for (int i = 0; i < MAX_LINES; i++) lines[i] = IDLE;
        line_count = 0;
    endtask

    task automatic put(input int count, input logic [7:0] value);
        for (int i = 0; i < count; i++) begin
            lines[line_count] = value;
            line_count++;
        end
    endtask

    // Line i is presented before clk2g edge i, and start is asserted with line 0.
    // The next case starts on the edge after done or fail, so snapshots of the
    // previous burst are still in the synchroniser.
    task automatic run();
        done_cycle = -1;
        fail_cycle = -1;
        early_flag = 1'b0;
        for (int cycle = 0; cycle < line_count + 40; cycle++) begin
            @(negedge clk2g);
            capture = (cycle < line_count) ? lines[cycle] : IDLE;
            start = (cycle == 0);
            cal = (cycle < cal_lines);
            @(posedge clk2g);
            #1;
            if (cycle == 0 && (done || fail || !edge_en)) early_flag = 1'b1;
            if (done && done_cycle < 0) done_cycle = cycle;
            if (fail && fail_cycle < 0) fail_cycle = cycle;
            if (done_cycle >= 0 || fail_cycle >= 0) break;
        end
    endtask

    task automatic check_pick(input string name, input int expected_k, input int expected_cycle);
        bit ok;
        ok = !early_flag && done && !fail && !edge_en && done_cycle == expected_cycle
             && k == 3'(expected_k) && sel == (8'b1 << expected_k) && rt_sel == MAP[expected_k];
        cases++;
        if (!ok) failures++;
        $display("%s %s: k = %0d sel = %b rt_sel = %0d done = %0d fail = %0d sel_cycle = %0d (expected k = %0d sel_cycle = %0d)",
                 ok ? "PASS" : "FAIL", name, k, sel, rt_sel, done, fail, done_cycle, expected_k, expected_cycle);
    endtask

    task automatic check_fail(input string name, input int expected_cycle, input int held_k);
        bit ok;
        ok = !early_flag && fail && !done && !edge_en && fail_cycle == expected_cycle
             && k == 3'(held_k) && sel == (8'b1 << held_k);
        cases++;
        if (!ok) failures++;
        $display("%s %s: fail = %0d done = %0d edge_en = %0d fail_cycle = %0d k = %0d (expected fail_cycle = %0d, k held at %0d)",
                 ok ? "PASS" : "FAIL", name, fail, done, edge_en, fail_cycle, k, expected_cycle, held_k);
    endtask

    // UNKNOWN OUTPUTS
    // Icarus 13 takes `if ($isunknown(...))` as true for known values, so the
    // reduction XOR is compared with X instead.
    always @(negedge clk2g) begin
        if (rst_n && (^{edge_en, sel, k, rt_sel, done, fail} === 1'bx)) unknown_cycles++;
    end

    // CASES
    // A clean burst that arrives after `idle` idle lines is picked from lines
    // idle+2 and idle+3, so sel is written on edge idle+6.
    initial begin
        repeat (3) @(posedge clk2g);
        #100 rst_n = 1'b1;
        repeat (2) @(posedge clk2g);

        // edges four phases apart
        clear_lines(); put(1, IDLE); put(12, snapshot(0, 4)); run();
        check_pick("edges 0 and 4", 0, 7);
        clear_lines(); put(12, snapshot(1, 5)); run();
        check_pick("edges 1 and 5", 1, 6);
        clear_lines(); put(3, IDLE); put(12, snapshot(2, 6)); run();
        check_pick("edges 2 and 6", 2, 9);
        clear_lines(); put(2, IDLE); put(12, snapshot(3, 7)); run();
        check_pick("edges 3 and 7", 3, 8);

        // edges three and five phases apart, half phase rounds to the earlier phase
        clear_lines(); put(1, IDLE); put(12, snapshot(2, 5)); run();
        check_pick("edges 2 and 5", 1, 7);
        clear_lines(); put(1, IDLE); put(12, snapshot(0, 3)); run();
        check_pick("edges 0 and 3, k wraps", 7, 7);
        clear_lines(); put(1, IDLE); put(12, snapshot(1, 6)); run();
        check_pick("edges 1 and 6", 1, 7);
        clear_lines(); put(1, IDLE); put(12, snapshot(2, 7)); run();
        check_pick("edges 2 and 7", 2, 7);

        // bubbles between two good snapshots
        clear_lines(); put(1, IDLE); put(3, snapshot(1, 5));
        put(1, 8'b1111_0000); put(1, 8'b0000_1010); put(1, 8'b1000_0010); put(1, 8'b1011_0110);
        put(5, snapshot(1, 5)); run();
        check_pick("bubbles dropped", 1, 11);

        // disagreement and agreement
        clear_lines(); put(3, snapshot(0, 4)); put(4, snapshot(2, 6)); run();
        check_pick("two phases apart, retake", 2, 7);
        clear_lines(); put(3, snapshot(0, 4)); put(4, snapshot(2, 5)); run();
        check_pick("one phase apart, later k", 1, 6);
        clear_lines(); put(3, snapshot(1, 5)); put(1, snapshot(3, 7)); put(4, snapshot(2, 5)); run();
        check_pick("agrees with the first, not the second", 1, 7);
        clear_lines(); put(3, snapshot(3, 7)); put(4, snapshot(0, 4)); run();
        check_pick("k 3 against k 0 is one phase", 0, 6);

        // settling, idle before the preamble
        clear_lines(); put(2, snapshot(2, 6)); put(10, snapshot(0, 4)); run();
        check_pick("settling snapshots ignored", 0, 6);
        clear_lines(); put(9, IDLE); put(12, snapshot(1, 5)); run();
        check_pick("idle then preamble", 1, 15);

        // time-outs
        clear_lines(); put(10, 8'b0000_1010); put(2, snapshot(0, 4)); run();
        check_pick("pick on the last preamble snapshot", 0, 14);
        clear_lines(); put(11, 8'b0000_1010); put(1, snapshot(1, 5)); put(4, snapshot(1, 5)); run();
        check_fail("no agreement within the preamble", 14, 0);
        clear_lines(); put(24, IDLE); run();
        check_fail("no preamble", 18, 0);

        // calibration snapshots, including the two still in the synchroniser when cal falls
        clear_lines(); put(12, snapshot(1, 5)); cal_lines = 4; run(); cal_lines = 0;
        check_pick("snapshots under cal dropped", 1, 12);
        clear_lines(); put(6, snapshot(2, 6)); put(12, snapshot(0, 4)); cal_lines = 4; run(); cal_lines = 0;
        check_pick("pick from snapshots after cal only", 0, 12);

        // restart after a time-out
        clear_lines(); put(12, snapshot(3, 7)); run();
        check_pick("restart after a time-out", 3, 6);

        cases++;
        if (unknown_cycles != 0) failures++;
        $display("%s no unknown outputs after reset: %0d cycles with X or Z", unknown_cycles == 0 ? "PASS" : "FAIL", unknown_cycles);

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
