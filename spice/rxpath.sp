.subckt rxpath in vref_hi vref_lo clk_even clk_odd ph0 ph4 rt_sel clk4g clk2g
+ rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 vdd vss

* SLICERS
Xslice_even_hi in vref_hi clk_even even_hi even_hi_n vdd vss sa_slicer
Xslice_even_lo in vref_lo clk_even even_lo even_lo_n vdd vss sa_slicer
Xslice_odd_hi in vref_hi clk_odd odd_hi odd_hi_n vdd vss sa_slicer
Xslice_odd_lo in vref_lo clk_odd odd_lo odd_lo_n vdd vss sa_slicer

* DFE SELECT
Xdfe_even even_hi even_lo odd_bit even_bit vdd vss dfe_mux
Xdfe_odd odd_hi odd_lo even_bit odd_bit vdd vss dfe_mux

* CATCH ON THE OTHER HALF
Xcatch_even even_bit clk_odd even_2ui vdd vss retime_ff
Xcatch_odd odd_bit clk_even odd_2ui vdd vss retime_ff

* HANDOVER TO PH0 OR PH4
* Both streams leave this section in the ph4 domain with the odd bit one UI
* after the even bit, whatever rt_sel is. The extra ph4 flop of the even stream
* under rt_sel = 1 keeps that pairing.
Xeven_ph0 even_2ui ph0 even_on_ph0 vdd vss retime_ff
Xeven_ph4 even_2ui ph4 even_on_ph4 vdd vss retime_ff
Xeven_pick even_on_ph4 even_on_ph0 rt_sel even_pick vdd vss dfe_mux
Xeven_s0 even_pick ph4 even_s0 vdd vss retime_ff

Xodd_ph0 odd_2ui ph0 odd_on_ph0 vdd vss retime_ff
Xodd_ph4 odd_2ui ph4 odd_on_ph4 vdd vss retime_ff
Xodd_late odd_on_ph0 ph4 odd_late vdd vss retime_ff
Xodd_pick odd_late odd_on_ph4 rt_sel odd_s0 vdd vss dfe_mux

* SHIFT ON PH4
Xeven_s1 even_s0 ph4 even_s1 vdd vss retime_ff
Xodd_s1 odd_s0 ph4 odd_s1 vdd vss retime_ff

* 1:2 ON CLK4G
* clk4g rises about half a ph4 period after the ph4 shift, and clk2g rises on a
* clk4g rising edge within a few ps of it, because both come from retime flops on
* ph0 with equal drivers.
Xeven_a0 even_s0 clk4g even_a0 vdd vss retime_ff
Xeven_a1 even_s1 clk4g even_a1 vdd vss retime_ff
Xeven_b0 even_a0 clk4g even_b0 vdd vss retime_ff
Xeven_b1 even_a1 clk4g even_b1 vdd vss retime_ff
Xodd_a0 odd_s0 clk4g odd_a0 vdd vss retime_ff
Xodd_a1 odd_s1 clk4g odd_a1 vdd vss retime_ff
Xodd_b0 odd_a0 clk4g odd_b0 vdd vss retime_ff
Xodd_b1 odd_a1 clk4g odd_b1 vdd vss retime_ff

* 2:4 ON CLK2G
Xword0 even_b1 clk2g rx0 vdd vss retime_ff
Xword1 odd_b1 clk2g rx1 vdd vss retime_ff
Xword2 even_b0 clk2g rx2 vdd vss retime_ff
Xword3 odd_b0 clk2g rx3 vdd vss retime_ff
Xword4 even_a1 clk2g rx4 vdd vss retime_ff
Xword5 odd_a1 clk2g rx5 vdd vss retime_ff
Xword6 even_a0 clk2g rx6 vdd vss retime_ff
Xword7 odd_a0 clk2g rx7 vdd vss retime_ff

* WIRE LOADS
Cw1 even_hi vss '0.15f*wire_scale*cap_scale'
Cw2 even_hi_n vss '0.15f*wire_scale*cap_scale'
Cw3 even_lo vss '0.15f*wire_scale*cap_scale'
Cw4 even_lo_n vss '0.15f*wire_scale*cap_scale'
Cw5 odd_hi vss '0.15f*wire_scale*cap_scale'
Cw6 odd_hi_n vss '0.15f*wire_scale*cap_scale'
Cw7 odd_lo vss '0.15f*wire_scale*cap_scale'
Cw8 odd_lo_n vss '0.15f*wire_scale*cap_scale'
Cw9 even_bit vss '0.15f*wire_scale*cap_scale'
Cw10 odd_bit vss '0.15f*wire_scale*cap_scale'
Cw11 even_2ui vss '0.15f*wire_scale*cap_scale'
Cw12 odd_2ui vss '0.15f*wire_scale*cap_scale'
Cw13 even_on_ph0 vss '0.15f*wire_scale*cap_scale'
Cw14 even_on_ph4 vss '0.15f*wire_scale*cap_scale'
Cw15 even_pick vss '0.15f*wire_scale*cap_scale'
Cw16 odd_on_ph0 vss '0.15f*wire_scale*cap_scale'
Cw17 odd_on_ph4 vss '0.15f*wire_scale*cap_scale'
Cw18 odd_late vss '0.15f*wire_scale*cap_scale'
Cw19 even_s0 vss '0.15f*wire_scale*cap_scale'
Cw20 even_s1 vss '0.15f*wire_scale*cap_scale'
Cw21 odd_s0 vss '0.15f*wire_scale*cap_scale'
Cw22 odd_s1 vss '0.15f*wire_scale*cap_scale'
Cw23 even_a0 vss '0.15f*wire_scale*cap_scale'
Cw24 even_a1 vss '0.15f*wire_scale*cap_scale'
Cw25 even_b0 vss '0.15f*wire_scale*cap_scale'
Cw26 even_b1 vss '0.15f*wire_scale*cap_scale'
Cw27 odd_a0 vss '0.15f*wire_scale*cap_scale'
Cw28 odd_a1 vss '0.15f*wire_scale*cap_scale'
Cw29 odd_b0 vss '0.15f*wire_scale*cap_scale'
Cw30 odd_b1 vss '0.15f*wire_scale*cap_scale'
.ends
