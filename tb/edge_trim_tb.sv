// Self-checking bench of the vref_edge trim against a lane with code-dependent edge skew.
`timescale 1ps / 1ps

module edge_trim_tb;

    logic       clk2g = 1'b0, rst_n = 1'b0;
    logic       start = 1'b0, count_enable = 1'b0;
    logic [7:0] snapshot = 8'hff;
    logic [2:0] k = '0;
    logic       lows_even = 1'b0, burst_done = 1'b0, burst_ok = 1'b1;
    logic [5:0] edge_code;
    logic       busy, done, fail;

    edge_trim dut (.*);

    always #250 clk2g = ~clk2g;

    // LANE
    // The rising edge is late by (code - balance) / 10 phases against the
    // falling one, with a uniform jitter of half a phase on each edge.
    int balance = 40;
    int seed = 11;

    function automatic real jitter();
        return (($urandom(seed) % 1000) / 1000.0 - 0.5) * 0.5;
    endfunction

    function automatic logic [7:0] runs(input int first, input int second);
        logic [7:0] value;
        value = 8'hff;
        for (int i = 1; i <= 2; i++) begin
            value[(first + i) % 8] = 1'b0;
            value[(second + i) % 8] = 1'b0;
        end
        return value;
    endfunction

    // The framing finds a burst's polarity only after the trim has taken its snapshots, so lows_even
    // holds the previous burst's value until then, as it does in the lane.
    task automatic preamble();
        real late;
        int rising, falling, even_odd;
        logic polarity;
        k = 3'(($urandom(seed) % 5) + 7);
        polarity = $urandom(seed) % 2;
        for (int n = 0; n < 6; n++) begin
            late = (int'(edge_code) - balance) / 10.0;
            // the even-to-odd transition sits at k, the other four phases on
            even_odd = int'(k);
            if (polarity) begin
                rising = even_odd + $rtoi($floor(late + jitter() + 0.5) + 8.0) - 8;
                falling = even_odd + 4 + $rtoi($floor(jitter() + 0.5) + 8.0) - 8;
            end else begin
                falling = even_odd + $rtoi($floor(jitter() + 0.5) + 8.0) - 8;
                rising = even_odd + 4 + $rtoi($floor(late + jitter() + 0.5) + 8.0) - 8;
            end
            @(negedge clk2g);
            snapshot = runs((rising + 16) % 8, (falling + 16) % 8);
            count_enable = 1'b1;
        end
        @(negedge clk2g) count_enable = 1'b0;
        snapshot = 8'hff;
        lows_even = polarity;
        repeat (2) @(negedge clk2g);
        burst_done = 1'b1;
        repeat (2) @(negedge clk2g);
        burst_done = 1'b0;
        repeat (4) @(negedge clk2g);
    endtask

    task automatic trim(output int bursts);
        @(negedge clk2g) start = 1'b1;
        repeat (2) @(negedge clk2g);
        start = 1'b0;
        bursts = 0;
        while (busy && bursts < 200) begin
            preamble();
            bursts++;
        end
    endtask

    int failures = 0;
    int cases = 0;

    initial begin
        int bursts;
        repeat (3) @(negedge clk2g);
        rst_n = 1'b1;

        for (int which = 0; which < 3; which++) begin
            balance = (which == 0) ? 40 : (which == 1) ? 24 : 46;
            trim(bursts);
            cases++;
            if (!(done && !fail && int'(edge_code) >= balance - 3 && int'(edge_code) <= balance + 3)) failures++;
            $display("%s balance at code %0d: edge_code %0d after %0d bursts, done %0d fail %0d",
                     (done && !fail && int'(edge_code) >= balance - 3 && int'(edge_code) <= balance + 3) ? "PASS" : "FAIL",
                     balance, edge_code, bursts, done, fail);
        end

        // no balance inside the code range
        balance = 90;
        trim(bursts);
        cases++;
        if (!fail || done) failures++;
        $display("%s balance out of range: edge_code %0d fail %0d", (fail && !done) ? "PASS" : "FAIL", edge_code, fail);

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
