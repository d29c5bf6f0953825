.subckt top in out vdd vss
x1 in out vdd vss buffer
.ends
