// Runs zq_cal against the model's ZQ comparator and prints the leg codes it keeps.
`timescale 1ps / 1fs

module zq_tb;

    localparam int SETTLE_CYCLES = 8;     // as dq_top sets it
    localparam int LIMIT_CYCLES = 1024;

    logic clk1g = 1'b0, clk2g = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic [7:0][7:0] ser_data = '1;
    logic [7:0][7:0] deser_data, capture;
    logic [7:0][7:0] sel = '0;
    logic [7:0] rt_sel = '0, edge_en = '0, det_cal = '0, odt_en = '0, count_en = '0, count_rst_n = '0;
    logic [7:0][3:0] det_code = '0;
    logic [7:0][2:0] count_low;
    logic [7:0] count_high;
    logic [7:0][5:0] edge_code = '0, vref_code = '0, h1_code = '0;
    logic zq_comp, zq_swap, zq_select, busy, done, zq_fail;
    logic [5:0] zq_pd_code, zq_pu_code;
    logic [3:0][5:0] search_codes;

    // clk2g stays low: only the comparator of the model is loaded
    dq_model model (.*);

    zq_cal #(.SETTLE_CYCLES(SETTLE_CYCLES)) dut (
        .clk1g(clk1g), .rst_n(rst_n), .start(start), .zq_comp(zq_comp), .zq_swap(zq_swap), .zq_select(zq_select),
        .zq_pd_code(zq_pd_code), .zq_pu_code(zq_pu_code), .busy(busy), .done(done), .zq_fail(zq_fail),
        .search_codes(search_codes)
    );

    always #500 clk1g = ~clk1g;

    initial begin
        int cycles;
        if (!$test$plusargs("zq_only")) $fatal(1, "zq_tb: run with +zq_only");
        repeat (4) @(negedge clk1g);
        rst_n = 1'b1;
        @(negedge clk1g);
        start = 1'b1;
        @(negedge clk1g);
        start = 1'b0;
        cycles = 0;
        while (!done && cycles < LIMIT_CYCLES) begin
            @(posedge clk1g);
            cycles++;
        end
        if (!done) $fatal(1, "zq_tb: zq_cal did not finish within %0d cycles", LIMIT_CYCLES);
        @(negedge clk1g);
        $display("zq_fail = %0d", zq_fail);
        $display("zq_cycles = %0d", cycles);
        $display("pd_code = %0d", zq_pd_code);
        $display("pu_code = %0d", zq_pu_code);
        $finish;
    end

endmodule
