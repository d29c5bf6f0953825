transmit path, PRBS7 into 40 ohm and 250 fF
.include header.spice
.include cells.spice
.include /work/main/spice/txpath.sp

* SUPPLIES
vvss vss 0 0
vvdd vdd 0 {vdd}
vvddq vddq 0 {vdd}

* CLOCKS
vph0 ph0_src 0 pulse(0 {vdd} 0 12p 12p 50.5p 125p)
vph4 ph4_src 0 pulse({vdd} 0 0 12p 12p 50.5p 125p)
vclk4g clk4g_src 0 pulse(0 {vdd} 15p 12p 12p 113p 250p)
vclk2g clk2g_src 0 pulse(0 {vdd} 15p 12p 12p 238p 500p)
rph0 ph0_src ph0 100
rph4 ph4_src ph4 100
rclk4g clk4g_src clk4g 100
rclk2g clk2g_src clk2g 100

* DATA, A NEW WORD 30 PS AFTER EACH CLK2G RISING EDGE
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

* LATENCY FROM THE CLK2G EDGE THAT LAUNCHES THE WORD
* The first PRBS bit is a zero after idle ones, so the first falling crossing starts bit 0.
meas tran pad_first when v(pad)=$&vref fall=1 td=1045p
let latency_ps = (pad_first - 1015e-12)*1e12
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
print bit_errors bits_checked crossings eye_height_mv eye_width_ui latency_ps dcd_serial_ps dcd_pad_ps
print energy_pj_per_bit vdd_pj_per_bit vddq_pj_per_bit
.endc
.end
