rc step response written with wrdata for the measure tests
V1 in 0 PWL(0 0 1n 0 1.001n 1)
R1 in out 1k
C1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 20p 6n 0 20p
wrdata rc_step.dat v(out) i(v1)
.endc
.end
