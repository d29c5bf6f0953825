// Self-checking bench of the write and read gearboxes, looped back.
`timescale 1ps / 1ps

module gear_tb;

    localparam int WORDS = 160;

    logic        clk1g = 1'b0, clk2g = 1'b0, rst_n = 1'b0;
    logic [15:0] tx_data = '0;
    logic [7:0]  ser_data;
    logic [3:0]  slip = '0;
    logic [15:0] raw_word, rx_data;

    tx_gear tx (.clk1g, .clk2g, .rst_n, .tx_data, .ser_data);
    rx_gear rx (.clk1g, .clk2g, .rst_n, .deser_data(ser_data), .slip, .raw_word, .rx_data);

    always #250 begin
        clk2g = ~clk2g;
        if (clk2g) clk1g = ~clk1g;
    end

    // LINE
    // The bits sent are kept in order, and the bytes on ser_data must carry
    // them bit 0 first.
    bit sent [WORDS * 16];
    bit line [WORDS * 16 + 64];
    int line_bits = 0;
    int seed = 3;

    always @(posedge clk2g) begin
        if (rst_n && line_bits + 8 <= WORDS * 16 + 64) begin
            for (int i = 0; i < 8; i++) line[line_bits + i] = ser_data[i];
            line_bits += 8;
        end
    end

    // First position from `lowest` in the sent stream of a 16-bit word, or -1.
    function automatic int find(input logic [15:0] value, input int lowest);
        int found;
        bit same;
        found = -1;
        for (int start = lowest; start + 16 <= WORDS * 16; start++) begin
            same = 1'b1;
            for (int i = 0; i < 16; i++) if (sent[start + i] != value[i]) same = 1'b0;
            if (same && found < 0) found = start;
        end
        return found;
    endfunction

    bit words_on = 1'b0;
    int word_index = 0;

    always @(negedge clk1g) begin
        if (words_on && word_index < WORDS) begin
            for (int i = 0; i < 16; i++) tx_data[i] = sent[16 * word_index + i];
            word_index++;
        end
    end

    int failures = 0;
    int cases = 0;

    initial begin
        int first_tx, base, position;
        bit ok;
        position = 0;
        for (int i = 0; i < WORDS * 16; i++) sent[i] = $random(seed);

        repeat (3) @(negedge clk1g);
        rst_n = 1'b1;
        words_on = 1'b1;

        // write: the line carries the words in order from a byte boundary
        repeat (WORDS / 2) @(negedge clk1g);
        first_tx = -1;
        for (int start = 0; start < 64 && first_tx < 0; start += 8) begin
            ok = 1'b1;
            for (int i = 0; i < 256; i++) if (line[start + i] != sent[i]) ok = 1'b0;
            if (ok) first_tx = start;
        end
        cases++;
        if (first_tx < 0) failures++;
        $display("%s tx_gear sends the words in order, bit 0 first (from line bit %0d)", first_tx >= 0 ? "PASS" : "FAIL", first_tx);

        // read: each slip moves rx_data by that many bits
        base = -1;
        for (int s = 0; s < 16; s++) begin
            slip = 4'(s);
            repeat (2) @(negedge clk1g);
            position = find(rx_data, (s == 0) ? 0 : position);
            if (s == 0) base = position;
            // the stream moves on by 16 bits a cycle, so the slip shows modulo 16
            ok = position >= 0 && ((position - base - s) % 16 == 0);
            cases++;
            if (!ok) failures++;
            if (!ok || s == 0 || s == 15)
                $display("%s rx_gear slip %0d: rx_data from sent bit %0d", ok ? "PASS" : "FAIL", s, position);
        end

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
