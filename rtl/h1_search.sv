// Centres one lane's vref and then its h1 on the error-free range of PRBS bursts.
`timescale 1ps / 1ps

module h1_search #(
    parameter int SETTLE_CYCLES = 16,   // tap mux settling after each code step, clk1g cycles
    parameter int MAX_RETRIES = 3,      // bursts without a pick before a code counts as failing
    parameter int RETAKES = 2,          // more bursts for a failing code inside a run
    parameter logic [5:0] VREF_RESET = 6'd32,
    parameter logic signed [5:0] H1_RESET = 6'sd0
) (
    input  logic              clk1g,
    input  logic              rst_n,
    input  logic              start,
    input  logic              burst_start,
    input  logic              result_valid,  // end of a burst
    input  logic              pick_ok,       // the burst was picked and framed
    input  logic [15:0]       errors,        // PRBS errors of the burst
    output logic [5:0]        vref_code,
    output logic signed [5:0] h1_code,
    output logic              busy,
    output logic              done,          // pulse
    output logic [3:0]        flags,         // {h1 at an end, h1 empty, vref at an end, vref empty}
    output logic [7:0]        pick_misses    // saturating
);

    localparam int WAIT_BITS = $clog2(SETTLE_CYCLES + 1);

    // The sweep code is kept signed and one bit wider, so vref (0 to 63)
    // and h1 (-32 to 31) share the range logic.
    logic              sweep_h1;
    logic signed [6:0] code;
    logic signed [6:0] first_code;
    logic signed [6:0] last_code;
    logic signed [6:0] run_low;
    logic              in_run;
    logic signed [6:0] best_low;
    logic signed [6:0] best_high;
    logic [6:0]        best_length;
    logic [6:0]        run_length;
    logic [WAIT_BITS-1:0] waited;
    logic              settled;
    logic              burst_settled;  // the current burst started after settling
    logic [1:0]        retries;
    logic [1:0]        retaken;        // bursts the current code had after its first failure

    assign first_code = sweep_h1 ? -7'sd32 : 7'sd0;
    assign last_code  = sweep_h1 ? 7'sd31 : 7'sd63;
    assign settled    = (waited == WAIT_BITS'(SETTLE_CYCLES));

    // RESULT OF ONE BURST
    logic              use_result;
    logic              error_free;
    logic              give_up;
    logic              retake;
    logic [6:0]        length_now;
    logic signed [7:0] middle_sum;
    logic signed [6:0] middle;
    logic              empty;
    logic              at_end;

    assign use_result = busy && result_valid && burst_settled;
    assign give_up    = !pick_ok && (retries == 2'(MAX_RETRIES - 1));
    assign error_free = pick_ok && (errors == 16'd0);
    assign retake     = in_run && !error_free && (retaken != 2'(RETAKES));
    assign length_now = in_run ? run_length + 1'b1 : 7'd1;

    // range at the end of the sweep, the last code included
    logic signed [6:0] final_low;
    logic signed [6:0] final_high;
    logic [6:0]        final_length;

    always_comb begin
        final_low = best_low;
        final_high = best_high;
        final_length = best_length;
        if (error_free && length_now > best_length) begin
            final_low = in_run ? run_low : code;
            final_high = code;
            final_length = length_now;
        end
    end

    assign middle_sum = 8'(final_low) + 8'(final_high);
    assign middle     = 7'(middle_sum >>> 1);
    assign empty      = (final_length == 7'd0);
    assign at_end     = !empty && (final_low == first_code || final_high == last_code);

    // SWEEP
    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            busy          <= 1'b0;
            done          <= 1'b0;
            flags         <= '0;
            pick_misses   <= '0;
            sweep_h1      <= 1'b0;
            code          <= '0;
            vref_code     <= VREF_RESET;
            h1_code       <= H1_RESET;
            in_run        <= 1'b0;
            run_low       <= '0;
            run_length    <= '0;
            best_low      <= '0;
            best_high     <= '0;
            best_length   <= '0;
            waited        <= '0;
            burst_settled <= 1'b0;
            retries       <= '0;
            retaken       <= '0;
        end else begin
            done <= 1'b0;
            if (!settled) waited <= waited + 1'b1;
            if (burst_start) burst_settled <= settled;

            if (start) begin
                busy        <= 1'b1;
                flags       <= '0;
                pick_misses <= '0;
                sweep_h1    <= 1'b0;
                code        <= '0;
                vref_code   <= '0;
                h1_code     <= H1_RESET;
                in_run      <= 1'b0;
                best_length <= '0;
                waited      <= '0;
                retries     <= '0;
                retaken     <= '0;
                burst_settled <= 1'b0;
            end else if (use_result) begin
                if (!pick_ok && pick_misses != 8'hff) pick_misses <= pick_misses + 1'b1;

                // A failing code inside a run gets more bursts before it ends the run,
                // because a misframed burst would otherwise split the range.
                if (!pick_ok && !give_up) begin
                    retries <= retries + 1'b1;
                end else if (retake) begin
                    retries       <= '0;
                    retaken       <= retaken + 1'b1;
                    burst_settled <= 1'b0;
                end else begin
                    retries <= '0;
                    retaken <= '0;

                    // running range
                    if (error_free) begin
                        if (!in_run) run_low <= code;
                        in_run     <= 1'b1;
                        run_length <= length_now;
                        if (length_now > best_length) begin
                            best_low    <= in_run ? run_low : code;
                            best_high   <= code;
                            best_length <= length_now;
                        end
                    end else begin
                        in_run <= 1'b0;
                    end

                    // next code, or the end of this sweep
                    if (code != last_code) begin
                        code <= code + 1'b1;
                        if (sweep_h1) h1_code <= 6'(code + 1'b1);
                        else vref_code <= 6'(code + 1'b1);
                    end else if (!sweep_h1) begin
                        flags[1:0] <= {at_end, empty};
                        vref_code  <= empty ? VREF_RESET : 6'(middle);
                        sweep_h1   <= 1'b1;
                        code       <= -7'sd32;
                        h1_code    <= -6'sd32;
                        in_run     <= 1'b0;
                        best_length <= '0;
                    end else begin
                        flags[3:2] <= {at_end, empty};
                        h1_code    <= empty ? H1_RESET : 6'(middle);
                        busy       <= 1'b0;
                        done       <= 1'b1;
                    end
                    waited        <= '0;
                    burst_settled <= 1'b0;
                end
            end
        end
    end

endmodule
