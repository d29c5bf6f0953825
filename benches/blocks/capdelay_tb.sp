cap_delay block bench: capture clock against the mux path, the edge path and half a phase
.include header.spice
.include cells.spice
.include edgepath.sp

* det_code only sets the pulse width, not the falling edge that T_EDGE times. 10 is the tt
* calibration code and leaves a pulse at every corner.
.param det_code=10

* SUPPLIES
* The phase and its loads run from their own supply so that the capture delay's power is read alone.
Vdut vdd 0 'vdd'
Vref_sup vdd_ref 0 'vdd'
Vload vload 0 'vdd'

* PHASES
* Input buffers and tied blenders form ph (phase k) and ph_next (phase k+1, one spacing later)
* as in the clock path, so both paths start from the same kind of edge. A blender driven straight
* from the source does not find its operating point.
Vck ck_src 0 PULSE(0 'vdd' 0.45n 12p 12p 50.5p 125p)
Vck_next ck_next_src 0 PULSE(0 'vdd' '0.45n+15.625p' 12p 12p 50.5p 125p)
Rck ck_src ck 100
Rck_next ck_next_src ck_next 100
Xinbuf ck p0 p4 vdd_ref 0 clk_in_buf
Xinbuf_next ck_next r0 r4 vdd_ref 0 clk_in_buf
Xblend p0 p0 ph vdd_ref 0 phase_blend
Xblend_next r0 r0 ph_next vdd_ref 0 phase_blend
Xblend_opp p4 p4 ph_opp vdd_ref 0 phase_blend
Cw_ck ck 0 '0.15f*wire_scale*cap_scale'
Cw_ck_next ck_next 0 '0.15f*wire_scale*cap_scale'
Cw_p0 p0 0 '0.15f*wire_scale*cap_scale'
Cw_p4 p4 0 '0.15f*wire_scale*cap_scale'
Cw_r0 r0 0 '0.15f*wire_scale*cap_scale'
Cw_r4 r4 0 '0.15f*wire_scale*cap_scale'
Cw_ph ph 0 '0.15f*wire_scale*cap_scale'
Cw_ph_next ph_next 0 '0.15f*wire_scale*cap_scale'
Cw_ph_opp ph_opp 0 '0.15f*wire_scale*cap_scale'

* OTHER LOADS ON THE PHASES
* Each phase carries both muxes, a retime buffer and one capture delay in the clock path.
* The odd mux passes phase k+4 (ph_opp), which clears clk_even in clk_duty.
Xmux_odd ph_opp 0 0 0 ph 0 0 0 vdd_ref 0 0 0 0 0 0 0 mux_odd vdd_ref 0 phase_mux8
Xbuf_opp ph_opp ph_opp_t ph_opp_c vdd_ref 0 clk_in_buf
Xcap_opp ph_opp capclk_opp vdd_ref 0 cap_delay
Xbuf ph ph_t ph_c vdd_ref 0 clk_in_buf
Xcap_prev ph capclk_prev vdd_ref 0 cap_delay
Xmux_next ph_next 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 even_next vdd_ref 0 phase_mux8
Xmux_odd_next 0 0 0 0 ph_next 0 0 0 0 0 0 0 0 0 0 0 odd_next vdd_ref 0 phase_mux8
Xbuf_next ph_next ph_next_t ph_next_c vdd_ref 0 clk_in_buf
Cw_mux_odd mux_odd 0 '0.15f*wire_scale*cap_scale'
Cw_opp_t ph_opp_t 0 '0.15f*wire_scale*cap_scale'
Cw_opp_c ph_opp_c 0 '0.15f*wire_scale*cap_scale'
Cw_opp_cap capclk_opp 0 '0.15f*wire_scale*cap_scale'
Cw_ph_t ph_t 0 '0.15f*wire_scale*cap_scale'
Cw_ph_c ph_c 0 '0.15f*wire_scale*cap_scale'
Cw_prev capclk_prev 0 '0.15f*wire_scale*cap_scale'
Cw_even_next even_next 0 '0.15f*wire_scale*cap_scale'
Cw_odd_next odd_next 0 '0.15f*wire_scale*cap_scale'
Cw_next_t ph_next_t 0 '0.15f*wire_scale*cap_scale'
Cw_next_c ph_next_c 0 '0.15f*wire_scale*cap_scale'

* REAL SAMPLING CLOCK PATH
* Phase k on input 0 with sel0 high, then clk_duty as in the clock path level. clk_even and
* clk_odd carry the receive path's clock fins (101 nmos_rvt, 45 pmos_rvt each), clk_even also
* the detector's ph_cal input, and each its wire.
Xmux ph 0 0 0 ph_opp 0 0 0 vdd_ref 0 0 0 0 0 0 0 mux_even vdd_ref 0 phase_mux8
Xduty_even mux_even mux_odd clk_even vdd_ref 0 clk_duty
Xduty_odd mux_odd mux_even clk_odd vdd_ref 0 clk_duty
Cw_mux_even mux_even 0 '0.15f*wire_scale*cap_scale'
Nrx_odd_n 0 clk_odd 0 0 nmos_rvt l=20n nfin=101
Nrx_odd_p vload clk_odd vload vload pmos_rvt l=20n nfin=45
Cw_odd clk_odd 0 '0.15f*wire_scale*cap_scale'
Nrx_n 0 clk_even 0 0 nmos_rvt l=20n nfin=101
Nrx_p vload clk_even vload vload pmos_rvt l=20n nfin=45
Ncal_n 0 clk_even 0 0 nmos_slvt l=20n nfin=2
Ncal_p vload clk_even vload vload pmos_slvt l=20n nfin=2
Cw_even clk_even 0 '0.15f*wire_scale*cap_scale'

* REAL EDGE PATH
* The whole edge path level: amplifier, detector, eight flops on det_out and the counters on amp_out.
* Flop 0 is clocked on capclk1, which comes from the capture delay; the other clocks are held low.
Vdata data_src 0 PULSE(0.60 0.45 0.5n 20p 20p 42.5p 125p)
Rdata data_src in 40
Vvref vref_src 0 0.525
Rvref vref_src vref_edge 1k
* en rises after the operating point, as edge_en does before a read
Ven en_src 0 PWL(0 0 0.1n 0 0.12n 'vdd')
Ren en_src en 100
Vcode0 code0 0 'vdd*(det_code%2)'
Vcode1 code1 0 'vdd*(floor(det_code/2)%2)'
Vcode2 code2 0 'vdd*(floor(det_code/4)%2)'
Vcode3 code3 0 'vdd*(floor(det_code/8)%2)'
Xedge in vref_edge en 0 0 code0 code1 code2 code3 0 capclk 0 0 0 0 0 0
+ q0 q1 q2 q3 q4 q5 q6 q7 0 0 low0 low1 low2 high0 vdd_ref 0 edgepath
Cq0 q0 0 1f
Cq1 q1 0 1f
Cq2 q2 0 1f
Cq3 q3 0 1f
Cq4 q4 0 1f
Cq5 q5 0 1f
Cq6 q6 0 1f
Cq7 q7 0 1f
.nodeset v(xedge.xcap0.s2)=0
.nodeset v(xedge.xcap1.s2)=0
.nodeset v(xedge.xcap2.s2)=0
.nodeset v(xedge.xcap3.s2)=0
.nodeset v(xedge.xcap4.s2)=0
.nodeset v(xedge.xcap5.s2)=0
.nodeset v(xedge.xcap6.s2)=0
.nodeset v(xedge.xcap7.s2)=0

* CAPTURE DELAY
* Capture k is timed from phase k+1 (see the edge path level). Its output drives flop 0's clock
* inside the edge path, plus the capture clock's wire. The delay is reported after phase k.
Xdut ph_next capclk vdd 0 cap_delay
Cw_cap capclk 0 '0.15f*wire_scale*cap_scale'

* The operating point fails at ff and at ss cold (gmin and source stepping both give up), so the
* run starts from rest and has 1 ns to settle before the measured edges.
.options method=gear
.control
set num_threads=1
tran 1p 1.5n 0 1p uic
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
meas tran tdet_fall when v(xedge.det_out)=vhalf fall=1 td=$&tnext_fall
meas tran tdet_rise when v(xedge.det_out)=vhalf fall=1 td=$&tnext_rise
let t_edge_fall_ps = (tdet_fall - tin_fall) * 1e12
let t_edge_rise_ps = (tdet_rise - tin_rise) * 1e12
let t_edge_ps = (t_edge_fall_ps + t_edge_rise_ps) / 2
let edge_skew_ps = t_edge_rise_ps - t_edge_fall_ps

* CAPTURE DELAY AND TRACKING
* At ss the capture clock lands nearly a period after its phase, so the search starts 20 ps on.
let tcap_from = tph + 20p
meas tran tcap when v(capclk)=vhalf rise=1 td=$&tcap_from
let cap_delay_ps = (tcap - tph) * 1e12
let target_ps = mux_delay_ps + t_edge_ps + 7.8125
let tracking_ps = cap_delay_ps - target_ps
meas tran i_dut avg i(vdut) from=1n to=1.5n
let cap_delay_power_uw = -i_dut * v(vdd)[0] * 1e6
print mux_delay_ps t_edge_rise_ps t_edge_fall_ps t_edge_ps edge_skew_ps cap_delay_ps target_ps tracking_ps cap_delay_power_uw
.endc
.end
