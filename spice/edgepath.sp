.subckt edgepath in vref_edge en cal ph_cal det_code0 det_code1 det_code2 det_code3 capclk0 capclk1 capclk2 capclk3 capclk4 capclk5 capclk6 capclk7 cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 vdd vss

* AMPLIFIER AND DETECTOR
Xamp in vref_edge en amp_out vdd vss edge_amp
Xdet amp_out cal ph_cal det_code0 det_code1 det_code2 det_code3 en det_out vdd vss edge_det

* CAPTURE FLOPS
Xcap0 det_out capclk0 cap0 vdd vss capture_ff
Xcap1 det_out capclk1 cap1 vdd vss capture_ff
Xcap2 det_out capclk2 cap2 vdd vss capture_ff
Xcap3 det_out capclk3 cap3 vdd vss capture_ff
Xcap4 det_out capclk4 cap4 vdd vss capture_ff
Xcap5 det_out capclk5 cap5 vdd vss capture_ff
Xcap6 det_out capclk6 cap6 vdd vss capture_ff
Xcap7 det_out capclk7 cap7 vdd vss capture_ff

* WIRE LOADS
* det_out runs to eight flops, so it carries four times the local load
Cw1 amp_out vss '0.15f*wire_scale*cap_scale'
Cw2 det_out vss '0.6f*wire_scale*cap_scale'
.ends
