.subckt edgepath in vref_edge en cal ph_cal det_code0 det_code1 det_code2 det_code3 capclk0 capclk1 capclk2 capclk3 capclk4 capclk5 capclk6 capclk7
+ cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 count_en count_rst_n low0 low1 low2 high0 vdd vss

* AMPLIFIER AND DETECTOR
Xamp in vref_edge en amp_out vdd vss edge_amp
Xdet amp_out cal ph_cal det_code0 det_code1 det_code2 det_code3 en det_out vdd vss edge_det

* CAPTURE FLOPS
* Sample k is clocked from phase k+1 through cap_delay, which is shorter by one phase spacing.
* Half a phase of the target is then a fixed 15.6 ps less a scaled delay, which keeps the
* devices-only chain within 2 ps of its tt offset against the mux and edge path at tt, ss and ff.
Xcap0 det_out capclk1 cap0 vdd vss capture_ff
Xcap1 det_out capclk2 cap1 vdd vss capture_ff
Xcap2 det_out capclk3 cap2 vdd vss capture_ff
Xcap3 det_out capclk4 cap3 vdd vss capture_ff
Xcap4 det_out capclk5 cap4 vdd vss capture_ff
Xcap5 det_out capclk6 cap5 vdd vss capture_ff
Xcap6 det_out capclk7 cap6 vdd vss capture_ff
Xcap7 det_out capclk0 cap7 vdd vss capture_ff

* ARRIVAL COUNTERS
* Falling line edges clock a ripple counter of three stages, rising ones a single stage, while
* count_en is high. The logic reads them after count_en has fallen.
Xgate amp_out count_en count_rst_n low_clk high_clk vdd vss count_gate
Xlow0 low_clk count_rst_n low0 low0_b vdd vss clk_div2
Xlow1 low0_b count_rst_n low1 low1_b vdd vss clk_div2
Xlow2 low1_b count_rst_n low2 low2_b vdd vss clk_div2
Xhigh0 high_clk count_rst_n high0 high0_b vdd vss clk_div2

* WIRE LOADS
* det_out runs to eight flops, so it carries four times the local load
Cw1 amp_out vss '0.15f*wire_scale*cap_scale'
Cw2 det_out vss '0.6f*wire_scale*cap_scale'
Cw3 low_clk vss '0.15f*wire_scale*cap_scale'
Cw4 high_clk vss '0.15f*wire_scale*cap_scale'
Cw5 low0_b vss '0.15f*wire_scale*cap_scale'
Cw6 low1_b vss '0.15f*wire_scale*cap_scale'
Cw7 low2_b vss '0.15f*wire_scale*cap_scale'
Cw8 high0_b vss '0.15f*wire_scale*cap_scale'
Cw9 low0 vss '0.15f*wire_scale*cap_scale'
Cw10 low1 vss '0.15f*wire_scale*cap_scale'
Cw11 low2 vss '0.15f*wire_scale*cap_scale'
Cw12 high0 vss '0.15f*wire_scale*cap_scale'
.ends
