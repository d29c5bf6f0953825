// Training sequencer and read scheduler of the eight lanes.
`timescale 1ps / 1ps

module dq_train #(
    parameter int RECAL_PERIOD = 2048,       // clk1g cycles between detector calibrations when ready
    parameter int ZQ_TIMEOUT = 1024,
    parameter int CAL_TIMEOUT = 8192,        // detector calibration, paused by every read
    parameter int BURST_TIMEOUT = 1 << 20,   // states that wait for read bursts
    parameter int OFFSET_BURSTS = 48         // bursts a lane gets to keep an offset once its boundary is learned
) (
    input  logic       clk1g,
    input  logic       rst_n,
    input  logic       train,          // pulse from the control register
    input  logic       recal_enable,
    input  logic       read_due,

    // shared ZQ
    output logic       zq_start,
    input  logic       zq_done,

    // lanes
    output logic       burst_start,
    output logic       cal_start,
    output logic       cal_resume,
    output logic       cal_abort,
    output logic       trim_start,
    output logic       search_start,
    output logic       offset_search,
    input  logic [7:0] burst_busy,
    input  logic [7:0] cal_busy,
    input  logic [7:0] cal_paused,
    input  logic [7:0] trim_busy,
    input  logic [7:0] trim_fail,
    input  logic [7:0] search_busy,
    input  logic [7:0][3:0] search_flags,
    input  logic [7:0] offset_found,
    input  logic [7:0] offset_full,    // the lane has kept an offset
    input  logic [7:0] boundary_learned,
    output logic [7:0] offset_store,   // pulse, the lane's measured offset is kept

    // status
    output logic       ready,
    output logic       busy,
    output logic [2:0] timeout_state,  // the state that timed out last, 0 for none
    output logic [7:0] offset_fail,
    output logic [7:0] train_fail
);

    typedef enum logic [2:0] {IDLE, ZQ, DETECTOR, TRIM, OFFSET, SEARCH, FRAMING, READY} state_t;
    state_t state;

    localparam int LONGEST = (BURST_TIMEOUT > CAL_TIMEOUT) ? BURST_TIMEOUT : CAL_TIMEOUT;
    localparam int TIME_BITS = $clog2(LONGEST + 1);
    localparam int RECAL_BITS = $clog2(RECAL_PERIOD + 1);

    // READ SCHEDULING
    // A read_due that comes during a detector calibration pauses it and
    // starts the pick a guard time later, so the burst is never lost. The
    // calibration resumes after the burst at the code it had reached.
    logic       pending;
    logic       in_burst;
    logic       cal_running;
    logic       cal_fresh;     // a calibration from the shortest code is due
    logic       lanes_idle;

    assign cal_running = |cal_busy;
    assign lanes_idle  = ~|burst_busy;

    // The pick drops the snapshots of the two clk2g cycles after det_cal
    // falls, so the burst starts as soon as the calibration has stopped.
    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            pending     <= 1'b0;
            in_burst    <= 1'b0;
            burst_start <= 1'b0;
            cal_abort   <= 1'b0;
        end else begin
            burst_start <= 1'b0;
            cal_abort   <= 1'b0;
            if (read_due) pending <= 1'b1;

            if (in_burst) begin
                if (lanes_idle && !burst_start) in_burst <= 1'b0;
            end else if (pending || read_due) begin
                if (cal_start || cal_resume || (cal_running && !cal_abort)) begin
                    cal_abort <= 1'b1;
                end else if (!cal_running) begin
                    burst_start <= 1'b1;
                    in_burst    <= 1'b1;
                    pending     <= 1'b0;
                end
            end
        end
    end

    // SEQUENCE
    logic [TIME_BITS-1:0]  elapsed;
    logic [RECAL_BITS-1:0] since_cal;
    logic                  entered;     // first cycle of a state
    logic [7:0][5:0]       offset_tries;  // bursts of the step since the lane's boundary was learned
    logic [7:0]            learned_before;
    logic [7:0]            offset_over;
    logic                  in_burst_last;
    logic                  burst_over;
    logic                  can_cal;

    assign busy       = (state != IDLE) && (state != READY);
    assign burst_over = in_burst_last && !in_burst;
    assign can_cal = !in_burst && !pending && !read_due && !burst_start && !cal_running && !cal_start && !cal_resume;

    for (genvar lane = 0; lane < 8; lane++) begin : g_offset_over
        assign offset_over[lane] = offset_full[lane] || offset_tries[lane] == 6'(OFFSET_BURSTS);
    end

    function automatic logic timed_out(input state_t current, input logic [TIME_BITS-1:0] count);
        if (current == ZQ) return count == TIME_BITS'(ZQ_TIMEOUT);
        if (current == DETECTOR) return count == TIME_BITS'(CAL_TIMEOUT);
        return count == TIME_BITS'(BURST_TIMEOUT - 1);
    endfunction

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            entered       <= 1'b0;
            elapsed       <= '0;
            since_cal     <= '0;
            zq_start      <= 1'b0;
            cal_start     <= 1'b0;
            cal_resume    <= 1'b0;
            trim_start    <= 1'b0;
            search_start  <= 1'b0;
            offset_search <= 1'b0;
            offset_store  <= '0;
            offset_tries  <= '0;
            learned_before <= '0;
            offset_fail   <= '0;
            train_fail    <= '0;
            timeout_state <= '0;
            cal_fresh     <= 1'b0;
            in_burst_last <= 1'b0;
            ready         <= 1'b0;
        end else begin
            in_burst_last <= in_burst;
            if (burst_over) learned_before <= boundary_learned;
            zq_start     <= 1'b0;
            cal_start    <= 1'b0;
            cal_resume   <= 1'b0;
            trim_start   <= 1'b0;
            search_start <= 1'b0;
            offset_store <= '0;
            entered      <= 1'b0;
            elapsed      <= elapsed + 1'b1;

            if (train) begin
                state         <= ZQ;
                entered       <= 1'b1;
                elapsed       <= '0;
                ready         <= 1'b0;
                offset_fail   <= '0;
                train_fail    <= '0;
                timeout_state <= '0;
                offset_search <= 1'b0;
                zq_start      <= 1'b1;
            end else if (busy && timed_out(state, elapsed)) begin
                // flag the lanes still working and go on with the next state
                timeout_state <= state;
                train_fail    <= train_fail | cal_busy | trim_busy | search_busy | (~offset_full & {8{state == OFFSET || state == FRAMING}});
                state         <= state_t'(state + 1'b1);
                ready         <= (state == FRAMING);
                trim_start    <= (state == DETECTOR);
                search_start  <= (state == OFFSET);
                offset_search <= (state == TRIM || state == SEARCH);
                offset_tries  <= '0;
                entered       <= 1'b1;
                elapsed       <= '0;
                cal_fresh     <= (state == ZQ);
            end else begin
                case (state)
                    ZQ: if (zq_done) begin
                        state      <= DETECTOR;
                        entered    <= 1'b1;
                        elapsed    <= '0;
                        cal_fresh  <= 1'b1;
                    end

                    DETECTOR: begin
                        if (cal_fresh && can_cal) begin
                            cal_start <= 1'b1;
                            cal_fresh <= 1'b0;
                        end else if (|cal_paused && can_cal) begin
                            cal_resume <= 1'b1;
                        end else if (!cal_fresh && !cal_running && ~|cal_paused && !cal_start && !cal_resume && !in_burst) begin
                            state      <= TRIM;
                            trim_start <= 1'b1;
                            entered    <= 1'b1;
                            elapsed    <= '0;
                        end
                    end

                    TRIM: if (!entered && !trim_start && ~|trim_busy && !in_burst) begin
                        train_fail    <= train_fail | trim_fail;
                        state         <= OFFSET;
                        offset_search <= 1'b1;
                        offset_tries  <= '0;
                        entered       <= 1'b1;
                        elapsed       <= '0;
                    end

                    // The offset is measured first with the reset codes, so that the searches can
                    // count errors, and again once the codes are trained. A lane's bursts count from
                    // the one after it learned its stop boundary, because only the counted arrival
                    // gives an offset that it keeps. A lane that has not learned counts every burst.
                    OFFSET, FRAMING: begin
                        if (burst_over) begin
                            for (int lane = 0; lane < 8; lane++) begin
                                if (boundary_learned[lane] && !learned_before[lane]) offset_tries[lane] <= '0;
                                else if (!offset_over[lane]) offset_tries[lane] <= offset_tries[lane] + 1'b1;
                            end
                            offset_store <= offset_found & ~offset_full;
                        end else if (!entered && &offset_over) begin
                            offset_fail   <= offset_fail | ~offset_full;
                            train_fail    <= train_fail | ~offset_full;
                            offset_search <= 1'b0;
                            entered       <= 1'b1;
                            elapsed       <= '0;
                            if (state == OFFSET) begin
                                state        <= SEARCH;
                                search_start <= 1'b1;
                            end else begin
                                state <= READY;
                                ready <= 1'b1;
                            end
                        end
                    end

                    SEARCH: if (!entered && !search_start && ~|search_busy && !in_burst) begin
                        for (int lane = 0; lane < 8; lane++) begin
                            if (|search_flags[lane]) train_fail[lane] <= 1'b1;
                        end
                        state         <= FRAMING;
                        offset_search <= 1'b1;
                        offset_tries  <= '0;
                        entered       <= 1'b1;
                        elapsed       <= '0;
                    end

                    // detector calibration again on the timer, between bursts
                    READY: begin
                        if (!recal_enable) since_cal <= '0;
                        else if (since_cal != RECAL_BITS'(RECAL_PERIOD)) since_cal <= since_cal + 1'b1;
                        if (since_cal == RECAL_BITS'(RECAL_PERIOD) && recal_enable && can_cal) begin
                            cal_start <= 1'b1;
                            since_cal <= '0;
                        end else if (|cal_paused && can_cal) begin
                            cal_resume <= 1'b1;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
