edge_det block bench: low pulse at every det_code on the 125 ps calibration clock
.include header.spice
.include cells.spice

* SUPPLY AND CONTROLS
Vdd vdd 0 'vdd'
Vcal cal_src 0 'vdd'
Rcal cal_src cal 100
Ven en_src 0 'vdd'
Ren en_src en 100
Vin in_src 0 0
Rin in_src in 100
Vss_code vss_code 0 0

* ONE DETECTOR PER CODE
* Each detector has its own clock source, so that no detector loads another's edges
Vph0 ph0_src 0 PULSE(0 'vdd' 0.2n 12p 12p 50.5p 125p)
Rph0 ph0_src ph0 100
Xdet0 in cal ph0 vss_code vss_code vss_code vss_code en out0 vdd 0 edge_det
Xload0 out0 0 q0 vdd 0 capture_ff m=8
Cw0 out0 0 '0.6f*wire_scale*cap_scale'
Vph1 ph1_src 0 PULSE(0 'vdd' 0.2n 12p 12p 50.5p 125p)
Rph1 ph1_src ph1 100
Xdet1 in cal ph1 vdd vss_code vss_code vss_code en out1 vdd 0 edge_det
Xload1 out1 0 q1 vdd 0 capture_ff m=8
Cw1 out1 0 '0.6f*wire_scale*cap_scale'
Vph2 ph2_src 0 PULSE(0 'vdd' 0.2n 12p 12p 50.5p 125p)
Rph2 ph2_src ph2 100
Xdet2 in cal ph2 vss_code vdd vss_code vss_code en out2 vdd 0 edge_det
Xload2 out2 0 q2 vdd 0 capture_ff m=8
Cw2 out2 0 '0.6f*wire_scale*cap_scale'
Vph3 ph3_src 0 PULSE(0 'vdd' 0.2n 12p 12p 50.5p 125p)
Rph3 ph3_src ph3 100
Xdet3 in cal ph3 vdd vdd vss_code vss_code en out3 vdd 0 edge_det
Xload3 out3 0 q3 vdd 0 capture_ff m=8
Cw3 out3 0 '0.6f*wire_scale*cap_scale'
Vph4 ph4_src 0 PULSE(0 'vdd' 0.2n 12p 12p 50.5p 125p)
Rph4 ph4_src ph4 100
Xdet4 in cal ph4 vss_code vss_code vdd vss_code en out4 vdd 0 edge_det
Xload4 out4 0 q4 vdd 0 capture_ff m=8
Cw4 out4 0 '0.6f*wire_scale*cap_scale'
Vph5 ph5_src 0 PULSE(0 'vdd' 0.2n 12p 12p 50.5p 125p)
Rph5 ph5_src ph5 100
Xdet5 in cal ph5 vdd vss_code vdd vss_code en out5 vdd 0 edge_det
Xload5 out5 0 q5 vdd 0 capture_ff m=8
Cw5 out5 0 '0.6f*wire_scale*cap_scale'
Vph6 ph6_src 0 PULSE(0 'vdd' 0.2n 12p 12p 50.5p 125p)
Rph6 ph6_src ph6 100
Xdet6 in cal ph6 vss_code vdd vdd vss_code en out6 vdd 0 edge_det
Xload6 out6 0 q6 vdd 0 capture_ff m=8
Cw6 out6 0 '0.6f*wire_scale*cap_scale'
Vph7 ph7_src 0 PULSE(0 'vdd' 0.2n 12p 12p 50.5p 125p)
Rph7 ph7_src ph7 100
Xdet7 in cal ph7 vdd vdd vdd vss_code en out7 vdd 0 edge_det
Xload7 out7 0 q7 vdd 0 capture_ff m=8
Cw7 out7 0 '0.6f*wire_scale*cap_scale'
Vph8 ph8_src 0 PULSE(0 'vdd' 0.2n 12p 12p 50.5p 125p)
Rph8 ph8_src ph8 100
Xdet8 in cal ph8 vss_code vss_code vss_code vdd en out8 vdd 0 edge_det
Xload8 out8 0 q8 vdd 0 capture_ff m=8
Cw8 out8 0 '0.6f*wire_scale*cap_scale'
Vph9 ph9_src 0 PULSE(0 'vdd' 0.2n 12p 12p 50.5p 125p)
Rph9 ph9_src ph9 100
Xdet9 in cal ph9 vdd vss_code vss_code vdd en out9 vdd 0 edge_det
Xload9 out9 0 q9 vdd 0 capture_ff m=8
Cw9 out9 0 '0.6f*wire_scale*cap_scale'
Vph10 ph10_src 0 PULSE(0 'vdd' 0.2n 12p 12p 50.5p 125p)
Rph10 ph10_src ph10 100
Xdet10 in cal ph10 vss_code vdd vss_code vdd en out10 vdd 0 edge_det
Xload10 out10 0 q10 vdd 0 capture_ff m=8
Cw10 out10 0 '0.6f*wire_scale*cap_scale'
Vph11 ph11_src 0 PULSE(0 'vdd' 0.2n 12p 12p 50.5p 125p)
Rph11 ph11_src ph11 100
Xdet11 in cal ph11 vdd vdd vss_code vdd en out11 vdd 0 edge_det
Xload11 out11 0 q11 vdd 0 capture_ff m=8
Cw11 out11 0 '0.6f*wire_scale*cap_scale'
Vph12 ph12_src 0 PULSE(0 'vdd' 0.2n 12p 12p 50.5p 125p)
Rph12 ph12_src ph12 100
Xdet12 in cal ph12 vss_code vss_code vdd vdd en out12 vdd 0 edge_det
Xload12 out12 0 q12 vdd 0 capture_ff m=8
Cw12 out12 0 '0.6f*wire_scale*cap_scale'
Vph13 ph13_src 0 PULSE(0 'vdd' 0.2n 12p 12p 50.5p 125p)
Rph13 ph13_src ph13 100
Xdet13 in cal ph13 vdd vss_code vdd vdd en out13 vdd 0 edge_det
Xload13 out13 0 q13 vdd 0 capture_ff m=8
Cw13 out13 0 '0.6f*wire_scale*cap_scale'
Vph14 ph14_src 0 PULSE(0 'vdd' 0.2n 12p 12p 50.5p 125p)
Rph14 ph14_src ph14 100
Xdet14 in cal ph14 vss_code vdd vdd vdd en out14 vdd 0 edge_det
Xload14 out14 0 q14 vdd 0 capture_ff m=8
Cw14 out14 0 '0.6f*wire_scale*cap_scale'
Vph15 ph15_src 0 PULSE(0 'vdd' 0.2n 12p 12p 50.5p 125p)
Rph15 ph15_src ph15 100
Xdet15 in cal ph15 vdd vdd vdd vdd en out15 vdd 0 edge_det
Xload15 out15 0 q15 vdd 0 capture_ff m=8
Cw15 out15 0 '0.6f*wire_scale*cap_scale'

* The eight flop inputs on each output are held in precharge, clocked low
.options method=gear
.control
set num_threads=1
tran 1p 1.3n 0 1p
let vhalf = v(vdd)[0] / 2
let spacing = 15.625p
let target = 1.5 * spacing
let first_two = -1
let first_pulse = 0
let prev_pulse = 0
let max_step = 0
let longest = 0

* PULSE AT EVERY CODE
* Low runs are taken in order from 0.75n, because at the slow corners a pulse can start after
* the next clock edge. A code whose output never falls, or falls once a period, counts zero,
* and one whose output stays low is given a single run of the whole period.
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let w1 = 0
  let w2 = 0
  meas tran out_min min v(out$k) from=0.75n to=1.25n
  meas tran out_max max v(out$k) from=0.75n to=1.25n
  if out_max lt vhalf
    let w1 = 125
  end
  if out_min lt vhalf and out_max gt vhalf
    meas tran f1 when v(out$k)=vhalf fall=1 td=0.75n
    meas tran r1 when v(out$k)=vhalf rise=1 td=$&f1
    meas tran f2 when v(out$k)=vhalf fall=1 td=$&r1
    meas tran r2 when v(out$k)=vhalf rise=1 td=$&f2
    let w1 = (r1 - f1) * 1e12
    let w2 = (r2 - f2) * 1e12
    if (f2 - f1) gt 93e-12
      let w2 = 0
    end
  end
  let wmin = min(w1, w2)
  echo "pulse_code$k = $&wmin first $&w1 second $&w2"
  if prev_pulse gt spacing * 1e12
    let step = wmin - prev_pulse
    if step gt max_step
      let max_step = step
    end
  end
  if first_two lt 0
    if wmin gt target * 1e12
      let first_two = $k
      let first_pulse = wmin
    end
  end
  if max(w1, w2) gt longest
    let longest = max(w1, w2)
  end
  let prev_pulse = wmin
end

* FIRST CODE THAT COUNTS TWO
* Steps are taken from the first code whose pulse passes one phase spacing
let first_two_code = first_two
let first_two_pulse_ps = first_pulse
let first_two_excess_ps = first_pulse - target * 1e12
let max_step_ps = max_step
let longest_pulse_ps = longest
print first_two_code first_two_pulse_ps first_two_excess_ps max_step_ps longest_pulse_ps
.endc
.end
