v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=rst_n}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=out}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=outb}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=vss}
C {devices/pmos4.sym} 400 0 0 0 {name=M1 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l2 lab=s1p}
C {devices/lab_pin.sym} 380 0 0 0 {name=l3 lab=hold}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 lab=vdd}
T {2 fins: TSPC input stage, smallest that toggles at ss} 430 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 660 0 0 0 {name=M2 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l7 lab=s1p}
C {devices/lab_pin.sym} 680 30 0 0 {name=l8 lab=first}
C {devices/lab_pin.sym} 640 0 0 0 {name=l9 lab=clk}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=vdd}
T {2 fins: TSPC input stage, smallest that toggles at ss} 690 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 920 0 0 0 {name=M3 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 940 -30 0 0 {name=l13 lab=first}
C {devices/lab_pin.sym} 940 30 0 0 {name=l14 lab=s1n}
C {devices/lab_pin.sym} 900 0 0 0 {name=l15 lab=hold}
C {devices/lab_pin.sym} 940 0 0 0 {name=l16 lab=vss}
T {2 fins: TSPC input stage, smallest that toggles at ss} 950 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1180 0 0 0 {name=M4 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l19 lab=s1n}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l21 lab=rst_n}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l22 lab=vss}
T {2 fins: reset cut, in series with the input pull-down} 1210 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1440 0 0 0 {name=M5 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l26 lab=first}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l27 lab=rst_n}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 lab=vdd}
T {2 fins: reset forces first high} 1470 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1700 0 0 0 {name=M6 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l32 lab=second}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l33 lab=clk}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l34 lab=vdd}
T {2 fins: TSPC precharge, smallest that toggles at ss} 1730 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1960 0 0 0 {name=M7 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1980 -30 0 0 {name=l37 lab=second}
C {devices/lab_pin.sym} 1980 30 0 0 {name=l38 lab=s2n}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l39 lab=first}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l40 lab=vss}
T {2 fins: TSPC evaluate, smallest that toggles at ss} 1990 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2220 0 0 0 {name=M8 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2240 -30 0 0 {name=l43 lab=s2n}
C {devices/lab_pin.sym} 2240 30 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 2200 0 0 0 {name=l45 lab=clk}
C {devices/lab_pin.sym} 2240 0 0 0 {name=l46 lab=vss}
T {2 fins: TSPC evaluate, smallest that toggles at ss} 2250 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2480 0 0 0 {name=M9 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l50 lab=hold}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l51 lab=second}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l52 lab=vdd}
T {2 fins: TSPC output stage, smallest that toggles at ss} 2510 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2740 0 0 0 {name=M10 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2760 -30 0 0 {name=l55 lab=hold}
C {devices/lab_pin.sym} 2760 30 0 0 {name=l56 lab=s3a}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l57 lab=clk}
C {devices/lab_pin.sym} 2760 0 0 0 {name=l58 lab=vss}
T {2 fins: TSPC output stage, smallest that toggles at ss} 2770 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3000 0 0 0 {name=M11 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l61 lab=s3a}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l62 lab=s3b}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l63 lab=second}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l64 lab=vss}
T {2 fins: TSPC output stage, smallest that toggles at ss} 3030 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3260 0 0 0 {name=M12 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 3280 -30 0 0 {name=l67 lab=s3b}
C {devices/lab_pin.sym} 3280 30 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 3240 0 0 0 {name=l69 lab=rst_n}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l70 lab=vss}
T {2 fins: reset cut, in series with the output pull-down} 3290 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 400 200 0 0 {name=M13 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 420 170 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 420 230 0 0 {name=l74 lab=hold}
C {devices/lab_pin.sym} 380 200 0 0 {name=l75 lab=rst_n}
C {devices/lab_pin.sym} 420 200 0 0 {name=l76 lab=vdd}
T {1 fin: reset holds the output node high} 430 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 660 200 0 0 {name=M14 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 680 170 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 680 230 0 0 {name=l80 lab=out}
C {devices/lab_pin.sym} 640 200 0 0 {name=l81 lab=hold}
C {devices/lab_pin.sym} 680 200 0 0 {name=l82 lab=vdd}
T {2 fins: drives the next divider and four flop clocks} 690 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 920 200 0 0 {name=M15 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 940 170 0 0 {name=l85 lab=out}
C {devices/lab_pin.sym} 940 230 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 900 200 0 0 {name=l87 lab=hold}
C {devices/lab_pin.sym} 940 200 0 0 {name=l88 lab=vss}
T {2 fins: drives the next divider and four flop clocks} 950 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1180 200 0 0 {name=M16 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l92 lab=outb}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l93 lab=out}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l94 lab=vdd}
T {1 fin: complement, light load} 1210 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1440 200 0 0 {name=M17 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l97 lab=outb}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l99 lab=out}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l100 lab=vss}
T {1 fin: complement, light load} 1470 240 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 400 -400 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 400 -410 0 0 {name=w0 lab=first}
C {devices/parax_cap.sym} 560 -400 0 0 {name=C2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 560 -410 0 0 {name=w1 lab=hold}
C {devices/parax_cap.sym} 720 -400 0 0 {name=C3 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 720 -410 0 0 {name=w2 lab=s1n}
C {devices/parax_cap.sym} 880 -400 0 0 {name=C4 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 880 -410 0 0 {name=w3 lab=s1p}
C {devices/parax_cap.sym} 1040 -400 0 0 {name=C5 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1040 -410 0 0 {name=w4 lab=s2n}
C {devices/parax_cap.sym} 1200 -400 0 0 {name=C6 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1200 -410 0 0 {name=w5 lab=s3a}
C {devices/parax_cap.sym} 1360 -400 0 0 {name=C7 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1360 -410 0 0 {name=w6 lab=s3b}
C {devices/parax_cap.sym} 1520 -400 0 0 {name=C8 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1520 -410 0 0 {name=w7 lab=second}
