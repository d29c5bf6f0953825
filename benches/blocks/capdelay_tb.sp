cap_delay block bench: replica delay against the mux path, the edge path and half a phase
.include header.spice
.include cells.spice

.param det_code=6

* SUPPLIES
* The loads run from their own supply so that the replica's power is read alone.
Vdut vdd 0 'vdd'
Vref_sup vdd_ref 0 'vdd'
Vload vload 0 'vdd'

* PHASE
Vph ph_src 0 PULSE(0 'vdd' 0.5n 12p 12p 50.5p 125p)
Rph ph_src ph 100

* REAL MUX PATH
* Phase k on input 0 with sel0 high, every other phase input and select held low
Xmux ph 0 0 0 0 0 0 0 vdd_ref 0 0 0 0 0 0 0 clk_even vdd_ref 0 phase_mux8
.subckt clock_sink in vload vss pfin=2 nfin=2
n1 out in vload vload pmos_rvt l=20n nfin=pfin
n2 out in vss vss nmos_rvt l=20n nfin=nfin
c1 out vss 0.3f
.ends
.subckt slicer_tail clk vss
n1 tail clk vss vss nmos_rvt l=20n nfin=12
c1 tail vss 1f
.ends
Xtail1 clk_even 0 slicer_tail
Xtail2 clk_even 0 slicer_tail
Xflops clk_even vload 0 clock_sink m=4
Cw_even clk_even 0 '0.15f*wire_scale*cap_scale'

* REAL EDGE PATH
Vdata data_src 0 PULSE(0.60 0.45 0.5n 20p 20p 42.5p 125p)
Rdata data_src in 40
Vvref vref_src 0 0.525
Rvref vref_src vref_edge 1k
* en rises after the operating point, as edge_en does before a read
Ven en_src 0 PWL(0 0 0.1n 0 0.12n 'vdd')
Ren en_src en 100
Xamp in vref_edge en amp_out vdd_ref 0 edge_amp
Xdet amp_out 0 0 code0 code1 code2 code3 en det_out vdd_ref 0 edge_det
Vcode0 code0 0 'vdd*(det_code%2)'
Vcode1 code1 0 'vdd*(floor(det_code/2)%2)'
Vcode2 code2 0 'vdd*(floor(det_code/4)%2)'
Vcode3 code3 0 'vdd*(floor(det_code/8)%2)'
Xflop_d det_out 0 q vdd_ref 0 capture_ff m=8
Cw_amp amp_out 0 '0.15f*wire_scale*cap_scale'
Cw_det det_out 0 '0.6f*wire_scale*cap_scale'

* REPLICA
Xdut ph capclk vdd 0 cap_delay
Xcap capclk vload 0 clock_sink pfin=4 nfin=4
Cw_cap capclk 0 '0.15f*wire_scale*cap_scale'

.options method=gear
.control
set num_threads=1
tran 1p 1.5n 0 1p
let vhalf = v(vdd)[0] / 2
let dv = v(in) - v(vref_edge)

* MUX DELAY
meas tran tph when v(ph)=vhalf rise=1 td=1n
meas tran tmux when v(clk_even)=vhalf rise=1 td=$&tph
let mux_delay_ps = (tmux - tph) * 1e12

* EDGE PATH DELAY
meas tran tin_fall when dv=0 fall=1 td=1n
meas tran tin_rise when dv=0 rise=1 td=1n
* T_EDGE passes one UI at ss, so skip the fall left by the previous transition
let tnext_fall = tin_fall + 30p
let tnext_rise = tin_rise + 30p
meas tran tdet_fall when v(det_out)=vhalf fall=1 td=$&tnext_fall
meas tran tdet_rise when v(det_out)=vhalf fall=1 td=$&tnext_rise
let t_edge_fall_ps = (tdet_fall - tin_fall) * 1e12
let t_edge_rise_ps = (tdet_rise - tin_rise) * 1e12
let t_edge_ps = (t_edge_fall_ps + t_edge_rise_ps) / 2
let edge_skew_ps = t_edge_rise_ps - t_edge_fall_ps

* REPLICA DELAY AND TRACKING
meas tran tcap when v(capclk)=vhalf rise=1 td=$&tph
let cap_delay_ps = (tcap - tph) * 1e12
let target_ps = mux_delay_ps + t_edge_ps + 7.8125
let tracking_ps = cap_delay_ps - target_ps
meas tran i_dut avg i(vdut) from=1n to=1.5n
let replica_power_uw = -i_dut * v(vdd)[0] * 1e6
print mux_delay_ps t_edge_rise_ps t_edge_fall_ps t_edge_ps edge_skew_ps cap_delay_ps target_ps tracking_ps replica_power_uw
.endc
.end
