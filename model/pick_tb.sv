// Bursts with random arrival through the model and eight phase_pick instances, at fixed codes.
`timescale 1ps / 1fs

module pick_tb;

    localparam int  READ_LATENCY = 4;

    logic clk1g = 1'b0, clk2g = 1'b0, rst_n = 1'b0;
    logic [7:0][7:0] ser_data = '1;
    logic [7:0][7:0] deser_data, capture, sel;
    logic [7:0] rt_sel, edge_en, odt_en = '1;
    logic [7:0] det_cal = '0;
    logic [7:0] count_en = '0, count_rst_n = '0;  // arrival counters held in reset
    logic [7:0][2:0] count_low;
    logic [7:0] count_high;
    logic [7:0][3:0] det_code;
    logic [7:0][5:0] edge_code, vref_code, h1_code;
    logic zq_comp, zq_swap = 1'b0, zq_select = 1'b0;
    logic [5:0] zq_pd_code, zq_pu_code;
    logic [7:0] start = '0, done, fail;
    logic [7:0][2:0] k;

    dq_model model (.*);

    for (genvar lane = 0; lane < 8; lane++) begin : lanes
        phase_pick pick (
            .clk2g(clk2g), .rst_n(rst_n), .start(start[lane]), .capture(capture[lane]),
            .edge_en(edge_en[lane]), .sel(sel[lane]), .k(k[lane]), .rt_sel(rt_sel[lane]),
            .done(done[lane]), .fail(fail[lane]));
    end

    always #250 begin
        clk2g = ~clk2g;
        if (clk2g) clk1g = ~clk1g;
    end

    int bursts, picked, failed, seed_state;
    real arrival;

    initial begin
        int count, code, missed, misses_before;
        count = 20;
        void'($value$plusargs("bursts=%d", count));
        det_code = {8{4'd5}};
        edge_code = {8{6'd32}};
        vref_code = {8{6'd32}};
        h1_code = {8{6'd4}};
        zq_pd_code = 6'd26;
        zq_pu_code = 6'd28;
        if ($value$plusargs("det_code=%d", code)) det_code = {8{4'(code)}};
        if ($value$plusargs("edge_code=%d", code)) edge_code = {8{6'(code)}};
        if ($value$plusargs("vref_code=%d", code)) vref_code = {8{6'(code)}};
        if ($value$plusargs("h1_code=%d", code)) h1_code = {8{6'(code)}};
        if ($value$plusargs("pd_code=%d", code)) zq_pd_code = 6'(code);
        if ($value$plusargs("pu_code=%d", code)) zq_pu_code = 6'(code);
        seed_state = 7;
        missed = 0;
        repeat (4) @(posedge clk2g);
        rst_n = 1'b1;

        // taps settle misses_before the first burst
        repeat (400) @(posedge clk2g);
        for (int b = 0; b < count; b++) begin
            misses_before = model.pick_bad;
            @(posedge clk2g);
            start <= '1;
            @(posedge clk2g);
            start <= '0;
            arrival = $realtime + READ_LATENCY * 1000.0 + 1000.0 * model.uniform();
            model.dram_read(8'hff, arrival, 1 + (b % 120), 127);
            repeat (80 + int'(30.0 * model.uniform())) @(posedge clk2g);
            model.settle_picks();
            if (model.pick_bad != misses_before) missed++;
            bursts++;
            picked += $countones(done);
            failed += $countones(fail);
            if ($test$plusargs("trace"))
                $display("burst %0d arrival mod 125 = %.2f k = %0d offset = %.3f", b,
                         (arrival - model.clk2g_edge) - 125.0 * $floor((arrival - model.clk2g_edge) / 125.0), k[0],
                         model.pick_offset_ui(0, k[0]));
        end
        repeat (8) @(posedge clk2g);
        $display("bursts = %0d", bursts);
        $display("missed_bursts = %0d", missed);
        $display("lane_picks = %0d", picked);
        $display("lane_fails = %0d", failed);
        $display("k = %0d", k[0]);
        $display("last_arrival_ps = %.3f", arrival);
        model.report();
        $finish;
    end

endmodule
