v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -300 20 -270 {lab=vdd}
N 20 -240 40 -240 {lab=vdd}
N 40 -240 40 -300 {lab=vdd}
N 20 -210 20 0 {lab=mid}
N 20 0 20 210 {lab=mid}
N 20 240 40 240 {lab=vss}
N 40 240 40 300 {lab=vss}
N 20 270 20 300 {lab=vss}
N -70 -240 -70 0 {lab=in}
N -70 0 -70 240 {lab=in}
N -20 -240 -70 -240 {lab=in}
N -20 240 -70 240 {lab=in}
N 440 -300 440 -270 {lab=vdd}
N 440 -240 460 -240 {lab=vdd}
N 460 -240 460 -300 {lab=vdd}
N 440 -210 440 0 {lab=out}
N 440 0 440 210 {lab=out}
N 440 240 460 240 {lab=vss}
N 460 240 460 300 {lab=vss}
N 440 270 440 300 {lab=vss}
N 350 -240 350 0 {lab=mid}
N 350 0 350 240 {lab=mid}
N 400 -240 350 -240 {lab=mid}
N 400 240 350 240 {lab=mid}
N 20 0 200 0 {lab=mid}
N 200 0 350 0 {lab=mid}
N 200 0 200 40 {lab=mid}
N 440 0 620 0 {lab=out}
N -140 0 -70 0 {lab=in}
N -100 -300 20 -300 {lab=vdd}
N 20 -300 40 -300 {lab=vdd}
N 40 -300 440 -300 {lab=vdd}
N 440 -300 460 -300 {lab=vdd}
N 460 -300 480 -300 {lab=vdd}
N -100 300 20 300 {lab=vss}
N 20 300 40 300 {lab=vss}
N 40 300 440 300 {lab=vss}
N 440 300 460 300 {lab=vss}
N 460 300 480 300 {lab=vss}
N -140 -300 -100 -300 {lab=vdd}
N -140 300 -100 300 {lab=vss}
C {devices/pmos4.sym} 0 -240 0 0 {name=M1 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/nmos4.sym} 0 240 0 0 {name=M2 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/pmos4.sym} 420 -240 0 0 {name=M3 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/nmos4.sym} 420 240 0 0 {name=M4 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/ipin.sym} -140 0 0 0 {name=l1 lab=in}
C {devices/opin.sym} 620 0 0 0 {name=l2 lab=out}
C {devices/iopin.sym} -140 -300 0 1 {name=l3 lab=vdd}
C {devices/iopin.sym} -140 300 0 1 {name=l4 lab=vss}
C {devices/parax_cap.sym} 200 50 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
T {4 fins: light load on the flop or buffer ahead} 50 -252 0 0 0.16 0.16 {}
T {4 fins} 50 228 0 0 0.16 0.16 {}
T {16 fins: fanout of about 4 into 100 to 140 fins} 470 -252 0 0 0.16 0.16 {}
T {16 fins: equal to the PMOS for a balanced duty cycle} 470 228 0 0 0.16 0.16 {}
