leg resistance against code, pull-down and pull-up
.include header.spice
.include cells.spice

* SUPPLIES
vvss vss 0 0
vvdd vdd 0 pwl(0 0 50p {vdd})
vvddq vddq 0 pwl(0 0 50p {vdd})

* CODE BITS, ONE CODE PER 300 PS FROM 300 PS
vc0 src0 0 pulse(0 {vdd} 600p 10p 10p 290p 600p)
vc1 src1 0 pulse(0 {vdd} 900p 10p 10p 590p 1200p)
vc2 src2 0 pulse(0 {vdd} 1500p 10p 10p 1190p 2400p)
vc3 src3 0 pulse(0 {vdd} 2700p 10p 10p 2390p 4800p)
vc4 src4 0 pulse(0 {vdd} 5100p 10p 10p 4790p 9600p)
vc5 src5 0 pulse(0 {vdd} 9900p 10p 10p 9590p 19200p)
rc0 src0 code0 1k
rc1 src1 code1 1k
rc2 src2 code2 1k
rc3 src3 code3 1k
rc4 src4 code4 1k
rc5 src5 code5 1k

* GATES
rgate vdd gate 100
rgate_n gate_n 0 100

* ONE LEG WITH THE PAD HELD AT VDDQ/2
vpd pad_pd 0 pwl(0 0 50p {vdd/2})
vpu pad_pu 0 pwl(0 0 50p {vdd/2})
xpd pad_pd gate code0 code1 code2 code3 code4 code5 vdd vss pd_leg
xpu pad_pu gate_n code0 code1 code2 code3 code4 code5 vddq vdd vss pu_leg

* SIX LEGS AGAINST 40 OHM
rterm_pd vddq pad6_pd 40
rterm_pu pad6_pu 0 40
xpd1 pad6_pd gate code0 code1 code2 code3 code4 code5 vdd vss pd_leg
xpd2 pad6_pd gate code0 code1 code2 code3 code4 code5 vdd vss pd_leg
xpd3 pad6_pd gate code0 code1 code2 code3 code4 code5 vdd vss pd_leg
xpd4 pad6_pd gate code0 code1 code2 code3 code4 code5 vdd vss pd_leg
xpd5 pad6_pd gate code0 code1 code2 code3 code4 code5 vdd vss pd_leg
xpd6 pad6_pd gate code0 code1 code2 code3 code4 code5 vdd vss pd_leg
xpu1 pad6_pu gate_n code0 code1 code2 code3 code4 code5 vddq vdd vss pu_leg
xpu2 pad6_pu gate_n code0 code1 code2 code3 code4 code5 vddq vdd vss pu_leg
xpu3 pad6_pu gate_n code0 code1 code2 code3 code4 code5 vddq vdd vss pu_leg
xpu4 pad6_pu gate_n code0 code1 code2 code3 code4 code5 vddq vdd vss pu_leg
xpu5 pad6_pu gate_n code0 code1 code2 code3 code4 code5 vddq vdd vss pu_leg
xpu6 pad6_pu gate_n code0 code1 code2 code3 code4 code5 vddq vdd vss pu_leg

* The DC sweep of the code fails to converge at ff, so the codes are stepped in a transient
* that starts from zero with ramped supplies. Each code is read 285 ps after it is set, which
* lets the 1-fin code inverters of the pull-up settle at ss.
.tran 2p 19500p uic
.options method=gear

.control
set num_threads=1
run

* RESISTANCE AGAINST CODE
let pd_time = v(pad_pd)/(-i(vpd))
let pu_time = (v(vddq) - v(pad_pu))/i(vpu)
let pd6_time = 40*v(pad6_pd)/(v(vddq) - v(pad6_pd))
let pu6_time = 40*(v(vddq) - v(pad6_pu))/v(pad6_pu)
let r_pd = vector(64)
let r_pu = vector(64)
let r6_pd = vector(64)
let r6_pu = vector(64)
let code = vector(64)
let n = 0
while n lt 64
  let sample = 300e-12 + (n + 0.95)*300e-12
  meas tran value find pd_time at=$&sample
  let r_pd[n] = value
  meas tran value find pu_time at=$&sample
  let r_pu[n] = value
  meas tran value find pd6_time at=$&sample
  let r6_pd[n] = value
  meas tran value find pu6_time at=$&sample
  let r6_pu[n] = value
  let n = n + 1
end
print code r_pd r_pu r6_pd r6_pu > leg_table.txt

* CODE NEAREST 240 OHM
let pd_code = 0
let pu_code = 0
let n = 1
while n lt 64
  if abs(r_pd[n] - 240) lt abs(r_pd[pd_code] - 240)
    let pd_code = n
  end
  if abs(r_pu[n] - 240) lt abs(r_pu[pu_code] - 240)
    let pu_code = n
  end
  let n = n + 1
end
set pd_index = $&pd_code
set pu_index = $&pu_code
let pd_leg_ohm = r_pd[$pd_index]
let pu_leg_ohm = r_pu[$pu_index]
let pd_six_legs_ohm = r6_pd[$pd_index]
let pu_six_legs_ohm = r6_pu[$pu_index]

* RANGE AND STEP
let pd_span = r_pd[0]/r_pd[63]
let pu_span = r_pu[0]/r_pu[63]
let pd_step_max_pct = vecmax((r_pd[0,62] - r_pd[1,63])/r_pd[0,62])*100
let pu_step_max_pct = vecmax((r_pu[0,62] - r_pu[1,63])/r_pu[0,62])*100
let pd_code0_ohm = r_pd[0]
let pd_code63_ohm = r_pd[63]
let pu_code0_ohm = r_pu[0]
let pu_code63_ohm = r_pu[63]
print pd_code pd_leg_ohm pd_six_legs_ohm pd_code0_ohm pd_code63_ohm pd_span pd_step_max_pct
print pu_code pu_leg_ohm pu_six_legs_ohm pu_code0_ohm pu_code63_ohm pu_span pu_step_max_pct
.endc
.end
