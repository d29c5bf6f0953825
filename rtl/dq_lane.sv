// One DQ lane of the logic: gearboxes, pick, framing, PRBS and the lane's trims.
`timescale 1ps / 1ps

module dq_lane #(
    parameter logic [7:0] RT_SEL_MAP = dq_handover::RT_SEL_MAP,
    parameter logic EDGE_ORDER = 1'b0,
    parameter logic [47:0] STREAM_LATENCY = dq_handover::STREAM_LATENCY,
    parameter int DATA_WORDS = 8,
    parameter int BURST_WORDS = 16,       // data words of a read burst on the line
    parameter int DET_SETTLE_CYCLES = 2,
    parameter int TAP_SETTLE_CYCLES = 16,
    parameter logic signed [5:0] H1_START = 6'sd5
) (
    input  logic              clk1g,
    input  logic              clk2g,
    input  logic              rst_n,

    // data
    input  logic [15:0]       tx_data,
    output logic [15:0]       rx_data,
    output logic [7:0]        ser_data,
    input  logic [7:0]        deser_data,
    input  logic [7:0]        capture,
    input  logic [2:0]        count_low,
    input  logic              count_high,

    // to the analog lane
    output logic [7:0]        sel,
    output logic              rt_sel,
    output logic              edge_en,
    output logic              count_en,
    output logic              count_rst_n,
    output logic              det_cal,
    output logic              odt_en,
    output logic [3:0]        det_code,
    output logic [5:0]        edge_code,
    output logic [5:0]        vref_code,
    output logic signed [5:0] h1_code,

    // sequencer
    input  logic              burst_start,
    input  logic              cal_start,
    input  logic              cal_resume,
    input  logic              cal_abort,
    input  logic              trim_start,
    input  logic              search_start,
    input  logic              offset_search,  // frame on offset 0 and report the offset found
    input  logic              tx_prbs,
    input  logic              odt_force,
    output logic              burst_busy,
    output logic              burst_end,      // pulse
    output logic              burst_ok,       // last burst picked and framed
    output logic [15:0]       burst_errors,   // PRBS errors of the last burst
    output logic              cal_busy,
    output logic              cal_paused,
    output logic              cal_done,       // pulse
    output logic              det_fail,
    output logic              trim_busy,
    output logic              trim_fail,
    output logic              search_busy,
    output logic [3:0]        search_flags,
    output logic [7:0]        pick_misses,
    output logic              offset_found,
    output logic [3:0]        offset_measured,
    input  logic              offset_store,   // keep the offset just measured
    output logic              offset_full,    // an offset is confirmed on the counted arrival
    output logic              boundary_learned,
    output logic [2:0]        k,

    // registers
    input  logic [3:0]        offset,         // trained or written bit offset
    input  logic              override,
    input  logic [23:0]       override_codes  // {det_code, edge_code, h1_code, vref_code} in 6-bit fields
);

    // WRITE
    logic [15:0] prbs_data;

    tx_gear tx (
        .clk1g(clk1g), .clk2g(clk2g), .rst_n(rst_n),
        .tx_data(tx_prbs ? prbs_data : tx_data), .ser_data(ser_data)
    );

    // PICK
    // The sequencer's pulse lasts one clk1g cycle, two clk2g edges.
    logic       start_seen;
    logic       pick_start;
    logic [7:0] snapshot;
    logic       pick_done;
    logic       pick_fail;
    logic       trim_hold;
    logic [2:0] edge_first;
    logic [2:0] edge_last;
    logic [5:0] count_cycles;

    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) start_seen <= 1'b0;
        else start_seen <= burst_start;
    end

    assign pick_start = burst_start && !start_seen;

    phase_pick #(.RT_SEL_MAP(RT_SEL_MAP)) pick (
        .clk2g(clk2g), .rst_n(rst_n), .start(pick_start), .cal(det_cal), .hold(trim_hold),
        .capture(capture), .snapshot(snapshot), .edge_en(edge_en), .sel(sel), .k(k),
        .rt_sel(rt_sel), .done(pick_done), .fail(pick_fail), .edge_first(edge_first), .edge_last(edge_last),
        .count_en(count_en), .count_cycles(count_cycles)
    );

    // READ DATA AND FRAMING
    logic [15:0] raw_word;
    logic [3:0]  slip;
    logic        check_start;
    logic        check_valid;
    logic        frame_fail;
    logic [3:0]  arrival;
    logic        lows_even;
    logic        framed_by_count;
    logic [3:0]  frame_offset;

    rx_gear rx (
        .clk1g(clk1g), .clk2g(clk2g), .rst_n(rst_n), .deser_data(deser_data), .slip(slip),
        .raw_word(raw_word), .rx_data(rx_data)
    );

    frame_align #(.DATA_WORDS(DATA_WORDS), .STREAM_LATENCY(STREAM_LATENCY)) frame (
        .clk1g(clk1g), .rst_n(rst_n), .arm(burst_start), .raw_word(raw_word),
        .offset(frame_offset), .k(k), .slip(slip), .check_start(check_start),
        .check_valid(check_valid), .burst_done(burst_end), .frame_fail(frame_fail),
        .arrival(arrival), .lows_even(lows_even), .phase_move(),
        .counted(1'b1), .picked(pick_done), .edge_first(edge_first), .edge_last(edge_last),
        .count_cycles(count_cycles), .low_count(count_low), .high_count(count_high), .count_rst_n(count_rst_n),
        .boundary_learned(boundary_learned), .framed_by_count(framed_by_count)
    );

    // TRAINED OFFSET
    // Only bursts framed on the counted arrival measure an offset that holds for every later burst. Those
    // framed on the first low before the stop boundary is learned can be two slots off, so they are not
    // kept. Until two measurements in a row agree, the register's offset frames every burst.
    logic [3:0] kept_offset;
    logic       offset_seen;
    logic       search_before;

    assign frame_offset = offset_search ? 4'd0 : offset_full ? kept_offset : offset;

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            kept_offset   <= '0;
            offset_seen   <= 1'b0;
            offset_full   <= 1'b0;
            search_before <= 1'b0;
        end else begin
            search_before <= offset_search;
            if (offset_search && !search_before) begin
                offset_seen <= 1'b0;
                offset_full <= 1'b0;
            end else if (offset_store && framed_by_count && !offset_full) begin
                kept_offset <= offset_measured;
                offset_seen <= 1'b1;
                if (offset_seen && kept_offset == offset_measured) offset_full <= 1'b1;
            end
        end
    end

    prbs7 prbs (
        .clk1g(clk1g), .rst_n(rst_n), .gen_restart(1'b0), .gen_data(prbs_data),
        .check_start(check_start), .check_valid(check_valid), .search(offset_search),
        .rx_data(rx_data), .clear_errors(burst_start), .errors(burst_errors),
        .offset_found(offset_found), .offset(offset_measured)
    );

    // ODT
    // burst_end follows the checked words on rx_data, and a burst can go on past them on the line. ODT
    // is held from burst_start over the latest arrival (four cycles), the 96 UI preamble, the data words
    // and one cycle of channel delay.
    localparam int ODT_CYCLES = 4 + 6 + BURST_WORDS + 1;
    localparam int ODT_BITS = $clog2(ODT_CYCLES);

    logic [ODT_BITS-1:0] odt_left;

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            burst_busy <= 1'b0;
            odt_en     <= 1'b0;
            odt_left   <= '0;
        end else begin
            if (burst_start) burst_busy <= 1'b1;
            else if (burst_end) burst_busy <= 1'b0;
            if (burst_start) odt_left <= ODT_BITS'(ODT_CYCLES - 1);
            else if (odt_left != '0) odt_left <= odt_left - 1'b1;
            odt_en <= odt_force || burst_start || (odt_left != '0) || (burst_busy && !burst_end);
        end
    end

    assign burst_ok = pick_done && !frame_fail;

    // DETECTOR CALIBRATION
    logic [3:0] det_trained;

    det_cal #(.SETTLE_CYCLES(DET_SETTLE_CYCLES)) detector (
        .clk1g(clk1g), .rst_n(rst_n), .start(cal_start), .resume(cal_resume), .abort(cal_abort),
        .snapshot(snapshot), .det_cal(det_cal), .paused(cal_paused), .det_code(det_trained), .done(cal_done), .det_fail(det_fail), .runs()
    );

    assign cal_busy = det_cal;

    // EDGE REFERENCE TRIM
    logic [5:0] edge_trained;

    edge_trim #(.EDGE_ORDER(EDGE_ORDER)) trim (
        .clk2g(clk2g), .rst_n(rst_n), .start(trim_start), .count_enable(pick_done && edge_en),
        .snapshot(snapshot), .k(k), .lows_even(lows_even), .burst_done(burst_end), .burst_ok(burst_ok),
        .edge_code(edge_trained), .busy(trim_busy), .done(), .fail(trim_fail)
    );

    assign trim_hold = trim_busy;

    // VREF AND H1
    // A preamble too broken to frame on is a slicer failure, not a failed pick.
    logic [15:0] search_errors;

    assign search_errors = frame_fail ? 16'hffff : burst_errors;

    logic [5:0]        vref_trained;
    logic signed [5:0] h1_trained;

    h1_search #(.SETTLE_CYCLES(TAP_SETTLE_CYCLES), .H1_RESET(H1_START)) search (
        .clk1g(clk1g), .rst_n(rst_n), .start(search_start), .burst_start(burst_start),
        .result_valid(burst_end), .pick_ok(pick_done), .errors(search_errors),
        .vref_code(vref_trained), .h1_code(h1_trained), .busy(search_busy), .done(),
        .flags(search_flags), .pick_misses(pick_misses)
    );

    // CODES
    assign det_code  = override ? override_codes[21:18] : det_trained;
    assign edge_code = override ? override_codes[17:12] : edge_trained;
    assign h1_code   = override ? override_codes[11:6] : h1_trained;
    assign vref_code = override ? override_codes[5:0] : vref_trained;

endmodule
