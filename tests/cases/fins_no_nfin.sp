.subckt top in out vdd vss
N1 out in vss vss nmos_rvt l=20n
.ends
