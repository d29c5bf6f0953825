.subckt slice ck0 ck90 rst_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 rt_sel edge_en
+ d0 d1 d2 d3 d4 d5 d6 d7 pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 puc0 puc1 puc2 puc3 puc4 puc5
+ rc0 rc1 rc2 rc3 rc4 rc5 hc0 hc1 hc2 hc3 hc4 hc5 lc0 lc1 lc2 lc3 lc4 lc5 ec0 ec1 ec2 ec3 ec4 ec5
+ det_cal dc0 dc1 dc2 dc3 count_en count_rst_n
+ rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 count_low0 count_low1 count_low2 count_high0
+ clk2g clk1g pad vddq vddq_ref vdd_clk vdd_rx vdd_edge vdd_tx vss

* CLOCKS AND RECEIVE SIDE
xcore ck0 ck90 rst_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 rt_sel edge_en
+ rc0 rc1 rc2 rc3 rc4 rc5 hc0 hc1 hc2 hc3 hc4 hc5 lc0 lc1 lc2 lc3 lc4 lc5 ec0 ec1 ec2 ec3 ec4 ec5
+ det_cal dc0 dc1 dc2 dc3 count_en count_rst_n
+ rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 count_low0 count_low1 count_low2 count_high0
+ clk4g clk2g clk1g ph0 ph4 pad vddq_ref vdd_clk vdd_rx vdd_edge vss slice_core

* DRIVER, TERMINATION AND PAD
xtx d0 d1 d2 d3 d4 d5 d6 d7 clk2g clk4g ph0 ph4 pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 puc0 puc1 puc2 puc3 puc4 puc5
+ pad vddq vdd_tx vss txpath
.ends slice

.subckt slice_core ck0 ck90 rst_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 rt_sel edge_en
+ rc0 rc1 rc2 rc3 rc4 rc5 hc0 hc1 hc2 hc3 hc4 hc5 lc0 lc1 lc2 lc3 lc4 lc5 ec0 ec1 ec2 ec3 ec4 ec5
+ det_cal dc0 dc1 dc2 dc3 count_en count_rst_n
+ rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 count_low0 count_low1 count_low2 count_high0
+ clk4g clk2g clk1g ph0 ph4 pad
+ vddq_ref vdd_clk vdd_rx vdd_edge vss

* CLOCK PATH
xclock ck0 ck90 rst_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 clk_even clk_odd ph0 ph4
+ capclk0 capclk1 capclk2 capclk3 capclk4 capclk5 capclk6 capclk7 clk4g clk2g clk1g vdd_clk vss clkpath

* RECEIVER
xrx pad vref_hi vref_lo clk_even clk_odd ph0 ph4 rt_sel clk4g clk2g
+ rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 vdd_rx vss rxpath

* EDGE DETECTOR AND CAPTURE
* The calibration clock is clk_even, phase k through the mux, which lands half a phase
* before the capture sample of phase k.
xedge pad vref_edge edge_en det_cal clk_even dc0 dc1 dc2 dc3 capclk0 capclk1 capclk2 capclk3 capclk4 capclk5 capclk6 capclk7
+ cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 count_en count_rst_n count_low0 count_low1 count_low2 count_high0 vdd_edge vss edgepath

* REFERENCE
xvref vddq_ref rc0 rc1 rc2 rc3 rc4 rc5 hc0 hc1 hc2 hc3 hc4 hc5 lc0 lc1 lc2 lc3 lc4 lc5 ec0 ec1 ec2 ec3 ec4 ec5
+ vref vref_hi vref_lo vref_edge mid vdd_rx vss vrefgen

* WIRE LOADS
Cw_clk_even clk_even vss '0.15f*wire_scale*cap_scale'
Cw_clk_odd clk_odd vss '0.15f*wire_scale*cap_scale'
Cw_ph0 ph0 vss '0.15f*wire_scale*cap_scale'
Cw_ph4 ph4 vss '0.15f*wire_scale*cap_scale'
Cw_clk4g clk4g vss '0.15f*wire_scale*cap_scale'
Cw_vref vref vss '0.15f*wire_scale*cap_scale'
Cw_vref_hi vref_hi vss '0.15f*wire_scale*cap_scale'
Cw_vref_lo vref_lo vss '0.15f*wire_scale*cap_scale'
Cw_vref_edge vref_edge vss '0.15f*wire_scale*cap_scale'
Cw_mid mid vss '0.15f*wire_scale*cap_scale'
Cw_capclk0 capclk0 vss '0.15f*wire_scale*cap_scale'
Cw_capclk1 capclk1 vss '0.15f*wire_scale*cap_scale'
Cw_capclk2 capclk2 vss '0.15f*wire_scale*cap_scale'
Cw_capclk3 capclk3 vss '0.15f*wire_scale*cap_scale'
Cw_capclk4 capclk4 vss '0.15f*wire_scale*cap_scale'
Cw_capclk5 capclk5 vss '0.15f*wire_scale*cap_scale'
Cw_capclk6 capclk6 vss '0.15f*wire_scale*cap_scale'
Cw_capclk7 capclk7 vss '0.15f*wire_scale*cap_scale'
.ends slice_core
