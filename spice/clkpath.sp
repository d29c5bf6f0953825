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
xmux_even ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 mux_even vdd vss phase_mux8
xmux_odd ph4 ph5 ph6 ph7 ph0 ph1 ph2 ph3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 mux_odd vdd vss phase_mux8

* SAMPLING CLOCK DUTY
* The muxed phases are high for 56 to 75 percent of a period, which leaves the slicers
* too little precharge time, so clk_even is set on the rising edge of ph k and cleared
* on that of ph k+4, and clk_odd the other way round.
xduty_even mux_even mux_odd clk_even vdd vss clk_duty
xduty_odd mux_odd mux_even clk_odd vdd vss clk_duty

* CAPTURE CLOCKS
* Each chain carries two slvt stages that match the two gate delays of clk_duty.
xcap0 ph0 capclk0 vdd vss cap_delay
xcap1 ph1 capclk1 vdd vss cap_delay
xcap2 ph2 capclk2 vdd vss cap_delay
xcap3 ph3 capclk3 vdd vss cap_delay
xcap4 ph4 capclk4 vdd vss cap_delay
xcap5 ph5 capclk5 vdd vss cap_delay
xcap6 ph6 capclk6 vdd vss cap_delay
xcap7 ph7 capclk7 vdd vss cap_delay

* RETIME AND SERIALISER CLOCKS
* Every phase carries one clk_in_buf, so that all eight see the same load. Without
* it ph0 and ph4 land 1.3 ps late, and the faster edges of lighter phases also
* shorten their mux and cap_delay paths.
xbuf_ph0 ph0 ph0t ph0c vdd vss clk_in_buf
xbuf_ph2 ph2 ph2t ph2c vdd vss clk_in_buf
xbuf_ph4 ph4 ph4t ph4c vdd vss clk_in_buf
xbuf_ph6 ph6 ph6t ph6c vdd vss clk_in_buf
xmatch1 ph1 match1 match1_b vdd vss clk_in_buf
xmatch3 ph3 match3 match3_b vdd vss clk_in_buf
xmatch5 ph5 match5 match5_b vdd vss clk_in_buf
xmatch7 ph7 match7 match7_b vdd vss clk_in_buf

* The blended phases are high for about 56 percent of a period, so a pair taken from
* ph0 and its complement would pass that to ser_final as duty-cycle distortion.
* clk_pair sets its outputs on the rising edges of ph0 and ph4 only, and the two
* drivers carry equal loads (about 81 fins each in the slice).
xpair ph0t ph0c ph2t ph2c ph4t ph4c ph6t ph6c pair pair_b vdd vss clk_pair
xdrv_ph0 pair ph0o vdd vss clk_drv
xdrv_ph4 pair_b ph4o vdd vss clk_drv

* DIVIDERS AND RETIMING ON PH0
* Every divided clock leaves a retime flop on ph0o and then its driver. The later
* dividers run from the retime flops' own outputs, ahead of the drivers, so that no path
* from one ph0o edge to the next holds more than a flop and a divider. clk2g passes a
* second retime flop to put its edges back on clk4g rising edges, and the clk1g divider
* runs from the first of the two for the same reason.
xdiv4 ph0o rst_n div4 div4_b vdd vss clk_div2
xretime4 div4 ph0o clk4g_ret vdd vss retime_ff
xdiv2 clk4g_ret rst_n div2 div2_b vdd vss clk_div2
xretime2a div2 ph0o clk2g_early vdd vss retime_ff
xretime2 clk2g_early ph0o clk2g_ret vdd vss retime_ff
xdiv1 clk2g_early rst_n div1 div1_b vdd vss clk_div2
xretime1 div1 ph0o clk1g_ret vdd vss retime_ff

* clk4g_ret also clocks the clk2g divider, so held dividers give the other two driven
* flops the same load and all three divided clocks leave at the same time.
xdiv_match2 clk2g_ret vss match2 match2_b vdd vss clk_div2
xdiv_match1 clk1g_ret vss match1g match1g_b vdd vss clk_div2

* ph0o carries the first divider and four retime flops here and two receive flops in
* the slice, ph4o six receive flops, so a held divider on ph4o evens the two out.
xdiv_dummy ph4o vss dummy dummy_b vdd vss clk_div2

* DIVIDED CLOCK DRIVERS
xdrv_4g clk4g_ret clk4g vdd vss clk_drv
xdrv_2g clk2g_ret clk2g vdd vss clk_drv
xdrv_1g clk1g_ret clk1g vdd vss clk_drv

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
cw_ph0t ph0t vss '0.15f*wire_scale*cap_scale'
cw_ph0c ph0c vss '0.15f*wire_scale*cap_scale'
cw_ph2t ph2t vss '0.15f*wire_scale*cap_scale'
cw_ph2c ph2c vss '0.15f*wire_scale*cap_scale'
cw_ph4t ph4t vss '0.15f*wire_scale*cap_scale'
cw_ph4c ph4c vss '0.15f*wire_scale*cap_scale'
cw_ph6t ph6t vss '0.15f*wire_scale*cap_scale'
cw_ph6c ph6c vss '0.15f*wire_scale*cap_scale'
cw_pair pair vss '0.15f*wire_scale*cap_scale'
cw_pair_b pair_b vss '0.15f*wire_scale*cap_scale'
cw_div4 div4 vss '0.15f*wire_scale*cap_scale'
cw_div2 div2 vss '0.15f*wire_scale*cap_scale'
cw_div1 div1 vss '0.15f*wire_scale*cap_scale'
cw_div4_b div4_b vss '0.15f*wire_scale*cap_scale'
cw_div2_b div2_b vss '0.15f*wire_scale*cap_scale'
cw_div1_b div1_b vss '0.15f*wire_scale*cap_scale'
cw_clk4g_ret clk4g_ret vss '0.15f*wire_scale*cap_scale'
cw_clk2g_ret clk2g_ret vss '0.15f*wire_scale*cap_scale'
cw_clk1g_ret clk1g_ret vss '0.15f*wire_scale*cap_scale'
cw_clk2g_early clk2g_early vss '0.15f*wire_scale*cap_scale'
cw_dummy dummy vss '0.15f*wire_scale*cap_scale'
cw_match2 match2 vss '0.15f*wire_scale*cap_scale'
cw_match2_b match2_b vss '0.15f*wire_scale*cap_scale'
cw_match1g match1g vss '0.15f*wire_scale*cap_scale'
cw_match1g_b match1g_b vss '0.15f*wire_scale*cap_scale'
cw_dummy_b dummy_b vss '0.15f*wire_scale*cap_scale'
cw_mux_even mux_even vss '0.15f*wire_scale*cap_scale'
cw_mux_odd mux_odd vss '0.15f*wire_scale*cap_scale'
cw_match1 match1 vss '0.15f*wire_scale*cap_scale'
cw_match1_b match1_b vss '0.15f*wire_scale*cap_scale'
cw_match3 match3 vss '0.15f*wire_scale*cap_scale'
cw_match3_b match3_b vss '0.15f*wire_scale*cap_scale'
cw_match5 match5 vss '0.15f*wire_scale*cap_scale'
cw_match5_b match5_b vss '0.15f*wire_scale*cap_scale'
cw_match7 match7 vss '0.15f*wire_scale*cap_scale'
cw_match7_b match7_b vss '0.15f*wire_scale*cap_scale'
.ends
