// Replays a file of captured snapshots through the phase pick.
`timescale 1ps / 1ps

module pick_replay;

    parameter logic [7:0] RT_SEL_MAP = dq_handover::RT_SEL_MAP;
    localparam int HALF_PERIOD = 250;
    localparam int MAX_LINES = 4096;
    localparam int DRAIN_CYCLES = 40;  // longer than both time-outs after the last line

    logic       clk2g = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [7:0] capture = 8'hff;
    logic       edge_en;
    logic [7:0] sel;
    logic [2:0] k;
    logic       rt_sel;
    logic       done;
    logic       fail;

    phase_pick #(.RT_SEL_MAP(RT_SEL_MAP)) dut (
        .clk2g(clk2g), .rst_n(rst_n), .start(start), .cal(1'b0), .hold(1'b0), .capture(capture), .snapshot(),
        .edge_en(edge_en), .sel(sel), .k(k), .rt_sel(rt_sel), .done(done), .fail(fail)
    );

    always #HALF_PERIOD clk2g = ~clk2g;

    logic [7:0] lines [MAX_LINES];
    int line_count = 0;

    // FILE
    task automatic read_snapshots(input string path);
        int handle;
        int number;
        string text;
        logic [7:0] value;
        int width;
        byte character;
        bit comment;

        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "cannot open snapshot file %s", path);
        number = 0;
        while (!$feof(handle)) begin
            text = "";
            if ($fgets(text, handle) == 0) break;
            number++;
            width = 0;
            value = 8'h00;
            comment = 1'b0;
            for (int i = 0; i < text.len(); i++) begin
                character = text[i];
                if (character == "#") comment = 1'b1;
                // space, tab, line feed and carriage return are skipped
                if (!comment) begin
                    if (character == "0" || character == "1") begin
                        value = {value[6:0], character == "1"};
                        width++;
                    end else if (character != 8'd32 && character != 8'd9 && character != 8'd10 && character != 8'd13) begin
                        $fatal(1, "%s line %0d: unexpected character '%c'", path, number, character);
                    end
                end
            end
            if (width == 0) continue;
            if (width != 8) $fatal(1, "%s line %0d: %0d bits, expected 8", path, number, width);
            if (line_count == MAX_LINES) $fatal(1, "%s: more than %0d snapshots", path, MAX_LINES);
            lines[line_count] = value;
            line_count++;
        end
        $fclose(handle);
        if (line_count == 0) $fatal(1, "%s holds no snapshots", path);
    endtask

    // REPLAY
    // Line i is presented before clk2g edge i and start is asserted with line 0.
    // After the last line the capture input rests at idle, which can only let a
    // time-out run, never make a pick.
    initial begin
        string path;
        int sel_cycle;

        if (!$value$plusargs("snapshots=%s", path)) $fatal(1, "give the snapshot file with +snapshots=PATH");
        read_snapshots(path);

        repeat (3) @(posedge clk2g);
        #100 rst_n = 1'b1;
        repeat (2) @(posedge clk2g);

        sel_cycle = -1;
        for (int cycle = 0; cycle < line_count + DRAIN_CYCLES; cycle++) begin
            @(negedge clk2g);
            capture = (cycle < line_count) ? lines[cycle] : 8'hff;
            start = (cycle == 0);
            @(posedge clk2g);
            #1;
            if (done) sel_cycle = cycle;
            if (done || fail) break;
        end

        if (^{sel, k, rt_sel, done, fail} === 1'bx) $fatal(1, "unknown output after the replay");
        $display("snapshots = %0d", line_count);
        $display("k = %0d", k);
        $display("rt_sel = %0d", rt_sel);
        $display("sel_cycle = %0d", sel_cycle);
        $display("fail = %0d", !done);
        $finish;
    end

endmodule
