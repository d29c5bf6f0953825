// Logic of the x8 data slice: eight lanes, ZQ, training and registers.
`timescale 1ps / 1ps

module dq_top #(
    parameter int READ_LATENCY = 4,             // clk1g cycles from read_due to the arrival window
    parameter logic [7:0] RT_SEL_MAP = dq_handover::RT_SEL_MAP,
    parameter logic EDGE_ORDER = 1'b0,
    parameter logic [47:0] STREAM_LATENCY = dq_handover::STREAM_LATENCY,
    parameter int DATA_WORDS = 8,               // PRBS words checked in a training burst
    parameter int BURST_WORDS = 16,             // data words of a read burst on the line, for ODT
    parameter int RECAL_PERIOD = 2048,
    parameter int ZQ_SETTLE_CYCLES = 8,
    parameter int DET_SETTLE_CYCLES = 2,
    parameter int TAP_SETTLE_CYCLES = 16,
    parameter logic signed [5:0] H1_START = 6'sd5   // h1 while vref is centred
) (
  input  logic              clk1g, clk2g, rst_n,
  // register bus (simple, synchronous to clk1g)
  input  logic [7:0]        addr,
  input  logic [31:0]       wdata,
  input  logic              we, re,
  output logic [31:0]       rdata,
  // data
  input  logic [7:0][15:0]  tx_data,     // lane, bit; bit 0 first on the line
  output logic [7:0][15:0]  rx_data,
  input  logic              read_due,    // a read burst's preamble starts within the next clk1g cycles
  // per lane, to and from the analog slice
  output logic [7:0][7:0]   ser_data,    // on clk2g, bit 0 first on the line
  input  logic [7:0][7:0]   deser_data,  // on clk2g, bit 0 first received
  input  logic [7:0][7:0]   capture,     // capture flop outputs, sampled on clk2g
  input  logic [7:0][2:0]   count_low,   // falling line edges counted while count_en was high, modulo 8
  input  logic [7:0]        count_high,  // rising line edges counted, modulo 2
  output logic [7:0]        count_en, count_rst_n,
  output logic [7:0][7:0]   sel,         // one-hot phase k
  output logic [7:0]        rt_sel, edge_en, det_cal, odt_en,
  output logic [7:0][3:0]   det_code,
  output logic [7:0][5:0]   edge_code,   // vref_edge tap
  output logic [7:0][5:0]   vref_code,   // vref tap
  output logic [7:0][5:0]   h1_code,     // signed two's complement, vref_hi = vref + h1, vref_lo = vref - h1 (taps)
  // shared ZQ
  input  logic              zq_comp,     // 1 when the compared node is above the reference
  output logic              zq_swap, zq_select,
  output logic [5:0]        zq_pd_code, zq_pu_code,
  // status
  output logic              ready, zq_fail,
  output logic [7:0]        det_fail, train_fail
);

    // READ NOTICE
    // The pick starts three cycles before the earliest arrival, so a longer
    // latency delays read_due by the difference.
    localparam int NOTICE_DELAY = (READ_LATENCY > 4) ? READ_LATENCY - 4 : 0;

    logic read_notice;

    generate
        if (NOTICE_DELAY == 0) begin : g_notice_direct
            assign read_notice = read_due;
        end else begin : g_notice_delayed
            logic [NOTICE_DELAY-1:0] notice_line;
            always_ff @(posedge clk1g or negedge rst_n) begin
                if (!rst_n) notice_line <= '0;
                else notice_line <= {notice_line[NOTICE_DELAY-2:0], read_due};
            end
            assign read_notice = notice_line[NOTICE_DELAY-1];
        end
    endgenerate

    // SHARED BLOCKS
    logic             train;
    logic             check_enable, tx_prbs, odt_force, recal_enable;
    logic [7:0]       override;
    logic [7:0][23:0] override_codes;
    logic [7:0][3:0]  offset;
    logic             zq_start, zq_busy, zq_done;
    logic [3:0][5:0]  zq_search_codes;
    logic             burst_start, cal_start, cal_resume, cal_abort, trim_start, search_start, offset_search;
    logic             train_busy;
    logic [2:0]       timeout_state;
    logic [7:0]       offset_store, offset_fail, offset_full, boundary_learned;
    logic [7:0]       sequencer_fail;

    zq_cal #(.SETTLE_CYCLES(ZQ_SETTLE_CYCLES)) zq (
        .clk1g(clk1g), .rst_n(rst_n), .start(zq_start), .zq_comp(zq_comp), .zq_swap(zq_swap),
        .zq_select(zq_select), .zq_pd_code(zq_pd_code), .zq_pu_code(zq_pu_code), .busy(zq_busy),
        .done(zq_done), .zq_fail(zq_fail), .search_codes(zq_search_codes)
    );

    // LANES
    logic [7:0]       burst_busy, burst_end, burst_ok, cal_busy, cal_paused, cal_done;
    logic [7:0]       trim_busy, trim_fail, search_busy, offset_found;
    logic [7:0][15:0] burst_errors;
    logic [7:0][3:0]  search_flags, offset_measured;
    logic [7:0][7:0]  pick_misses;
    logic [7:0][2:0]  k;
    logic [7:0][21:0] lane_codes;

    for (genvar lane = 0; lane < 8; lane++) begin : g_lane
        dq_lane #(
            .RT_SEL_MAP(RT_SEL_MAP), .EDGE_ORDER(EDGE_ORDER), .STREAM_LATENCY(STREAM_LATENCY), .DATA_WORDS(DATA_WORDS),
            .DET_SETTLE_CYCLES(DET_SETTLE_CYCLES), .TAP_SETTLE_CYCLES(TAP_SETTLE_CYCLES),
            .H1_START(H1_START), .BURST_WORDS(BURST_WORDS)
        ) lane_logic (
            .clk1g(clk1g), .clk2g(clk2g), .rst_n(rst_n),
            .tx_data(tx_data[lane]), .rx_data(rx_data[lane]), .ser_data(ser_data[lane]),
            .deser_data(deser_data[lane]), .capture(capture[lane]),
            .count_low(count_low[lane]), .count_high(count_high[lane]),
            .count_en(count_en[lane]), .count_rst_n(count_rst_n[lane]),
            .sel(sel[lane]), .rt_sel(rt_sel[lane]), .edge_en(edge_en[lane]), .det_cal(det_cal[lane]),
            .odt_en(odt_en[lane]), .det_code(det_code[lane]), .edge_code(edge_code[lane]),
            .vref_code(vref_code[lane]), .h1_code(h1_code[lane]),
            .burst_start(burst_start), .cal_start(cal_start), .cal_resume(cal_resume), .cal_abort(cal_abort),
            .trim_start(trim_start), .search_start(search_start), .offset_search(offset_search),
            .tx_prbs(tx_prbs), .odt_force(odt_force),
            .burst_busy(burst_busy[lane]), .burst_end(burst_end[lane]), .burst_ok(burst_ok[lane]),
            .burst_errors(burst_errors[lane]), .cal_busy(cal_busy[lane]), .cal_paused(cal_paused[lane]), .cal_done(cal_done[lane]),
            .det_fail(det_fail[lane]), .trim_busy(trim_busy[lane]), .trim_fail(trim_fail[lane]),
            .search_busy(search_busy[lane]), .search_flags(search_flags[lane]),
            .pick_misses(pick_misses[lane]), .offset_found(offset_found[lane]),
            .offset_measured(offset_measured[lane]), .offset_store(offset_store[lane]),
            .offset_full(offset_full[lane]), .boundary_learned(boundary_learned[lane]), .k(k[lane]),
            .offset(offset[lane]), .override(override[lane]), .override_codes(override_codes[lane])
        );

        assign lane_codes[lane] = {det_code[lane], edge_code[lane], h1_code[lane], vref_code[lane]};
    end

    // SEQUENCER AND REGISTERS
    dq_train #(.RECAL_PERIOD(RECAL_PERIOD)) sequencer (
        .clk1g(clk1g), .rst_n(rst_n), .train(train), .recal_enable(recal_enable), .read_due(read_notice),
        .zq_start(zq_start), .zq_done(zq_done),
        .burst_start(burst_start), .cal_start(cal_start), .cal_resume(cal_resume), .cal_abort(cal_abort),
        .trim_start(trim_start),
        .search_start(search_start), .offset_search(offset_search), .burst_busy(burst_busy),
        .cal_busy(cal_busy), .cal_paused(cal_paused), .trim_busy(trim_busy), .trim_fail(trim_fail), .search_busy(search_busy),
        .search_flags(search_flags), .offset_found(offset_found), .offset_full(offset_full), .offset_store(offset_store),
        .boundary_learned(boundary_learned),
        .ready(ready), .busy(train_busy), .timeout_state(timeout_state), .offset_fail(offset_fail),
        .train_fail(sequencer_fail)
    );

    assign train_fail = sequencer_fail;

    dq_regs registers (
        .clk1g(clk1g), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .re(re), .rdata(rdata),
        .train(train), .check_enable(check_enable), .tx_prbs(tx_prbs), .odt_force(odt_force),
        .recal_enable(recal_enable), .override(override), .override_codes(override_codes), .offset(offset),
        .ready(ready), .zq_fail(zq_fail), .busy(train_busy), .timeout_state(timeout_state),
        .det_fail(det_fail), .train_fail(train_fail), .zq_pd_code(zq_pd_code), .zq_pu_code(zq_pu_code),
        .zq_search_codes(zq_search_codes), .lane_codes(lane_codes), .k(k), .offset_fail(offset_fail),
        .search_flags(search_flags), .pick_misses(pick_misses), .trim_fail(trim_fail), .burst_ok(burst_ok),
        .offset_store(offset_store), .offset_measured(offset_measured), .burst_end(burst_end),
        .burst_errors(burst_errors)
    );

endmodule
