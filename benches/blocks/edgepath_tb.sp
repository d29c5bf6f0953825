edge path block bench: toggling preamble, eight capture phases, capture_ff aperture
.include header.spice
.include cells.spice
.include edgepath.sp

.param tstart=1n ten=2.25n tsetup=4n det_code=6

* SUPPLIES
* Both supplies ramp from zero and the run starts from rest, because the operating point
* fails at ss and at ff when cold (gmin and source stepping both give up).
Vdut vdd_dut 0 PWL(0 0 50p 'vdd')
Vaux vdd_aux 0 PWL(0 0 50p 'vdd')

* PREAMBLE AND REFERENCE
* Falling crossings at tstart + 10p + n*125p, rising ones 62.5p later
Vdata data_src 0 PULSE(0.60 0.45 'tstart' 20p 20p 42.5p 125p)
Rdata data_src in 40
Vvref vref_src 0 0.525
Rvref vref_src vref_edge 1k
Ven en_src 0 PWL(0 0 'ten' 0 'ten+20p' 'vdd')
Ren en_src en 100

* DETECTOR TRIM AND CALIBRATION CLOCK
Vcal cal_src 0 0
Rcal cal_src cal 100
Vphcal phcal_src 0 PULSE(0 'vdd' 'tstart-6p' 12p 12p 50.5p 125p)
Rphcal phcal_src ph_cal 100
Vcode0 code0_src 0 'vdd*(det_code%2)'
Vcode1 code1_src 0 'vdd*(floor(det_code/2)%2)'
Vcode2 code2_src 0 'vdd*(floor(det_code/4)%2)'
Vcode3 code3_src 0 'vdd*(floor(det_code/8)%2)'
Rcode0 code0_src det_code0 100
Rcode1 code1_src det_code1 100
Rcode2 code2_src det_code2 100
Rcode3 code3_src det_code3 100

* CAPTURE CLOCKS
* Clocks stay low until tstart, standing in for the gating upstream of the flops
Vck0 ck0_src 0 PULSE(0 'vdd' 'tstart-6p+0*15.625p' 12p 12p 50.5p 125p)
Vck1 ck1_src 0 PULSE(0 'vdd' 'tstart-6p+1*15.625p' 12p 12p 50.5p 125p)
Vck2 ck2_src 0 PULSE(0 'vdd' 'tstart-6p+2*15.625p' 12p 12p 50.5p 125p)
Vck3 ck3_src 0 PULSE(0 'vdd' 'tstart-6p+3*15.625p' 12p 12p 50.5p 125p)
Vck4 ck4_src 0 PULSE(0 'vdd' 'tstart-6p+4*15.625p' 12p 12p 50.5p 125p)
Vck5 ck5_src 0 PULSE(0 'vdd' 'tstart-6p+5*15.625p' 12p 12p 50.5p 125p)
Vck6 ck6_src 0 PULSE(0 'vdd' 'tstart-6p+6*15.625p' 12p 12p 50.5p 125p)
Vck7 ck7_src 0 PULSE(0 'vdd' 'tstart-6p+7*15.625p' 12p 12p 50.5p 125p)
Rck0 ck0_src capclk0 100
Rck1 ck1_src capclk1 100
Rck2 ck2_src capclk2 100
Rck3 ck3_src capclk3 100
Rck4 ck4_src capclk4 100
Rck5 ck5_src capclk5 100
Rck6 ck6_src capclk6 100
Rck7 ck7_src capclk7 100

* DEVICE UNDER TEST
Xdut in vref_edge en cal ph_cal det_code0 det_code1 det_code2 det_code3 capclk0 capclk1 capclk2 capclk3 capclk4 capclk5 capclk6 capclk7
+ cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 0 0 low0 low1 low2 high0 vdd_dut 0 edgepath

* LOGIC LOADS ON THE CAPTURED BITS
Cq0 cap0 0 1f
Cq1 cap1 0 1f
Cq2 cap2 0 1f
Cq3 cap3 0 1f
Cq4 cap4 0 1f
Cq5 cap5 0 1f
Cq6 cap6 0 1f
Cq7 cap7 0 1f

* CAPTURE_FF APERTURE
* Each flop sees one data edge at tsetup + offset against the clock edge at tsetup
Vcks cks_src 0 PULSE(0 'vdd' 'tsetup-6p-1n' 12p 12p 50.5p 125p)
Rcks cks_src cks 100
.subckt aperture_pair clk vdd qr qf params: offset=0
Vr dr_src 0 PWL(0 0 'tsetup+offset-5p' 0 'tsetup+offset+5p' 'vdd')
Vf df_src 0 PWL(0 'vdd' 'tsetup+offset-5p' 'vdd' 'tsetup+offset+5p' 0)
Rr dr_src dr 100
Rf df_src df 100
Xr dr clk qr vdd 0 capture_ff
Xf df clk qf vdd 0 capture_ff
.ends
* Positive offsets put the data edge after the clock crossing
Xa0 cks vdd_aux qr0 qf0 aperture_pair offset=-4p
Xa1 cks vdd_aux qr1 qf1 aperture_pair offset=0
Xa2 cks vdd_aux qr2 qf2 aperture_pair offset=2p
Xa3 cks vdd_aux qr3 qf3 aperture_pair offset=4p
Xa4 cks vdd_aux qr4 qf4 aperture_pair offset=6p
Xa5 cks vdd_aux qr5 qf5 aperture_pair offset=8p
Xa6 cks vdd_aux qr6 qf6 aperture_pair offset=10p
Xa7 cks vdd_aux qr7 qf7 aperture_pair offset=12p
Xa8 cks vdd_aux qr8 qf8 aperture_pair offset=16p
Cqr0 qr0 0 1f
Cqr1 qr1 0 1f
Cqr2 qr2 0 1f
Cqr3 qr3 0 1f
Cqr4 qr4 0 1f
Cqr5 qr5 0 1f
Cqr6 qr6 0 1f
Cqr7 qr7 0 1f
Cqr8 qr8 0 1f
Cqf0 qf0 0 1f
Cqf1 qf1 0 1f
Cqf2 qf2 0 1f
Cqf3 qf3 0 1f
Cqf4 qf4 0 1f
Cqf5 qf5 0 1f
Cqf6 qf6 0 1f
Cqf7 qf7 0 1f
Cqf8 qf8 0 1f

.options method=gear
.control
set num_threads=1
tran 1p 5.25n uic
let vsupply = vdd_dut[length(vdd_dut) - 1]
let vhalf = vsupply / 2
let dv = v(in) - v(vref_edge)

* EDGE DELAY AND PULSE WIDTH
meas tran tin_fall when dv=0 fall=1 td=3.5n
meas tran tin_rise when dv=0 rise=1 td=3.5n
* T_EDGE passes one UI at ss, so skip the fall left by the previous transition
let tnext_fall = tin_fall + 30p
let tnext_rise = tin_rise + 30p
meas tran tdet_fall1 when v(xdut.det_out)=vhalf fall=1 td=$&tnext_fall
meas tran tdet_rise1 when v(xdut.det_out)=vhalf rise=1 td=$&tdet_fall1
meas tran tdet_fall2 when v(xdut.det_out)=vhalf fall=1 td=$&tnext_rise
meas tran tdet_rise2 when v(xdut.det_out)=vhalf rise=1 td=$&tdet_fall2
let t_edge_fall_ps = (tdet_fall1 - tin_fall) * 1e12
let t_edge_rise_ps = (tdet_fall2 - tin_rise) * 1e12
let pulse_after_fall_ps = (tdet_rise1 - tdet_fall1) * 1e12
let pulse_after_rise_ps = (tdet_rise2 - tdet_fall2) * 1e12
print t_edge_rise_ps t_edge_fall_ps pulse_after_rise_ps pulse_after_fall_ps

* SUPPLY CURRENT
meas tran i_idle avg i(vdut) from=0.2n to=0.95n
meas tran i_en_low avg i(vdut) from=1.25n to=2.25n
meas tran i_en_high avg i(vdut) from=3.25n to=5.25n
let p_idle_uw = -i_idle * vsupply * 1e6
let p_en_low_uw = -i_en_low * vsupply * 1e6
let p_en_high_uw = -i_en_high * vsupply * 1e6
print p_idle_uw p_en_low_uw p_en_high_uw

* ACTIVITY WITH EN LOW
meas tran amp_lo min v(xdut.amp_out) from=1.25n to=2.25n
meas tran amp_hi max v(xdut.amp_out) from=1.25n to=2.25n
meas tran det_lo min v(xdut.det_out) from=1.25n to=2.25n
meas tran det_hi max v(xdut.det_out) from=1.25n to=2.25n
let amp_swing_en_low = amp_hi - amp_lo
let det_swing_en_low = det_hi - det_lo
let cap_swing_en_low = 0
foreach i 0 1 2 3 4 5 6 7
  meas tran qlo min v(cap$i) from=1.25n to=2.25n
  meas tran qhi max v(cap$i) from=1.25n to=2.25n
  let cap_swing_en_low = max(cap_swing_en_low, qhi - qlo)
end
print amp_swing_en_low det_swing_en_low cap_swing_en_low

* SNAPSHOTS
* Read just after phase 7 has resolved and before phase 0 resolves again
foreach k 20 21 22 23 24 25
  let tread = 1n + $k * 125p + 7 * 15.625p + 65p
  foreach i 0 1 2 3 4 5 6 7
    meas tran qv find v(cap$i) at=$&tread
    let b$i = qv gt vhalf
  end
  echo "snapshot_cycle$k = $&b0$&b1$&b2$&b3$&b4$&b5$&b6$&b7"
end

* APERTURE
compose offset_ps values -4 0 2 4 6 8 10 12 16
foreach j 0 1 2 3 4 5 6 7 8
  meas tran qv find v(qr$j) at=4.11n
  let rise_caught = qv gt vhalf
  meas tran qv find v(qf$j) at=4.11n
  let fall_caught = qv lt vhalf
  let offset = offset_ps[$j]
  echo "aperture offset_ps = $&offset rise_caught = $&rise_caught fall_caught = $&fall_caught"
end
meas tran clk_to_q trig v(cks) val=vhalf rise=1 td=3.99n targ v(qr0) val=vhalf rise=1 td=3.99n
set filetype=ascii
write edgepath_tb.raw v(in) v(en) v(xdut.amp_out) v(xdut.det_out) v(capclk0) v(cap0) v(cap1) v(cap2) v(cap3) v(cap4) v(cap5) v(cap6) v(cap7) v(cks)
.endc
.end
