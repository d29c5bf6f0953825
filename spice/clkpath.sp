.subckt clkpath ck0 ck90 rst_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 clk_even clk_odd ph0o ph4o
+ capclk0 capclk1 capclk2 capclk3 capclk4 capclk5 capclk6 capclk7 clk4g clk2g clk1g vdd vss

* QUADRATURE INPUT BUFFERS
xbuf0 ck0 p0 p4 vdd vss clk_in_buf
xbuf90 ck90 p2 p6 vdd vss clk_in_buf

* PHASE BLENDERS
* Tied blenders keep the full slew-shaping path so that every phase sees the same delay.
xblend0 p0 p0 ph0 vdd vss phase_blend
xblend1 p0 p2 ph1 vdd vss phase_blend
xblend2 p2 p2 ph2 vdd vss phase_blend
xblend3 p2 p4 ph3 vdd vss phase_blend
xblend4 p4 p4 ph4 vdd vss phase_blend
xblend5 p4 p6 ph5 vdd vss phase_blend
xblend6 p6 p6 ph6 vdd vss phase_blend
xblend7 p6 p0 ph7 vdd vss phase_blend

* SAMPLING CLOCK MUXES
* The odd mux sees the phases rotated by four, so one one-hot select gives ph k and ph k+4.
xmux_even ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 clk_even vdd vss phase_mux8
xmux_odd ph4 ph5 ph6 ph7 ph0 ph1 ph2 ph3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 clk_odd vdd vss phase_mux8

* CAPTURE CLOCKS
xcap0 ph0 capclk0 vdd vss cap_delay
xcap1 ph1 capclk1 vdd vss cap_delay
xcap2 ph2 capclk2 vdd vss cap_delay
xcap3 ph3 capclk3 vdd vss cap_delay
xcap4 ph4 capclk4 vdd vss cap_delay
xcap5 ph5 capclk5 vdd vss cap_delay
xcap6 ph6 capclk6 vdd vss cap_delay
xcap7 ph7 capclk7 vdd vss cap_delay

* RETIME AND SERIALISER CLOCKS
* Only the true outputs are used. The dividers run from ph0o so that ph0 carries the same load as ph4.
xbuf_ph0 ph0 ph0o ph0o_unused vdd vss clk_in_buf
xbuf_ph4 ph4 ph4o ph4o_unused vdd vss clk_in_buf

* LOAD MATCHING
* The other six phases carry the same buffer as ph0 and ph4. Without it ph0 and ph4 land 1.3 ps late,
* and the faster edges of the lighter phases also shorten their mux and cap_delay paths.
xmatch1 ph1 match1 match1_b vdd vss clk_in_buf
xmatch2 ph2 match2 match2_b vdd vss clk_in_buf
xmatch3 ph3 match3 match3_b vdd vss clk_in_buf
xmatch5 ph5 match5 match5_b vdd vss clk_in_buf
xmatch6 ph6 match6 match6_b vdd vss clk_in_buf
xmatch7 ph7 match7 match7_b vdd vss clk_in_buf

* DIVIDERS
xdiv4 ph0o rst_n clk4g clk4g_b vdd vss clk_div2
xdiv2 clk4g rst_n clk2g clk2g_b vdd vss clk_div2
xdiv1 clk2g rst_n clk1g clk1g_b vdd vss clk_div2

* WIRE LOADS
cw_p0 p0 vss '0.15f*wire_scale*cap_scale'
cw_p2 p2 vss '0.15f*wire_scale*cap_scale'
cw_p4 p4 vss '0.15f*wire_scale*cap_scale'
cw_p6 p6 vss '0.15f*wire_scale*cap_scale'
cw_ph0 ph0 vss '0.15f*wire_scale*cap_scale'
cw_ph1 ph1 vss '0.15f*wire_scale*cap_scale'
cw_ph2 ph2 vss '0.15f*wire_scale*cap_scale'
cw_ph3 ph3 vss '0.15f*wire_scale*cap_scale'
cw_ph4 ph4 vss '0.15f*wire_scale*cap_scale'
cw_ph5 ph5 vss '0.15f*wire_scale*cap_scale'
cw_ph6 ph6 vss '0.15f*wire_scale*cap_scale'
cw_ph7 ph7 vss '0.15f*wire_scale*cap_scale'
cw_ph0o_unused ph0o_unused vss '0.15f*wire_scale*cap_scale'
cw_ph4o_unused ph4o_unused vss '0.15f*wire_scale*cap_scale'
cw_clk4g_b clk4g_b vss '0.15f*wire_scale*cap_scale'
cw_clk2g_b clk2g_b vss '0.15f*wire_scale*cap_scale'
cw_clk1g_b clk1g_b vss '0.15f*wire_scale*cap_scale'
cw_match1 match1 vss '0.15f*wire_scale*cap_scale'
cw_match1_b match1_b vss '0.15f*wire_scale*cap_scale'
cw_match3 match3 vss '0.15f*wire_scale*cap_scale'
cw_match3_b match3_b vss '0.15f*wire_scale*cap_scale'
cw_match5 match5 vss '0.15f*wire_scale*cap_scale'
cw_match5_b match5_b vss '0.15f*wire_scale*cap_scale'
cw_match7 match7 vss '0.15f*wire_scale*cap_scale'
cw_match7_b match7_b vss '0.15f*wire_scale*cap_scale'
cw_match2 match2 vss '0.15f*wire_scale*cap_scale'
cw_match2_b match2_b vss '0.15f*wire_scale*cap_scale'
cw_match6 match6 vss '0.15f*wire_scale*cap_scale'
cw_match6_b match6_b vss '0.15f*wire_scale*cap_scale'
.ends
