// Trims the edge amplifier's reference until rising and falling edges balance.
`timescale 1ps / 1ps

module edge_trim #(
    parameter logic EDGE_ORDER = 1'b0,  // 1 when the deserialiser puts the clk_even sample on odd bits
    parameter logic [5:0] RESET_CODE = 6'd32,
    parameter int MAX_BURSTS = 96
) (
    input  logic       clk2g,
    input  logic       rst_n,
    input  logic       start,        // level for at least one clk2g edge
    input  logic       count_enable, // snapshots after the pick, inside the preamble
    input  logic [7:0] snapshot,
    input  logic [2:0] k,
    input  logic       lows_even,    // preamble polarity
    input  logic       burst_done,
    input  logic       burst_ok,
    output logic [5:0] edge_code,
    output logic       busy,
    output logic       done,         // level, until the next start
    output logic       fail          // held until the next start
);

    localparam int BURST_BITS = $clog2(MAX_BURSTS + 1);

    // EDGES OF ONE SNAPSHOT
    logic [7:0] trailing;
    logic [3:0] edge_count;
    logic [2:0] first_edge;
    logic [2:0] last_edge;
    logic [2:0] spacing;      // from the even-to-odd transition to the other
    logic [2:0] from_k;

    assign trailing = snapshot & ~{snapshot[0], snapshot[7:1]};

    always_comb begin
        edge_count = '0;
        first_edge = '0;
        last_edge = '0;
        for (int i = 0; i < 8; i++) begin
            edge_count = edge_count + 4'(trailing[i]);
            if (trailing[i]) last_edge = 3'(i);
        end
        for (int i = 7; i >= 0; i--) begin
            if (trailing[i]) first_edge = 3'(i);
        end
    end

    // The transition between the sample on k and the one on k+4 lies near
    // capture phase k, so the edge within two phases of k is that one.
    assign from_k  = first_edge - k;
    assign spacing = (from_k == 3'd7 || from_k <= 3'd2) ? (last_edge - first_edge) : (first_edge - last_edge);

    // The framing learns the burst's polarity after these snapshots, so they are counted by spacing
    // alone and turned into late and early rising edges at the end of the burst.
    logic short_gap;
    logic long_gap;
    logic rising_first;

    assign short_gap    = (edge_count == 4'd2) && (spacing == 3'd3);
    assign long_gap     = (edge_count == 4'd2) && (spacing == 3'd5);
    assign rising_first = lows_even ^ EDGE_ORDER;

    // COUNTS AND STEPS
    logic [5:0]            short_count;
    logic [5:0]            long_count;
    logic [5:0]            late_count;
    logic [5:0]            early_count;
    logic                  seen;        // a snapshot with two runs in this burst
    logic                  done_seen;
    logic                  start_seen;
    logic [1:0]            last_move;   // {moved, up}
    logic [BURST_BITS-1:0] bursts;
    logic                  end_of_burst;

    assign end_of_burst = burst_done && !done_seen;
    assign late_count   = rising_first ? short_count : long_count;
    assign early_count  = rising_first ? long_count : short_count;

    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            edge_code   <= RESET_CODE;
            busy        <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
            short_count <= '0;
            long_count  <= '0;
            seen        <= 1'b0;
            done_seen   <= 1'b0;
            start_seen  <= 1'b0;
            last_move   <= '0;
            bursts      <= '0;
        end else begin
            done_seen  <= burst_done;
            start_seen <= start;
            if (start && !start_seen) begin
                busy        <= 1'b1;
                done        <= 1'b0;
                fail        <= 1'b0;
                edge_code   <= RESET_CODE;
                short_count <= '0;
                long_count  <= '0;
                seen        <= 1'b0;
                last_move   <= '0;
                bursts      <= '0;
            end else if (busy && end_of_burst) begin
                short_count <= '0;
                long_count  <= '0;
                seen        <= 1'b0;
                bursts      <= bursts + 1'b1;
                if (bursts == BURST_BITS'(MAX_BURSTS - 1)) begin
                    busy <= 1'b0;
                    fail <= 1'b1;
                end else if (!burst_ok || !seen) begin
                    // nothing to judge, take another preamble
                end else if (late_count == early_count
                             || (last_move == 2'b11 && late_count > early_count)
                             || (last_move == 2'b10 && early_count > late_count)) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end else if (late_count > early_count) begin
                    // a late rising edge means the reference sits high
                    if (edge_code == 6'd0) begin
                        busy <= 1'b0;
                        fail <= 1'b1;
                    end else begin
                        edge_code <= edge_code - 1'b1;
                        last_move <= 2'b10;
                    end
                end else begin
                    if (edge_code == 6'd63) begin
                        busy <= 1'b0;
                        fail <= 1'b1;
                    end else begin
                        edge_code <= edge_code + 1'b1;
                        last_move <= 2'b11;
                    end
                end
            end else if (busy && count_enable) begin
                if (edge_count == 4'd2) seen <= 1'b1;
                if (short_gap && short_count != 6'd63) short_count <= short_count + 1'b1;
                if (long_gap && long_count != 6'd63) long_count <= long_count + 1'b1;
            end
        end
    end

endmodule
