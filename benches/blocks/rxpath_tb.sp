rxpath data, DFE loop, retime and deserialiser at three clock phases
.include header.spice
.include cells.spice
.include rxpath.sp

* ONE LANE OF THE BENCH
* clk_even and the data are the same in every lane, and ph0 with its dividers
* moves instead, so clk_even sits theta = k*15.625 ps after ph0. The data
* carries one tap of ISI (60 mV) larger than its own half swing (50 mV), so a
* bit is only right when the DFE picks the right slicer.
* clk4g and clk2g land together, tdiv after ph0o, as the clock path drives them
* (27 ps at tt, 38 ps at ss and 21 ps at ff in the clock path testbench).
.subckt lane vdd vss td0=0 rt=0 tdiv=30p
Vdata data_src 0 PWL(
+ 0p 0.680 904.75p 0.680 919.75p 0.580 967.25p 0.580 982.25p 0.460 1279.75p 0.460
+ 1294.75p 0.560 1342.25p 0.560 1357.25p 0.580 1404.75p 0.580 1419.75p 0.460 1654.75p 0.460
+ 1669.75p 0.560 1717.25p 0.560 1732.25p 0.680 1779.75p 0.680 1794.75p 0.580 1842.25p 0.580
+ 1857.25p 0.460 2029.75p 0.460 2044.75p 0.560 2092.25p 0.560 2107.25p 0.580 2154.75p 0.580
+ 2169.75p 0.560 2217.25p 0.560 2232.25p 0.580 2279.75p 0.580 2294.75p 0.460 2404.75p 0.460
+ 2419.75p 0.560 2467.25p 0.560 2482.25p 0.680 2654.75p 0.680 2669.75p 0.580 2717.25p 0.580
+ 2732.25p 0.460 2779.75p 0.460 2794.75p 0.560 2842.25p 0.560 2857.25p 0.580 2904.75p 0.580
+ 2919.75p 0.460 3029.75p 0.460 3044.75p 0.560 3092.25p 0.560 3107.25p 0.580 3154.75p 0.580
+ 3169.75p 0.560 3217.25p 0.560 3232.25p 0.680 3279.75p 0.680 3294.75p 0.580 3342.25p 0.580
+ 3357.25p 0.460 3404.75p 0.460 3419.75p 0.560 3467.25p 0.560 3482.25p 0.680 3592.25p 0.680
+ 3607.25p 0.580 3654.75p 0.580 3669.75p 0.560 3717.25p 0.560 3732.25p 0.580 3779.75p 0.580
+ 3794.75p 0.560 3842.25p 0.560 3857.25p 0.580 3904.75p 0.580 3919.75p 0.460 3967.25p 0.460
+ 3982.25p 0.560 4029.75p 0.560 4044.75p 0.680 4279.75p 0.680 4294.75p 0.580 4342.25p 0.580
+ 4357.25p 0.560 4404.75p 0.560 4419.75p 0.580 4467.25p 0.580 4482.25p 0.560 4529.75p 0.560
+ 4544.75p 0.680)
Rdata data_src in 40
Vvh vh_src 0 0.63
Rvh vh_src vref_hi 1k
Cvh vref_hi 0 100f
Vvl vl_src 0 0.51
Rvl vl_src vref_lo 1k
Cvl vref_lo 0 100f

Vce ce_src 0 PULSE(0 'vdd' 0 12p 12p 50.5p 125p)
Rce ce_src clk_even 100
Vco co_src 0 PULSE(0 'vdd' 62.5p 12p 12p 50.5p 125p)
Rco co_src clk_odd 100
Vph0 ph0_src 0 PULSE(0 'vdd' 'td0' 12p 12p 50.5p 125p)
Rph0 ph0_src ph0 100
Vph4 ph4_src 0 PULSE(0 'vdd' 'td0+62.5p-125p*floor((td0+62.5p)/125p)' 12p 12p 50.5p 125p)
Rph4 ph4_src ph4 100
V4g c4_src 0 PULSE(0 'vdd' 'td0+tdiv' 12p 12p 113p 250p)
R4g c4_src clk4g 100
V2g c2_src 0 PULSE(0 'vdd' 'td0+tdiv' 12p 12p 238p 500p)
R2g c2_src clk2g 100
Vrt rt_src 0 'rt*vdd'
Rrt rt_src rt_sel 100

Xrx in vref_hi vref_lo clk_even clk_odd ph0 ph4 rt_sel clk4g clk2g
+ rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 vdd vss rxpath
* logic flop inputs
N0p rx0_l rx0 vdd vdd pmos_rvt l=20n nfin=2
N0n rx0_l rx0 0 0 nmos_rvt l=20n nfin=2
N1p rx1_l rx1 vdd vdd pmos_rvt l=20n nfin=2
N1n rx1_l rx1 0 0 nmos_rvt l=20n nfin=2
N2p rx2_l rx2 vdd vdd pmos_rvt l=20n nfin=2
N2n rx2_l rx2 0 0 nmos_rvt l=20n nfin=2
N3p rx3_l rx3 vdd vdd pmos_rvt l=20n nfin=2
N3n rx3_l rx3 0 0 nmos_rvt l=20n nfin=2
N4p rx4_l rx4 vdd vdd pmos_rvt l=20n nfin=2
N4n rx4_l rx4 0 0 nmos_rvt l=20n nfin=2
N5p rx5_l rx5 vdd vdd pmos_rvt l=20n nfin=2
N5n rx5_l rx5 0 0 nmos_rvt l=20n nfin=2
N6p rx6_l rx6 vdd vdd pmos_rvt l=20n nfin=2
N6n rx6_l rx6 0 0 nmos_rvt l=20n nfin=2
N7p rx7_l rx7 vdd vdd pmos_rvt l=20n nfin=2
N7n rx7_l rx7 0 0 nmos_rvt l=20n nfin=2
C0 rx0 0 '0.15f*wire_scale*cap_scale'
C1 rx1 0 '0.15f*wire_scale*cap_scale'
C2 rx2 0 '0.15f*wire_scale*cap_scale'
C3 rx3 0 '0.15f*wire_scale*cap_scale'
C4 rx4 0 '0.15f*wire_scale*cap_scale'
C5 rx5 0 '0.15f*wire_scale*cap_scale'
C6 rx6 0 '0.15f*wire_scale*cap_scale'
C7 rx7 0 '0.15f*wire_scale*cap_scale'
.ends

* LANES AT k = 0, 3 AND 6
* The operating point does not converge with 66 latches in the deck, so the
* run starts from zero with uic and the supplies ramp up over 50 ps.
Vss vss 0 0
Vdd_k0 vdd_k0 0 PWL(0 0 50p 'vdd')
Vdd_k3 vdd_k3 0 PWL(0 0 50p 'vdd')
Vdd_k6 vdd_k6 0 PWL(0 0 50p 'vdd')
Xk0 vdd_k0 vss lane td0=0 rt=0
Xk3 vdd_k3 vss lane td0=78.125p rt=1
Xk6 vdd_k6 vss lane td0=31.25p rt=0

.options method=gear
.tran 1p 6.2n uic

.control
save all
run
linearize
let vhalf = vecmax(v(vdd_k0))/2
compose sent values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
let n = length(time)
let nm1 = n - 1
let nm2 = n - 2
let tt = time[1,$&nm1]
let late = (tt lt 1.2n) or (tt gt 6n)
let sel = (time ge 1n) and (time lt 5n)

foreach k k0 k3 k6
  let rt = vecmax(v(x{$k}.rt_sel)) gt vhalf

  * POWER FROM 1 TO 5 NS
  let supply = -v(vdd_{$k})*i(vdd_{$k})
  let supply_uw = mean(sel*supply)/mean(sel)*1e6
  let clock = -v(x{$k}.ce_src)*i(v.x{$k}.vce) - v(x{$k}.co_src)*i(v.x{$k}.vco)
  let clock = clock - v(x{$k}.ph0_src)*i(v.x{$k}.vph0) - v(x{$k}.ph4_src)*i(v.x{$k}.vph4)
  let clock = clock - v(x{$k}.c4_src)*i(v.x{$k}.v4g) - v(x{$k}.c2_src)*i(v.x{$k}.v2g)
  let clock_uw = mean(sel*clock)/mean(sel)*1e6
  echo "supply_uw_{$k} = $&supply_uw"
  echo "clock_pins_uw_{$k} = $&clock_uw"

  * RETIME WINDOWS
  * Setup side is the last data crossing before a clock crossing, hold side the
  * first one after it, as the minimum over 1.2 to 6 ns. The flop's own setup
  * and hold time is not subtracted.
  let dd = v(x{$k}.xrx.even_bit) gt vhalf
  let cc = v(x{$k}.clk_odd) gt vhalf
  let tr = abs(dd[1,$&nm1] - dd[0,$&nm2])
  let up = (cc[1,$&nm1] - cc[0,$&nm2]) gt 0.5
  let tc0 = vecmin(up*tt + (1 - up + (tt lt 1n))*1)
  let s0 = vecmin(tr*((tc0-tt) - 125p*floor((tc0-tt)/125p)) + (1 - tr + late)*1)
  let h0 = vecmin(tr*((tt-tc0) - 125p*floor((tt-tc0)/125p)) + (1 - tr + late)*1)
  let dd = v(x{$k}.xrx.odd_bit) gt vhalf
  let cc = v(x{$k}.clk_even) gt vhalf
  let tr = abs(dd[1,$&nm1] - dd[0,$&nm2])
  let up = (cc[1,$&nm1] - cc[0,$&nm2]) gt 0.5
  let tc0 = vecmin(up*tt + (1 - up + (tt lt 1n))*1)
  let s1 = vecmin(tr*((tc0-tt) - 125p*floor((tc0-tt)/125p)) + (1 - tr + late)*1)
  let h1 = vecmin(tr*((tt-tc0) - 125p*floor((tt-tc0)/125p)) + (1 - tr + late)*1)
  let dd = v(x{$k}.xrx.even_2ui) gt vhalf
  let cc = v(x{$k}.ph0) gt vhalf
  let tr = abs(dd[1,$&nm1] - dd[0,$&nm2])
  let up = (cc[1,$&nm1] - cc[0,$&nm2]) gt 0.5
  let tc0 = vecmin(up*tt + (1 - up + (tt lt 1n))*1)
  let s2 = vecmin(tr*((tc0-tt) - 125p*floor((tc0-tt)/125p)) + (1 - tr + late)*1)
  let h2 = vecmin(tr*((tt-tc0) - 125p*floor((tt-tc0)/125p)) + (1 - tr + late)*1)
  let dd = v(x{$k}.xrx.odd_2ui) gt vhalf
  let cc = v(x{$k}.ph4) gt vhalf
  let tr = abs(dd[1,$&nm1] - dd[0,$&nm2])
  let up = (cc[1,$&nm1] - cc[0,$&nm2]) gt 0.5
  let tc0 = vecmin(up*tt + (1 - up + (tt lt 1n))*1)
  let s3 = vecmin(tr*((tc0-tt) - 125p*floor((tc0-tt)/125p)) + (1 - tr + late)*1)
  let h3 = vecmin(tr*((tt-tc0) - 125p*floor((tt-tc0)/125p)) + (1 - tr + late)*1)
  let dd = v(x{$k}.xrx.even_2ui) gt vhalf
  let cc = v(x{$k}.ph4) gt vhalf
  let tr = abs(dd[1,$&nm1] - dd[0,$&nm2])
  let up = (cc[1,$&nm1] - cc[0,$&nm2]) gt 0.5
  let tc0 = vecmin(up*tt + (1 - up + (tt lt 1n))*1)
  let s4 = vecmin(tr*((tc0-tt) - 125p*floor((tc0-tt)/125p)) + (1 - tr + late)*1)
  let h4 = vecmin(tr*((tt-tc0) - 125p*floor((tt-tc0)/125p)) + (1 - tr + late)*1)
  let dd = v(x{$k}.xrx.odd_2ui) gt vhalf
  let cc = v(x{$k}.ph0) gt vhalf
  let tr = abs(dd[1,$&nm1] - dd[0,$&nm2])
  let up = (cc[1,$&nm1] - cc[0,$&nm2]) gt 0.5
  let tc0 = vecmin(up*tt + (1 - up + (tt lt 1n))*1)
  let s5 = vecmin(tr*((tc0-tt) - 125p*floor((tc0-tt)/125p)) + (1 - tr + late)*1)
  let h5 = vecmin(tr*((tt-tc0) - 125p*floor((tt-tc0)/125p)) + (1 - tr + late)*1)
  let dd = v(x{$k}.xrx.even_pick) gt vhalf
  let cc = v(x{$k}.ph4) gt vhalf
  let tr = abs(dd[1,$&nm1] - dd[0,$&nm2])
  let up = (cc[1,$&nm1] - cc[0,$&nm2]) gt 0.5
  let tc0 = vecmin(up*tt + (1 - up + (tt lt 1n))*1)
  let s6 = vecmin(tr*((tc0-tt) - 125p*floor((tc0-tt)/125p)) + (1 - tr + late)*1)
  let h6 = vecmin(tr*((tt-tc0) - 125p*floor((tt-tc0)/125p)) + (1 - tr + late)*1)
  let dd = v(x{$k}.xrx.odd_late) gt vhalf
  let cc = v(x{$k}.ph4) gt vhalf
  let tr = abs(dd[1,$&nm1] - dd[0,$&nm2])
  let up = (cc[1,$&nm1] - cc[0,$&nm2]) gt 0.5
  let tc0 = vecmin(up*tt + (1 - up + (tt lt 1n))*1)
  let s7 = vecmin(tr*((tc0-tt) - 125p*floor((tc0-tt)/125p)) + (1 - tr + late)*1)
  let h7 = vecmin(tr*((tt-tc0) - 125p*floor((tt-tc0)/125p)) + (1 - tr + late)*1)
  let dd = v(x{$k}.xrx.even_b1) gt vhalf
  let cc = v(x{$k}.clk2g) gt vhalf
  let tr = abs(dd[1,$&nm1] - dd[0,$&nm2])
  let up = (cc[1,$&nm1] - cc[0,$&nm2]) gt 0.5
  let tc0 = vecmin(up*tt + (1 - up + (tt lt 1n))*1)
  let s8 = vecmin(tr*((tc0-tt) - 500p*floor((tc0-tt)/500p)) + (1 - tr + late)*1)
  let h8 = vecmin(tr*((tt-tc0) - 500p*floor((tt-tc0)/500p)) + (1 - tr + late)*1)
  let dd = v(x{$k}.xrx.odd_b1) gt vhalf
  let cc = v(x{$k}.clk2g) gt vhalf
  let tr = abs(dd[1,$&nm1] - dd[0,$&nm2])
  let up = (cc[1,$&nm1] - cc[0,$&nm2]) gt 0.5
  let tc0 = vecmin(up*tt + (1 - up + (tt lt 1n))*1)
  let s9 = vecmin(tr*((tc0-tt) - 500p*floor((tc0-tt)/500p)) + (1 - tr + late)*1)
  let h9 = vecmin(tr*((tt-tc0) - 500p*floor((tt-tc0)/500p)) + (1 - tr + late)*1)
  let dd = v(x{$k}.xrx.even_a0) gt vhalf
  let cc = v(x{$k}.clk2g) gt vhalf
  let tr = abs(dd[1,$&nm1] - dd[0,$&nm2])
  let up = (cc[1,$&nm1] - cc[0,$&nm2]) gt 0.5
  let tc0 = vecmin(up*tt + (1 - up + (tt lt 1n))*1)
  let s10 = vecmin(tr*((tc0-tt) - 500p*floor((tc0-tt)/500p)) + (1 - tr + late)*1)
  let h10 = vecmin(tr*((tt-tc0) - 500p*floor((tt-tc0)/500p)) + (1 - tr + late)*1)
  let dd = v(x{$k}.xrx.odd_a0) gt vhalf
  let cc = v(x{$k}.clk2g) gt vhalf
  let tr = abs(dd[1,$&nm1] - dd[0,$&nm2])
  let up = (cc[1,$&nm1] - cc[0,$&nm2]) gt 0.5
  let tc0 = vecmin(up*tt + (1 - up + (tt lt 1n))*1)
  let s11 = vecmin(tr*((tc0-tt) - 500p*floor((tc0-tt)/500p)) + (1 - tr + late)*1)
  let h11 = vecmin(tr*((tt-tc0) - 500p*floor((tt-tc0)/500p)) + (1 - tr + late)*1)
  let dd = v(x{$k}.xrx.even_s1) gt vhalf
  let cc = v(x{$k}.clk4g) gt vhalf
  let tr = abs(dd[1,$&nm1] - dd[0,$&nm2])
  let up = (cc[1,$&nm1] - cc[0,$&nm2]) gt 0.5
  let tc0 = vecmin(up*tt + (1 - up + (tt lt 1n))*1)
  let s12 = vecmin(tr*((tc0-tt) - 250p*floor((tc0-tt)/250p)) + (1 - tr + late)*1)
  let h12 = vecmin(tr*((tt-tc0) - 250p*floor((tt-tc0)/250p)) + (1 - tr + late)*1)
  let dd = v(x{$k}.xrx.odd_s0) gt vhalf
  let cc = v(x{$k}.clk4g) gt vhalf
  let tr = abs(dd[1,$&nm1] - dd[0,$&nm2])
  let up = (cc[1,$&nm1] - cc[0,$&nm2]) gt 0.5
  let tc0 = vecmin(up*tt + (1 - up + (tt lt 1n))*1)
  let s13 = vecmin(tr*((tc0-tt) - 250p*floor((tc0-tt)/250p)) + (1 - tr + late)*1)
  let h13 = vecmin(tr*((tt-tc0) - 250p*floor((tt-tc0)/250p)) + (1 - tr + late)*1)
  let catch_s = ((s0)+(s1)-abs((s0)-(s1)))/2
  let catch_h = ((h0)+(h1)-abs((h0)-(h1)))/2
  let hand0_s = ((s2)+(s3)-abs((s2)-(s3)))/2
  let hand0_h = ((h2)+(h3)-abs((h2)-(h3)))/2
  let hand1_s = ((s4)+(s5)-abs((s4)-(s5)))/2
  let hand1_h = ((h4)+(h5)-abs((h4)-(h5)))/2
  let shift_s = ((s6)+(s7)-abs((s6)-(s7)))/2
  let shift_h = ((h6)+(h7)-abs((h6)-(h7)))/2
  let load_s = ((((((s8)+(s9)-abs((s8)-(s9)))/2)+(s10)-abs((((s8)+(s9)-abs((s8)-(s9)))/2)-(s10)))/2)+(s11)-abs((((((s8)+(s9)-abs((s8)-(s9)))/2)+(s10)-abs((((s8)+(s9)-abs((s8)-(s9)))/2)-(s10)))/2)-(s11)))/2
  let load_h = ((((((h8)+(h9)-abs((h8)-(h9)))/2)+(h10)-abs((((h8)+(h9)-abs((h8)-(h9)))/2)-(h10)))/2)+(h11)-abs((((((h8)+(h9)-abs((h8)-(h9)))/2)+(h10)-abs((((h8)+(h9)-abs((h8)-(h9)))/2)-(h10)))/2)-(h11)))/2
  let split_s = ((s12)+(s13)-abs((s12)-(s13)))/2
  let split_h = ((h12)+(h13)-abs((h12)-(h13)))/2
  let hand_s = rt*hand1_s + (1 - rt)*hand0_s
  let hand_h = rt*hand1_h + (1 - rt)*hand0_h
  foreach w catch_s catch_h hand_s hand_h shift_s shift_h split_s split_h load_s load_h
    let x = {$w}*1e12
    echo "{$w}_ps_{$k} = $&x"
  end

  * SAMPLE THE WORDS ON CLK2G
  let cc = v(x{$k}.clk2g) gt vhalf
  let up = (cc[1,$&nm1] - cc[0,$&nm2]) gt 0.5
  let ts0 = vecmin(up*tt + (1 - up + (tt lt 0.3n))*1)
  let nw = floor((6.1n - ts0)/500p) + 1
  let got = vector(8*nw)
  let w = 0
  while w lt nw
    let idx = floor((ts0 + w*500p)/(time[1]-time[0]) + 0.5)
    let b = 0
    while b lt 8
      let j = 8*w + b
      let x = v(x{$k}.rx{$&b})[$&idx] gt vhalf
      let got[$&j] = x
      let b = b + 1
    end
    let w = w + 1
  end

  * ALIGN WITH THE SENT BITS
  * Idle bits around the 64 data bits are ones. Samples before 2 ns are
  * skipped while the pipeline fills.
  let jfirst = 8*ceil((2n - ts0)/500p)
  let best = 999
  let bestoff = -1
  let off = 0
  while off lt 8*nw
    let errors = 0
    let j = jfirst
    while j lt 8*nw
      let m = j - off
      let expect = 1
      if (m ge 0) and (m lt 64)
        let expect = sent[$&m]
      end
      if got[$&j] ne expect
        let errors = errors + 1
        if errors gt best
          break
        end
      end
      let j = j + 1
    end
    if errors lt best
      let best = errors
      let bestoff = off
    end
    let off = off + 1
  end
  let checked = 0
  let j = jfirst
  while j lt 8*nw
    if (j - bestoff ge 0) and (j - bestoff lt 64)
      let checked = checked + 1
    end
    let j = j + 1
  end
  let first = floor(bestoff/8)
  let latency_ps = (ts0 + first*500p - 506p - (8*first - bestoff)*62.5p)*1e12
  echo "bit_errors_{$k} = $&best"
  echo "bits_checked_{$k} = $&checked"
  echo "word_offset_{$k} = $&bestoff"
  echo "rx0_latency_ps_{$k} = $&latency_ps"
end
quit
.endc
.end
