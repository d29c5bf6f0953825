instance fins written out
.subckt sink in vss nfin=2
n1 vss in vss vss nmos_rvt l=20n nfin=nfin m=1
n2 vss in vss vss nmos_rvt l=20n nfin=2 m=3
.ends
.subckt passive a b
r1 a b 1k
.ends
xsink clk 0 sink nfin=16
xone clk 0 sink m=1
xpassive clk 0 passive m=4
xcell clk 0 q vdd 0 retime_ff
xmodel clk 0 sink nfin=8 mult=2
.end
