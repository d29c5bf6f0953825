// Read gearbox, eight bits on clk2g to sixteen bits on clk1g with a bit slip.
`timescale 1ps / 1ps

module rx_gear (
    input  logic        clk1g,
    input  logic        clk2g,
    input  logic        rst_n,
    input  logic [7:0]  deser_data,  // bit 0 first received
    input  logic [3:0]  slip,
    output logic [15:0] raw_word,    // the last sixteen bits, unslipped
    output logic [15:0] rx_data      // bit 0 first received
);

    logic [7:0]  byte_last;
    logic [15:0] pair;
    logic [15:0] word_last;
    logic [31:0] history;

    // BYTE PAIRS
    // clk1g samples the pair on the edge it shares with clk2g, so it always
    // takes two whole bytes.
    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            byte_last <= 8'hff;
            pair      <= 16'hffff;
        end else begin
            byte_last <= deser_data;
            pair      <= {deser_data, byte_last};
        end
    end

    // SLIP
    assign history = {raw_word, word_last};

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            raw_word  <= 16'hffff;
            word_last <= 16'hffff;
            rx_data   <= 16'hffff;
        end else begin
            raw_word  <= pair;
            word_last <= raw_word;
            rx_data   <= history[{1'b0, slip} +: 16];
        end
    end

endmodule
