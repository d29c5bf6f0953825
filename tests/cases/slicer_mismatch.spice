.subckt other a b vdd vss
N1 a b vss vss nmos_rvt l=20n nfin=2 m=1
.ends
.subckt sa_slicer inp inn clk outp outn vdd vss
N1 tail clk vss vss nmos_rvt l=20n nfin=1 m=1
N2 fp inp tail vss nmos_lvt l=20n nfin=64 m=1
C1 tail vss '0.15f*wire_scale*cap_scale' m=1
.ends
