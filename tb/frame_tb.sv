// Self-checking bench of the read framing: rx_gear, frame_align and the PRBS checker.
`timescale 1ps / 1ps

module frame_tb;

    localparam int PREAMBLE = 96;
    localparam int DATA_BITS = 254;
    localparam int STREAM_BITS = 512;
    localparam logic [47:0] STREAM_LATENCY = dq_handover::STREAM_LATENCY;

    logic        clk1g = 1'b0, clk2g = 1'b0, rst_n = 1'b0;
    logic [7:0]  deser_data = 8'hff;
    logic [3:0]  slip;
    logic [15:0] raw_word, rx_data;
    logic        arm = 1'b0;
    logic [3:0]  offset = 4'd8;
    logic [2:0]  k = 3'd0;
    logic        check_start, check_valid, burst_done, frame_fail, lows_even;
    logic [3:0]  arrival;
    logic        search = 1'b0;
    logic [15:0] errors;
    logic        offset_found;
    logic [3:0]  offset_measured;
    logic [15:0] unused_data;
    logic        counted = 1'b0;
    logic [2:0]  edge_first = 3'd0, edge_last = 3'd4;
    logic [5:0]  count_cycles = 6'd9;
    logic [2:0]  low_count = 3'd0;
    logic        count_rst_n, boundary_learned, framed_by_count;

    rx_gear gear (.clk1g, .clk2g, .rst_n, .deser_data, .slip, .raw_word, .rx_data);

    frame_align #(.STREAM_LATENCY(STREAM_LATENCY)) frame (
        .clk1g, .rst_n, .arm, .raw_word, .offset, .k, .slip, .check_start, .check_valid,
        .burst_done, .frame_fail, .arrival, .lows_even, .phase_move(),
        .counted, .picked(1'b1), .edge_first, .edge_last, .count_cycles, .low_count,
        .high_count(low_count[0]), .count_rst_n, .boundary_learned, .framed_by_count
    );

    prbs7 prbs (
        .clk1g, .rst_n, .gen_restart(1'b0), .gen_data(unused_data), .check_start, .check_valid, .search,
        .rx_data, .clear_errors(arm), .errors, .offset_found, .offset(offset_measured)
    );

    always #250 begin
        clk2g = ~clk2g;
        if (clk2g) clk1g = ~clk1g;
    end

    // LINE
    // Bit n of the burst: idle ones before it, the preamble from a low, then
    // PRBS7 from state 7'h7f.
    bit data_bits [DATA_BITS];

    initial begin
        logic [6:0] state;
        state = 7'h7f;
        for (int i = 0; i < DATA_BITS; i++) begin
            data_bits[i] = state[6] ^ state[5];
            state = {state[5:0], data_bits[i]};
        end
    end

    function automatic bit burst_bit(input int n);
        if (n < 0 || n >= PREAMBLE + DATA_BITS) return 1'b1;
        if (n < PREAMBLE) return n % 2;
        return data_bits[n - PREAMBLE];
    endfunction

    // DESERIALISED STREAM
    // Before the switch of k the slots catch the burst `shift` bits later or
    // earlier than after it, and a stray low may sit one slot ahead of the
    // first preamble bit.
    bit stream [STREAM_BITS];

    task automatic build(input int first_new, input int shift, input int switch_bit, input bit stray);
        for (int i = 0; i < STREAM_BITS; i++)
            stream[i] = (i < switch_bit) ? burst_bit(i - (first_new - shift)) : burst_bit(i - first_new);
        if (stray) stream[first_new - shift - 1] = 1'b0;
    endtask

    // the old k missed the first lows of the preamble
    task automatic drop_lows(input int first, input int lows);
        for (int i = 0; i < lows; i++) stream[first + 2 * i] = 1'b1;
    endtask

    // The burst's bit stream starts two clk2g cycles after arm; k takes its
    // new value on the word that holds the switch.
    task automatic run(input logic [2:0] k_old, input logic [2:0] k_new, input int switch_bit);
        k = k_old;
        @(negedge clk1g) arm = 1'b1;
        @(negedge clk1g) arm = 1'b0;
        for (int word = 0; word < STREAM_BITS / 8; word++) begin
            @(negedge clk2g);
            for (int i = 0; i < 8; i++) deser_data[i] = stream[8 * word + i];
            if (8 * word + 7 >= switch_bit) k = k_new;
        end
        deser_data = 8'hff;
    endtask

    int failures = 0;
    int cases = 0;
    int done_errors;
    bit done_fail;
    bit done_counted;
    int cycle = 0;
    int arm_cycle = 0;
    int done_cycle = 0;

    always @(posedge clk1g) begin
        cycle++;
        if (arm) arm_cycle = cycle;
        if (burst_done) begin
            done_errors = errors;
            done_fail = frame_fail;
            done_counted = framed_by_count;
            done_cycle = cycle;
        end
    end

    // COUNTED ARRIVAL
    // With k = 0, lows on even bits, trailing edges at phases 0 and 4 and a falling edge counted last,
    // the counted slot is 18 - 2 * lows + 8 * count_cycles less 16 per word waited for the first low.
    // A burst from stream bit s is found two words after arm, so the lows are set to place the arrival
    // at s plus `ahead` slots, which a trained offset of 8 - ahead absorbs.
    task automatic set_counts(input int first, input int ahead);
        int lows;
        lows = (8 * int'(count_cycles) - first - 18 - ahead) / 2;
        low_count = 3'(lows);
    endtask

    task automatic check_counted(input string name, input int first, input int late_lows, input int ahead,
                                 input bit expect_counted);
        build(first, 0, 0, 1'b0);
        drop_lows(first, late_lows);
        set_counts(first, ahead);
        run(3'd0, 3'd0, 0);
        cases++;
        if (done_errors != 0 || done_fail || done_counted != expect_counted) failures++;
        $display("%s %s: first bit %0d, first low %0d UI late: errors %0d frame_fail %0d counted %0d",
                 (done_errors == 0 && !done_fail && done_counted == expect_counted) ? "PASS" : "FAIL", name,
                 first, 2 * late_lows, done_errors, done_fail, done_counted);
    endtask

    // Slots that the burst moves by when the pick goes from k_old to k_new:
    // the latency difference plus the move of the instant, which is the phase
    // difference modulo a UI (late) or that less one UI.
    function automatic int shift_for(input logic [2:0] k_old, input logic [2:0] k_new, input bit late);
        int quarters;
        int phase;
        phase = int'(2'(k_new[1:0] - k_old[1:0]));
        quarters = phase + int'(STREAM_LATENCY[6 * k_new +: 6]) - int'(STREAM_LATENCY[6 * k_old +: 6]);
        return quarters / 4 - ((phase != 0 && !late) ? 1 : 0);
    endfunction

    initial begin
        logic [2:0] pairs [10][2];
        repeat (4) @(negedge clk1g);
        rst_n = 1'b1;

        pairs = '{'{0, 0}, '{1, 2}, '{2, 1}, '{1, 0}, '{0, 1}, '{1, 3}, '{3, 1}, '{7, 2}, '{3, 7}, '{0, 7}};

        // offset measured on a burst framed with offset 0
        offset = 4'd0;
        search = 1'b1;
        build(37, 0, 37 + 40, 1'b0);
        run(3'd1, 3'd1, 37 + 40);
        search = 1'b0;
        cases++;
        if (!offset_found || offset_measured != 4'd8) failures++;
        $display("%s offset search: found %0d offset %0d (expected 8)", (offset_found && offset_measured == 4'd8) ? "PASS" : "FAIL",
                 offset_found, offset_measured);
        offset = offset_measured;

        // every UI of arrival, with picks that move the instant each way
        for (int arrival_ui = 0; arrival_ui < 16; arrival_ui++) begin
            for (int pair = 0; pair < 10; pair++) begin
                for (int late = 0; late < 2; late++) begin
                    int first;
                    int shift;
                    bit stray;
                    if (late == 1 && pairs[pair][0][1:0] == pairs[pair][1][1:0]) continue;
                    first = 32 + arrival_ui;
                    shift = shift_for(pairs[pair][0], pairs[pair][1], late);
                    stray = (pair == 0) || (pair == 5);
                    build(first, shift, first + 48, stray);
                    run(pairs[pair][0], pairs[pair][1], first + 48);
                    cases++;
                    if (done_errors != 0 || done_fail) failures++;
                    if (done_errors != 0 || done_fail || arrival_ui == 0)
                        $display("%s arrival %0d k %0d to %0d shift %0d stray %0d: errors %0d frame_fail %0d slip %0d",
                                 (done_errors == 0 && !done_fail) ? "PASS" : "FAIL", arrival_ui, pairs[pair][0],
                                 pairs[pair][1], shift, stray, done_errors, done_fail, slip);
                end
            end
        end

        // COUNTED ARRIVAL
        // The stop boundary is learned on 16 bursts framed on the first low. Meanwhile a first low two
        // slots late misframes, and no burst is marked as framed on the counted arrival.
        counted = 1'b1;
        for (int burst = 0; burst < 16; burst++) begin
            int first;
            bit late;
            first = 32 + 2 * (burst % 8);
            late = burst[0];
            build(first, 0, 0, 1'b0);
            drop_lows(first, int'(late));
            set_counts(first, 0);
            run(3'd0, 3'd0, 0);
            cases++;
            if ((late ? done_errors == 0 : done_errors != 0) || done_counted) failures++;
            $display("%s learning burst %0d, first low %0d UI late: errors %0d counted %0d",
                     ((late ? done_errors != 0 : done_errors == 0) && !done_counted) ? "PASS" : "FAIL", burst,
                     2 * int'(late), done_errors, done_counted);
        end
        cases++;
        if (!boundary_learned) failures++;
        $display("%s boundary learned after 16 bursts", boundary_learned ? "PASS" : "FAIL");

        // Once learned, the counts frame the burst however late the first low. The polarity is still read
        // on a word placed by the first low, which holds only preamble while the first low is at most four
        // UI late, or found at bit q below 10 at most q + 4 UI late, less any slots by which the pick moves
        // the burst earlier. Here k does not move, and the first low is at most two UI late, or q + 2.
        for (int first = 32; first < 48; first += 2)
            for (int late_lows = 0; late_lows < 4; late_lows++) begin
                int found;
                found = (first + 2 * late_lows) % 16;
                if (late_lows <= 1 || (found < 10 && 2 * late_lows <= found + 2))
                    check_counted("counted", first, late_lows, 0, 1'b1);
            end

        // A first low two UI late, and a pick from k = 2 to k = 0 that moves the burst two slots
        // earlier across the latency step. The polarity word must still hold only preamble.
        for (int first = 32; first < 48; first += 2) begin
            build(first, shift_for(3'd2, 3'd0, 1'b0), first + 48, 1'b0);
            drop_lows(first - shift_for(3'd2, 3'd0, 1'b0), 1);
            set_counts(first, 0);
            run(3'd2, 3'd0, first + 48);
            cases++;
            if (done_errors != 0 || done_fail || !done_counted) failures++;
            $display("%s counted after the latency step: first bit %0d, first low 2 UI late: errors %0d frame_fail %0d counted %0d",
                     (done_errors == 0 && !done_fail && done_counted) ? "PASS" : "FAIL", first, done_errors, done_fail,
                     done_counted);
        end

        // A lane whose counted slots run six ahead of the first low's frame has a trained offset of 2.
        // A first low found in the next word, at bit 10 or later, leaves its data word behind, and the
        // burst fails at once instead of counting round to it.
        offset = 4'd2;
        check_counted("counted six slots ahead, offset 2", 46, 0, 6, 1'b1);
        check_counted("counted six slots ahead, offset 2", 40, 1, 6, 1'b1);
        build(46, 0, 0, 1'b0);
        drop_lows(46, 6);
        set_counts(46, 6);
        run(3'd0, 3'd0, 0);
        repeat (40) @(negedge clk1g);
        cases++;
        if (!done_fail || done_cycle - arm_cycle > 16) failures++;
        $display("%s first low a word late: frame_fail %0d, burst_done %0d cycles after arm",
                 (done_fail && done_cycle - arm_cycle <= 16) ? "PASS" : "FAIL", done_fail, done_cycle - arm_cycle);
        offset = 4'd8;
        counted = 1'b0;

        // no preamble within the arrival window
        build(400, 0, 0, 1'b0);
        run(3'd0, 3'd0, 0);
        cases++;
        if (!done_fail) failures++;
        $display("%s no preamble: frame_fail %0d", done_fail ? "PASS" : "FAIL", done_fail);

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
