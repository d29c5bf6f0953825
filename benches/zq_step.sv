// Steps zq_cal on comparator decisions that the zq bench answers on stdin, one per compared state.
`timescale 1ps / 1ps

module zq_step;

    localparam int STATES = 1 << 14;   // {select, swap, pd code, pu code}
    localparam int CYCLES = 2000;
    localparam int STDIN = 32'h8000_0000;
    localparam int STDOUT = 32'h8000_0001;

    logic            clk1g = 1'b0;
    logic            rst_n = 1'b0;
    logic            start = 1'b0;
    logic            zq_comp = 1'b0;
    logic            zq_swap, zq_select;
    logic [5:0]      zq_pd_code, zq_pu_code;
    logic            busy, done, zq_fail;
    logic [3:0][5:0] search_codes;

    zq_cal dut (.*);

    always #500 clk1g = ~clk1g;

    logic [1:0] decision [STATES];   // 0 or 1 once answered, 2 before
    bit         pulldown_only;

    function automatic int state();
        return {zq_select, zq_swap, zq_pd_code, zq_pu_code};
    endfunction

    initial begin
        int cycles;
        int answer;
        pulldown_only = $test$plusargs("pulldown_only");
        for (int i = 0; i < STATES; i++) decision[i] = 2'd2;

        repeat (2) @(negedge clk1g);
        rst_n = 1'b1;
        @(negedge clk1g) start = 1'b1;
        @(negedge clk1g) start = 1'b0;

        // The comparator's latched answer for the state on the legs reaches the logic at the
        // next edge, so the settling wait of the logic is spent on the synchroniser alone.
        cycles = 0;
        while (!done && cycles < CYCLES && !(pulldown_only && zq_select)) begin
            if (decision[state()] == 2'd2) begin
                $display("need %0d %0d %0d %0d", zq_select, zq_swap, zq_pd_code, zq_pu_code);
                $fflush(STDOUT);
                if ($fscanf(STDIN, "%d", answer) != 1 || (answer != 0 && answer != 1)) begin
                    $display("error: no decision for the state");
                    $finish;
                end
                decision[state()] = 2'(answer);
            end
            zq_comp = decision[state()][0];
            @(negedge clk1g);
            cycles++;
        end

        if (pulldown_only && zq_select)
            $display("pulldown %0d searches %0d %0d cycles %0d", zq_pd_code, search_codes[0], search_codes[1], cycles);
        else if (done)
            $display("done fail %0d pd %0d pu %0d searches %0d %0d %0d %0d cycles %0d", zq_fail, zq_pd_code, zq_pu_code,
                     search_codes[0], search_codes[1], search_codes[2], search_codes[3], cycles);
        else
            $display("stuck after %0d cycles", cycles);
        $finish;
    end

endmodule
