// Finds the arrival of each read burst and frames its data on the trained bit offset.
`timescale 1ps / 1ps

module frame_align #(
    parameter int PREAMBLE_UI = 96,
    parameter int OFFSET_CENTRE = 8,     // a trained offset of 8 means no correction
    parameter int ARRIVAL_WORDS = 12,    // words after arm without a low before frame_fail
    parameter int DATA_WORDS = 8,
    // quarter UI from a sample on phase k to its slot in the deserialised stream, less a
    // constant, six bits for each k from k = 0 in the low bits
    parameter logic [47:0] STREAM_LATENCY = {6'd11, 6'd12, 6'd13, 6'd14, 6'd15, 6'd16, 6'd17, 6'd18}
) (
    input  logic        clk1g,
    input  logic        rst_n,
    input  logic        arm,           // a read burst is due
    input  logic [15:0] raw_word,      // from rx_gear, unslipped
    input  logic [3:0]  offset,        // trained bit offset
    input  logic [2:0]  k,             // from the pick, the previous burst's until it is done
    output logic [3:0]  slip,
    output logic        check_start,   // rx_data holds the first data word
    output logic        check_valid,   // rx_data holds a later data word
    output logic        burst_done,    // one cycle after the last data word
    output logic        frame_fail,    // held until the next arm
    output logic [3:0]  arrival,       // bit of the preamble's first low in its word
    output logic        lows_even,     // preamble polarity after the pick
    output logic [1:0]  phase_move     // phases from the previous burst's k to the picked one, modulo four
);

    localparam int WAIT_BITS = $clog2(ARRIVAL_WORDS + 1);
    localparam int COUNT_BITS = $clog2(DATA_WORDS + 16);

    typedef enum logic [2:0] {IDLE, WAIT_LOW, PREAMBLE, WAIT_DATA, DATA} state_t;
    state_t state;

    logic [WAIT_BITS-1:0]  waited;
    logic [COUNT_BITS-1:0] count;
    logic                  found;
    logic [3:0]            first_low;
    logic [7:0]            start_bit;   // of the data, counted from the arrival word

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
    // After the pick the polarity is read as late as the preamble allows, so
    // that the new k has reached the deserialiser. The pick can move the
    // burst by up to two slots, so from an arrival at bit 10 of its word the
    // bits of word 6 below the arrival less two are used, and otherwise the
    // low 14 bits of word 5.
    localparam int LATE_ARRIVAL = 10;

    logic        late_word;
    logic [15:0] mask;
    logic        settled;
    logic        settled_even;

    assign late_word    = (arrival >= 4'(LATE_ARRIVAL));
    assign mask         = (count == COUNT_BITS'(6)) ? ((16'd1 << (arrival - 4'd2)) - 16'd1)
                        : (count == COUNT_BITS'(5)) ? 16'h3fff : 16'hffff;
    assign settled_even = ((raw_word ^ 16'haaaa) & mask) == 16'd0;
    assign settled      = settled_even || (((raw_word ^ 16'h5555) & mask) == 16'd0);

    // ARRIVAL BEFORE AND AFTER THE PICK
    // A first low of the wrong parity for the settled preamble was caught on
    // the falling edge ahead of the first bit, so the arrival moves one UI
    // later. The pick then moves the sampling instants, and the bits after it
    // land in other slots of the stream: by the latency difference of the two
    // k plus the move of the instant, which is the phase difference modulo a
    // UI or that less one UI. Even moves are invisible in the toggling
    // preamble, so they come from STREAM_LATENCY, and the polarity after the
    // pick chooses between the two candidates.
    logic [2:0]        k_before;
    logic [5:0]        arrival_old;  // first low + 4 under the old k
    logic [5:0]        arrival_new;  // first low + 4 under the picked k
    logic signed [7:0] move;         // quarter UI
    logic signed [7:0] slots;        // nearest whole UI
    logic [5:0]        candidate;

    assign phase_move  = k[1:0] - k_before[1:0];
    assign move        = 8'(phase_move) + 8'(STREAM_LATENCY[6 * k +: 6]) - 8'(STREAM_LATENCY[6 * k_before +: 6]);
    assign slots       = (move + 8'sd2) >>> 2;
    assign candidate   = arrival_old + 6'(slots) - ((phase_move != 2'd0) ? 6'd1 : 6'd0);
    assign arrival_new = (candidate[0] != settled_even) ? candidate : candidate + 6'd1;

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
            k_before    <= '0;
            arrival_old <= '0;
        end else begin
            check_start <= 1'b0;
            check_valid <= 1'b0;
            burst_done  <= 1'b0;

            if (arm) begin
                state      <= WAIT_LOW;
                waited     <= '0;
                frame_fail <= 1'b0;
                k_before   <= k;
            end else begin
                case (state)
                    WAIT_LOW: begin
                        if (found) begin
                            arrival <= first_low;
                            arrival_old <= 6'(first_low) + 6'd4;
                            count   <= COUNT_BITS'(1);
                            state   <= PREAMBLE;
                        end else if (waited == WAIT_BITS'(ARRIVAL_WORDS - 1)) begin
                            frame_fail <= 1'b1;
                            burst_done <= 1'b1;
                            state      <= IDLE;
                        end else begin
                            waited <= waited + 1'b1;
                        end
                    end

                    // word 1 after the arrival word is read under the old k
                    PREAMBLE: begin
                        if (count == COUNT_BITS'(1) && settled && (arrival_old[0] == settled_even)) arrival_old <= arrival_old + 6'd1;
                        if ((count == COUNT_BITS'(5) && !late_word) || count == COUNT_BITS'(6)) begin
                            lows_even <= settled_even;
                            if (!settled) frame_fail <= 1'b1;
                            start_bit <= 8'(arrival_new) + 8'(PREAMBLE_UI - OFFSET_CENTRE - 4) + 8'(offset);
                            slip      <= 4'(8'(arrival_new) + 8'(PREAMBLE_UI - OFFSET_CENTRE - 4) + 8'(offset));
                            state     <= WAIT_DATA;
                        end
                        count <= count + 1'b1;
                    end

                    // rx_data starts at bit 16 * (cycle - 2) + slip of the arrival word
                    WAIT_DATA: begin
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
