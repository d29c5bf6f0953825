// Trims the edge detector's pulse against the calibration clock.
`timescale 1ps / 1ps

module det_cal #(
    parameter int SETTLE_CYCLES = 2,  // clk1g cycles from a code step to the first snapshot used
    parameter int READS = 3,          // snapshots judged at each code
    parameter logic [3:0] RESET_CODE = 4'd0
) (
    input  logic       clk1g,
    input  logic       rst_n,
    input  logic       start,
    input  logic       resume,    // go on from the code reached before an abort
    input  logic       abort,     // a read is due, restore the last good code
    input  logic [7:0] snapshot,  // synchronised capture, static while cal is high
    output logic       det_cal,
    output logic       paused,    // aborted, waiting for resume
    output logic [3:0] det_code,
    output logic       done,      // pulse
    output logic       det_fail,  // held until the next start
    output logic [3:0] runs       // low run lengths of the last snapshot, {longer, shorter} clipped to 3
);

    localparam int WAIT_BITS = $clog2(SETTLE_CYCLES + 1);

    // LOW RUNS
    // The snapshot is circular, so a run may wrap from bit 7 to bit 0.
    logic [3:0] run_count;
    logic [3:0] shorter;
    logic [3:0] longer;

    always_comb begin
        logic [3:0] length;
        run_count = '0;
        shorter = 4'd8;
        longer = '0;
        for (int i = 0; i < 8; i++) begin
            length = '0;
            if (!snapshot[i] && snapshot[(i + 7) % 8]) begin
                run_count = run_count + 1'b1;
                for (int j = 0; j < 8; j++) begin
                    if (32'(length) == j && !snapshot[(i + j) % 8]) length = length + 1'b1;
                end
                if (length < shorter) shorter = length;
                if (length > longer) longer = length;
            end
        end
        if (snapshot == 8'h00) begin
            run_count = 4'd1;
            shorter = 4'd8;
            longer = 4'd8;
        end
        if (run_count == 0) shorter = '0;
    end

    // Two runs of two or three phases each. The pulse starts at a fixed place against the capture
    // instants, and a sample that sits at its start within the jitter is caught in one snapshot and
    // missed in the next, so a run of exactly two would not hold from one snapshot to the next there.
    logic two_of_two;

    assign two_of_two = (run_count == 4'd2) && (shorter >= 4'd2) && (longer <= 4'd3);
    assign runs = {longer > 4'd3 ? 2'd3 : longer[1:0], shorter > 4'd3 ? 2'd3 : shorter[1:0]};

    // SWEEP
    // A capture flop whose sample sits on an edge of the pulse resolves either
    // way, so each code is judged on several snapshots. It counts two only when
    // every snapshot counts two or three in both runs, and the count has fallen
    // only when every snapshot counts less than every one of the code before.
    // A code past the fall is not taken, whatever it counts, and neither is
    // code 15, the end of the trim range, where the pulse is no longer trimmed
    // (it jumps to 45 ps and more at every corner on the transistors).
    localparam int READ_BITS = $clog2(READS + 1);

    logic                 sweeping;
    logic [3:0]           code;
    logic [3:0]           good_code;
    logic [3:0]           last_lowest;
    logic [WAIT_BITS-1:0] waited;
    logic [READ_BITS-1:0] reads_done;
    logic                 all_two;
    logic [3:0]           highest;
    logic [3:0]           lowest;
    logic                 code_all_two;
    logic [3:0]           code_highest;
    logic [3:0]           code_lowest;
    logic                 code_fallen;

    assign code_all_two = all_two && two_of_two;
    assign code_highest = (longer > highest) ? longer : highest;
    assign code_lowest  = (longer < lowest) ? longer : lowest;
    assign code_fallen  = code_highest < last_lowest;

    assign det_code = sweeping ? code : good_code;

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            sweeping    <= 1'b0;
            det_cal     <= 1'b0;
            code        <= '0;
            good_code   <= RESET_CODE;
            last_lowest <= '0;
            waited      <= '0;
            reads_done  <= '0;
            all_two     <= 1'b1;
            highest     <= '0;
            lowest      <= 4'd15;
            done        <= 1'b0;
            det_fail    <= 1'b0;
            paused      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                paused   <= sweeping || paused;
                sweeping <= 1'b0;
                det_cal  <= 1'b0;
            end else if (resume && paused) begin
                // the code reached is judged again from its settling wait
                paused     <= 1'b0;
                sweeping   <= 1'b1;
                det_cal    <= 1'b1;
                waited     <= '0;
                reads_done <= '0;
                all_two    <= 1'b1;
                highest    <= '0;
                lowest     <= 4'd15;
            end else if (start) begin
                paused      <= 1'b0;
                sweeping    <= 1'b1;
                det_cal     <= 1'b1;
                code        <= '0;
                last_lowest <= '0;
                waited      <= '0;
                reads_done  <= '0;
                all_two     <= 1'b1;
                highest     <= '0;
                lowest      <= 4'd15;
                det_fail    <= 1'b0;
            end else if (sweeping) begin
                if (waited != WAIT_BITS'(SETTLE_CYCLES)) begin
                    waited <= waited + 1'b1;
                end else if (reads_done != READ_BITS'(READS - 1)) begin
                    reads_done <= reads_done + 1'b1;
                    all_two    <= code_all_two;
                    highest    <= code_highest;
                    lowest     <= code_lowest;
                end else begin
                    reads_done <= '0;
                    waited     <= '0;
                    all_two    <= 1'b1;
                    highest    <= '0;
                    lowest     <= 4'd15;
                    if (code_all_two && !code_fallen && code != 4'd15) begin
                        good_code <= code;
                        sweeping  <= 1'b0;
                        det_cal   <= 1'b0;
                        done      <= 1'b1;
                    end else if (code_fallen || code == 4'd15) begin
                        // past the fold at half the calibration period, a count of two is an alias
                        det_fail <= 1'b1;
                        sweeping <= 1'b0;
                        det_cal  <= 1'b0;
                        done     <= 1'b1;
                    end else begin
                        last_lowest <= code_lowest;
                        code        <= code + 1'b1;
                    end
                end
            end
        end
    end

endmodule
