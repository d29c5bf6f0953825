* a reference level with a ladder of two taps and three muxes, one of them on vref_edge
.subckt tap_mux tap0 tap1 code0 out vdd vss
N1 out code0 tap0 vdd pmos_lvt l=20n nfin=2
N2 out code0 tap1 vdd pmos_lvt l=20n nfin=2
.ends
.subckt vrefgen vddq rc0 ec0 vref vref_edge mid vdd vss
Xladder vddq vss mid tap0 tap1 vref_ladder
Xref tap0 tap1 rc0 vref vdd vss tap_mux
Xedge tap0 tap1
+ ec0 vref_edge vdd vss tap_mux
Cw0 tap0 vss '0.15f*wire_scale*cap_scale'
.ends
