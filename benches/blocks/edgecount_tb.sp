edge path arrival counters: counts of a toggling preamble, delays, supply current
.include header.spice
.include cells.spice
.include edgepath.sp

.param tstart=1.5n ten=0.4n trst=0.8n topen=1.0n tstop='tstart+1623p' tclear=4.5n det_code=6

* SUPPLIES
* The second path holds its counters in reset on its own supply, so the difference of the two
* supply currents is what the counters draw. The run starts from zero with the supplies ramped,
* because the operating point does not converge at ff.
Vcount vdd_count 0 PWL(0 0 50p 'vdd')
Vidle vdd_idle 0 PWL(0 0 50p 'vdd')

* PREAMBLE AND REFERENCE
* Falling crossings at tstart + 10p + n*125p, rising ones 62.5p later
Vdata data_src 0 PULSE(0.60 0.45 'tstart' 20p 20p 42.5p 125p)
Rdata data_src in 40
Vvref vref_src 0 0.525
Rvref vref_src vref_edge 1k
Ven en_src 0 PWL(0 0 'ten' 0 'ten+20p' 'vdd')
Ren en_src en 100

* COUNTER CONTROLS
* count_en opens on the idle line and stops when the gate output falls about midway between the
* thirteenth rising crossing's count (46p after it at tt) and the next fall's (57p after it)
Vrst rst_src 0 PWL(0 0 'trst' 0 'trst+20p' 'vdd' 'tclear' 'vdd' 'tclear+20p' 0)
Rrst rst_src count_rst_n 100
Vcen cen_src 0 PWL(0 0 'topen' 0 'topen+20p' 'vdd' 'tstop' 'vdd' 'tstop+20p' 0)
Rcen cen_src count_en 100

* DETECTOR TRIM, CALIBRATION CLOCK AND CAPTURE CLOCKS HELD
Vcal cal_src 0 0
Rcal cal_src cal 100
Rphcal cal_src ph_cal 100
Vcode0 code0_src 0 'vdd*(det_code%2)'
Vcode1 code1_src 0 'vdd*(floor(det_code/2)%2)'
Vcode2 code2_src 0 'vdd*(floor(det_code/4)%2)'
Vcode3 code3_src 0 'vdd*(floor(det_code/8)%2)'
Rcode0 code0_src det_code0 100
Rcode1 code1_src det_code1 100
Rcode2 code2_src det_code2 100
Rcode3 code3_src det_code3 100
Vck ck_src 0 0
Rck ck_src capclk 100

* DEVICES UNDER TEST
Xcount in vref_edge en cal ph_cal det_code0 det_code1 det_code2 det_code3 capclk capclk capclk capclk capclk capclk capclk capclk
+ cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 count_en count_rst_n low0 low1 low2 high0 vdd_count 0 edgepath
Xidle in vref_edge en cal ph_cal det_code0 det_code1 det_code2 det_code3 capclk capclk capclk capclk capclk capclk capclk capclk
+ idle0 idle1 idle2 idle3 idle4 idle5 idle6 idle7 0 0 idle_low0 idle_low1 idle_low2 idle_high0 vdd_idle 0 edgepath

* LOGIC LOADS
Cl0 low0 0 1f
Cl1 low1 0 1f
Cl2 low2 0 1f
Ch0 high0 0 1f

.options method=gear
.control
set num_threads=1
tran 1p 5n 0 2p uic
meas tran vdd_end find v(vdd_count) at=1n
let vhalf = vdd_end / 2

* COUNTS
* Thirteen lows and thirteen highs pass while count_en is high, and opening the gate on the
* idle line adds one high: low = 5 and high0 = 0 once the gate is shut, and zero after the clear
meas tran low0_end find v(low0) at=4.4n
meas tran low1_end find v(low1) at=4.4n
meas tran low2_end find v(low2) at=4.4n
meas tran high0_end find v(high0) at=4.4n
meas tran low0_mid find v(low0) at=3.5n
meas tran low2_mid find v(low2) at=3.5n
meas tran low_cleared find v(low0) at=4.9n
meas tran high0_open find v(high0) at=1.3n
let low_count = (low0_end gt vhalf) + 2 * (low1_end gt vhalf) + 4 * (low2_end gt vhalf)
let high_parity = high0_end gt vhalf
let held = (low0_mid gt vhalf) eq (low0_end gt vhalf) and (low2_mid gt vhalf) eq (low2_end gt vhalf)
let cleared = low_cleared lt vhalf
let open_counted = high0_open gt vhalf
print low_count high_parity held cleared open_counted

* DELAYS
* From the line crossing vref_edge to the gate output that clocks each counter, over the fifth
* low, and from count_en to the gate outputs at both ends of the window
meas tran line_fall when v(in)=0.525 fall=5
meas tran clk_fall when v(xcount.low_clk)=vhalf rise=1 td=$&line_fall
meas tran line_rise when v(in)=0.525 rise=5
meas tran clk_rise when v(xcount.high_clk)=vhalf rise=1 td=$&line_rise
meas tran en_open when v(count_en)=vhalf rise=1
meas tran gate_open when v(xcount.high_clk)=vhalf rise=1 td=$&en_open
meas tran en_stop when v(count_en)=vhalf fall=1
meas tran gate_stop when v(xcount.high_clk)=vhalf fall=1 td=$&en_stop
let count_delay_fall_ps = (clk_fall - line_fall) * 1e12
let count_delay_rise_ps = (clk_rise - line_rise) * 1e12
let gate_open_ps = (gate_open - en_open) * 1e12
let gate_stop_ps = (gate_stop - en_stop) * 1e12
print count_delay_fall_ps count_delay_rise_ps gate_open_ps gate_stop_ps

* SUPPLY CURRENT OF THE COUNTERS WHILE THEY COUNT
meas tran i_count avg i(vcount) from=1.5n to=3.12n
meas tran i_idle avg i(vidle) from=1.5n to=3.12n
let counter_current_ua = (i_idle - i_count) * 1e6
print counter_current_ua
.endc
.end
