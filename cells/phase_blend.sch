v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=a}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=b}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vss}
C {devices/pmos4.sym} 400 0 0 0 {name=M1 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l2 lab=slow_a}
C {devices/lab_pin.sym} 380 0 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 lab=vdd}
T {2 fins: weak slew shaper, enough fins for matching} 430 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 660 0 0 0 {name=M2 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l7 lab=slow_a}
C {devices/lab_pin.sym} 680 30 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 640 0 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=vss}
T {2 fins: weak slew shaper, enough fins for matching} 690 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 920 0 0 0 {name=M3 model=nmos_rvt w=0 l=20n extra="nfin=40" m=1}
C {devices/lab_pin.sym} 940 -30 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 940 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 900 0 0 0 {name=l15 lab=slow_a}
C {devices/lab_pin.sym} 940 0 0 0 {name=l16 lab=vss}
T {40 fins: gate load that sets the slow edge, tracks the devices unlike a passive} 950 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1180 0 0 0 {name=M4 model=pmos_rvt w=0 l=20n extra="nfin=40" m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l21 lab=slow_a}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l22 lab=vdd}
T {40 fins: gate load that sets the slow edge, tracks the devices unlike a passive} 1210 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1440 0 0 0 {name=M5 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l26 lab=slow_b}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l27 lab=b}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 lab=vdd}
T {2 fins: weak slew shaper, enough fins for matching} 1470 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1700 0 0 0 {name=M6 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l31 lab=slow_b}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l33 lab=b}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l34 lab=vss}
T {2 fins: weak slew shaper, enough fins for matching} 1730 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1960 0 0 0 {name=M7 model=nmos_rvt w=0 l=20n extra="nfin=40" m=1}
C {devices/lab_pin.sym} 1980 -30 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1980 30 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l39 lab=slow_b}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l40 lab=vss}
T {40 fins: gate load that sets the slow edge, tracks the devices unlike a passive} 1990 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2220 0 0 0 {name=M8 model=pmos_rvt w=0 l=20n extra="nfin=40" m=1}
C {devices/lab_pin.sym} 2240 -30 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 2240 30 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 2200 0 0 0 {name=l45 lab=slow_b}
C {devices/lab_pin.sym} 2240 0 0 0 {name=l46 lab=vdd}
T {40 fins: gate load that sets the slow edge, tracks the devices unlike a passive} 2250 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2480 0 0 0 {name=M9 model=pmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l50 lab=mix}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l51 lab=slow_a}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l52 lab=vdd}
T {3 fins: shorted blend inverter, strong PMOS centres the contention level} 2510 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2740 0 0 0 {name=M10 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2760 -30 0 0 {name=l55 lab=mix}
C {devices/lab_pin.sym} 2760 30 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l57 lab=slow_a}
C {devices/lab_pin.sym} 2760 0 0 0 {name=l58 lab=vss}
T {2 fins: shorted blend inverter, strong PMOS centres the contention level} 2770 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3000 0 0 0 {name=M11 model=pmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l62 lab=mix}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l63 lab=slow_b}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l64 lab=vdd}
T {3 fins: shorted blend inverter, strong PMOS centres the contention level} 3030 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3260 0 0 0 {name=M12 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 3280 -30 0 0 {name=l67 lab=mix}
C {devices/lab_pin.sym} 3280 30 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 3240 0 0 0 {name=l69 lab=slow_b}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l70 lab=vss}
T {2 fins: shorted blend inverter, strong PMOS centres the contention level} 3290 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 400 200 0 0 {name=M13 model=pmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 420 170 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 420 230 0 0 {name=l74 lab=sharp}
C {devices/lab_pin.sym} 380 200 0 0 {name=l75 lab=mix}
C {devices/lab_pin.sym} 420 200 0 0 {name=l76 lab=vdd}
T {3 fins: first sharpening stage, small load on mix} 430 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 660 200 0 0 {name=M14 model=nmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 680 170 0 0 {name=l79 lab=sharp}
C {devices/lab_pin.sym} 680 230 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 640 200 0 0 {name=l81 lab=mix}
C {devices/lab_pin.sym} 680 200 0 0 {name=l82 lab=vss}
T {3 fins: first sharpening stage, small load on mix} 690 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 920 200 0 0 {name=M15 model=pmos_rvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 940 170 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 940 230 0 0 {name=l86 lab=out}
C {devices/lab_pin.sym} 900 200 0 0 {name=l87 lab=sharp}
C {devices/lab_pin.sym} 940 200 0 0 {name=l88 lab=vdd}
T {8 fins: drives two mux inputs, a cap_delay and a buffer} 950 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1180 200 0 0 {name=M16 model=nmos_rvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l91 lab=out}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l93 lab=sharp}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l94 lab=vss}
T {8 fins: drives two mux inputs, a cap_delay and a buffer} 1210 240 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 400 -400 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 400 -410 0 0 {name=w0 lab=mix}
C {devices/parax_cap.sym} 560 -400 0 0 {name=C2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 560 -410 0 0 {name=w1 lab=sharp}
C {devices/parax_cap.sym} 720 -400 0 0 {name=C3 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 720 -410 0 0 {name=w2 lab=slow_a}
C {devices/parax_cap.sym} 880 -400 0 0 {name=C4 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 880 -410 0 0 {name=w3 lab=slow_b}
