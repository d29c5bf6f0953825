zq_comp offset, decision delay and offset spread
.include header.spice
.include cells.spice

* SUPPLIES AND CLOCK
* Runs start from zero with ramped supplies, because the operating point leaves
* the output latch balanced.
Vdd vdd 0 PWL(0 0 50p 'vdd')
Vddm vddm 0 PWL(0 0 50p 'vdd')
Vss vss 0 0
Vck ckdrv 0 PULSE(0 'vdd' 500p 20p 20p 480p 1n)
Rck ckdrv clk '100*res_scale'

* PIN AND REFERENCE
* The pin side is the zq pin's Thevenin source, 240 ohm against the replica leg.
* The pin ramps from -9 mV to +9 mV about VDDQ/2 over 36 clocks.
Vpin pindrv 0 PWL(0 'vdd/2-9m' 4.5n 'vdd/2-9m' 40.5n 'vdd/2+9m')
Rpin pindrv pin '120*res_scale'
Cpin pin 0 '200f*cap_scale'
Xladder vddq_l vss mid tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 vref_ladder
Vddq vddq_l 0 PWL(0 0 50p 'vdd')

* DEVICE UNDER TEST BETWEEN ITS SWAPS, LOADED BY THE LOGIC INPUT
Xin pin mid 0 vdd vss inp inn swap2
Xdut clk inn inp outp outn vdd vss zq_comp
Xout outp outn 0 vdd vss comp comp_b swap2
Nlp flop comp vdd vdd pmos_rvt l=20n nfin=3
Nln flop comp vss vss nmos_rvt l=20n nfin=3
* input and reference capacitors of the zq level
Cin1 inp 0 '(50f+0.15f*wire_scale)*cap_scale'
Cin2 inn 0 '(50f+0.15f*wire_scale)*cap_scale'
Cdec mid 0 '2p*cap_scale'
.ic v(mid)='vdd/2'
Cw3 comp 0 '0.15f*wire_scale*cap_scale'
Cw4 comp_b 0 '0.15f*wire_scale*cap_scale'

* MISMATCH SEEDS
* Forty more comparators on their own supply see a stiff ramp from -9 mV to
* +9 mV over 36 clocks. Every device gets delvtrand drawn with sigma 25 mV over
* the root of its fin count from a fixed seed, so the offsets repeat run to run.
Vmc mc_in 0 PWL(0 'vdd/2-9m' 4.5n 'vdd/2-9m' 40.5n 'vdd/2+9m')
Vmcref mc_ref 0 'vdd/2'
Vckm ckmdrv 0 PULSE(0 'vdd' 500p 20p 20p 480p 1n)
Rckm ckmdrv clkm '2*res_scale'
Xm1 clkm mc_ref mc_in mp1 mn1 vddm vss zq_comp
Xm2 clkm mc_ref mc_in mp2 mn2 vddm vss zq_comp
Xm3 clkm mc_ref mc_in mp3 mn3 vddm vss zq_comp
Xm4 clkm mc_ref mc_in mp4 mn4 vddm vss zq_comp
Xm5 clkm mc_ref mc_in mp5 mn5 vddm vss zq_comp
Xm6 clkm mc_ref mc_in mp6 mn6 vddm vss zq_comp
Xm7 clkm mc_ref mc_in mp7 mn7 vddm vss zq_comp
Xm8 clkm mc_ref mc_in mp8 mn8 vddm vss zq_comp
Xm9 clkm mc_ref mc_in mp9 mn9 vddm vss zq_comp
Xm10 clkm mc_ref mc_in mp10 mn10 vddm vss zq_comp
Xm11 clkm mc_ref mc_in mp11 mn11 vddm vss zq_comp
Xm12 clkm mc_ref mc_in mp12 mn12 vddm vss zq_comp
Xm13 clkm mc_ref mc_in mp13 mn13 vddm vss zq_comp
Xm14 clkm mc_ref mc_in mp14 mn14 vddm vss zq_comp
Xm15 clkm mc_ref mc_in mp15 mn15 vddm vss zq_comp
Xm16 clkm mc_ref mc_in mp16 mn16 vddm vss zq_comp
Xm17 clkm mc_ref mc_in mp17 mn17 vddm vss zq_comp
Xm18 clkm mc_ref mc_in mp18 mn18 vddm vss zq_comp
Xm19 clkm mc_ref mc_in mp19 mn19 vddm vss zq_comp
Xm20 clkm mc_ref mc_in mp20 mn20 vddm vss zq_comp
Xm21 clkm mc_ref mc_in mp21 mn21 vddm vss zq_comp
Xm22 clkm mc_ref mc_in mp22 mn22 vddm vss zq_comp
Xm23 clkm mc_ref mc_in mp23 mn23 vddm vss zq_comp
Xm24 clkm mc_ref mc_in mp24 mn24 vddm vss zq_comp
Xm25 clkm mc_ref mc_in mp25 mn25 vddm vss zq_comp
Xm26 clkm mc_ref mc_in mp26 mn26 vddm vss zq_comp
Xm27 clkm mc_ref mc_in mp27 mn27 vddm vss zq_comp
Xm28 clkm mc_ref mc_in mp28 mn28 vddm vss zq_comp
Xm29 clkm mc_ref mc_in mp29 mn29 vddm vss zq_comp
Xm30 clkm mc_ref mc_in mp30 mn30 vddm vss zq_comp
Xm31 clkm mc_ref mc_in mp31 mn31 vddm vss zq_comp
Xm32 clkm mc_ref mc_in mp32 mn32 vddm vss zq_comp
Xm33 clkm mc_ref mc_in mp33 mn33 vddm vss zq_comp
Xm34 clkm mc_ref mc_in mp34 mn34 vddm vss zq_comp
Xm35 clkm mc_ref mc_in mp35 mn35 vddm vss zq_comp
Xm36 clkm mc_ref mc_in mp36 mn36 vddm vss zq_comp
Xm37 clkm mc_ref mc_in mp37 mn37 vddm vss zq_comp
Xm38 clkm mc_ref mc_in mp38 mn38 vddm vss zq_comp
Xm39 clkm mc_ref mc_in mp39 mn39 vddm vss zq_comp
Xm40 clkm mc_ref mc_in mp40 mn40 vddm vss zq_comp

.tran 1p 41n 0 2.5p uic

.control
setseed 11
foreach inst xm1 xm2 xm3 xm4 xm5 xm6 xm7 xm8 xm9 xm10 xm11 xm12 xm13 xm14 xm15 xm16 xm17 xm18 xm19 xm20 xm21 xm22 xm23 xm24 xm25 xm26 xm27 xm28 xm29 xm30 xm31 xm32 xm33 xm34 xm35 xm36 xm37 xm38 xm39 xm40
  foreach dev n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21
    let nf = @n.{$inst}.{$dev}[nfin]
    let dv = sgauss(0)*0.025/sqrt(nf)
    alter n.{$inst}.{$dev} delvtrand = $&dv
  end
end
run

* OFFSET, FIRST RAMP DECISION HIGH, AGAINST MID AT THAT CLOCK
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran t_flip when v(comp)=$&half rise=1 td=4.6n
let t_edge = floor((t_flip - 0.51e-9)/1e-9)*1e-9 + 0.51e-9
meas tran pin_edge find v(pin) at=$&t_edge
meas tran mid_edge find v(mid) at=$&t_edge
let offset_mv = (pin_edge - mid_edge)*1e3
let delay_ps = (t_flip - t_edge)*1e12
print offset_mv delay_ps

* OFFSETS OF THE FORTY SEEDS, AGAINST THE RAMP AT THE DECIDING CLOCK
let offsets = vector(40)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  meas tran tm when v(mp$k)=$&half rise=1 td=4.6n
  let edge = floor((tm - 0.51e-9)/1e-9)*1e-9 + 0.51e-9
  let offsets[$k - 1] = (-9e-3 + 18e-3*(edge - 4.5e-9)/36e-9)*1e3
end
let offset_mean_mv = mean(offsets)
let offset_sigma_mv = sqrt(mean((offsets - offset_mean_mv)^2))
print offsets > offsets.txt
print offset_mean_mv offset_sigma_mv
.endc
.end
