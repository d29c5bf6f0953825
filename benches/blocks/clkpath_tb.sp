clock path block testbench
.include header.spice
.include cells.spice
.include clkpath.sp

* SUPPLIES
* The loads run from their own supply so that the clock path power is read alone.
vdd vdd 0 'vdd'
vload vload 0 'vdd'
vhalf half 0 'vdd/2'

* BENCH CLOCKS
* Sources are delayed by 119 ps so that ck0 crosses mid-supply rising at n*125 ps.
vck0 ck0_src 0 pulse(0 'vdd' 119p 12p 12p 50.5p 125p)
vck90 ck90_src 0 pulse(0 'vdd' 150.25p 12p 12p 50.5p 125p)
rck0 ck0_src ck0 100
rck90 ck90_src ck90 100

* RESET AND SELECT
* rst_n is released in the middle of a ph0 low phase. sel moves from k = 2 to k = 5 at 1.45 ns.
vrst rst_src 0 pwl(0 0 380p 0 395p 'vdd')
rrst rst_src rst_n 100
vsel2 sel2_src 0 pwl(0 'vdd' 1450p 'vdd' 1465p 0)
vsel5 sel5_src 0 pwl(0 0 1450p 0 1465p 'vdd')
rsel2 sel2_src sel2 100
rsel5 sel5_src sel5 100
rsel0 sel0 0 100
rsel1 sel1 0 100
rsel3 sel3 0 100
rsel4 sel4 0 100
rsel6 sel6 0 100
rsel7 sel7 0 100

* DEVICE UNDER TEST
x1 ck0 ck90 rst_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 clk_even clk_odd ph0o ph4o
+ capclk0 capclk1 capclk2 capclk3 capclk4 capclk5 capclk6 capclk7 clk4g clk2g clk1g vdd 0 clkpath

* LOADS
* Clock pins of the slice's inputs, each an inverter with the pin's PMOS and NMOS fins
* summed over the slice and written out, because ngspice leaves OSDI transistors at one
* under m on a subcircuit instance. Every clock net also carries the slice's wire load.
* The receive flops on ph0o and ph4o are real retime_ff cells, because the ser_final
* pair must see their exact load.
.subckt clock_sink in vload vss pfin=2 nfin=2
n1 out in vload vload pmos_rvt l=20n nfin=pfin
n2 out in vss vss nmos_rvt l=20n nfin=nfin
c1 out vss '0.15f*wire_scale*cap_scale'
.ends
.subckt clock_sink_slvt in vload vss pfin=2 nfin=2
n1 out in vload vload pmos_slvt l=20n nfin=pfin
n2 out in vss vss nmos_slvt l=20n nfin=nfin
c1 out vss '0.15f*wire_scale*cap_scale'
.ends

* two slicers and a catch flop, and the edge path's calibration input on clk_even
xrx_even clk_even vload 0 clock_sink pfin=45 nfin=101
xrx_odd clk_odd vload 0 clock_sink pfin=45 nfin=101
xcal_even clk_even vload 0 clock_sink_slvt pfin=2 nfin=2
cw_even clk_even 0 '0.15f*wire_scale*cap_scale'
cw_odd clk_odd 0 '0.15f*wire_scale*cap_scale'

xrx_ph0a 0 ph0o rx_ph0a vload 0 retime_ff
xrx_ph0b 0 ph0o rx_ph0b vload 0 retime_ff
xtx_ph0 ph0o vload 0 clock_sink pfin=8 nfin=5
cw_ph0o ph0o 0 '0.15f*wire_scale*cap_scale'
xrx_ph4a 0 ph4o rx_ph4a vload 0 retime_ff
xrx_ph4b 0 ph4o rx_ph4b vload 0 retime_ff
xrx_ph4c 0 ph4o rx_ph4c vload 0 retime_ff
xrx_ph4d 0 ph4o rx_ph4d vload 0 retime_ff
xrx_ph4e 0 ph4o rx_ph4e vload 0 retime_ff
xrx_ph4f 0 ph4o rx_ph4f vload 0 retime_ff
xtx_ph4 ph4o vload 0 clock_sink pfin=6 nfin=7
cw_ph4o ph4o 0 '0.15f*wire_scale*cap_scale'

* two ser2 and eight receive flops on clk4g, four ser2, eight flops and the logic on clk2g
xtx_4g clk4g vload 0 clock_sink pfin=14 nfin=14
xrx_4g clk4g vload 0 clock_sink pfin=40 nfin=40
cw_clk4g clk4g 0 '0.15f*wire_scale*cap_scale'
xtx_2g clk2g vload 0 clock_sink pfin=28 nfin=28
xrx_2g clk2g vload 0 clock_sink pfin=40 nfin=40
xlogic_2g clk2g vload 0 clock_sink pfin=3 nfin=3
cw_clk2g clk2g 0 '0.15f*wire_scale*cap_scale'
xlogic_1g clk1g vload 0 clock_sink pfin=3 nfin=3
cw_clk1g clk1g 0 '0.15f*wire_scale*cap_scale'
xcap0 capclk0 vload 0 clock_sink pfin=4 nfin=2
xcap1 capclk1 vload 0 clock_sink pfin=4 nfin=2
xcap2 capclk2 vload 0 clock_sink pfin=4 nfin=2
xcap3 capclk3 vload 0 clock_sink pfin=4 nfin=2
xcap4 capclk4 vload 0 clock_sink pfin=4 nfin=2
xcap5 capclk5 vload 0 clock_sink pfin=4 nfin=2
xcap6 capclk6 vload 0 clock_sink pfin=4 nfin=2
xcap7 capclk7 vload 0 clock_sink pfin=4 nfin=2
cw_capclk0 capclk0 0 '0.15f*wire_scale*cap_scale'
cw_capclk1 capclk1 0 '0.15f*wire_scale*cap_scale'
cw_capclk2 capclk2 0 '0.15f*wire_scale*cap_scale'
cw_capclk3 capclk3 0 '0.15f*wire_scale*cap_scale'
cw_capclk4 capclk4 0 '0.15f*wire_scale*cap_scale'
cw_capclk5 capclk5 0 '0.15f*wire_scale*cap_scale'
cw_capclk6 capclk6 0 '0.15f*wire_scale*cap_scale'
cw_capclk7 capclk7 0 '0.15f*wire_scale*cap_scale'

* The operating point fails at ff, so the run starts from zero and the reset holds the dividers.
.options method=gear
.tran 1p 2400p uic

.control
run
let vh = v(half)[0]
let ui4 = 15.625p
let period = 125p

* PHASE POSITIONS
meas tran t_ph0 when v(x1.ph0)=$&vh rise=1 from=1000p
let start = t_ph0 - 1p
meas tran t_ph1 when v(x1.ph1)=$&vh rise=1 from=$&start
meas tran t_ph2 when v(x1.ph2)=$&vh rise=1 from=$&start
meas tran t_ph3 when v(x1.ph3)=$&vh rise=1 from=$&start
meas tran t_ph4 when v(x1.ph4)=$&vh rise=1 from=$&start
meas tran t_ph5 when v(x1.ph5)=$&vh rise=1 from=$&start
meas tran t_ph6 when v(x1.ph6)=$&vh rise=1 from=$&start
meas tran t_ph7 when v(x1.ph7)=$&vh rise=1 from=$&start
let pos = vector(9)
let pos[0] = 0
let pos[1] = t_ph1 - t_ph0
let pos[2] = t_ph2 - t_ph0
let pos[3] = t_ph3 - t_ph0
let pos[4] = t_ph4 - t_ph0
let pos[5] = t_ph5 - t_ph0
let pos[6] = t_ph6 - t_ph0
let pos[7] = t_ph7 - t_ph0
let pos[8] = period
let spacing_error = vector(8)
let position_error = vector(8)
let offset = mean(pos[0,7]) - 3.5*ui4
let i = 0
while i < 8
  let spacing_error[i] = abs(pos[i+1] - pos[i] - ui4)
  let position_error[i] = abs(pos[i] - i*ui4 - offset)
  let i = i + 1
end
let ph0_pos_ps = 0
let ph1_pos_ps = pos[1]*1e12
let ph2_pos_ps = pos[2]*1e12
let ph3_pos_ps = pos[3]*1e12
let ph4_pos_ps = pos[4]*1e12
let ph5_pos_ps = pos[5]*1e12
let ph6_pos_ps = pos[6]*1e12
let ph7_pos_ps = pos[7]*1e12
let phase_error_ps = vecmax(spacing_error)*1e12
let phase_position_error_ps = vecmax(position_error)*1e12
print ph0_pos_ps ph1_pos_ps ph2_pos_ps ph3_pos_ps ph4_pos_ps ph5_pos_ps ph6_pos_ps ph7_pos_ps
print phase_error_ps phase_position_error_ps

* EDGE RATES
* The slow nodes do not settle at ss, so their edges are taken from 20 to 80 percent of the supply.
let v20 = 0.4*vh
let v80 = 1.6*vh
meas tran slew_hi when v(x1.xblend1.slow_a)=$&v80 fall=1 from=1000p
meas tran slew_lo when v(x1.xblend1.slow_a)=$&v20 fall=1 from=$&slew_hi
let blend_slew_ps = (slew_lo - slew_hi)*1e12
meas tran slow_max max v(x1.xblend1.slow_a) from=1000p to=2000p
meas tran slow_min min v(x1.xblend1.slow_a) from=1000p to=2000p
let blend_swing_pct = (slow_max - slow_min)/(2*vh)*100
meas tran ph_lo when v(x1.ph0)=$&v20 rise=1 from=1000p
meas tran ph_hi when v(x1.ph0)=$&v80 rise=1 from=$&ph_lo
let phase_rise_ps = (ph_hi - ph_lo)*1e12
print blend_slew_ps blend_swing_pct phase_rise_ps

* COMPLEMENT SKEW
meas tran t_ck0 when v(ck0)=$&vh rise=1 from=1000p
meas tran t_ck90 when v(ck90)=$&vh rise=1 from=1000p
let window = t_ck0 - 5p
meas tran t_p0r when v(x1.p0)=$&vh rise=1 from=$&window
meas tran t_p4f when v(x1.p4)=$&vh fall=1 from=$&window
let window = t_ck0 + 57p
meas tran t_p0f when v(x1.p0)=$&vh fall=1 from=$&window
meas tran t_p4r when v(x1.p4)=$&vh rise=1 from=$&window
let window = t_ck90 - 5p
meas tran t_p2r when v(x1.p2)=$&vh rise=1 from=$&window
meas tran t_p6f when v(x1.p6)=$&vh fall=1 from=$&window
let window = t_ck90 + 57p
meas tran t_p2f when v(x1.p2)=$&vh fall=1 from=$&window
meas tran t_p6r when v(x1.p6)=$&vh rise=1 from=$&window
let skew = vector(4)
let skew[0] = abs(t_p0r - t_p4f)
let skew[1] = abs(t_p0f - t_p4r)
let skew[2] = abs(t_p2r - t_p6f)
let skew[3] = abs(t_p2f - t_p6r)
let true_rise_lead_ps = (t_p4f - t_p0r)*1e12
let true_fall_lead_ps = (t_p4r - t_p0f)*1e12
print true_rise_lead_ps true_fall_lead_ps
let complement_skew_ps = vecmax(skew)*1e12
let input_buffer_delay_ps = (t_p0r - t_ck0)*1e12
meas tran t_ph0_after when v(x1.ph0)=$&vh rise=1 from=$&t_ck0
let ck0_to_ph0_ps = (t_ph0_after - t_ck0)*1e12
print complement_skew_ps input_buffer_delay_ps ck0_to_ph0_ps

* MUX DELAYS
meas tran t_k2 when v(x1.ph2)=$&vh rise=1 from=1200p
meas tran t_even_k2 when v(clk_even)=$&vh rise=1 from=$&t_k2
meas tran t_k6 when v(x1.ph6)=$&vh rise=1 from=1200p
meas tran t_odd_k2 when v(clk_odd)=$&vh rise=1 from=$&t_k6
meas tran t_k5 when v(x1.ph5)=$&vh rise=1 from=2100p
meas tran t_even_k5 when v(clk_even)=$&vh rise=1 from=$&t_k5
meas tran t_k1 when v(x1.ph1)=$&vh rise=1 from=2100p
meas tran t_odd_k5 when v(clk_odd)=$&vh rise=1 from=$&t_k1
let mux_even_k2_ps = (t_even_k2 - t_k2)*1e12
let mux_odd_k2_ps = (t_odd_k2 - t_k6)*1e12
let mux_even_k5_ps = (t_even_k5 - t_k5)*1e12
let mux_odd_k5_ps = (t_odd_k5 - t_k1)*1e12
let mux = vector(4)
let mux[0] = mux_even_k2_ps
let mux[1] = mux_odd_k2_ps
let mux[2] = mux_even_k5_ps
let mux[3] = mux_odd_k5_ps
let mux_skew_ps = vecmax(mux) - vecmin(mux)
print mux_even_k2_ps mux_odd_k2_ps mux_even_k5_ps mux_odd_k5_ps mux_skew_ps

* CAPTURE CLOCK DELAYS
meas tran t_cap0 when v(capclk0)=$&vh rise=1 from=$&t_ph0
meas tran t_cap1 when v(capclk1)=$&vh rise=1 from=$&t_ph1
meas tran t_cap2 when v(capclk2)=$&vh rise=1 from=$&t_ph2
meas tran t_cap3 when v(capclk3)=$&vh rise=1 from=$&t_ph3
meas tran t_cap4 when v(capclk4)=$&vh rise=1 from=$&t_ph4
meas tran t_cap5 when v(capclk5)=$&vh rise=1 from=$&t_ph5
meas tran t_cap6 when v(capclk6)=$&vh rise=1 from=$&t_ph6
meas tran t_cap7 when v(capclk7)=$&vh rise=1 from=$&t_ph7
let cap = vector(8)
let cap[0] = t_cap0 - t_ph0
let cap[1] = t_cap1 - t_ph1
let cap[2] = t_cap2 - t_ph2
let cap[3] = t_cap3 - t_ph3
let cap[4] = t_cap4 - t_ph4
let cap[5] = t_cap5 - t_ph5
let cap[6] = t_cap6 - t_ph6
let cap[7] = t_cap7 - t_ph7
let cap_pos = vector(9)
let cap_pos[0] = 0
let cap_pos[1] = t_cap1 - t_cap0
let cap_pos[2] = t_cap2 - t_cap0
let cap_pos[3] = t_cap3 - t_cap0
let cap_pos[4] = t_cap4 - t_cap0
let cap_pos[5] = t_cap5 - t_cap0
let cap_pos[6] = t_cap6 - t_cap0
let cap_pos[7] = t_cap7 - t_cap0
let cap_pos[8] = period
let i = 0
while i < 8
  let spacing_error[i] = abs(cap_pos[i+1] - cap_pos[i] - ui4)
  let i = i + 1
end
let capclk_phase_error_ps = vecmax(spacing_error)*1e12
let cap_delay_ps = mean(cap)*1e12
let cap_delay_spread_ps = (vecmax(cap) - vecmin(cap))*1e12

* Capture flop k is clocked from capclk k+1, so its sample falls one phase step plus the
* chain after ph k. The target also holds T_EDGE, which this bench does not carry and which
* moves with the amplifier's load resistors apart from the supply, so the tracking against
* it is the capture delay testbench's figure.
let sample = vector(8)
let i = 0
while i < 7
  let sample[i] = pos[i+1] - pos[i] + cap[i+1]
  let i = i + 1
end
let sample[7] = period - pos[7] + cap[0]
let capture_sample_ps = mean(sample)*1e12
let capture_sample_spread_ps = (vecmax(sample) - vecmin(sample))*1e12
let capture_sample_after_mux_ps = capture_sample_ps - mean(mux)

* The last stacked stage (net19) falls as ph k rises and drives the two slvt stages ahead of the output inverter.
meas tran slow_hi when v(x1.xcap0.net19)=$&v80 fall=1 from=$&t_ph0
meas tran slow_lo when v(x1.xcap0.net19)=$&v20 fall=1 from=$&slow_hi
let cap_slow_edge_ps = (slow_lo - slow_hi)*1e12
meas tran cap_max max v(x1.xcap0.net19) from=1000p to=2000p
meas tran cap_min min v(x1.xcap0.net19) from=1000p to=2000p
let cap_slow_swing_pct = (cap_max - cap_min)/(2*vh)*100
meas tran capclk_lo when v(capclk0)=$&v20 rise=1 from=$&t_ph0
meas tran capclk_hi when v(capclk0)=$&v80 rise=1 from=$&capclk_lo
let capclk_rise_ps = (capclk_hi - capclk_lo)*1e12
print cap_slow_edge_ps cap_slow_swing_pct capclk_rise_ps
print capclk_phase_error_ps cap_delay_ps cap_delay_spread_ps
print capture_sample_ps capture_sample_spread_ps capture_sample_after_mux_ps

* SERIALISER CLOCK PAIR
meas tran t_p0o_r when v(ph0o)=$&vh rise=1 from=$&t_ph0
meas tran t_p4o_f when v(ph4o)=$&vh fall=1 from=$&t_ph0
meas tran t_p0o_f when v(ph0o)=$&vh fall=1 from=$&t_p0o_r
meas tran t_p4o_r when v(ph4o)=$&vh rise=1 from=$&t_p0o_r
meas tran t_p0o_n when v(ph0o)=$&vh rise=1 from=$&t_p0o_f
let ph0_to_ph0o_ps = (t_p0o_r - t_ph0)*1e12
let pair_rise_skew_ps = (t_p4o_f - t_p0o_r)*1e12
let pair_fall_skew_ps = (t_p4o_r - t_p0o_f)*1e12
let pair = vector(2)
let pair[0] = abs(pair_rise_skew_ps)
let pair[1] = abs(pair_fall_skew_ps)
let pair_skew_ps = vecmax(pair)
let ph0o_duty_pct = (t_p0o_f - t_p0o_r)/(t_p0o_n - t_p0o_r)*100
let ph0o_dcd_ps = abs((t_p0o_f - t_p0o_r) - (t_p0o_n - t_p0o_f))/2*1e12
meas tran t_ph0f when v(x1.ph0)=$&vh fall=1 from=$&t_ph0
let ph0_duty_pct = (t_ph0f - t_ph0)/period*100
print ph0_to_ph0o_ps pair_rise_skew_ps pair_fall_skew_ps pair_skew_ps ph0_duty_pct ph0o_duty_pct ph0o_dcd_ps

* DIVIDERS
* After the reset release, clk4g must first rise on the second ph0 edge and clk2g
* and clk1g on the fourth (edge index 1 and 3).
meas tran reset_level_max max v(clk4g) from=300p to=380p
meas tran t_rel when v(rst_n)=$&vh rise=1
meas tran t_edge when v(x1.ph0)=$&vh rise=1 from=$&t_rel
meas tran t_c4 when v(clk4g)=$&vh rise=1 from=$&t_rel
meas tran t_c2 when v(clk2g)=$&vh rise=1 from=$&t_rel
meas tran t_c1 when v(clk1g)=$&vh rise=1 from=$&t_rel
let clk4g_edge_index = floor((t_c4 - t_edge)/period)
let clk2g_edge_index = floor((t_c2 - t_edge)/period)
let clk1g_edge_index = floor((t_c1 - t_edge)/period)
print reset_level_max clk4g_edge_index clk2g_edge_index clk1g_edge_index

* Both edges of each divided clock after its first rise, each timed from the ph0o
* rising edge before it, and the duty over that period.
meas tran t_o1 when v(ph0o)=$&vh rise=1 from=$&t_rel
meas tran t_c4r when v(clk4g)=$&vh rise=1 from=$&t_rel
meas tran t_c4f when v(clk4g)=$&vh fall=1 from=$&t_c4r
meas tran t_c4n when v(clk4g)=$&vh rise=1 from=$&t_c4f
meas tran t_c2r when v(clk2g)=$&vh rise=1 from=$&t_rel
meas tran t_c2f when v(clk2g)=$&vh fall=1 from=$&t_c2r
meas tran t_c2n when v(clk2g)=$&vh rise=1 from=$&t_c2f
meas tran t_c1r when v(clk1g)=$&vh rise=1 from=$&t_rel
meas tran t_c1f when v(clk1g)=$&vh fall=1 from=$&t_c1r
meas tran t_c1n when v(clk1g)=$&vh rise=1 from=$&t_c1f
let clk4g_rise_ps = ((t_c4r - t_o1) - period*floor((t_c4r - t_o1)/period))*1e12
let clk4g_fall_ps = ((t_c4f - t_o1) - period*floor((t_c4f - t_o1)/period))*1e12
let clk2g_rise_ps = ((t_c2r - t_o1) - period*floor((t_c2r - t_o1)/period))*1e12
let clk2g_fall_ps = ((t_c2f - t_o1) - period*floor((t_c2f - t_o1)/period))*1e12
let clk1g_rise_ps = ((t_c1r - t_o1) - period*floor((t_c1r - t_o1)/period))*1e12
let clk1g_fall_ps = ((t_c1f - t_o1) - period*floor((t_c1f - t_o1)/period))*1e12
let clk4g_period_ps = (t_c4n - t_c4r)*1e12
let clk2g_period_ps = (t_c2n - t_c2r)*1e12
let clk1g_period_ps = (t_c1n - t_c1r)*1e12
let clk4g_duty_pct = (t_c4f - t_c4r)/(t_c4n - t_c4r)*100
let clk2g_duty_pct = (t_c2f - t_c2r)/(t_c2n - t_c2r)*100
let clk1g_duty_pct = (t_c1f - t_c1r)/(t_c1n - t_c1r)*100
let edges = vector(6)
let edges[0] = clk4g_rise_ps
let edges[1] = clk4g_fall_ps
let edges[2] = clk2g_rise_ps
let edges[3] = clk2g_fall_ps
let edges[4] = clk1g_rise_ps
let edges[5] = clk1g_fall_ps
let divided_spread_ps = vecmax(edges) - vecmin(edges)
let duties = vector(3)
let duties[0] = abs(clk4g_duty_pct - 50)
let duties[1] = abs(clk2g_duty_pct - 50)
let duties[2] = abs(clk1g_duty_pct - 50)
let divided_duty_error_pct = vecmax(duties)
print clk4g_rise_ps clk4g_fall_ps clk2g_rise_ps clk2g_fall_ps clk1g_rise_ps clk1g_fall_ps divided_spread_ps
print clk4g_period_ps clk2g_period_ps clk1g_period_ps
print clk4g_duty_pct clk2g_duty_pct clk1g_duty_pct divided_duty_error_pct

* DIVIDER SETTLING
* Each divider output must settle before the next ph0o edge samples it. Both of its
* edges are timed from the ph0o edge that started them.
meas tran t_d4 when v(x1.div4)=$&vh rise=2 from=$&t_rel
meas tran t_d4f when v(x1.div4)=$&vh fall=1 from=$&t_d4
meas tran t_d2 when v(x1.div2)=$&vh rise=2 from=$&t_rel
meas tran t_d2f when v(x1.div2)=$&vh fall=1 from=$&t_d2
meas tran t_d1 when v(x1.div1)=$&vh rise=2 from=$&t_rel
meas tran t_d1f when v(x1.div1)=$&vh fall=1 from=$&t_d1
let settle = vector(6)
let settle[0] = (t_d4 - t_o1) - period*floor((t_d4 - t_o1)/period)
let settle[1] = (t_d4f - t_o1) - period*floor((t_d4f - t_o1)/period)
let settle[2] = (t_d2 - t_o1) - period*floor((t_d2 - t_o1)/period)
let settle[3] = (t_d2f - t_o1) - period*floor((t_d2f - t_o1)/period)
let settle[4] = (t_d1 - t_o1) - period*floor((t_d1 - t_o1)/period)
let settle[5] = (t_d1f - t_o1) - period*floor((t_d1f - t_o1)/period)
let divider_settle_ps = vecmax(settle)*1e12
let divider_slack_ps = 125 - divider_settle_ps
meas tran c2_lo when v(clk2g)=$&v20 rise=2 from=$&t_rel
meas tran c2_hi when v(clk2g)=$&v80 rise=2 from=$&t_rel
let clk2g_edge_ps = (c2_hi - c2_lo)*1e12
print divider_settle_ps divider_slack_ps clk2g_edge_ps

* SAMPLING CLOCK DUTY
* High time over one period of clk_even and clk_odd at k = 2 and at k = 5, at the
* slicers' clock pins.
meas tran se2r when v(clk_even)=$&vh rise=1 from=1100p
meas tran se2f when v(clk_even)=$&vh fall=1 from=$&se2r
meas tran se2n when v(clk_even)=$&vh rise=1 from=$&se2f
meas tran so2r when v(clk_odd)=$&vh rise=1 from=1100p
meas tran so2f when v(clk_odd)=$&vh fall=1 from=$&so2r
meas tran so2n when v(clk_odd)=$&vh rise=1 from=$&so2f
meas tran se5r when v(clk_even)=$&vh rise=1 from=2000p
meas tran se5f when v(clk_even)=$&vh fall=1 from=$&se5r
meas tran se5n when v(clk_even)=$&vh rise=1 from=$&se5f
meas tran so5r when v(clk_odd)=$&vh rise=1 from=2000p
meas tran so5f when v(clk_odd)=$&vh fall=1 from=$&so5r
meas tran so5n when v(clk_odd)=$&vh rise=1 from=$&so5f
let clk_even_high_ps = (se2f - se2r)*1e12
let clk_odd_high_ps = (so2f - so2r)*1e12
let clk_even_duty_k2_pct = (se2f - se2r)/(se2n - se2r)*100
let clk_odd_duty_k2_pct = (so2f - so2r)/(so2n - so2r)*100
let clk_even_duty_k5_pct = (se5f - se5r)/(se5n - se5r)*100
let clk_odd_duty_k5_pct = (so5f - so5r)/(so5n - so5r)*100
let sampling = vector(4)
let sampling[0] = abs(clk_even_duty_k2_pct - 50)
let sampling[1] = abs(clk_odd_duty_k2_pct - 50)
let sampling[2] = abs(clk_even_duty_k5_pct - 50)
let sampling[3] = abs(clk_odd_duty_k5_pct - 50)
let sampling_duty_error_pct = vecmax(sampling)
print clk_even_high_ps clk_odd_high_ps clk_even_duty_k2_pct clk_odd_duty_k2_pct clk_even_duty_k5_pct clk_odd_duty_k5_pct
print sampling_duty_error_pct

* POWER
meas tran supply_current avg i(vdd) from=1400p to=2400p
let supply_power_mw = -supply_current*vh*2*1e3
let energy_pj_per_bit = supply_power_mw*1e-3/16e9*1e12
print supply_power_mw energy_pj_per_bit
.endc
.end
