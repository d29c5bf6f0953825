// ZQ calibration of the pull-down and pull-up leg codes.
`timescale 1ps / 1ps

module zq_cal #(
    parameter int SETTLE_CYCLES = 8,     // clk1g cycles from a code step to the comparison used
    parameter int TIMEOUT_CYCLES = 512,
    parameter logic [5:0] RESET_CODE = 6'd32
) (
    input  logic            clk1g,
    input  logic            rst_n,
    input  logic            start,
    input  logic            zq_comp,       // 1 when the compared node is above the reference
    output logic            zq_swap,
    output logic            zq_select,     // 0 the zq pin, 1 the pull-up node
    output logic [5:0]      zq_pd_code,
    output logic [5:0]      zq_pu_code,
    output logic            busy,
    output logic            done,          // pulse
    output logic            zq_fail,       // held until the next start
    output logic [3:0][5:0] search_codes   // pull-down swap 0 and 1, pull-up swap 0 and 1
);

    localparam int WAIT_BITS = $clog2(SETTLE_CYCLES + 1);
    localparam int TIME_BITS = $clog2(TIMEOUT_CYCLES + 1);

    // COMPARATOR SYNCHRONISER
    logic [1:0] comp_sync;

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) comp_sync <= 2'b00;
        else comp_sync <= {comp_sync[0], zq_comp};
    end

    // SEARCH
    logic [1:0]           pass;      // pull-down swap 0, swap 1, pull-up swap 0, swap 1
    logic [2:0]           bit_index;
    logic [5:0]           trial;
    logic [WAIT_BITS-1:0] waited;
    logic [TIME_BITS-1:0] elapsed;
    logic                 node_high;
    logic                 keep;
    logic [5:0]           kept;
    logic [5:0]           pd_average;
    logic [5:0]           pu_average;

    // swap2 exchanges the comparator's outputs with its inputs, so only the
    // sign of the offset changes with zq_swap.
    assign node_high = comp_sync[1];
    assign keep      = pass[1] ? ~node_high : node_high;
    assign kept      = keep ? trial : (trial & ~(6'd1 << bit_index));

    function automatic logic [5:0] average(input logic [5:0] first, input logic [5:0] second);
        logic [6:0] sum;
        sum = 7'(first) + 7'(second) + 7'd1;
        return sum[6:1];
    endfunction

    function automatic logic at_end(input logic [5:0] code);
        return (code == 6'd0) || (code == 6'd63);
    endfunction

    // Two searches that both end at an end of the range, at the same end or
    // at opposite ends, also fail: a comparator stuck at either level
    // averages to mid-range.
    function automatic logic bad_pair(input logic [5:0] first, input logic [5:0] second);
        return at_end(average(first, second)) || (at_end(first) && at_end(second));
    endfunction

    assign pd_average = average(search_codes[0], search_codes[1]);
    assign pu_average = average(search_codes[2], search_codes[3]);

    assign zq_swap    = pass[0];
    assign zq_select  = pass[1];
    assign zq_pd_code = (busy && !pass[1]) ? trial : pd_average;
    assign zq_pu_code = (busy && pass[1]) ? trial : pu_average;

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            busy         <= 1'b0;
            done         <= 1'b0;
            zq_fail      <= 1'b0;
            pass         <= '0;
            bit_index    <= '0;
            trial        <= '0;
            waited       <= '0;
            elapsed      <= '0;
            search_codes <= {4{RESET_CODE}};
        end else begin
            done <= 1'b0;
            if (start) begin
                busy      <= 1'b1;
                zq_fail   <= 1'b0;
                pass      <= '0;
                bit_index <= 3'd5;
                trial     <= 6'b100000;
                waited    <= '0;
                elapsed   <= '0;
            end else if (busy) begin
                elapsed <= elapsed + 1'b1;
                if (elapsed == TIME_BITS'(TIMEOUT_CYCLES - 1)) begin
                    busy    <= 1'b0;
                    zq_fail <= 1'b1;
                    done    <= 1'b1;
                end else if (waited != WAIT_BITS'(SETTLE_CYCLES)) begin
                    waited <= waited + 1'b1;
                end else begin
                    waited <= '0;
                    if (bit_index != 3'd0) begin
                        trial     <= kept | (6'd1 << (bit_index - 1'b1));
                        bit_index <= bit_index - 1'b1;
                    end else begin
                        search_codes[pass] <= kept;
                        trial              <= 6'b100000;
                        bit_index          <= 3'd5;
                        pass               <= pass + 1'b1;
                        if (pass == 2'd1 && bad_pair(search_codes[0], kept)) begin
                            busy    <= 1'b0;
                            zq_fail <= 1'b1;
                            done    <= 1'b1;
                        end else if (pass == 2'd3) begin
                            busy    <= 1'b0;
                            zq_fail <= bad_pair(search_codes[2], kept);
                            done    <= 1'b1;
                        end
                    end
                end
            end
        end
    end

endmodule
