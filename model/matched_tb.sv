// One burst through the model with given codes and phase, and no jitter, noise or offset.
`timescale 1ps / 1fs

module matched_tb;

    logic clk1g = 1'b0, clk2g = 1'b0;
    logic [7:0][7:0] ser_data = '1;
    logic [7:0][7:0] deser_data, capture, sel;
    logic [7:0] rt_sel, edge_en = '0, det_cal = '0, odt_en = '1;
    logic [7:0][3:0] det_code;
    logic [7:0] count_en = '0, count_rst_n = '0;  // arrival counters held in reset
    logic [7:0][2:0] count_low;
    logic [7:0] count_high;
    logic [7:0][5:0] edge_code, vref_code, h1_code;
    logic zq_comp, zq_swap = 1'b0, zq_select = 1'b0;
    logic [5:0] zq_pd_code, zq_pu_code;

    dq_model model (.*);

    always #250 begin
        clk2g = ~clk2g;
        if (clk2g) clk1g = ~clk1g;
    end

    // The arrival is given after a clk2g rising edge, which the bench places at 250 ps plus whole periods.
    initial begin
        int k, vref, h1, edge_tap, det, pd, pu, rt, seed, aggressor_a, aggressor_b, data_bits, lead_words;
        real arrival_ps;
        if (!$value$plusargs("k=%d", k) || !$value$plusargs("vref_code=%d", vref) || !$value$plusargs("h1_code=%d", h1)
            || !$value$plusargs("pu_code=%d", pu) || !$value$plusargs("arrival_ps=%f", arrival_ps)
            || !$value$plusargs("seed=%d", seed) || !$value$plusargs("aggressor_a=%d", aggressor_a)
            || !$value$plusargs("aggressor_b=%d", aggressor_b) || !$value$plusargs("data_bits=%d", data_bits)
            || !$value$plusargs("rt_sel=%d", rt))
            $fatal(1, "matched_tb: +k, +vref_code, +h1_code, +pu_code, +rt_sel, +arrival_ps, +seed, +aggressor_a, +aggressor_b and +data_bits are needed");
        pd = pu;
        void'($value$plusargs("pd_code=%d", pd));
        lead_words = 0;
        void'($value$plusargs("lead_words=%d", lead_words));
        edge_tap = vref;
        det = 0;
        sel = {8{8'd1 << k}};
        rt_sel = {8{1'(rt)}};
        vref_code = {8{6'(vref)}};
        h1_code = {8{6'(h1)}};
        edge_code = {8{6'(edge_tap)}};
        det_code = {8{4'(det)}};
        zq_pd_code = 6'(pd);
        zq_pu_code = 6'(pu);

        // taps settle over several time constants before the burst, and +lead_words moves the burst
        // against the sinusoidal jitter in whole clk2g periods
        #(200000.0 + 500.0 * lead_words);
        @(posedge clk2g);
        model.dram_read_seeds(8'hff, $realtime + 2000.0 + arrival_ps, seed, aggressor_a, aggressor_b, data_bits);
        #(2000.0 + arrival_ps + (96 + data_bits + 40) * 62.5);
        for (int lane = 0; lane < 8; lane++) model.report_lane(lane);
        $display("margin_mv = %.3f", model.matched_margin_mv(0));
        $display("vref_offset_mv = %.3f", model.vref_offset_mv(0));
        $display("best_h1_mv = %.3f", model.best_h1(0) * 1e3);
        $display("eye_centre_ps = %.3f", model.eye_centre);
        $display("pick_offset_ui = %.4f", model.pick_offset_ui(0, k));
        if (model.ber_bits > 0) $display("ber_log10 = %.3f", model.ber_sum_log - $log10(real'(model.ber_bits)));
        $finish;
    end

endmodule
