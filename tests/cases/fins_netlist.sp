.subckt inv a y vdd vss
N1 y a vdd vdd pmos_rvt l=20n nfin=3 m=1
N2 y a vss vss nmos_rvt l=20n nfin=2 m=1
.ends
.subckt latch d clk q vdd vss
M1 q clk d vss nmos_lvt w=0 l=20n nfin=4 m=1
M2 clkb clk vdd vdd pmos_rvt w=0 l=20n nfin=1 m=1
M3 clkb clk vss vss nmos_rvt w=0 l=20n
+ nfin=5 m=1
.ends
.subckt top in clk out vdd vss
x1 in mid vdd vss inv
x2 mid clk out vdd vss latch
x3 in other vdd vss inv
N4 in clk vss vss nmos_rvt l=20n nfin=7
.ends
