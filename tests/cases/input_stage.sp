* a delay chain of two inverters and a level that uses it on two phases
.subckt chain in out vdd vss
M1 net1 in vdd vdd pmos_rvt w=0 l=20n nfin=16 m=1
M2 net1 in vss vss nmos_rvt w=0 l=20n nfin=8 m=1
C1 net1 vss 0.15f
M3 out net1 vdd vdd pmos_rvt w=0 l=20n nfin=3 m=1
M4 out net1 vss vss nmos_rvt w=0 l=20n nfin=2 m=1
C2 out vss 0.15f
.ends
.subckt level ph0 ph1 cap0 cap1 vdd vss
xbuf ph0 ph1 vdd vss buffer
xcap0 ph0 cap0 vdd vss chain
xcap1 ph1 cap1 vdd vss chain
cw_cap0 cap0 vss 0.15f
cw_ph0 ph0 vss 0.15f
.ends
.subckt buffer a y vdd vss
N1 y a vss vss nmos_rvt l=20n nfin=2
.ends
