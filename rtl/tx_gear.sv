// Write gearbox, sixteen bits on clk1g to eight bits on clk2g.
`timescale 1ps / 1ps

module tx_gear (
    input  logic        clk1g,
    input  logic        clk2g,
    input  logic        rst_n,
    input  logic [15:0] tx_data,   // bit 0 first on the line
    output logic [7:0]  ser_data   // bit 0 first on the line
);

    logic [15:0] word;
    logic        toggle;       // flips with every word
    logic        toggle_seen;

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            word   <= '0;
            toggle <= 1'b0;
        end else begin
            word   <= tx_data;
            toggle <= ~toggle;
        end
    end

    // The clk2g edge that sees a new toggle sends the word's first half.
    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            toggle_seen <= 1'b0;
            ser_data    <= '0;
        end else begin
            toggle_seen <= toggle;
            ser_data    <= (toggle != toggle_seen) ? word[7:0] : word[15:8];
        end
    end

endmodule
