// Finds the arrival of each read burst and frames its data on the trained bit offset.
`timescale 1ps / 1ps

module frame_align #(
    parameter int PREAMBLE_UI = 96,
    parameter int OFFSET_CENTRE = 8,     // a trained offset of 8 means no correction
    parameter int ARRIVAL_WORDS = 12,    // words after arm without a low before frame_fail
    parameter int DATA_WORDS = 8,
    // quarter UI from a sample on phase k to its slot in the deserialised stream, less a
    // constant, six bits for each k from k = 0 in the low bits
    parameter logic [47:0] STREAM_LATENCY = dq_handover::STREAM_LATENCY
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
    output logic [1:0]  phase_move,    // phases from the previous burst's k to the picked one, modulo four

    // arrival counters
    input  logic        counted = 1'b0,     // the lane has them
    input  logic        picked = 1'b1,      // this burst's pick is done
    input  logic [2:0]  edge_first = '0,    // trailing edges of the snapshot picked on
    input  logic [2:0]  edge_last = '0,
    input  logic [5:0]  count_cycles = '0,  // clk2g edges from the pick's start to the counters' stop
    input  logic [2:0]  low_count = '0,     // falling line edges before count_en fell, modulo 8
    input  logic        high_count = 1'b0,  // rising ones, modulo 2, plus one from opening the gate
    output logic        count_rst_n,
    output logic        boundary_learned,
    output logic        framed_by_count     // this burst's data were framed on the counted arrival
);

    localparam int WAIT_BITS = $clog2(ARRIVAL_WORDS + 1);
    localparam int LEARN_BURSTS = 16;
    localparam int SLOT_BASE = 9;        // counted slot less the first low + 4 of the arrival word
    localparam int COUNT_BITS = $clog2(DATA_WORDS + 16);

    typedef enum logic [2:0] {IDLE, WAIT_LOW, PREAMBLE, WAIT_DATA, DATA} state_t;
    state_t state;

    logic [WAIT_BITS-1:0]  waited;
    logic [COUNT_BITS-1:0] count;
    logic                  found;
    logic [3:0]            first_low;
    logic [7:0]            start_bit;   // of the data, counted from the arrival word
    logic [COUNT_BITS-1:0] data_word;   // count on the cycle before rx_data holds the first data word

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
    // that the new k has reached the deserialiser. The first low may be found
    // two slots late, when the old k sampled the first lows on their edges,
    // and the pick can then move the burst two slots earlier across the
    // latency step. From an arrival at bit 10 of its word the bits of word 6
    // below the arrival less four are used, and otherwise the low 12 bits of
    // word 5, so the polarity word holds only preamble in both cases.
    localparam int LATE_ARRIVAL = 10;

    logic        late_word;
    logic [15:0] mask;
    logic        settled;
    logic        settled_even;

    assign late_word    = (arrival >= 4'(LATE_ARRIVAL));
    assign mask         = (count == COUNT_BITS'(6)) ? ((16'd1 << (arrival - 4'd4)) - 16'd1)
                        : (count == COUNT_BITS'(5)) ? 16'h0fff : 16'hffff;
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

    // ARRIVAL BY COUNTED EDGES
    // Two ripple counters on the edge amplifier's output count the preamble's falling and rising edges
    // from before the arrival until the pick stops them, count_cycles clk2g edges after its start.
    // Counted back from the stop, they place the first falling edge in whole UI whatever the old k
    // caught. Edge positions are in capture phases, which match the sampling phases by the capture
    // clock's delay. An edge close to the stop may or may not have been counted, so the last edge taken
    // is one of the type that was counted last, and the stop's phase (boundary) is learned from the
    // first bursts: the stop lies after that edge and before the next one.
    logic [2:0] low_meta, low_sync;
    logic       high_meta, high_sync;

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            low_meta  <= '0;
            low_sync  <= '0;
            high_meta <= 1'b0;
            high_sync <= 1'b0;
        end else begin
            low_meta  <= low_count;
            low_sync  <= low_meta;
            high_meta <= high_count;
            high_sync <= high_meta;
        end
    end

    logic [2:0]        sample_phase;     // phase of the samples that hold the lows
    logic [2:0]        to_first;
    logic              first_falls;
    logic [2:0]        fall_edge;
    logic [2:0]        rise_edge;
    logic              last_fall;        // the last edge counted was a falling one
    logic [2:0]        last_edge;
    logic [2:0]        boundary;         // last capture phase still counted before the stop
    logic [7:0]        stop_mask;        // boundaries that every burst so far allows
    logic [7:0]        allowed;
    logic [4:0]        learned;
    logic              learning;
    int                last_position;    // capture phase of the last counted edge, from the stop's cycle
    int                counted_slot;
    logic [7:0]        arrival_counted;  // may lie ahead of the arrival word, so two's complement
    logic [7:0]        arrival_final;

    assign sample_phase = k + (settled_even ? 3'd0 : 3'd4);
    assign to_first     = sample_phase - edge_first;
    assign first_falls  = (to_first >= 3'd1) && (to_first <= 3'd4);
    assign fall_edge    = first_falls ? edge_first : edge_last;
    assign rise_edge    = first_falls ? edge_last : edge_first;
    assign last_fall    = (low_sync[0] == high_sync);
    assign last_edge    = last_fall ? fall_edge : rise_edge;

    // the stop lies after the last counted edge and before the next one of the other type
    always_comb begin
        logic [2:0] first, span;
        first = last_fall ? fall_edge : rise_edge;
        span  = (last_fall ? rise_edge : fall_edge) + 3'd1 - first;
        for (int b = 0; b < 8; b++) allowed[b] = (3'(b) - first) <= span;
    end

    // centre of the longest run of allowed boundaries
    always_comb begin
        int best_start, best_length, length;
        best_start  = 0;
        best_length = 0;
        for (int start = 0; start < 8; start++) begin
            if (stop_mask[start] && (!stop_mask[(start + 7) % 8] || stop_mask == 8'hff)) begin
                length = 0;
                for (int j = 0; j < 8; j++) if (length == j && stop_mask[(start + j) % 8]) length = j + 1;
                if (length > best_length) begin
                    best_start  = start;
                    best_length = length;
                end
            end
        end
        boundary = 3'(best_start + (best_length - 1) / 2);
    end

    assign learning         = counted && picked && settled && learned < 5'(LEARN_BURSTS);
    assign boundary_learned = (learned == 5'(LEARN_BURSTS));
    assign last_position    = int'(boundary) - 6 + int'(3'(last_edge - boundary + 3'd6));

    // The counters wrap at eight lows, so of the counts that differ by eight the one nearest the
    // first low's estimate is taken.
    always_comb begin
        int lows, first_fall, sample, slot, best, distance, best_distance;
        best = 0;
        best_distance = 1 << 10;
        for (int wrap = 0; wrap < 3; wrap++) begin
            lows       = int'(low_sync) + 8 * wrap + ((low_sync == 3'd0) ? 8 : 0);
            first_fall = last_position - 8 * (lows - 1) - (last_fall ? 0 : int'(3'(rise_edge - fall_edge)));
            sample     = first_fall + int'(3'(sample_phase - fall_edge));
            slot       = ((sample + int'(STREAM_LATENCY[6 * k +: 6]) + 2) >>> 2) + SLOT_BASE
                       + 8 * int'(count_cycles) - 16 * int'(waited);
            distance   = slot > int'(arrival_new) ? slot - int'(arrival_new) : int'(arrival_new) - slot;
            if (distance < best_distance) begin
                best          = slot;
                best_distance = distance;
            end
        end
        counted_slot = best;
    end

    assign arrival_counted = 8'(counted_slot);
    assign arrival_final   = (counted && picked && boundary_learned) ? arrival_counted : 8'(arrival_new);
    assign data_word       = COUNT_BITS'(start_bit[7:4]) + COUNT_BITS'(1);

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
            framed_by_count <= 1'b0;
            start_bit   <= '0;
            k_before    <= '0;
            arrival_old <= '0;
            count_rst_n <= 1'b0;
            stop_mask   <= 8'hff;
            learned     <= '0;
        end else begin
            check_start <= 1'b0;
            check_valid <= 1'b0;
            burst_done  <= 1'b0;

            if (arm) begin
                state      <= WAIT_LOW;
                waited     <= '0;
                frame_fail <= 1'b0;
                framed_by_count <= 1'b0;
                k_before    <= k;
                count_rst_n <= 1'b1;
            end else begin
                case (state)
                    WAIT_LOW: begin
                        if (found) begin
                            arrival <= first_low;
                            arrival_old <= 6'(first_low) + 6'd4;
                            count   <= COUNT_BITS'(1);
                            state   <= PREAMBLE;
                        end else if (waited == WAIT_BITS'(ARRIVAL_WORDS - 1)) begin
                            frame_fail  <= 1'b1;
                            burst_done  <= 1'b1;
                            count_rst_n <= 1'b0;
                            state       <= IDLE;
                        end else begin
                            waited <= waited + 1'b1;
                        end
                    end

                    // word 1 after the arrival word is read under the old k
                    PREAMBLE: begin
                        if (count == COUNT_BITS'(1) && settled && (arrival_old[0] == settled_even)) arrival_old <= arrival_old + 6'd1;
                        if ((count == COUNT_BITS'(5) && !late_word) || count == COUNT_BITS'(6)) begin
                            lows_even <= settled_even;
                            framed_by_count <= counted && picked && boundary_learned;
                            if (!settled) frame_fail <= 1'b1;
                            start_bit <= 8'(arrival_final) + 8'(PREAMBLE_UI - OFFSET_CENTRE - 4) + 8'(offset);
                            slip      <= 4'(8'(arrival_final) + 8'(PREAMBLE_UI - OFFSET_CENTRE - 4) + 8'(offset));
                            if (learning) begin
                                stop_mask <= |(stop_mask & allowed) ? stop_mask & allowed : allowed;
                                learned   <= learned + 1'b1;
                            end
                            state     <= WAIT_DATA;
                        end
                        count <= count + 1'b1;
                    end

                    // rx_data starts at bit 16 * (cycle - 2) + slip of the arrival word. A counted arrival
                    // a word ahead of a late first low can put that word in the past, and the burst then
                    // fails at once instead of counting round to it.
                    WAIT_DATA: begin
                        if (count == data_word) begin
                            check_start <= 1'b1;
                            count       <= COUNT_BITS'(1);
                            state       <= DATA;
                        end else if (count > data_word) begin
                            frame_fail  <= 1'b1;
                            burst_done  <= 1'b1;
                            count_rst_n <= 1'b0;
                            state       <= IDLE;
                        end else begin
                            count <= count + 1'b1;
                        end
                    end

                    DATA: begin
                        if (count == COUNT_BITS'(DATA_WORDS)) begin
                            burst_done  <= 1'b1;
                            count_rst_n <= 1'b0;
                            state       <= IDLE;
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
