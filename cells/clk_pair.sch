v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -300 20 -270 {lab=vdd}
N 20 -240 40 -240 {lab=vdd}
N 40 -240 40 -300 {lab=vdd}
N 20 -210 20 -190 {lab=x_M1}
N 20 -190 20 -170 {lab=x_M1}
N 20 -190 -10 -190 {lab=x_M1}
N 20 -140 40 -140 {lab=vdd}
N 40 -140 40 -240 {lab=vdd}
N 20 -110 20 0 {lab=out}
N 20 0 20 110 {lab=out}
N 20 140 40 140 {lab=vss}
N 40 140 40 240 {lab=vss}
N 20 170 20 190 {lab=x_M3}
N 20 190 20 210 {lab=x_M3}
N 20 190 -10 190 {lab=x_M3}
N 20 240 40 240 {lab=vss}
N 40 240 40 300 {lab=vss}
N 20 270 20 300 {lab=vss}
N -20 -240 -120 -240 {lab=p2}
N -20 -140 -120 -140 {lab=p0b}
N -20 140 -120 140 {lab=p4}
N -20 240 -120 240 {lab=p6b}
N 540 -300 540 -270 {lab=vdd}
N 540 -240 560 -240 {lab=vdd}
N 560 -240 560 -300 {lab=vdd}
N 540 -210 540 -190 {lab=x_M5}
N 540 -190 540 -170 {lab=x_M5}
N 540 -190 510 -190 {lab=x_M5}
N 540 -140 560 -140 {lab=vdd}
N 560 -140 560 -240 {lab=vdd}
N 540 -110 540 0 {lab=outb}
N 540 0 540 110 {lab=outb}
N 540 140 560 140 {lab=vss}
N 560 140 560 240 {lab=vss}
N 540 170 540 190 {lab=x_M7}
N 540 190 540 210 {lab=x_M7}
N 540 190 510 190 {lab=x_M7}
N 540 240 560 240 {lab=vss}
N 560 240 560 300 {lab=vss}
N 540 270 540 300 {lab=vss}
N 500 -240 400 -240 {lab=p6}
N 500 -140 400 -140 {lab=p4b}
N 500 140 400 140 {lab=p0}
N 500 240 400 240 {lab=p2b}
N 1020 -300 1020 -270 {lab=vdd}
N 1020 -240 1040 -240 {lab=vdd}
N 1040 -240 1040 -300 {lab=vdd}
N 1020 -210 1020 0 {lab=outb}
N 1020 0 1020 210 {lab=outb}
N 1020 240 1040 240 {lab=vss}
N 1040 240 1040 300 {lab=vss}
N 1020 270 1020 300 {lab=vss}
N 1400 -300 1400 -270 {lab=vdd}
N 1400 -240 1420 -240 {lab=vdd}
N 1420 -240 1420 -300 {lab=vdd}
N 1400 -210 1400 0 {lab=out}
N 1400 0 1400 210 {lab=out}
N 1400 240 1420 240 {lab=vss}
N 1420 240 1420 300 {lab=vss}
N 1400 270 1400 300 {lab=vss}
N 20 0 80 0 {lab=out}
N 80 0 80 340 {lab=out}
N 80 340 930 340 {lab=out}
N 930 340 1460 340 {lab=out}
N 1460 340 1460 0 {lab=out}
N 1460 0 1400 0 {lab=out}
N 930 -240 930 240 {lab=out}
N 980 -240 930 -240 {lab=out}
N 980 240 930 240 {lab=out}
N 930 240 930 340 {lab=out}
N 540 0 600 0 {lab=outb}
N 600 0 600 -340 {lab=outb}
N 600 -340 1080 -340 {lab=outb}
N 1080 -340 1080 0 {lab=outb}
N 1080 0 1020 0 {lab=outb}
N 1310 -240 1310 240 {lab=outb}
N 1360 -240 1310 -240 {lab=outb}
N 1360 240 1310 240 {lab=outb}
N 1310 -240 1310 -340 {lab=outb}
N 1080 -340 1310 -340 {lab=outb}
N 1310 -340 1600 -340 {lab=outb}
N 1460 340 1600 340 {lab=out}
N -100 -300 20 -300 {lab=vdd}
N 20 -300 40 -300 {lab=vdd}
N 40 -300 540 -300 {lab=vdd}
N 540 -300 560 -300 {lab=vdd}
N 560 -300 1020 -300 {lab=vdd}
N 1020 -300 1040 -300 {lab=vdd}
N 1040 -300 1400 -300 {lab=vdd}
N 1400 -300 1420 -300 {lab=vdd}
N 1420 -300 1440 -300 {lab=vdd}
N -100 300 20 300 {lab=vss}
N 20 300 40 300 {lab=vss}
N 40 300 540 300 {lab=vss}
N 540 300 560 300 {lab=vss}
N 560 300 1020 300 {lab=vss}
N 1020 300 1040 300 {lab=vss}
N 1040 300 1400 300 {lab=vss}
N 1400 300 1420 300 {lab=vss}
N 1420 300 1440 300 {lab=vss}
N -140 -300 -100 -300 {lab=vdd}
N -140 300 -100 300 {lab=vss}
C {devices/pmos4.sym} 0 -240 0 0 {name=M1 model=pmos_rvt w=0 l=20n extra="nfin=5" m=1}
C {devices/pmos4.sym} 0 -140 0 0 {name=M2 model=pmos_rvt w=0 l=20n extra="nfin=5" m=1}
C {devices/nmos4.sym} 0 140 0 0 {name=M3 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/nmos4.sym} 0 240 0 0 {name=M4 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/pmos4.sym} 520 -240 0 0 {name=M5 model=pmos_rvt w=0 l=20n extra="nfin=5" m=1}
C {devices/pmos4.sym} 520 -140 0 0 {name=M6 model=pmos_rvt w=0 l=20n extra="nfin=5" m=1}
C {devices/nmos4.sym} 520 140 0 0 {name=M7 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/nmos4.sym} 520 240 0 0 {name=M8 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/pmos4.sym} 1000 -240 0 0 {name=M9 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 1000 240 0 0 {name=M10 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/pmos4.sym} 1380 -240 0 0 {name=M11 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 1380 240 0 0 {name=M12 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/ipin.sym} 400 140 0 0 {name=l1 lab=p0}
C {devices/ipin.sym} -120 -140 0 0 {name=l2 lab=p0b}
C {devices/ipin.sym} -120 -240 0 0 {name=l3 lab=p2}
C {devices/ipin.sym} 400 240 0 0 {name=l4 lab=p2b}
C {devices/ipin.sym} -120 140 0 0 {name=l5 lab=p4}
C {devices/ipin.sym} 400 -140 0 0 {name=l6 lab=p4b}
C {devices/ipin.sym} 400 -240 0 0 {name=l7 lab=p6}
C {devices/ipin.sym} -120 240 0 0 {name=l8 lab=p6b}
C {devices/opin.sym} 1600 340 0 0 {name=l9 lab=out}
C {devices/opin.sym} 1600 -340 0 0 {name=l10 lab=outb}
C {devices/iopin.sym} -140 -300 0 1 {name=l11 lab=vdd}
C {devices/iopin.sym} -140 300 0 1 {name=l12 lab=vss}
C {devices/parax_cap.sym} -10 -180 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} -10 200 0 0 {name=C2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 510 -180 0 0 {name=C3 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 510 200 0 0 {name=C4 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
T {5 fins: stops the pull-up at the ph2 rising edge} 50 -252 0 0 0.16 0.16 {}
T {5 fins: starts out rising at the ph0 rising edge, one fin over the NMOS for equal delay} 50 -152 0 0 0.16 0.16 {}
T {4 fins: starts out falling at the ph4 rising edge} 50 128 0 0 0.16 0.16 {}
T {4 fins: stops the pull-down at the ph6 rising edge} 50 228 0 0 0.16 0.16 {}
T {5 fins: stops the pull-up at the ph6 rising edge} 570 -252 0 0 0.16 0.16 {}
T {5 fins: starts outb rising at the ph4 rising edge} 570 -152 0 0 0.16 0.16 {}
T {4 fins: starts outb falling at the ph0 rising edge} 570 128 0 0 0.16 0.16 {}
T {4 fins: stops the pull-down at the ph2 rising edge} 570 228 0 0 0.16 0.16 {}
T {1 fin: keeper, holds the pair between the windows} 1050 -252 0 0 0.16 0.16 {}
T {1 fin: keeper} 1050 228 0 0 0.16 0.16 {}
T {1 fin: keeper} 1430 -252 0 0 0.16 0.16 {}
T {1 fin: keeper} 1430 228 0 0 0.16 0.16 {}
