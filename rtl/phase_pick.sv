// Picks the read sampling phase from the edge detector's snapshots.
`timescale 1ps / 1ps

module phase_pick #(
    parameter logic [7:0] RT_SEL_MAP = dq_handover::RT_SEL_MAP,  // retime select for each k
    parameter int SETTLE_SNAPSHOTS = 2,                // 16 UI of settling after idle
    parameter int PREAMBLE_SNAPSHOTS = 12,             // 96 UI of preamble
    parameter int ARRIVAL_SNAPSHOTS = 16,              // wait for the preamble after start
    parameter int HOLD_SNAPSHOTS = 8                   // edge_en under hold, ends inside the preamble
) (
    input  logic       clk2g,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cal = 1'b0,   // detector calibration, snapshots are not picked
    input  logic       hold = 1'b0,  // keep edge_en through the preamble after the pick
    input  logic [7:0] capture,
    output logic [7:0] snapshot,  // synchronised capture
    output logic       edge_en,
    output logic       count_en,      // arrival counters run from two cycles after start to the arrival
    output logic [5:0] count_cycles,  // clk2g edges from start to the one that stops the counters
    output logic [7:0] sel,
    output logic [2:0] k,
    output logic [2:0] edge_first,    // trailing edges of the snapshot picked on
    output logic [2:0] edge_last,
    output logic       rt_sel,
    output logic       done,
    output logic       fail
);

    localparam int AGE_BITS = $clog2(PREAMBLE_SNAPSHOTS + 1);
    localparam int WAIT_BITS = $clog2(ARRIVAL_SNAPSHOTS + 1);

    // SYNCHRONISER
    // A bit caught mid-transition can resolve either way, which turns the
    // snapshot into a bubble that the decode below drops.
    logic [7:0] capture_meta;
    logic       live_meta;
    logic [1:0] cal_recent;
    logic       live;  // snapshot was taken during this search

    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            capture_meta <= 8'hff;
            snapshot     <= 8'hff;
            live_meta    <= 1'b0;
            live         <= 1'b0;
            cal_recent   <= 2'b00;
        end else begin
            capture_meta <= capture;
            snapshot     <= capture_meta;
            // start clears the flags here and in the pick stage, so snapshots of
            // the previous burst still in the pipeline are not used
            live_meta    <= (start | edge_en) & ~cal & ~|cal_recent;
            live         <= live_meta & ~start & ~cal;
            // snapshots caught up to two cycles after cal falls are still in the synchroniser
            cal_recent   <= {cal_recent[0], cal};
        end
    end

    // DECODE
    logic [7:0] trailing;  // bit i: last one of a run before a zero
    logic [3:0] edge_count;
    logic [2:0] first_edge;
    logic [2:0] last_edge;
    logic [2:0] spacing;
    logic       two_runs;
    logic       good;
    logic [2:0] k_now;

    assign trailing = snapshot & ~{snapshot[0], snapshot[7:1]};

    always_comb begin
        edge_count = 4'd0;
        first_edge = 3'd0;
        last_edge  = 3'd0;
        for (int i = 0; i < 8; i++) begin
            edge_count = edge_count + {3'd0, trailing[i]};
            if (trailing[i]) last_edge = 3'(i);
        end
        for (int i = 7; i >= 0; i--) begin
            if (trailing[i]) first_edge = 3'(i);
        end
    end

    // The mean of the two edges is first_edge + spacing / 2 with the half
    // phase of an odd spacing dropped, so it always rounds to the earlier phase.
    assign spacing  = last_edge - first_edge;
    assign two_runs = (edge_count == 4'd2);
    assign good     = two_runs && (spacing >= 3'd3) && (spacing <= 3'd5);
    assign k_now    = first_edge + {1'b0, spacing[2:1]} - 3'd2;

    // PICK STAGE
    logic       candidate_live;
    logic       candidate_two_runs;
    logic       candidate_good;
    logic [2:0] candidate_k;
    logic [2:0] candidate_first;
    logic [2:0] candidate_last;

    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            candidate_live     <= 1'b0;
            candidate_two_runs <= 1'b0;
            candidate_good     <= 1'b0;
            candidate_k        <= 3'd0;
            candidate_first    <= 3'd0;
            candidate_last     <= 3'd0;
        end else begin
            candidate_live     <= live & ~start;
            candidate_two_runs <= two_runs;
            candidate_good     <= good;
            candidate_k        <= k_now;
            candidate_first    <= first_edge;
            candidate_last     <= last_edge;
        end
    end

    // AGREEMENT
    // Phases k and k+4 select the same pair of sampling clocks, so two picks
    // are compared modulo four phases. Only picks two phases apart disagree.
    logic [3:0] seen;  // k modulo 4 of every good snapshot so far
    logic [3:0] opposite;
    logic       agrees;

    assign opposite = 4'b0001 << (candidate_k[1:0] + 2'd2);
    assign agrees   = |(seen & ~opposite);

    // SEL DRIVE AND TIME-OUTS
    logic                 arrived;
    logic [AGE_BITS-1:0]  age;     // snapshots since the first one with two runs
    logic [WAIT_BITS-1:0] waited;
    logic                 usable;
    logic [1:0]           count_wait;

    assign usable = candidate_good && (age >= AGE_BITS'(SETTLE_SNAPSHOTS));

    // ARRIVAL COUNTERS
    // They open two cycles after start, once edge_en has settled the amplifier on the idle line, and
    // stop one cycle after the first snapshot with two runs. The pick needs at least two more usable
    // snapshots, so edge_en is still high when they stop.
    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            count_en     <= 1'b0;
            count_wait   <= 2'd0;
            count_cycles <= '0;
        end else if (start) begin
            count_en     <= 1'b0;
            count_wait   <= 2'd2;
            count_cycles <= '0;
        end else begin
            if ((count_en || count_wait != 2'd0) && count_cycles != '1) count_cycles <= count_cycles + 1'b1;
            if (count_wait != 2'd0) count_wait <= count_wait - 2'd1;
            if (count_wait == 2'd1) count_en <= 1'b1;
            if (arrived || !edge_en) count_en <= 1'b0;
        end
    end

    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            edge_en    <= 1'b0;
            sel        <= 8'b0000_0001;
            k          <= 3'd0;
            edge_first <= 3'd0;
            edge_last  <= 3'd0;
            rt_sel     <= RT_SEL_MAP[0];
            done       <= 1'b0;
            fail       <= 1'b0;
            arrived    <= 1'b0;
            age        <= '0;
            waited     <= '0;
            seen       <= 4'd0;
        end else if (start) begin
            edge_en <= 1'b1;
            done    <= 1'b0;
            fail    <= 1'b0;
            arrived <= 1'b0;
            age     <= '0;
            waited  <= '0;
            seen    <= 4'd0;
        end else if (edge_en && candidate_live) begin
            if (!arrived) begin
                if (candidate_two_runs) begin
                    arrived <= 1'b1;
                    age     <= AGE_BITS'(1);
                end else if (waited == WAIT_BITS'(ARRIVAL_SNAPSHOTS - 1)) begin
                    edge_en <= 1'b0;
                    fail    <= 1'b1;
                end else begin
                    waited <= waited + 1'b1;
                end
            end else if (done) begin
                if (age == AGE_BITS'(HOLD_SNAPSHOTS)) edge_en <= 1'b0;
                else age <= age + 1'b1;
            end else if (usable && agrees) begin
                edge_en    <= hold;
                sel        <= 8'b0000_0001 << candidate_k;
                k          <= candidate_k;
                edge_first <= candidate_first;
                edge_last  <= candidate_last;
                rt_sel     <= RT_SEL_MAP[candidate_k];
                done       <= 1'b1;
            end else if (age == AGE_BITS'(PREAMBLE_SNAPSHOTS - 1)) begin
                edge_en <= 1'b0;
                fail    <= 1'b1;
            end else begin
                age <= age + 1'b1;
                if (usable) seen[candidate_k[1:0]] <= 1'b1;
            end
        end
    end

endmodule
