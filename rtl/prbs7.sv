// PRBS7 generator and checker, sixteen bits a clk1g cycle.
`timescale 1ps / 1ps

module prbs7 #(
    parameter logic [6:0] SEED = 7'h7f
) (
    input  logic        clk1g,
    input  logic        rst_n,

    // generator
    input  logic        gen_restart,
    output logic [15:0] gen_data,      // bit 0 first on the line

    // checker
    input  logic        check_start,   // rx_data holds the first word of the burst's data
    input  logic        check_valid,   // rx_data holds a data word
    input  logic        search,        // report the bit offset of this burst
    input  logic [15:0] rx_data,
    input  logic        clear_errors,
    output logic [15:0] errors,        // saturating
    output logic        offset_found,
    output logic [3:0]  offset
);

    // Sixteen steps of x^7 + x^6 + 1, new bit first.
    function automatic logic [22:0] advance(input logic [6:0] state);
        logic [6:0]  next;
        logic [15:0] bits;
        next = state;
        for (int i = 0; i < 16; i++) begin
            bits[i] = next[6] ^ next[5];
            next = {next[5:0], bits[i]};
        end
        return {next, bits};
    endfunction

    function automatic logic [4:0] ones(input logic [15:0] value);
        logic [4:0] count;
        count = '0;
        for (int i = 0; i < 16; i++) count = count + 5'(value[i]);
        return count;
    endfunction

    localparam logic [22:0] FIRST = advance(SEED);
    localparam logic [15:0] FIRST_WORD = FIRST[15:0];

    // GENERATOR
    logic [6:0] gen_state;
    logic [22:0] gen_step;

    assign gen_step = advance(gen_state);

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            gen_state <= SEED;
            gen_data  <= '0;
        end else if (gen_restart) begin
            gen_state <= FIRST[22:16];
            gen_data  <= FIRST_WORD;
        end else begin
            gen_state <= gen_step[22:16];
            gen_data  <= gen_step[15:0];
        end
    end

    // CHECKER
    // The expected stream starts again at the burst's first data word, so a
    // misframed burst shows as errors instead of being realigned.
    logic [6:0]  check_state;
    logic [22:0] check_step;
    logic [15:0] expected;
    logic [4:0]  word_errors;
    logic [16:0] error_sum;

    assign check_step  = advance(check_start ? SEED : check_state);
    assign expected    = check_step[15:0];
    assign word_errors = ones(rx_data ^ expected);
    assign error_sum   = {1'b0, errors} + 17'(word_errors);

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            check_state <= SEED;
            errors      <= '0;
        end else begin
            if (check_start || check_valid) check_state <= check_step[22:16];
            if (clear_errors) errors <= '0;
            else if (check_start || check_valid) errors <= error_sum[16] ? 16'hffff : error_sum[15:0];
        end
    end

    // OFFSET SEARCH
    // The first data word and the next one are searched for the first sixteen
    // bits of the sequence, at the lowest offset that matches.
    logic [15:0] first_word;
    logic [31:0] window;
    logic        search_next;
    logic        match;
    logic [3:0]  match_offset;

    assign window = {rx_data, first_word};

    always_comb begin
        match = 1'b0;
        match_offset = '0;
        for (int i = 15; i >= 0; i--) begin
            if (window[i +: 16] == FIRST_WORD) begin
                match = 1'b1;
                match_offset = 4'(i);
            end
        end
    end

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            first_word   <= '0;
            search_next  <= 1'b0;
            offset_found <= 1'b0;
            offset       <= '0;
        end else begin
            search_next <= search && check_start;
            if (check_start) first_word <= rx_data;
            if (clear_errors || (search && check_start)) offset_found <= 1'b0;
            if (search_next) begin
                offset_found <= match;
                offset       <= match_offset;
            end
        end
    end

endmodule
