edge path arrival counters: count_en's fall swept over 125 ps against a toggling preamble
.include header.spice
.include cells.spice
.include edgepath.sp

* Every burst frame of 1.5 ns clears the counters, opens count_en on the idle line 150 ps ahead of
* the first line edge, runs sixteen edges and shuts count_en. The shut slides by 7.8125 ps from one
* burst to the next, so seventeen bursts cover one period of each edge type (125 ps). A finer
* step with a shift sweeps a narrower span of the same period.
.param frame=1.5n topen=0.25n tstop=0.99n step=7.8125p shift=0

* SUPPLIES
* The replica's count gate has a supply of its own for its energy. The run starts from zero with
* the supplies ramped, because the operating point does not converge at ff.
Vcount vdd_count 0 PWL(0 0 50p 'vdd')
Vref vdd_ref 0 PWL(0 0 50p 'vdd')
Vgate vdd_gate 0 PWL(0 0 50p 'vdd')

* PREAMBLE AND REFERENCE
* Sixteen edges from 0.4 ns in every frame, falling crossings at 0.41 ns + n*125p
Vdata data_src 0 PWL(
+ 0p 0.60 400p 0.60 420p 0.45 462.5p 0.45 482.5p 0.60 525p 0.60 545p 0.45 587.5p 0.45 607.5p 0.60
+ 650p 0.60 670p 0.45 712.5p 0.45 732.5p 0.60 775p 0.60 795p 0.45 837.5p 0.45 857.5p 0.60 900p
+ 0.60 920p 0.45 962.5p 0.45 982.5p 0.60 1025p 0.60 1045p 0.45 1087.5p 0.45 1107.5p 0.60 1150p
+ 0.60 1170p 0.45 1212.5p 0.45 1232.5p 0.60 1275p 0.60 1295p 0.45 1337.5p 0.45 1357.5p 0.60 1500p
+ 0.60) r=0
Rdata data_src in 40
Vvref vref_src 0 0.525
Rvref vref_src vref_edge 1k
Ven en_src 0 PWL(0 0 0.05n 0 0.07n 'vdd')
Ren en_src en 100

* COUNTER CONTROLS
* Cleared from 0.05 ns and opened at topen in each frame. Frame n shuts count_en at
* tstop + shift + n*step.
Vrst rst_src 0 PULSE('vdd' 0 0.05n 20p 20p 0.1n 'frame')
Rrst rst_src count_rst_n 100
Vcen cen_src 0 PWL(
+ 0 0 'topen' 0 'topen+20p' 'vdd' 'tstop+shift' 'vdd' 'tstop+shift+20p' 0 '1*frame+topen' 0
+ '1*frame+topen+20p' 'vdd' '1*frame+tstop+shift+1*step' 'vdd' '1*frame+tstop+shift+1*step+20p' 0
+ '2*frame+topen' 0 '2*frame+topen+20p' 'vdd' '2*frame+tstop+shift+2*step' 'vdd'
+ '2*frame+tstop+shift+2*step+20p' 0 '3*frame+topen' 0 '3*frame+topen+20p' 'vdd'
+ '3*frame+tstop+shift+3*step' 'vdd' '3*frame+tstop+shift+3*step+20p' 0 '4*frame+topen' 0
+ '4*frame+topen+20p' 'vdd' '4*frame+tstop+shift+4*step' 'vdd' '4*frame+tstop+shift+4*step+20p' 0
+ '5*frame+topen' 0 '5*frame+topen+20p' 'vdd' '5*frame+tstop+shift+5*step' 'vdd'
+ '5*frame+tstop+shift+5*step+20p' 0 '6*frame+topen' 0 '6*frame+topen+20p' 'vdd'
+ '6*frame+tstop+shift+6*step' 'vdd' '6*frame+tstop+shift+6*step+20p' 0 '7*frame+topen' 0
+ '7*frame+topen+20p' 'vdd' '7*frame+tstop+shift+7*step' 'vdd' '7*frame+tstop+shift+7*step+20p' 0
+ '8*frame+topen' 0 '8*frame+topen+20p' 'vdd' '8*frame+tstop+shift+8*step' 'vdd'
+ '8*frame+tstop+shift+8*step+20p' 0 '9*frame+topen' 0 '9*frame+topen+20p' 'vdd'
+ '9*frame+tstop+shift+9*step' 'vdd' '9*frame+tstop+shift+9*step+20p' 0 '10*frame+topen' 0
+ '10*frame+topen+20p' 'vdd' '10*frame+tstop+shift+10*step' 'vdd'
+ '10*frame+tstop+shift+10*step+20p' 0 '11*frame+topen' 0 '11*frame+topen+20p' 'vdd'
+ '11*frame+tstop+shift+11*step' 'vdd' '11*frame+tstop+shift+11*step+20p' 0 '12*frame+topen' 0
+ '12*frame+topen+20p' 'vdd' '12*frame+tstop+shift+12*step' 'vdd'
+ '12*frame+tstop+shift+12*step+20p' 0 '13*frame+topen' 0 '13*frame+topen+20p' 'vdd'
+ '13*frame+tstop+shift+13*step' 'vdd' '13*frame+tstop+shift+13*step+20p' 0 '14*frame+topen' 0
+ '14*frame+topen+20p' 'vdd' '14*frame+tstop+shift+14*step' 'vdd'
+ '14*frame+tstop+shift+14*step+20p' 0 '15*frame+topen' 0 '15*frame+topen+20p' 'vdd'
+ '15*frame+tstop+shift+15*step' 'vdd' '15*frame+tstop+shift+15*step+20p' 0 '16*frame+topen' 0
+ '16*frame+topen+20p' 'vdd' '16*frame+tstop+shift+16*step' 'vdd'
+ '16*frame+tstop+shift+16*step+20p' 0)
Rcen cen_src count_en 100

* DETECTOR TRIM, CALIBRATION CLOCK AND CAPTURE CLOCKS HELD
Vcal cal_src 0 0
Rcal cal_src cal 100
Rphcal cal_src ph_cal 100
Vcode0 code0_src 0 0
Vcode1 code1_src 0 'vdd'
Vcode2 code2_src 0 'vdd'
Vcode3 code3_src 0 0
Rcode0 code0_src det_code0 100
Rcode1 code1_src det_code1 100
Rcode2 code2_src det_code2 100
Rcode3 code3_src det_code3 100
Vck ck_src 0 0
Rck ck_src capclk 100

* DEVICE UNDER TEST
Xcount in vref_edge en cal ph_cal det_code0 det_code1 det_code2 det_code3 capclk capclk capclk capclk capclk capclk capclk capclk
+ cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 count_en count_rst_n low0 low1 low2 high0 vdd_count 0 edgepath

* ENERGY REPLICA
* The same amplifier, detector, count gate and counters as the edge path, with the count gate
* alone on vdd_gate
Xamp_ref in vref_edge en amp_ref vdd_ref 0 edge_amp
Xdet_ref amp_ref cal ph_cal det_code0 det_code1 det_code2 det_code3 en det_ref vdd_ref 0 edge_det
Xgate_ref amp_ref count_en count_rst_n low_clk_ref high_clk_ref vdd_gate 0 count_gate
Xlow0_ref low_clk_ref count_rst_n rlow0 rlow0_b vdd_ref 0 clk_div2
Xlow1_ref rlow0_b count_rst_n rlow1 rlow1_b vdd_ref 0 clk_div2
Xlow2_ref rlow1_b count_rst_n rlow2 rlow2_b vdd_ref 0 clk_div2
Xhigh0_ref high_clk_ref count_rst_n rhigh0 rhigh0_b vdd_ref 0 clk_div2
Xcap_ref det_ref capclk rcap vdd_ref 0 capture_ff
Cr1 amp_ref 0 '0.15f*wire_scale*cap_scale'
Cr2 det_ref 0 '0.6f*wire_scale*cap_scale'
Cr3 low_clk_ref 0 '0.15f*wire_scale*cap_scale'
Cr4 high_clk_ref 0 '0.15f*wire_scale*cap_scale'
Cr5 rlow0_b 0 '0.15f*wire_scale*cap_scale'
Cr6 rlow1_b 0 '0.15f*wire_scale*cap_scale'
Cr7 rhigh0_b 0 '0.15f*wire_scale*cap_scale'

* LOGIC LOADS
Cl0 low0 0 1f
Cl1 low1 0 1f
Cl2 low2 0 1f
Ch0 high0 0 1f

.options method=gear
.control
set num_threads=1
tran 1p 25.5n 0 1p uic
meas tran vdd_end find v(vdd_count) at=1n

* WAVES FOR THE SWEEP CHECK
* python3 -m measure.counting RUNDIR reads sweep.dat
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sweep.dat v(in) v(count_en) v(count_rst_n) v(xcount.amp_out) v(xcount.low_clk) v(xcount.high_clk)
+ v(xcount.xlow0.m) v(xcount.xlow0.mq) v(xcount.xlow0.s) v(xcount.xlow0.q) v(low0) v(xcount.low0_b)
+ v(xcount.xlow1.m) v(xcount.xlow1.mq) v(xcount.xlow1.s) v(xcount.xlow1.q) v(low1) v(xcount.low1_b)
+ v(xcount.xlow2.m) v(xcount.xlow2.mq) v(xcount.xlow2.s) v(xcount.xlow2.q) v(low2) v(xcount.low2_b)
+ v(xcount.xhigh0.m) v(xcount.xhigh0.mq) v(xcount.xhigh0.s) v(xcount.xhigh0.q) v(high0) v(xcount.high0_b)

* DELAYS
* From the line crossing vref_edge to the gate output that clocks each counter, over the fifth
* edge of each type in the first burst, and from count_en to high_clk at the first opening. The
* clocks are paired with the edges by count, because the count delay passes two UI at ss with
* doubled wire loads. v(in) rises once at power-up and high_clk once at the opening.
let vhalf = vdd_end / 2
meas tran line_fall when v(in)=0.525 fall=5
meas tran clk_fall when v(xcount.low_clk)=vhalf rise=5
meas tran line_rise when v(in)=0.525 rise=6
meas tran clk_rise when v(xcount.high_clk)=vhalf rise=6
meas tran en_open when v(count_en)=vhalf rise=1
meas tran gate_open when v(xcount.high_clk)=vhalf rise=1 td=$&en_open
let count_delay_fall_ps = (clk_fall - line_fall) * 1e12
let count_delay_rise_ps = (clk_rise - line_rise) * 1e12
let gate_open_ps = (gate_open - en_open) * 1e12
print count_delay_fall_ps count_delay_rise_ps gate_open_ps

* COUNT GATE ENERGY
* Over every burst after the first
meas tran q_sweep integ i(vgate) from=1.5n to=25.5n
let gate_energy_burst_fj = -q_sweep * vdd_end / 16 * 1e15
print gate_energy_burst_fj
.endc
.end
