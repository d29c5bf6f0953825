// Self-checking bench of the vref and h1 search.
`timescale 1ps / 1ps

module h1_search_tb;

    localparam int SETTLE = 16;

    logic              clk1g = 1'b0;
    logic              rst_n = 1'b0;
    logic              start = 1'b0;
    logic              burst_start = 1'b0;
    logic              result_valid = 1'b0;
    logic              pick_ok = 1'b1;
    logic [15:0]       errors = '0;
    logic [5:0]        vref_code;
    logic signed [5:0] h1_code;
    logic              busy, done;
    logic [3:0]        flags;
    logic [7:0]        pick_misses;

    h1_search #(.SETTLE_CYCLES(SETTLE)) dut (.*);

    always #500 clk1g = ~clk1g;

    // LANE
    // A burst is error-free when both codes lie in their windows (h1 only
    // once its own sweep has begun) and neither
    // changed within SETTLE cycles of its start, so a search that skipped
    // the wait finds no error-free code.
    int vref_low, vref_high, h1_low, h1_high;
    int miss_every = 0;
    int glitch_vref = -99, glitch_h1 = -99;   // codes whose first bursts fail
    int glitch_count = 1, glitch_vref_left, glitch_h1_left;
    int cycle = 0;
    int changed_at = 0;
    logic [5:0]        last_vref;
    logic signed [5:0] last_h1;

    always @(posedge clk1g) begin
        cycle++;
        if (vref_code != last_vref || h1_code != last_h1) changed_at = cycle;
        last_vref <= vref_code;
        last_h1   <= h1_code;
    end

    int failures = 0;
    int cases = 0;
    int bursts;

    task automatic search();
        bit clean;
        bursts = 0;
        glitch_vref_left = glitch_count;
        glitch_h1_left = glitch_count;
        @(negedge clk1g) start = 1'b1;
        @(negedge clk1g) start = 1'b0;
        while (busy && bursts < 2000) begin
            repeat (3) @(negedge clk1g);
            burst_start = 1'b1;
            clean = (cycle - changed_at > SETTLE)
                    && int'(vref_code) >= vref_low && int'(vref_code) <= vref_high
                    && (!dut.sweep_h1 || (int'(h1_code) >= h1_low && int'(h1_code) <= h1_high));
            @(negedge clk1g) burst_start = 1'b0;
            repeat (6) @(negedge clk1g);
            bursts++;
            pick_ok = !(miss_every > 0 && bursts % miss_every == 0);
            if (clean && !dut.sweep_h1 && int'(vref_code) == glitch_vref && glitch_vref_left > 0) begin clean = 1'b0; glitch_vref_left--; end
            if (clean && dut.sweep_h1 && int'(h1_code) == glitch_h1 && glitch_h1_left > 0) begin clean = 1'b0; glitch_h1_left--; end
            errors = clean ? 16'd0 : 16'd64;
            result_valid = 1'b1;
            @(negedge clk1g) result_valid = 1'b0;
        end
        pick_ok = 1'b1;
    endtask

    task automatic check(input string name, input int vref_expected, input int h1_expected, input logic [3:0] flags_expected);
        bit ok;
        ok = !busy && int'(vref_code) == vref_expected && int'(h1_code) == h1_expected && flags == flags_expected;
        cases++;
        if (!ok) failures++;
        $display("%s %s: vref %0d h1 %0d flags %b pick misses %0d bursts %0d (expected vref %0d h1 %0d flags %b)",
                 ok ? "PASS" : "FAIL", name, vref_code, h1_code, flags, pick_misses, bursts,
                 vref_expected, h1_expected, flags_expected);
    endtask

    initial begin
        repeat (2) @(negedge clk1g);
        rst_n = 1'b1;

        vref_low = 20; vref_high = 44; h1_low = -10; h1_high = 6;
        search(); check("inner ranges", 32, -2, 4'b0000);

        vref_low = 21; vref_high = 44; h1_low = -32; h1_high = 5;
        search(); check("h1 range from the lowest code", 32, -14, 4'b1000);

        vref_low = 20; vref_high = 44; h1_low = 10; h1_high = 40;
        search(); check("h1 range to the highest code", 32, 20, 4'b1000);

        vref_low = 20; vref_high = 44; h1_low = 40; h1_high = 50;
        search(); check("h1 range empty", 32, 0, 4'b0100);

        vref_low = 0; vref_high = 9; h1_low = -4; h1_high = 4;
        search(); check("vref range from code 0", 4, 0, 4'b0010);

        vref_low = 70; vref_high = 80; h1_low = -4; h1_high = 4;
        search(); check("vref range empty", 32, 0, 4'b0101);

        // one failing burst inside each range, as a misframed burst gives
        vref_low = 20; vref_high = 44; h1_low = -10; h1_high = 6; glitch_vref = 27; glitch_h1 = -6;
        search(); check("single failing bursts inside the ranges", 32, -2, 4'b0000);
        glitch_count = 2;
        search(); check("two failing bursts in a row inside the ranges", 32, -2, 4'b0000);
        glitch_count = 3;
        search(); check("three failing bursts end the runs", 36, 0, 4'b0000);
        glitch_vref = -99; glitch_h1 = -99;

        // pick misses retried and counted apart from errors
        miss_every = 4; vref_low = 20; vref_high = 44; h1_low = -10; h1_high = 6;
        search(); check("pick misses", 32, -2, 4'b0000);
        cases++;
        if (pick_misses == 0) failures++;
        $display("%s pick misses counted: %0d", pick_misses != 0 ? "PASS" : "FAIL", pick_misses);

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
