* one line of a channel with a coupling line that only references inductors
.subckt channel near_a near_v near_b far_a far_v far_b
L1 near_v v1 1n
R1 v1 far_v 1
C1 v1 0 1f
K1 L1 L2 0.1
.ends
