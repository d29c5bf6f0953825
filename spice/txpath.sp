* transmit path: 8:1 serialiser, predriver, six pull-down and six pull-up legs, pad
.subckt txpath d0 d1 d2 d3 d4 d5 d6 d7 clk2g clk4g ph0 ph4 pdc0 pdc1 pdc2 pdc3 pdc4 pdc5
+ puc0 puc1 puc2 puc3 puc4 puc5 pad vddq vdd vss

* 8:4 ON CLK2G
* Bits are paired so that each later stage sends its d0 input first.
xq04 d0 d4 clk2g q04 vdd vss ser2
xq26 d2 d6 clk2g q26 vdd vss ser2
xq15 d1 d5 clk2g q15 vdd vss ser2
xq37 d3 d7 clk2g q37 vdd vss ser2

* 4:2 ON CLK4G
xeven q04 q26 clk4g even vdd vss ser2
xodd q15 q37 clk4g odd vdd vss ser2

* 2:1 ON PH0 AND PH4
xfinal even odd ph0 ph4 serial vdd vss ser_final

* PREDRIVER
xpre serial pu_n pd vdd vss predriver

* LEGS AND PAD
xlegs pad pd pu_n pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 puc0 puc1 puc2 puc3 puc4 puc5 vddq vdd vss legs

* WIRE LOADS
cw1 q04 vss '0.15f*wire_scale*cap_scale'
cw2 q26 vss '0.15f*wire_scale*cap_scale'
cw3 q15 vss '0.15f*wire_scale*cap_scale'
cw4 q37 vss '0.15f*wire_scale*cap_scale'
cw5 even vss '0.15f*wire_scale*cap_scale'
cw6 odd vss '0.15f*wire_scale*cap_scale'
cw7 serial vss '0.15f*wire_scale*cap_scale'
cw8 pu_n vss '0.15f*wire_scale*cap_scale'
cw9 pd vss '0.15f*wire_scale*cap_scale'
.ends
