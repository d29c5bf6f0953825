.subckt zq zq mid clk swap select comp pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 puc0 puc1 puc2 puc3 puc4 puc5 vddq vdd vss

* PIN
* The replica leg works against the external 240 ohm on the zq pin. Its data gate is tied on.
xpad zq vss dq_pad
xpin zq vdd pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 vdd vss pd_leg

* PULL-UP NODE
* The pull-up replica is matched against a second pull-down replica that carries the
* calibrated code, on a node of its own, because the 240 ohm stays on the pin.
xpd_node pun vdd pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 vdd vss pd_leg
xpu_node pun vss puc0 puc1 puc2 puc3 puc4 puc5 vddq vdd vss pu_leg

* COMPARATOR AND SWAPS
* The select swap passes the pin or the pull-up node to out_a; its out_b is left open.
xselect zq pun select vdd vss node spare swap2
xin node mid swap vdd vss inp inn swap2
xcomp clk inn inp outp outn vdd vss zq_comp
xout outp outn swap vdd vss comp comp_b swap2

* KICKBACK
* With only wire loads on the comparator inputs, the input pair kicked its gates by some
* 250 mV through the swap's pass gates when the tail turned on, and the two sides recovered
* at different rates, which moved the decision by 17 mV to 60 mV in both swap positions
* alike. Equal capacitors on the comparator inputs hold the kick to a common step, and the
* decoupling capacitor keeps the ladder's mid, a 6.4 kohm source, at VDDQ/2.
cin_p inp vss '50f*cap_scale'
cin_n inn vss '50f*cap_scale'
cdec_mid mid vss '2p*cap_scale'

* WIRE LOADS
cw_pun pun vss '0.15f*wire_scale*cap_scale'
cw_node node vss '0.15f*wire_scale*cap_scale'
cw_spare spare vss '0.15f*wire_scale*cap_scale'
cw_inp inp vss '0.15f*wire_scale*cap_scale'
cw_inn inn vss '0.15f*wire_scale*cap_scale'
cw_outp outp vss '0.15f*wire_scale*cap_scale'
cw_outn outn vss '0.15f*wire_scale*cap_scale'
cw_comp_b comp_b vss '0.15f*wire_scale*cap_scale'
.ends
