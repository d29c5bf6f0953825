sa_slicer offset, resolution and energy
.include header.spice
.include cells.spice

* SUPPLY AND CLOCK
Vdd vdd 0 'vdd'
Vss vss 0 0
Vddm vddm 0 'vdd'
Vck ckdrv 0 PULSE(0 'vdd' 0 12p 12p 50.5p 125p)
Rck ckdrv clk '100*res_scale'

* INPUTS
* Decisions 0 to 7 alternate +10 mV and -10 mV for the resolution time, then
* inp ramps through vref from -8 mV to +24 mV over 64 clocks for the offset.
* Kickback lifts inn by about 6 mV at ff with passives at 1.2, so the ramp runs on
* past +8 mV at the same 0.5 mV a clock.
Vin indrv 0 PWL(0 0.535 70p 0.535 82p 0.515 195p 0.515 207p 0.535 320p 0.535
+ 332p 0.515 445p 0.515 457p 0.535 570p 0.535 582p 0.515 695p 0.515 707p 0.535
+ 820p 0.535 832p 0.515 945p 0.515 957p 0.517 8957p 0.549)
Rin indrv inp '20*res_scale'
Vref refdrv 0 0.525
Rref refdrv inn '1k*res_scale'
Cref inn 0 '100f*cap_scale'

* DEVICE UNDER TEST AND LOAD
* The loads sit on the mismatch supply so that Vdd carries the slicer alone.
Xdut inp inn clk outp outn vdd vss sa_slicer
Xloadp outp lo0 prev0 mout0 vddm vss dfe_mux
Xloadn outn lo1 prev1 mout1 vddm vss dfe_mux
Vlo0 lo0 0 0
Vlo1 lo1 0 0
Vpr0 prev0 0 'vdd'
Vpr1 prev1 0 'vdd'

* MISMATCH SEEDS
* Eight more slicers on their own clock see a stiff ramp from -24 mV to +24 mV
* over 96 clocks. Every device gets delvtrand drawn with sigma 25 mV over the
* root of its fin count from a fixed seed, so the offsets repeat run to run.
Vckm ckm_drv 0 PULSE(0 'vdd' 0 12p 12p 50.5p 125p)
Rckm ckm_drv clkm '100*res_scale'
Vmc mc_in 0 PWL(0 0.501 1n 0.501 13n 0.549)
Vmcref mc_ref 0 0.525
Xm1 mc_in mc_ref clkm mp1 mn1 vddm vss sa_slicer
Xm2 mc_in mc_ref clkm mp2 mn2 vddm vss sa_slicer
Xm3 mc_in mc_ref clkm mp3 mn3 vddm vss sa_slicer
Xm4 mc_in mc_ref clkm mp4 mn4 vddm vss sa_slicer
Xm5 mc_in mc_ref clkm mp5 mn5 vddm vss sa_slicer
Xm6 mc_in mc_ref clkm mp6 mn6 vddm vss sa_slicer
Xm7 mc_in mc_ref clkm mp7 mn7 vddm vss sa_slicer
Xm8 mc_in mc_ref clkm mp8 mn8 vddm vss sa_slicer

.tran 0.5p 13.1n

* RESOLUTION, 10 mV, CLOCK 50 % TO OUTPUT 50 %
.meas tran tr_rise trig v(clk) val='vdd/2' td=240p rise=1 targ v(outp) val='vdd/2' td=240p rise=1
.meas tran tr_fall trig v(clk) val='vdd/2' td=365p rise=1 targ v(outp) val='vdd/2' td=365p fall=1
.meas tran resolve_10mv_ps param='max(tr_rise,tr_fall)*1e12'

* OFFSET, FIRST RAMP DECISION HIGH
* Kickback lifts inn by a few mV through the 1 kohm reference, so the offset is
* taken against inn sampled at a clock edge inside the ramp, not against 0.525 V.
.meas tran t_flip when v(outp)='vdd/2' rise=1 td=1.0n
.meas tran inn_edge find v(inn) when v(clk)='vdd/2' rise=20
.meas tran offset_mv param='(0.517+0.032*(floor((t_flip-10p)/125p)*125p+3p-957p)/8000p-inn_edge)*1e3'

* ENERGY OVER DECISIONS 0 TO 7
.meas tran q_vdd integ i(Vdd) from=0 to=1000p
.meas tran e_clk integ par('-v(ckdrv)*i(Vck)') from=0 to=1000p
.meas tran e_supply_fj param='-q_vdd*vdd/8*1e15'
.meas tran e_clock_fj param='e_clk/8*1e15'

.control
setseed 7
foreach inst xm1 xm2 xm3 xm4 xm5 xm6 xm7 xm8
  foreach dev n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19
    let nf = @n.{$inst}.{$dev}[nfin]
    let dv = sgauss(0)*0.025/sqrt(nf)
    alter n.{$inst}.{$dev} delvtrand = $&dv
  end
end
run

* OFFSETS FROM THE FIRST HIGH DECISION ON THE RAMP
let vhalf = vecmax(v(vdd))/2
let n = length(time)
let tt = time[1,n-1]
let offsets = vector(8)
let m = 1
while m le 8
  let dd = v(mp{$&m}) gt vhalf
  let up = (dd[1,n-1] - dd[0,n-2]) gt 0.5
  let tflip = vecmin(up*tt + (1 - up + (tt lt 1.1n))*1)
  let edge = floor((tflip - 6p)/125p)*125p + 6p
  let k = m - 1
  let offsets[$&k] = (0.501 + 0.048*(edge - 1n)/12n - 0.525)*1e3
  let m = m + 1
end
let offset_mean_mv = mean(offsets)
let offset_sigma_mv = sqrt(mean((offsets - offset_mean_mv)^2)*8/7)
echo "offset_mean_mv = $&offset_mean_mv"
echo "offset_sigma_mv = $&offset_sigma_mv"
echo "seeds = 8"
echo "offsets in mV: $&offsets"
quit
.endc
.end
