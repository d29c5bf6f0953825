// Self-checking bench of the PRBS7 generator and checker.
`timescale 1ps / 1ps

module prbs7_tb;

    logic        clk1g = 1'b0, rst_n = 1'b0;
    logic        gen_restart = 1'b0;
    logic [15:0] gen_data;
    logic        check_start = 1'b0, check_valid = 1'b0, search = 1'b0, clear_errors = 1'b0;
    logic [15:0] rx_data = '0;
    logic [15:0] errors;
    logic        offset_found;
    logic [3:0]  offset;

    prbs7 dut (.*);

    always #500 clk1g = ~clk1g;

    // REFERENCE
    // x^7 + x^6 + 1 from state 7'h7f, new bit first, as the benches' stimulus makes it.
    bit reference [512];

    initial begin
        logic [6:0] state;
        state = 7'h7f;
        for (int i = 0; i < 512; i++) begin
            reference[i] = state[6] ^ state[5];
            state = {state[5:0], reference[i]};
        end
    end

    function automatic logic [15:0] word(input int first);
        logic [15:0] value;
        for (int i = 0; i < 16; i++) value[i] = (first + i < 0) ? 1'b1 : reference[(first + i) % 127];
        return value;
    endfunction

    int failures = 0;
    int cases = 0;

    task automatic check(input string name, input bit ok);
        cases++;
        if (!ok) failures++;
        $display("%s %s", ok ? "PASS" : "FAIL", name);
    endtask

    // Words from bit `first` of the sequence, with `flips` bits of word 2 inverted.
    task automatic burst(input int first, input int words, input int flips);
        logic [15:0] value;
        @(negedge clk1g) clear_errors = 1'b1;
        @(negedge clk1g) clear_errors = 1'b0;
        for (int w = 0; w < words; w++) begin
            @(negedge clk1g);
            value = word(first + 16 * w);
            if (w == 2) for (int i = 0; i < flips; i++) value[i] = ~value[i];
            rx_data = value;
            check_start = (w == 0);
            check_valid = (w != 0);
        end
        @(negedge clk1g);
        check_start = 1'b0;
        check_valid = 1'b0;
        @(negedge clk1g);
    endtask

    initial begin
        bit generator_ok;
        repeat (2) @(negedge clk1g);
        rst_n = 1'b1;

        // generator, 127-bit period
        @(negedge clk1g) gen_restart = 1'b1;
        @(negedge clk1g) gen_restart = 1'b0;
        generator_ok = 1'b1;
        for (int w = 0; w < 20; w++) begin
            if (gen_data != word(16 * w)) generator_ok = 1'b0;
            @(negedge clk1g);
        end
        check("generator matches the reference over 320 bits", generator_ok);

        // checker
        burst(0, 8, 0);
        check($sformatf("framed burst, no errors (%0d)", errors), errors == 0);
        burst(0, 8, 5);
        check($sformatf("five flipped bits counted (%0d)", errors), errors == 5);
        burst(1, 8, 0);
        check($sformatf("burst one bit late is misframed (%0d errors)", errors), errors > 32);
        burst(-3, 9000, 0);
        check($sformatf("errors saturate at 65535 (%0d)", errors), errors == 16'hffff);

        // offset search at every offset
        search = 1'b1;
        for (int shift = 0; shift < 16; shift++) begin
            burst(-shift, 3, 0);
            check($sformatf("offset %0d found (%0d %0d)", shift, offset_found, offset), offset_found && offset == 4'(shift));
        end
        burst(100, 3, 0);
        check("no offset in the middle of the sequence", !offset_found);
        search = 1'b0;

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
