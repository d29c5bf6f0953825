v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p0 lab=in}
C {devices/ipin.sym} -200 20 0 0 {name=p1 lab=vref}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=en}
C {devices/opin.sym} -200 60 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -200 80 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 100 0 0 {name=p5 lab=vss}
C {devices/nmos4.sym} 0 300 0 0 {name=M1 model=nmos_slvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=cmln}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=vss}
T {8 fins slvt: weak inversion, steers the tail on 75 mV} -40 345 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 260 300 0 0 {name=M2 model=nmos_slvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 280 270 0 0 {name=l5 sig_type=std_logic lab=cmlp}
C {devices/lab_pin.sym} 240 300 0 0 {name=l6 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 280 330 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 300 0 0 {name=l8 sig_type=std_logic lab=vss}
T {8 fins: matches M1} 220 345 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 520 300 0 0 {name=M3 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 540 270 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 500 300 0 0 {name=l10 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 540 330 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {1 fin: tail current, off when en low} 480 345 0 0 0.2 0.2 {}
C {devices/res.sym} 780 300 0 0 {name=R1 value="'12000*res_scale'" m=1}
T {12k: 0.24 V swing from a 20 uA tail} 740 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 270 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 330 0 0 {name=l14 sig_type=std_logic lab=cmln}
C {devices/res.sym} 1040 300 0 0 {name=R2 value="'12000*res_scale'" m=1}
T {12k: matches R1} 1000 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1040 270 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 330 0 0 {name=l16 sig_type=std_logic lab=cmlp}
C {devices/nmos4.sym} 1300 300 0 0 {name=M4 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l17 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l18 sig_type=std_logic lab=cmlp}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l19 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l20 sig_type=std_logic lab=vss}
T {2 fins: converter pair} 1260 345 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1560 300 0 0 {name=M5 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l21 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l22 sig_type=std_logic lab=cmln}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l23 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {2 fins: matches M4} 1520 345 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1820 300 0 0 {name=M6 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1840 270 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 300 0 0 {name=l26 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1840 330 0 0 {name=l27 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1840 300 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {2 fins: mirror diode} 1780 345 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2080 300 0 0 {name=M7 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 300 0 0 {name=l30 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l31 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} 2100 300 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {2 fins: mirror output} 2040 345 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2340 300 0 0 {name=M8 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2360 270 0 0 {name=l33 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 2320 300 0 0 {name=l34 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2360 330 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2360 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {2 fins: converter tail, off when en low} 2300 345 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2600 300 0 0 {name=M9 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2620 270 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l38 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l39 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} 2620 300 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {1 fin: holds conv high when en low} 2560 345 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 520 0 0 {name=M10N model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 20 490 0 0 {name=l41 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} -20 520 0 0 {name=l42 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} 20 550 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 520 0 0 {name=l44 sig_type=std_logic lab=vss}
T {1 fin: light load on conv} -40 565 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 260 520 0 0 {name=M10P model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 280 490 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 520 0 0 {name=l46 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} 280 550 0 0 {name=l47 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 280 520 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {1 fin: light load on conv} 220 565 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 520 520 0 0 {name=M11N model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 540 490 0 0 {name=l49 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 520 0 0 {name=l50 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 540 550 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 520 0 0 {name=l52 sig_type=std_logic lab=vss}
T {2 fins: drives edge_det} 480 565 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 780 520 0 0 {name=M11P model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 800 490 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 520 0 0 {name=l54 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 800 550 0 0 {name=l55 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 800 520 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {2 fins: drives edge_det} 740 565 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 3000 0 0 0 {name=CW0 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3000 -10 0 0 {name=l57 sig_type=std_logic lab=cmln}
C {devices/parax_cap.sym} 3120 0 0 0 {name=CW1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3120 -10 0 0 {name=l58 sig_type=std_logic lab=cmlp}
C {devices/parax_cap.sym} 3240 0 0 0 {name=CW2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3240 -10 0 0 {name=l59 sig_type=std_logic lab=conv}
C {devices/parax_cap.sym} 3360 0 0 0 {name=CW3 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3360 -10 0 0 {name=l60 sig_type=std_logic lab=mir}
C {devices/parax_cap.sym} 3480 0 0 0 {name=CW4 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3480 -10 0 0 {name=l61 sig_type=std_logic lab=outb}
C {devices/parax_cap.sym} 3600 0 0 0 {name=CW5 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3600 -10 0 0 {name=l62 sig_type=std_logic lab=tail}
C {devices/parax_cap.sym} 3720 0 0 0 {name=CW6 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3720 -10 0 0 {name=l63 sig_type=std_logic lab=tail2}
