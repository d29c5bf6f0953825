// Self-checking bench of the register block.
`timescale 1ps / 1ps

module dq_regs_tb;

    logic             clk1g = 1'b0, rst_n = 1'b0;
    logic [7:0]       addr = '0;
    logic [31:0]      wdata = '0;
    logic             we = 1'b0, re = 1'b0;
    logic [31:0]      rdata;
    logic             train, check_enable, tx_prbs, odt_force, recal_enable;
    logic [7:0]       override;
    logic [7:0][23:0] override_codes;
    logic [7:0][3:0]  offset;
    logic             ready = 1'b1, zq_fail = 1'b0, busy = 1'b0;
    logic [2:0]       timeout_state = 3'd5;
    logic [7:0]       det_fail = 8'h81, train_fail = 8'h42;
    logic [5:0]       zq_pd_code = 6'd25, zq_pu_code = 6'd27;
    logic [3:0][5:0]  zq_search_codes = {6'd20, 6'd34, 6'd30, 6'd21};
    logic [7:0][21:0] lane_codes;
    logic [7:0][2:0]  k;
    logic [7:0]       offset_fail = 8'h04;
    logic [7:0][3:0]  search_flags = '0;
    logic [7:0][7:0]  pick_misses = '0;
    logic [7:0]       trim_fail = '0, burst_ok = '0, offset_store = '0;
    logic [7:0][3:0]  offset_measured = '0;
    logic [7:0]       burst_end = '0;
    logic [7:0][15:0] burst_errors = '0;

    dq_regs dut (.*);

    always #500 clk1g = ~clk1g;

    for (genvar lane = 0; lane < 8; lane++) begin : g_codes
        assign lane_codes[lane] = override[lane] ? override_codes[lane][21:0] : 22'(lane * 3);
        assign k[lane] = 3'(lane);
    end

    task automatic write_register(input logic [7:0] address, input logic [31:0] value);
        @(negedge clk1g);
        addr = address; wdata = value; we = 1'b1;
        @(negedge clk1g);
        we = 1'b0;
    endtask

    task automatic read_register(input logic [7:0] address, output logic [31:0] value);
        @(negedge clk1g);
        addr = address; re = 1'b1;
        @(negedge clk1g);
        re = 1'b0;
        value = rdata;
    endtask

    int failures = 0;
    int cases = 0;

    task automatic expect_register(input string name, input logic [7:0] address, input logic [31:0] expected);
        logic [31:0] value;
        read_register(address, value);
        cases++;
        if (value !== expected) failures++;
        $display("%s %s: %h (expected %h)", value === expected ? "PASS" : "FAIL", name, value, expected);
    endtask

    initial begin
        bit pulse_seen;
        repeat (2) @(negedge clk1g);
        rst_n = 1'b1;

        // reset values and status
        expect_register("CONTROL after reset", 8'h00, 32'h0000_0010);
        expect_register("STATUS", 8'h01, 32'h0042_8151);
        expect_register("ZQ_CODES", 8'h02, 32'h0000_1b19);
        expect_register("ZQ_SEARCH", 8'h03, {2'd0, 6'd20, 2'd0, 6'd34, 2'd0, 6'd30, 2'd0, 6'd21});
        expect_register("LANE_FRAME 2 after reset", 8'h22, {17'd0, 3'd2, 3'd0, 1'b1, 4'd0, 4'd8});

        // control, the train bit is a one-cycle pulse
        fork
            write_register(8'h00, 32'h0000_001f);
            begin
                pulse_seen = 1'b0;
                repeat (4) @(posedge clk1g) #1 if (train) pulse_seen = 1'b1;
            end
        join
        cases++;
        if (!pulse_seen || train) failures++;
        $display("%s train pulse", (pulse_seen && !train) ? "PASS" : "FAIL");
        expect_register("CONTROL", 8'h00, 32'h0000_001e);

        // overrides
        write_register(8'h15, 32'h003a_bcde);
        write_register(8'h04, 32'h0000_0020);
        expect_register("LANE_CODES 5 overridden", 8'h15, 32'h003a_bcde & 32'h003f_ffff);
        expect_register("LANE_CODES 4 trained", 8'h14, 32'd12);

        // offsets, written and then measured by training
        write_register(8'h23, 32'h0000_0005);
        expect_register("LANE_FRAME 3 written", 8'h23, {17'd0, 3'd3, 8'd0, 4'd5});
        @(negedge clk1g);
        offset_measured[3] = 4'd11;
        offset_store[3] = 1'b1;
        @(negedge clk1g) offset_store[3] = 1'b0;
        expect_register("LANE_FRAME 3 measured", 8'h23, {17'd0, 3'd3, 8'd0, 4'd11});

        // error counters add burst errors while checking is on, and clear on write
        repeat (3) begin
            @(negedge clk1g);
            burst_errors[6] = 16'd7;
            burst_end[6] = 1'b1;
            @(negedge clk1g) burst_end[6] = 1'b0;
        end
        expect_register("ERRORS 6", 8'h36, 32'd21);
        write_register(8'h36, 32'd0);
        expect_register("ERRORS 6 cleared", 8'h36, 32'd0);

        // an unused address reads zero
        expect_register("unused address", 8'h7f, 32'd0);

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
