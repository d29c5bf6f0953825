deliberately wrong loads: m on instances of subcircuits that hold transistors
.subckt sink in vss
n1 vss in vss vss nmos_rvt l=20n nfin=2
.ends
.subckt wrapper in vss
x1 in vss sink
.ends
.subckt passive a b
r1 a b 1k
.ends
x1 clk 0 sink nfin=3
xdirect clk 0 sink m=8
xnested clk 0
+ wrapper M = 4
xcell clk 0 q vdd 0 retime_ff m=2
xpassive clk 0 passive m=4
.end
