transmit path, PRBS7 into 40 ohm and 250 fF
.include header.spice
.include cells.spice
.include clkpath.sp
.include txpath.sp
.include legs.sp

* SUPPLIES
vvss vss 0 0
vvdd vdd 0 {vdd}
vvdd_clk vdd_clk 0 {vdd}
vvddq vddq 0 {vdd}

* CLOCK PATH
* The serialiser runs on the clock path's own ph0o, ph4o, clk4g and clk2g, loaded as in
* the slice. rst_n is released in a ph0 low phase, so clk2g first rises on the fourth
* ph0 edge after it (960 to 1020 ps over the corners) and then every 500 ps.
vck0 ck0_src 0 pulse(0 {vdd} 119p 12p 12p 50.5p 125p)
vck90 ck90_src 0 pulse(0 {vdd} 150.25p 12p 12p 50.5p 125p)
rck0 ck0_src ck0 100
rck90 ck90_src ck90 100
vrst rst_src 0 pwl(0 0 505p 0 520p {vdd})
rrst rst_src rst_n 100
vsel0 sel0_src 0 {vdd}
rsel0 sel0_src sel0 100
rsel1 sel1 0 100
rsel2 sel2 0 100
rsel3 sel3 0 100
rsel4 sel4 0 100
rsel5 sel5 0 100
rsel6 sel6 0 100
rsel7 sel7 0 100
xclock ck0 ck90 rst_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 clk_even clk_odd ph0 ph4
+ capclk0 capclk1 capclk2 capclk3 capclk4 capclk5 capclk6 capclk7 clk4g clk2g clk1g vdd_clk vss clkpath

* RECEIVE SIDE CLOCK LOADS
* Clock pins of the slice's receive path, edge path and logic, each an inverter with the
* pin's fins summed over the slice and written out (ngspice leaves OSDI transistors at one
* under m on a subcircuit instance), except the receive flops on ph0 and ph4, which are real retime_ff cells because the
* ser_final pair must see their exact load. The clock path and these loads run from
* vdd_clk, so that the energy figures cover the transmit path alone.
.subckt clock_sink in vdd vss pfin=2 nfin=2
n1 out in vdd vdd pmos_rvt l=20n nfin=pfin
n2 out in vss vss nmos_rvt l=20n nfin=nfin
c1 out vss '0.15f*wire_scale*cap_scale'
.ends
.subckt clock_sink_slvt in vdd vss pfin=2 nfin=2
n1 out in vdd vdd pmos_slvt l=20n nfin=pfin
n2 out in vss vss nmos_slvt l=20n nfin=nfin
c1 out vss '0.15f*wire_scale*cap_scale'
.ends
xrx_even clk_even vdd_clk vss clock_sink pfin=45 nfin=101
xcal_even clk_even vdd_clk vss clock_sink_slvt pfin=2 nfin=2
xrx_odd clk_odd vdd_clk vss clock_sink pfin=45 nfin=101
xrx_ph0a vss ph0 rx_ph0a vdd_clk vss retime_ff
xrx_ph0b vss ph0 rx_ph0b vdd_clk vss retime_ff
xrx_ph4a vss ph4 rx_ph4a vdd_clk vss retime_ff
xrx_ph4b vss ph4 rx_ph4b vdd_clk vss retime_ff
xrx_ph4c vss ph4 rx_ph4c vdd_clk vss retime_ff
xrx_ph4d vss ph4 rx_ph4d vdd_clk vss retime_ff
xrx_ph4e vss ph4 rx_ph4e vdd_clk vss retime_ff
xrx_ph4f vss ph4 rx_ph4f vdd_clk vss retime_ff
xrx_4g clk4g vdd_clk vss clock_sink pfin=40 nfin=40
xrx_2g clk2g vdd_clk vss clock_sink pfin=40 nfin=40
xlogic_2g clk2g vdd_clk vss clock_sink pfin=3 nfin=3
xlogic_1g clk1g vdd_clk vss clock_sink pfin=3 nfin=3
xcap0 capclk0 vdd_clk vss clock_sink pfin=4 nfin=2
xcap1 capclk1 vdd_clk vss clock_sink pfin=4 nfin=2
xcap2 capclk2 vdd_clk vss clock_sink pfin=4 nfin=2
xcap3 capclk3 vdd_clk vss clock_sink pfin=4 nfin=2
xcap4 capclk4 vdd_clk vss clock_sink pfin=4 nfin=2
xcap5 capclk5 vdd_clk vss clock_sink pfin=4 nfin=2
xcap6 capclk6 vdd_clk vss clock_sink pfin=4 nfin=2
xcap7 capclk7 vdd_clk vss clock_sink pfin=4 nfin=2
cw_even clk_even vss '0.15f*wire_scale*cap_scale'
cw_odd clk_odd vss '0.15f*wire_scale*cap_scale'
cw_ph0 ph0 vss '0.15f*wire_scale*cap_scale'
cw_ph4 ph4 vss '0.15f*wire_scale*cap_scale'
cw_clk4g clk4g vss '0.15f*wire_scale*cap_scale'
cw_clk2g clk2g vss '0.15f*wire_scale*cap_scale'
cw_clk1g clk1g vss '0.15f*wire_scale*cap_scale'
cw_capclk0 capclk0 vss '0.15f*wire_scale*cap_scale'
cw_capclk1 capclk1 vss '0.15f*wire_scale*cap_scale'
cw_capclk2 capclk2 vss '0.15f*wire_scale*cap_scale'
cw_capclk3 capclk3 vss '0.15f*wire_scale*cap_scale'
cw_capclk4 capclk4 vss '0.15f*wire_scale*cap_scale'
cw_capclk5 capclk5 vss '0.15f*wire_scale*cap_scale'
cw_capclk6 capclk6 vss '0.15f*wire_scale*cap_scale'
cw_capclk7 capclk7 vss '0.15f*wire_scale*cap_scale'

* DATA, A NEW WORD EVERY 500 PS FROM 1045 PS
* Each word changes 25 to 85 ps after a clk2g rising edge, and the 8:4 stage captures
* it on the falling edge.
vd0 d0_src 0 pwl(0 {1*vdd} 1045p {1*vdd} 1065p {0*vdd} 2545p {0*vdd} 2565p {1*vdd} 3045p {1*vdd} 3065p {0*vdd} 3545p {0*vdd} 3565p {1*vdd} 4045p {1*vdd} 4065p {0*vdd} 5045p {0*vdd} 5065p {1*vdd})
rd0 d0_src d0 1k
vd1 d1_src 0 pwl(0 {1*vdd} 1045p {1*vdd} 1065p {0*vdd} 2545p {0*vdd} 2565p {1*vdd} 3045p {1*vdd} 3065p {0*vdd} 3545p {0*vdd} 3565p {1*vdd} 4545p {1*vdd} 4565p {0*vdd} 6545p {0*vdd} 6565p {1*vdd})
rd1 d1_src d1 1k
vd2 d2_src 0 pwl(0 {1*vdd} 1045p {1*vdd} 1065p {0*vdd} 2045p {0*vdd} 2065p {1*vdd} 4545p {1*vdd} 4565p {0*vdd} 5045p {0*vdd} 5065p {1*vdd})
rd2 d2_src d2 1k
vd3 d3_src 0 pwl(0 {1*vdd} 1045p {1*vdd} 1065p {0*vdd} 2545p {0*vdd} 2565p {1*vdd} 3045p {1*vdd} 3065p {0*vdd} 4045p {0*vdd} 4065p {1*vdd} 4545p {1*vdd} 4565p {0*vdd} 6545p {0*vdd} 6565p {1*vdd})
rd3 d3_src d3 1k
vd4 d4_src 0 pwl(0 {1*vdd} 1045p {1*vdd} 1065p {0*vdd} 1545p {0*vdd} 1565p {1*vdd} 2545p {1*vdd} 2565p {0*vdd} 3045p {0*vdd} 3065p {1*vdd})
rd4 d4_src d4 1k
vd5 d5_src 0 pwl(0 {1*vdd} 1045p {1*vdd} 1065p {0*vdd} 1545p {0*vdd} 1565p {1*vdd} 2045p {1*vdd} 2065p {0*vdd} 3045p {0*vdd} 3065p {1*vdd} 3545p {1*vdd} 3565p {0*vdd} 4045p {0*vdd} 4065p {1*vdd} 5045p {1*vdd} 5065p {0*vdd} 6545p {0*vdd} 6565p {1*vdd})
rd5 d5_src d5 1k
vd6 d6_src 0 pwl(0 {1*vdd} 1545p {1*vdd} 1565p {0*vdd} 2545p {0*vdd} 2565p {1*vdd} 3045p {1*vdd} 3065p {0*vdd} 3545p {0*vdd} 3565p {1*vdd} 4045p {1*vdd} 4065p {0*vdd} 4545p {0*vdd} 4565p {1*vdd})
rd6 d6_src d6 1k
vd7 d7_src 0 pwl(0 {1*vdd} 1045p {1*vdd} 1065p {0*vdd} 4045p {0*vdd} 4065p {1*vdd} 4545p {1*vdd} 4565p {0*vdd} 6545p {0*vdd} 6565p {1*vdd})
rd7 d7_src d7 1k

* IMPEDANCE CODES
vpdc0 pdc0_src 0 {0*vdd}
rpdc0 pdc0_src pdc0 1k
vpdc1 pdc1_src 0 {0*vdd}
rpdc1 pdc1_src pdc1 1k
vpdc2 pdc2_src 0 {0*vdd}
rpdc2 pdc2_src pdc2 1k
vpdc3 pdc3_src 0 {1*vdd}
rpdc3 pdc3_src pdc3 1k
vpdc4 pdc4_src 0 {1*vdd}
rpdc4 pdc4_src pdc4 1k
vpdc5 pdc5_src 0 {0*vdd}
rpdc5 pdc5_src pdc5 1k
vpuc0 puc0_src 0 {0*vdd}
rpuc0 puc0_src puc0 1k
vpuc1 puc1_src 0 {0*vdd}
rpuc1 puc1_src puc1 1k
vpuc2 puc2_src 0 {0*vdd}
rpuc2 puc2_src puc2 1k
vpuc3 puc3_src 0 {1*vdd}
rpuc3 puc3_src puc3 1k
vpuc4 puc4_src 0 {1*vdd}
rpuc4 puc4_src puc4 1k
vpuc5 puc5_src 0 {0*vdd}
rpuc5 puc5_src puc5 1k

* FAR END, 40 OHM TO VDDQ AND 250 FF
rterm pad vddq 40
cterm pad 0 250f

xtx d0 d1 d2 d3 d4 d5 d6 d7 clk2g clk4g ph0 ph4 pdc0 pdc1 pdc2 pdc3 pdc4 pdc5
+ puc0 puc1 puc2 puc3 puc4 puc5 pad vddq vdd vss txpath

* The operating point does not converge, so the run starts from zero and two idle words settle
* the latches before the first PRBS bit.
.tran 1p 7280p uic
.options method=gear

.control
set num_threads=1
run

* SENT BITS, EARLIEST FIRST
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0
let ui = 62.5e-12
let vref = 0.75*v(vddq)[0]
let half_vdd = v(vdd)[0]/2

* LATENCY FROM THE CLK2G EDGE THAT LAUNCHES THE WORD
* The first PRBS bit is a zero after idle ones, so the first falling crossing starts bit 0.
meas tran pad_first when v(pad)=$&vref fall=1 td=1045p
meas tran launch_edge when v(clk2g)=$&half_vdd rise=1 td=900p
let latency_ps = (pad_first - launch_edge)*1e12
let first = pad_first

* CROSSINGS OF THE REFERENCE
let count = 0
let early = 1
let late = -1
let crossing = 1
let previous = 0
while crossing lt 200
  let tc = 0
  meas tran tc when v(pad)=$&vref cross=$&crossing
  if tc le previous
    break
  end
  let previous = tc
  if tc gt first + ui
    if tc lt first + 63.5*ui
      let phase = (tc - first)/ui - floor((tc - first)/ui + 0.5)
      if phase lt early
        let early = phase
      end
      if phase gt late
        let late = phase
      end
      let count = count + 1
    end
  end
  if tc gt first + 63.5*ui
    break
  end
  let crossing = crossing + 1
end
let crossings = count
let eye_width_ui = 1 - (late - early)

* BITS AT THE EYE CENTRE
let centre = first + (0.5 + (early + late)/2)*ui
let errors = 0
let low_max = 0
let high_min = 1
let bit = 0
while bit lt 64
  let when = centre + bit*ui
  meas tran level find v(pad) at=$&when
  let got = level gt vref
  if got ne sent[$&bit]
    let errors = errors + 1
  end
  if sent[$&bit] gt 0.5
    if level lt high_min
      let high_min = level
    end
  else
    if level gt low_max
      let low_max = level
    end
  end
  let bit = bit + 1
end
let bit_errors = errors
let bits_checked = bit
let eye_height_mv = (high_min - low_max)*1000

* BITS AT THE SER_FINAL OUTPUT
* The serialiser is checked on its own output as well, so that a driver or code
* problem at the pad cannot hide or mimic a serialiser error.
meas tran serial_first when v(xtx.serial)=$&half_vdd fall=1 td=1045p
let serial_errors = 0
let bit = 0
while bit lt 64
  let when = serial_first + (bit + 0.5)*ui
  meas tran slevel find v(xtx.serial) at=$&when
  let got = slevel gt half_vdd
  if got ne sent[$&bit]
    let serial_errors = serial_errors + 1
  end
  let bit = bit + 1
end
let serial_bit_errors = serial_errors
print serial_bit_errors

* ENERGY OVER THE 64 BITS, FAR-END TERMINATION INCLUDED
let stop = first + 64*ui
meas tran q_vdd integ i(vvdd) from=$&first to=$&stop
meas tran q_vddq integ i(vvddq) from=$&first to=$&stop
let energy_pj_per_bit = -(q_vdd + q_vddq)*v(vdd)[0]/64*1e12
let vdd_pj_per_bit = -q_vdd*v(vdd)[0]/64*1e12
let vddq_pj_per_bit = -q_vddq*v(vdd)[0]/64*1e12

* DUTY-CYCLE DISTORTION ON THE CLOCK PATTERN AFTER THE PRBS
let start = first + 66*ui
let half = v(vdd)[0]/2
let high = 0
let low = 0
let mark = start
let period = 0
while period lt 4
  meas tran rising when v(xtx.serial)=$&half rise=1 td=$&mark
  meas tran falling when v(xtx.serial)=$&half fall=1 td=$&rising
  meas tran next when v(xtx.serial)=$&half rise=1 td=$&falling
  meas tran pad_rising when v(pad)=$&vref rise=1 td=$&mark
  meas tran pad_falling when v(pad)=$&vref fall=1 td=$&pad_rising
  meas tran pad_next when v(pad)=$&vref rise=1 td=$&pad_falling
  let high = high + falling - rising
  let low = low + next - falling
  let pad_high = pad_falling - pad_rising
  let pad_low = pad_next - pad_falling
  let mark = next
  let period = period + 1
end
let dcd_serial_ps = abs(high - low)/8*1e12
let dcd_pad_ps = abs(pad_high - pad_low)/2*1e12

* STAGE TIMING
* Every latch of the serialiser is timed against the clock edge that closes it, over the
* PRBS and the clock pattern. Setup runs from the last mid-supply crossing of the latch
* output to that edge and is negative when the output still moves after it. The output is
* taken rather than the latch node because each mux selects a0 and a1 on the edge that
* closes their latches. Hold runs from the edge to the next change at the latch input.
* ser_final is timed on its delayed internal clock.
set latch = ( xq04.a0 xq04.b1 xq26.a0 xq26.b1 xq15.a0 xq15.b1 xq37.a0 xq37.b1 xq04.a1 xq26.a1 xq15.a1 xq37.a1 xeven.a0 xeven.b1 xodd.a0 xodd.b1 xeven.a1 xodd.a1 xfinal.a0 xfinal.b1 xfinal.a1 )
set input = ( d0 d4 d2 d6 d1 d5 d3 d7 xtx.xq04.b1 xtx.xq26.b1 xtx.xq15.b1 xtx.xq37.b1 xtx.q04 xtx.q26 xtx.q15 xtx.q37 xtx.xeven.b1 xtx.xodd.b1 xtx.even xtx.odd xtx.xfinal.b1 )
set clock = ( clk2g clk2g clk2g clk2g clk2g clk2g clk2g clk2g clk2g clk2g clk2g clk2g clk4g clk4g clk4g clk4g clk4g clk4g xtx.xfinal.clk_late xtx.xfinal.clk_late xtx.xfinal.clk_late )
set closing = ( fall fall fall fall fall fall fall fall rise rise rise rise fall fall fall fall rise rise rise rise fall )
set opening = ( rise rise rise rise rise rise rise rise fall fall fall fall rise rise rise rise fall fall fall fall rise )
set group = ( 1 1 1 1 1 1 1 1 2 2 2 2 3 3 3 3 4 4 5 5 6 )
let clock_period = vector(7)
let clock_period[1] = 500e-12
let clock_period[2] = 500e-12
let clock_period[3] = 250e-12
let clock_period[4] = 250e-12
let clock_period[5] = 125e-12
let clock_period[6] = 125e-12
let setup = vector(7)*0 + 1
let hold = vector(7)*0 + 1
let setup_seen = vector(7)*0
let hold_seen = vector(7)*0
let window_start = 1500e-12
let window_stop = 6600e-12
let sim_end = time[length(time) - 1]
let j = 1
while j le 21
  set node = xtx.$latch[$&j]
  set data = $input[$&j]
  set clk = $clock[$&j]
  set close = $closing[$&j]
  set open = $opening[$&j]
  let g = $group[$&j]
  let t = clock_period[g]

  * setup at the latch node
  let from = window_start
  while from lt window_stop
    meas tran top max v($node) from=$&from to=$&sim_end
    meas tran bottom min v($node) from=$&from to=$&sim_end
    if top lt half_vdd
      break
    end
    if bottom gt half_vdd
      break
    end
    meas tran x when v($node)=$&half_vdd cross=1 td=$&from
    if x gt window_stop
      break
    end
    let from = x + 0.1e-12
    let next_close = 0
    let next_open = 0
    meas tran next_close when v($clk)=$&half_vdd $close=1 td=$&x
    meas tran next_open when v($clk)=$&half_vdd $open=1 td=$&x
    if next_close gt x
      if next_close lt next_open
        let slack = next_close - x
      else
        let before = x - t
        meas tran last_close when v($clk)=$&half_vdd $close=1 td=$&before
        let slack = last_close - x
      end
      if slack lt setup[g]
        let setup[g] = slack
      end
      let setup_seen[g] = setup_seen[g] + 1
    end
  end

  * hold at the latch input
  let from = window_start
  while from lt window_stop
    meas tran top max v($data) from=$&from to=$&sim_end
    meas tran bottom min v($data) from=$&from to=$&sim_end
    if top lt half_vdd
      break
    end
    if bottom gt half_vdd
      break
    end
    meas tran y when v($data)=$&half_vdd cross=1 td=$&from
    if y gt window_stop
      break
    end
    let from = y + 0.1e-12
    let before = y - t
    meas tran last_close when v($clk)=$&half_vdd $close=1 td=$&before
    if last_close lt y
      if y - last_close lt hold[g]
        let hold[g] = y - last_close
      end
      let hold_seen[g] = hold_seen[g] + 1
    end
  end
  let j = j + 1
end

* A latch group that never switched has no timing, so its figures are left undefined.
let g = 1
while g le 6
  if setup_seen[g] eq 0
    let setup[g] = -1
  end
  if hold_seen[g] eq 0
    let hold[g] = -1
  end
  let g = g + 1
end
let q84_setup_ps = setup[1]*1e12
let q84_hold_ps = hold[1]*1e12
let q84_mid_setup_ps = setup[2]*1e12
let q84_mid_hold_ps = hold[2]*1e12
let q42_setup_ps = setup[3]*1e12
let q42_hold_ps = hold[3]*1e12
let q42_mid_setup_ps = setup[4]*1e12
let q42_mid_hold_ps = hold[4]*1e12
let final_setup_ps = setup[5]*1e12
let final_hold_ps = hold[5]*1e12
let final_mid_setup_ps = setup[6]*1e12
let final_mid_hold_ps = hold[6]*1e12

* 4:2 DATA AND CAPTURE CLOCK AFTER PH0
let early42 = 1
let late42 = -1
foreach data xtx.even xtx.odd
  let from = window_start
  while from lt window_stop
    meas tran top max v($data) from=$&from to=$&sim_end
    meas tran bottom min v($data) from=$&from to=$&sim_end
    if top lt half_vdd
      break
    end
    if bottom gt half_vdd
      break
    end
    meas tran y when v($data)=$&half_vdd cross=1 td=$&from
    if y gt window_stop
      break
    end
    let from = y + 0.1e-12
    let before = y - 125e-12
    meas tran last_ph0 when v(ph0)=$&half_vdd rise=1 td=$&before
    let after = y - last_ph0
    if after lt early42
      let early42 = after
    end
    if after gt late42
      let late42 = after
    end
  end
end
let data42_after_ph0_min_ps = early42*1e12
let data42_after_ph0_max_ps = late42*1e12
meas tran ph0_edge when v(ph0)=$&half_vdd rise=1 td=$&window_start
meas tran late_edge when v(xtx.xfinal.clk_late)=$&half_vdd rise=1 td=$&ph0_edge
let capture_after_ph0_ps = (late_edge - ph0_edge)*1e12
print data42_after_ph0_min_ps data42_after_ph0_max_ps capture_after_ph0_ps
print q84_setup_ps q84_hold_ps q84_mid_setup_ps q84_mid_hold_ps
print q42_setup_ps q42_hold_ps q42_mid_setup_ps q42_mid_hold_ps
print final_setup_ps final_hold_ps final_mid_setup_ps final_mid_hold_ps

print bit_errors bits_checked crossings eye_height_mv eye_width_ui latency_ps dcd_serial_ps dcd_pad_ps
print energy_pj_per_bit vdd_pj_per_bit vddq_pj_per_bit
.endc
.end
