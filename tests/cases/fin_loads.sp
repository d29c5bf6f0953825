* two leaf cells, a level that hangs three of them on clk, and a level with a short instance
.subckt buffer a y vdd vss
N1 y a vss vss nmos_rvt l=20n nfin=2
N2 y a vdd vdd pmos_rvt l=20n nfin=3
.ends
.subckt sampler d clk q vdd vss
M1 q clk x vss nmos_lvt w=0 l=20n nfin=4 m=1
M2 x d vss vss nmos_rvt w=0 l=20n nfin=1 m=1
C1 x vss 1f
.ends
.subckt level clk d q1 vdd vss
x1 clk n1 vdd vss buffer
x2 clk n2 vdd vss buffer
x3 d clk
+ q1 vdd vss sampler
.ends
.subckt broken clk vdd vss
x1 clk vdd vss buffer
.ends
