leg resistance against code, pull-down and pull-up
.include header.spice
.include cells.spice

* SUPPLIES
vvss vss 0 0
vvdd vdd 0 {vdd}
vvddq vddq 0 {vdd}

* CODE AND GATES
vcode code 0 0
bc0 src0 0 v = vdd*(floor(v(code)/1+1e-3) - 2*floor(v(code)/2+1e-3))
bc1 src1 0 v = vdd*(floor(v(code)/2+1e-3) - 2*floor(v(code)/4+1e-3))
bc2 src2 0 v = vdd*(floor(v(code)/4+1e-3) - 2*floor(v(code)/8+1e-3))
bc3 src3 0 v = vdd*(floor(v(code)/8+1e-3) - 2*floor(v(code)/16+1e-3))
bc4 src4 0 v = vdd*(floor(v(code)/16+1e-3) - 2*floor(v(code)/32+1e-3))
bc5 src5 0 v = vdd*(floor(v(code)/32+1e-3) - 2*floor(v(code)/64+1e-3))
rc0 src0 code0 1k
rc1 src1 code1 1k
rc2 src2 code2 1k
rc3 src3 code3 1k
rc4 src4 code4 1k
rc5 src5 code5 1k
rgate vdd gate 100
rgate_n gate_n 0 100

* ONE LEG WITH THE PAD HELD AT VDDQ/2
vpd pad_pd 0 {vdd/2}
vpu pad_pu 0 {vdd/2}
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

.control
set num_threads=1
dc vcode 0 63 1

* RESISTANCE AGAINST CODE
let r_pd = v(pad_pd)/(-i(vpd))
let r_pu = (v(vddq) - v(pad_pu))/i(vpu)
let r6_pd = 40*v(pad6_pd)/(v(vddq) - v(pad6_pd))
let r6_pu = 40*(v(vddq) - v(pad6_pu))/v(pad6_pu)
print v(code) r_pd r_pu r6_pd r6_pu

* CODE NEAREST 240 OHM
meas dc pd_cross find v(code) when r_pd=240
meas dc pu_cross find v(code) when r_pu=240
let pd_code = floor(pd_cross + 0.5)
let pu_code = floor(pu_cross + 0.5)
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
