* an edge path with a count gate and two counters on its own reset, and a toy divider
.subckt clk_div2 clk rst_n out outb vdd vss
N1 outb clk vss vss nmos_rvt l=20n nfin=2
N2 outb clk vdd vdd pmos_rvt l=20n nfin=3
N3 out rst_n vss vss nmos_rvt l=20n nfin=1
N4 out outb vdd vdd pmos_rvt l=20n nfin=1
.ends
.subckt edgepath in en count_en count_rst_n low0 low1 vdd vss
Xamp in en amp_out vdd vss edge_amp
Xgate amp_out count_en count_rst_n low_clk vdd vss count_gate
Xlow0 low_clk count_rst_n low0 low0_b vdd vss clk_div2
Xlow1 low0_b count_rst_n low1 low1_b vdd vss clk_div2
Cw1 amp_out vss 0.15f
Cw3 low_clk vss 0.15f
Cw5 low0_b vss 0.15f
Cw9 low0 vss 0.15f
.ends
