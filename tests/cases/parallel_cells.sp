.subckt leg pad gate vss
R1 pad mid '100*res_scale' m=1
N1 mid gate vss vss nmos_rvt l=20n nfin=4 m=2
C1 mid vss '0.15f*wire_scale*cap_scale'
.ends
.subckt nested a b
x1 a b leg
.ends
