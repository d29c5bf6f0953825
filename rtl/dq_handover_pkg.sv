// Receive handover table: rt_sel and the stream latency for each picked k.
package dq_handover;

    // rt_sel for each k, k = 0 in bit 0. rt_sel = 1 hands the caught streams to ph4o and suits
    // clk_even landing about 15 to 78 ps after ph0o at tt, a little less at ss where the catch flop
    // is slower. That takes k = 1 to 4 while ph0o lands 35 to 49 ps after ph0 and the phase mux
    // and clk_duty add 39 to 51 ps.
    localparam logic [7:0] RT_SEL_MAP = 8'b0001_1110;

    // Quarter UI from a sample on phase k to its slot in the deserialised stream, less a constant,
    // six bits for each k from k = 0 in the low bits. k = 0 hands over on ph0o a ph4o period
    // earlier than k = 1 to 7, so its slots come 2 UI sooner. The constant holds for ph4o rising
    // just after clk2g, as the clock path places it (24 to 41 ps).
    localparam logic [47:0] STREAM_LATENCY = {6'd19, 6'd20, 6'd21, 6'd22, 6'd23, 6'd24, 6'd25, 6'd18};

endpackage
