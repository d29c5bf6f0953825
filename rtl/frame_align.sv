// Finds the arrival of each read burst and frames its data on the trained bit offset.
`timescale 1ps / 1ps

module frame_align #(
    parameter int PREAMBLE_UI = 96,
    parameter int OFFSET_CENTRE = 8,   // a trained offset of 8 means no correction
    parameter int ARRIVAL_WORDS = 12,  // words after arm without a low before frame_fail
    parameter int DATA_WORDS = 8
) (
    input  logic        clk1g,
    input  logic        rst_n,
    input  logic        arm,           // a read burst is due
    input  logic [15:0] raw_word,      // from rx_gear, unslipped
    input  logic [3:0]  offset,        // trained bit offset
    output logic [3:0]  slip,
    output logic        check_start,   // rx_data holds the first data word
    output logic        check_valid,   // rx_data holds a later data word
    output logic        burst_done,    // one cycle after the last data word
    output logic        frame_fail,    // held until the next arm
    output logic [3:0]  arrival,       // bit of the preamble's first low in its word
    output logic        lows_even      // preamble polarity
);

    localparam int WAIT_BITS = $clog2(ARRIVAL_WORDS + 1);
    localparam int COUNT_BITS = $clog2(DATA_WORDS + 16);

    typedef enum logic [2:0] {IDLE, WAIT_LOW, WAIT_POLARITY, WAIT_DATA, DATA} state_t;
    state_t state;

    logic [WAIT_BITS-1:0]  waited;
    logic [COUNT_BITS-1:0] count;
    logic                  found;
    logic [3:0]            first_low;
    logic [7:0]            start_bit;  // of the data, counted from the arrival word

    // FIRST LOW
    always_comb begin
        found = 1'b0;
        first_low = '0;
        for (int i = 15; i >= 0; i--) begin
            if (!raw_word[i]) begin
                found = 1'b1;
                first_low = 4'(i);
            end
        end
    end

    // POLARITY
    // A first low of the wrong parity was caught on the falling edge before
    // the first preamble bit, so the arrival moves one UI later.
    logic       settled;
    logic       settled_even;
    logic [4:0] corrected;

    assign settled      = (raw_word == 16'haaaa) || (raw_word == 16'h5555);
    assign settled_even = (raw_word == 16'haaaa);
    assign corrected    = {1'b0, arrival} + 5'((arrival[0] == settled_even) ? 1 : 0);

    // SEQUENCE
    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            waited      <= '0;
            count       <= '0;
            slip        <= '0;
            check_start <= 1'b0;
            check_valid <= 1'b0;
            burst_done  <= 1'b0;
            frame_fail  <= 1'b0;
            arrival     <= '0;
            lows_even   <= 1'b0;
            start_bit   <= '0;
        end else begin
            check_start <= 1'b0;
            check_valid <= 1'b0;
            burst_done  <= 1'b0;

            if (arm) begin
                state      <= WAIT_LOW;
                waited     <= '0;
                frame_fail <= 1'b0;
            end else begin
                case (state)
                    WAIT_LOW: begin
                        if (found) begin
                            arrival <= first_low;
                            count   <= COUNT_BITS'(1);
                            state   <= WAIT_POLARITY;
                        end else if (waited == WAIT_BITS'(ARRIVAL_WORDS - 1)) begin
                            frame_fail <= 1'b1;
                            burst_done <= 1'b1;
                            state      <= IDLE;
                        end else begin
                            waited <= waited + 1'b1;
                        end
                    end

                    // the word two after the arrival word lies inside the preamble
                    WAIT_POLARITY: begin
                        if (count == COUNT_BITS'(2)) begin
                            lows_even <= settled_even;
                            if (!settled) frame_fail <= 1'b1;
                            start_bit <= 8'(corrected) + 8'(PREAMBLE_UI - OFFSET_CENTRE) + 8'(offset);
                            state     <= WAIT_DATA;
                        end
                        count <= count + 1'b1;
                    end

                    // rx_data starts at bit 16 * (cycle - 2) + slip of the arrival word
                    WAIT_DATA: begin
                        slip <= start_bit[3:0];
                        if (count == COUNT_BITS'(start_bit[7:4] + 1)) begin
                            check_start <= 1'b1;
                            count       <= COUNT_BITS'(1);
                            state       <= DATA;
                        end else begin
                            count <= count + 1'b1;
                        end
                    end

                    DATA: begin
                        if (count == COUNT_BITS'(DATA_WORDS)) begin
                            burst_done <= 1'b1;
                            state      <= IDLE;
                        end else begin
                            check_valid <= 1'b1;
                            count       <= count + 1'b1;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
