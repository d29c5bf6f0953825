// Reset test of dq_top: no output may be X or Z after reset.
`timescale 1ps / 1ps

module dq_top_reset_tb;

    localparam int CYCLES = 400;

    logic              clk1g = 1'b0, clk2g = 1'b0, rst_n = 1'b0;
    logic [7:0]        addr = '0;
    logic [31:0]       wdata = '0;
    logic              we = 1'b0, re = 1'b0;
    logic [31:0]       rdata;
    logic [7:0][15:0]  tx_data = '0;
    logic [7:0][15:0]  rx_data;
    logic              read_due = 1'b0;
    logic [7:0][7:0]   ser_data, deser_data = '1, capture = '1, sel;
    logic [7:0]        rt_sel, edge_en, det_cal, odt_en, count_en, count_rst_n;
    logic [7:0][2:0]   count_low = '0;
    logic [7:0]        count_high = '0;
    logic [7:0][3:0]   det_code;
    logic [7:0][5:0]   edge_code, vref_code, h1_code;
    logic              zq_comp = 1'b0, zq_swap, zq_select;
    logic [5:0]        zq_pd_code, zq_pu_code;
    logic              ready, zq_fail;
    logic [7:0]        det_fail, train_fail;

    dq_top dut (.*);

    always #250 begin
        clk2g = ~clk2g;
        if (clk2g) clk1g = ~clk1g;
    end

    // INPUTS
    // Every input changes to known values from a fixed seed. Training is
    // started, reads come at random, and the register bus reads every address.
    int seed = 7;

    always @(negedge clk2g) begin
        deser_data = {$random(seed), $random(seed)};
        capture    = {$random(seed), $random(seed)};
        count_low  = $random(seed);
        count_high = $random(seed);
    end

    always @(negedge clk1g) begin
        tx_data  = {$random(seed), $random(seed), $random(seed), $random(seed)};
        zq_comp  = $random(seed);
        read_due = ($random(seed) & 63) == 0;
        re       = 1'b1;
        addr     = addr + 8'd1;
        we       = (addr == 8'h00) && rst_n;
        wdata    = 32'h0000_0011;
    end

    // OUTPUTS
    int unknown_outputs = 0;
    int sampled = 0;

    always @(posedge clk1g) begin
        if (rst_n) begin
            sampled++;
            if (^{rdata, rx_data, ser_data, sel, rt_sel, edge_en, count_en, count_rst_n, det_cal, odt_en, det_code, edge_code,
                  vref_code, h1_code, zq_swap, zq_select, zq_pd_code, zq_pu_code, ready, zq_fail,
                  det_fail, train_fail} === 1'bx)
                unknown_outputs++;
        end
    end

    initial begin
        repeat (8) @(posedge clk1g);
        @(negedge clk1g) rst_n = 1'b1;
        repeat (CYCLES) @(posedge clk1g);
        #1;
        $display("sampled_edges = %0d", sampled);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", (unknown_outputs != 0 || sampled != CYCLES) ? 1 : 0);
        $display("cases = 1");
        $finish;
    end

endmodule
