// Register block of the data slice on the clk1g register bus.
`timescale 1ps / 1ps

module dq_regs (
    input  logic             clk1g,
    input  logic             rst_n,
    input  logic [7:0]       addr,
    input  logic [31:0]      wdata,
    input  logic             we,
    input  logic             re,
    output logic [31:0]      rdata,

    // control
    output logic             train,           // pulse
    output logic             check_enable,
    output logic             tx_prbs,
    output logic             odt_force,
    output logic             recal_enable,
    output logic [7:0]       override,
    output logic [7:0][23:0] override_codes,
    output logic [7:0][3:0]  offset,

    // status
    input  logic             ready,
    input  logic             zq_fail,
    input  logic             busy,
    input  logic [2:0]       timeout_state,
    input  logic [7:0]       det_fail,
    input  logic [7:0]       train_fail,
    input  logic [5:0]       zq_pd_code,
    input  logic [5:0]       zq_pu_code,
    input  logic [3:0][5:0]  zq_search_codes,
    input  logic [7:0][21:0] lane_codes,      // codes driven on each lane
    input  logic [7:0][2:0]  k,
    input  logic [7:0]       offset_fail,
    input  logic [7:0][3:0]  search_flags,
    input  logic [7:0][7:0]  pick_misses,
    input  logic [7:0]       trim_fail,
    input  logic [7:0]       burst_ok,
    input  logic [7:0]       offset_store,
    input  logic [7:0][3:0]  offset_measured,
    input  logic [7:0]       burst_end,
    input  logic [7:0][15:0] burst_errors
);

    // ADDRESSES
    localparam logic [7:0] CONTROL     = 8'h00;
    localparam logic [7:0] STATUS      = 8'h01;
    localparam logic [7:0] ZQ_CODES    = 8'h02;
    localparam logic [7:0] ZQ_SEARCH   = 8'h03;
    localparam logic [7:0] OVERRIDE    = 8'h04;
    localparam logic [3:0] LANE_CODES  = 4'h1;   // 0x10 to 0x17
    localparam logic [3:0] LANE_FRAME  = 4'h2;   // 0x20 to 0x27
    localparam logic [3:0] LANE_SEARCH = 4'h2;   // 0x28 to 0x2f
    localparam logic [3:0] LANE_ERRORS = 4'h3;   // 0x30 to 0x37

    localparam logic [3:0] OFFSET_RESET = 4'd8;

    logic [3:0]  page;
    logic [2:0]  lane;
    logic        lane_low;  // lower half of a 16-register page
    logic [31:0] search_codes;

    assign page         = addr[7:4];
    assign lane         = addr[2:0];
    assign lane_low     = !addr[3];
    assign search_codes = {2'd0, zq_search_codes[3], 2'd0, zq_search_codes[2], 2'd0, zq_search_codes[1], 2'd0, zq_search_codes[0]};

    // WRITES AND COUNTERS
    logic [7:0][31:0] errors;

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            train          <= 1'b0;
            check_enable   <= 1'b0;
            tx_prbs        <= 1'b0;
            odt_force      <= 1'b0;
            recal_enable   <= 1'b1;
            override       <= '0;
            override_codes <= '0;
            offset         <= {8{OFFSET_RESET}};
            errors         <= '0;
        end else begin
            train <= we && (addr == CONTROL) && wdata[0];

            for (int i = 0; i < 8; i++) begin
                if (offset_store[i]) offset[i] <= offset_measured[i];
                if (check_enable && burst_end[i]) begin
                    errors[i] <= (errors[i] + 32'(burst_errors[i]) < errors[i]) ? 32'hffff_ffff
                                                                                 : errors[i] + 32'(burst_errors[i]);
                end
            end

            if (we) begin
                if (addr == CONTROL) begin
                    check_enable <= wdata[1];
                    tx_prbs      <= wdata[2];
                    odt_force    <= wdata[3];
                    recal_enable <= wdata[4];
                end
                if (addr == OVERRIDE) override <= wdata[7:0];
                if (page == LANE_CODES && lane_low) override_codes[lane] <= {2'b00, wdata[21:0]};
                if (page == LANE_FRAME && lane_low) offset[lane] <= wdata[3:0];
                if (page == LANE_ERRORS && lane_low) errors[lane] <= '0;
            end
        end
    end

    // READS
    logic [31:0] value;

    always_comb begin
        value = '0;
        case (addr)
            CONTROL:   value = {27'd0, recal_enable, odt_force, tx_prbs, check_enable, 1'b0};
            STATUS:    value = {8'd0, train_fail, det_fail, 1'b0, timeout_state, 1'b0, busy, zq_fail, ready};
            ZQ_CODES:  value = {18'd0, zq_pu_code, 2'd0, zq_pd_code};
            ZQ_SEARCH: value = search_codes;
            OVERRIDE:  value = {24'd0, override};
            default: begin
                if (page == LANE_CODES && lane_low) value = {10'd0, lane_codes[lane]};
                if (page == LANE_FRAME && lane_low) value = {17'd0, k[lane], 3'd0, offset_fail[lane], 4'd0, offset[lane]};
                if (page == LANE_SEARCH && !lane_low)
                    value = {13'd0, burst_ok[lane], trim_fail[lane], det_fail[lane], pick_misses[lane], 4'd0, search_flags[lane]};
                if (page == LANE_ERRORS && lane_low) value = errors[lane];
            end
        endcase
    end

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) rdata <= '0;
        else if (re) rdata <= value;
    end

endmodule
