vref generator block bench: ladder, three tap muxes, code steps
.include header.spice
.include cells.spice
.include vrefgen.sp

.param tstep=2n

* SUPPLIES
Vddq vddq 0 'vdd'
Vdd vdd 0 'vdd'

* CODES
* rc 31 to 32 flips every bit, hc steps ten taps up, lc steps 27 taps down
Vrc0 rc0_src 0 PWL(0 '1*vdd' 'tstep' '1*vdd' 'tstep+20p' '0*vdd')
Vrc1 rc1_src 0 PWL(0 '1*vdd' 'tstep' '1*vdd' 'tstep+20p' '0*vdd')
Vrc2 rc2_src 0 PWL(0 '1*vdd' 'tstep' '1*vdd' 'tstep+20p' '0*vdd')
Vrc3 rc3_src 0 PWL(0 '1*vdd' 'tstep' '1*vdd' 'tstep+20p' '0*vdd')
Vrc4 rc4_src 0 PWL(0 '1*vdd' 'tstep' '1*vdd' 'tstep+20p' '0*vdd')
Vrc5 rc5_src 0 PWL(0 '0*vdd' 'tstep' '0*vdd' 'tstep+20p' '1*vdd')
Vhc0 hc0_src 0 PWL(0 '1*vdd' 'tstep' '1*vdd' 'tstep+20p' '1*vdd')
Vhc1 hc1_src 0 PWL(0 '1*vdd' 'tstep' '1*vdd' 'tstep+20p' '0*vdd')
Vhc2 hc2_src 0 PWL(0 '0*vdd' 'tstep' '0*vdd' 'tstep+20p' '1*vdd')
Vhc3 hc3_src 0 PWL(0 '0*vdd' 'tstep' '0*vdd' 'tstep+20p' '1*vdd')
Vhc4 hc4_src 0 PWL(0 '0*vdd' 'tstep' '0*vdd' 'tstep+20p' '0*vdd')
Vhc5 hc5_src 0 PWL(0 '1*vdd' 'tstep' '1*vdd' 'tstep+20p' '1*vdd')
Vlc0 lc0_src 0 PWL(0 '1*vdd' 'tstep' '1*vdd' 'tstep+20p' '0*vdd')
Vlc1 lc1_src 0 PWL(0 '1*vdd' 'tstep' '1*vdd' 'tstep+20p' '0*vdd')
Vlc2 lc2_src 0 PWL(0 '0*vdd' 'tstep' '0*vdd' 'tstep+20p' '0*vdd')
Vlc3 lc3_src 0 PWL(0 '1*vdd' 'tstep' '1*vdd' 'tstep+20p' '0*vdd')
Vlc4 lc4_src 0 PWL(0 '1*vdd' 'tstep' '1*vdd' 'tstep+20p' '0*vdd')
Vlc5 lc5_src 0 PWL(0 '0*vdd' 'tstep' '0*vdd' 'tstep+20p' '0*vdd')
Rrc0 rc0_src rc0 100
Rrc1 rc1_src rc1 100
Rrc2 rc2_src rc2 100
Rrc3 rc3_src rc3 100
Rrc4 rc4_src rc4 100
Rrc5 rc5_src rc5 100
Rhc0 hc0_src hc0 100
Rhc1 hc1_src hc1 100
Rhc2 hc2_src hc2 100
Rhc3 hc3_src hc3 100
Rhc4 hc4_src hc4 100
Rhc5 hc5_src hc5 100
Rlc0 lc0_src lc0 100
Rlc1 lc1_src lc1 100
Rlc2 lc2_src lc2 100
Rlc3 lc3_src lc3 100
Rlc4 lc4_src lc4 100
Rlc5 lc5_src lc5 100
* ec holds tap 31 throughout, so vref_edge shows the pull of the other three steps
Vec0 ec0_src 0 'vdd'
Vec1 ec1_src 0 'vdd'
Vec2 ec2_src 0 'vdd'
Vec3 ec3_src 0 'vdd'
Vec4 ec4_src 0 'vdd'
Vec5 ec5_src 0 0
Rec0 ec0_src ec0 100
Rec1 ec1_src ec1 100
Rec2 ec2_src ec2 100
Rec3 ec3_src ec3 100
Rec4 ec4_src ec4 100
Rec5 ec5_src ec5 100

* DEVICE UNDER TEST
Xdut vddq rc0 rc1 rc2 rc3 rc4 rc5 hc0 hc1 hc2 hc3 hc4 hc5 lc0 lc1 lc2 lc3 lc4 lc5 ec0 ec1 ec2 ec3 ec4 ec5
+ vref vref_hi vref_lo vref_edge mid vdd 0 vrefgen

* SLICER AND EDGE AMPLIFIER INPUT LOADS
Cl1 vref 0 2f
Cl2 vref_hi 0 2f
Cl3 vref_lo 0 2f
Cl4 vref_edge 0 2f

* The ff operating point does not converge without a shunt on every node (1e12 ohm, under 1 pA)
.options method=gear rshunt=1e12
.control
set num_threads=1
tran 10p 152n

* LADDER
meas tran i_ladder avg i(vddq) from=0 to=1n
meas tran v_mid find v(mid) at=1n
meas tran v_tap0 find v(xdut.tap0) at=1n
meas tran v_tap31 find v(xdut.tap31) at=1n
meas tran v_tap32 find v(xdut.tap32) at=1n
meas tran v_tap63 find v(xdut.tap63) at=1n
let ladder_current_ua = -i_ladder * 1e6
let step_mv = (v_tap63 - v_tap0) / 63 * 1000
let tap_for_0v525 = (0.525 - v_tap0) / (step_mv / 1000)
print ladder_current_ua step_mv tap_for_0v525

* MUX OUTPUTS BEFORE THE STEP
meas tran vref_code31 find v(vref) at=1.9n
meas tran vref_hi_code35 find v(vref_hi) at=1.9n
meas tran vref_lo_code27 find v(vref_lo) at=1.9n
let vref_offset_mv = (vref_code31 - v_tap31) * 1000
meas tran vref_edge_code31 find v(vref_edge) at=1.9n
let vref_edge_offset_mv = (vref_edge_code31 - v_tap31) * 1000
print vref_offset_mv vref_edge_offset_mv

* SETTLING TO 1 MV
* vref also moves while the other two muxes draw their step through the shared ladder
meas tran vref_code32 find v(vref) at=152n
meas tran vref_hi_code45 find v(vref_hi) at=152n
meas tran vref_lo_code0 find v(vref_lo) at=152n
let err_ref = abs(v(vref) - vref_code32)
let err_hi = abs(v(vref_hi) - vref_hi_code45)
let err_lo = abs(v(vref_lo) - vref_lo_code0)
meas tran t_ref when err_ref=1m cross=last
meas tran t_hi when err_hi=1m cross=last
meas tran t_lo when err_lo=1m cross=last
let settle_ref_1lsb_ns = (t_ref - 2n) * 1e9
let settle_hi_10lsb_ns = (t_hi - 2n) * 1e9
let settle_lo_27lsb_ns = (t_lo - 2n) * 1e9
print settle_ref_1lsb_ns settle_hi_10lsb_ns settle_lo_27lsb_ns
meas tran vref_peak_error max err_ref from=10n to=152n
let err_edge = abs(v(vref_edge) - vref_edge_code31)
meas tran vref_edge_peak_error max err_edge from=2n to=152n
let vref_edge_peak_error_mv = vref_edge_peak_error * 1000
print vref_edge_peak_error_mv
set filetype=ascii
write vref_tb.raw v(vref) v(vref_hi) v(vref_lo) v(vref_edge)
.endc
.end
