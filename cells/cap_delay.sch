v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 0 40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=vss}
C {devices/pmos4.sym} 400 0 0 0 {name=M1 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 420 30 0 0 {name=l3 lab=drive1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 lab=vdd}
T {16 fins: mismatch, the resistor and capacitor set the delay} 430 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 400 200 0 0 {name=M2 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 420 170 0 0 {name=l5 lab=drive1}
C {devices/lab_pin.sym} 380 200 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 420 230 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l8 lab=vss}
T {16 fins: mismatch, the resistor and capacitor set the delay} 430 240 0 0 0.2 0.2 {}
C {devices/res.sym} 600 400 0 0 {name=R1 value="'2400*res_scale'" m=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l9 lab=drive1}
C {devices/lab_pin.sym} 600 430 0 0 {name=l10 lab=delay1}
C {devices/capa.sym} 600 560 0 0 {name=C1 value="'1.4f*cap_scale'" m=1}
C {devices/lab_pin.sym} 600 530 0 0 {name=l11 lab=delay1}
C {devices/lab_pin.sym} 600 590 0 0 {name=l12 lab=vss}
C {devices/pmos4.sym} 800 0 0 0 {name=M3 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 lab=delay1}
C {devices/lab_pin.sym} 820 30 0 0 {name=l15 lab=drive2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l16 lab=vdd}
T {16 fins: mismatch, the resistor and capacitor set the delay} 830 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 800 200 0 0 {name=M4 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 820 170 0 0 {name=l17 lab=drive2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l18 lab=delay1}
C {devices/lab_pin.sym} 820 230 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l20 lab=vss}
T {16 fins: mismatch, the resistor and capacitor set the delay} 830 240 0 0 0.2 0.2 {}
C {devices/res.sym} 1000 400 0 0 {name=R2 value="'2400*res_scale'" m=1}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l21 lab=drive2}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l22 lab=delay2}
C {devices/capa.sym} 1000 560 0 0 {name=C2 value="'1.4f*cap_scale'" m=1}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l23 lab=delay2}
C {devices/lab_pin.sym} 1000 590 0 0 {name=l24 lab=vss}
C {devices/pmos4.sym} 1200 0 0 0 {name=M5 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=delay2}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=drive3}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
T {16 fins: mismatch, the resistor and capacitor set the delay} 1230 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1200 200 0 0 {name=M6 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l29 lab=drive3}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l30 lab=delay2}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l32 lab=vss}
T {16 fins: mismatch, the resistor and capacitor set the delay} 1230 240 0 0 0.2 0.2 {}
C {devices/res.sym} 1400 400 0 0 {name=R3 value="'2400*res_scale'" m=1}
C {devices/lab_pin.sym} 1400 370 0 0 {name=l33 lab=drive3}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l34 lab=delay3}
C {devices/capa.sym} 1400 560 0 0 {name=C3 value="'1.4f*cap_scale'" m=1}
C {devices/lab_pin.sym} 1400 530 0 0 {name=l35 lab=delay3}
C {devices/lab_pin.sym} 1400 590 0 0 {name=l36 lab=vss}
C {devices/pmos4.sym} 1600 0 0 0 {name=M7 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l38 lab=delay3}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l39 lab=drive4}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l40 lab=vdd}
T {16 fins: mismatch, the resistor and capacitor set the delay} 1630 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 200 0 0 {name=M8 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l41 lab=drive4}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l42 lab=delay3}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l44 lab=vss}
T {16 fins: mismatch, the resistor and capacitor set the delay} 1630 240 0 0 0.2 0.2 {}
C {devices/res.sym} 1800 400 0 0 {name=R4 value="'2400*res_scale'" m=1}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l45 lab=drive4}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l46 lab=delay4}
C {devices/capa.sym} 1800 560 0 0 {name=C4 value="'1.4f*cap_scale'" m=1}
C {devices/lab_pin.sym} 1800 530 0 0 {name=l47 lab=delay4}
C {devices/lab_pin.sym} 1800 590 0 0 {name=l48 lab=vss}
C {devices/pmos4.sym} 2000 0 0 0 {name=M9 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l50 lab=delay4}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l51 lab=drive5}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l52 lab=vdd}
T {16 fins: mismatch, the resistor and capacitor set the delay} 2030 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2000 200 0 0 {name=M10 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l53 lab=drive5}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l54 lab=delay4}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l56 lab=vss}
T {16 fins: mismatch, the resistor and capacitor set the delay} 2030 240 0 0 0.2 0.2 {}
C {devices/res.sym} 2200 400 0 0 {name=R5 value="'2400*res_scale'" m=1}
C {devices/lab_pin.sym} 2200 370 0 0 {name=l57 lab=drive5}
C {devices/lab_pin.sym} 2200 430 0 0 {name=l58 lab=delay5}
C {devices/capa.sym} 2200 560 0 0 {name=C5 value="'1.4f*cap_scale'" m=1}
C {devices/lab_pin.sym} 2200 530 0 0 {name=l59 lab=delay5}
C {devices/lab_pin.sym} 2200 590 0 0 {name=l60 lab=vss}
C {devices/pmos4.sym} 2400 0 0 0 {name=M11 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l62 lab=delay5}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l63 lab=drive6}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l64 lab=vdd}
T {16 fins: mismatch, the resistor and capacitor set the delay} 2430 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2400 200 0 0 {name=M12 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l65 lab=drive6}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l66 lab=delay5}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l68 lab=vss}
T {16 fins: mismatch, the resistor and capacitor set the delay} 2430 240 0 0 0.2 0.2 {}
C {devices/res.sym} 2600 400 0 0 {name=R6 value="'2400*res_scale'" m=1}
C {devices/lab_pin.sym} 2600 370 0 0 {name=l69 lab=drive6}
C {devices/lab_pin.sym} 2600 430 0 0 {name=l70 lab=delay6}
C {devices/capa.sym} 2600 560 0 0 {name=C6 value="'1.4f*cap_scale'" m=1}
C {devices/lab_pin.sym} 2600 530 0 0 {name=l71 lab=delay6}
C {devices/lab_pin.sym} 2600 590 0 0 {name=l72 lab=vss}
C {devices/pmos4.sym} 2800 0 0 0 {name=M13 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l74 lab=delay6}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l75 lab=drive7}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l76 lab=vdd}
T {16 fins: mismatch, the resistor and capacitor set the delay} 2830 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2800 200 0 0 {name=M14 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 2820 170 0 0 {name=l77 lab=drive7}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l78 lab=delay6}
C {devices/lab_pin.sym} 2820 230 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l80 lab=vss}
T {16 fins: mismatch, the resistor and capacitor set the delay} 2830 240 0 0 0.2 0.2 {}
C {devices/res.sym} 3000 400 0 0 {name=R7 value="'2400*res_scale'" m=1}
C {devices/lab_pin.sym} 3000 370 0 0 {name=l81 lab=drive7}
C {devices/lab_pin.sym} 3000 430 0 0 {name=l82 lab=delay7}
C {devices/capa.sym} 3000 560 0 0 {name=C7 value="'1.4f*cap_scale'" m=1}
C {devices/lab_pin.sym} 3000 530 0 0 {name=l83 lab=delay7}
C {devices/lab_pin.sym} 3000 590 0 0 {name=l84 lab=vss}
C {devices/pmos4.sym} 3200 0 0 0 {name=M15 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l86 lab=delay7}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l87 lab=out}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l88 lab=vdd}
T {16 fins: mismatch, sharp edge into the flop clock} 3230 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3200 200 0 0 {name=M16 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 3220 170 0 0 {name=l89 lab=out}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l90 lab=delay7}
C {devices/lab_pin.sym} 3220 230 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 3220 200 0 0 {name=l92 lab=vss}
T {16 fins: mismatch, sharp edge into the flop clock} 3230 240 0 0 0.2 0.2 {}
T {DELAY STAGES} 400 -120 0 0 0.3 0.3 {}
T {WIRE LOADS} 400 -580 0 0 0.3 0.3 {}
C {devices/parax_cap.sym} 400 -400 0 0 {name=C8 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 400 -410 0 0 {name=l93 lab=drive1}
C {devices/parax_cap.sym} 560 -400 0 0 {name=C9 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 560 -410 0 0 {name=l94 lab=delay1}
C {devices/parax_cap.sym} 720 -400 0 0 {name=C10 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 720 -410 0 0 {name=l95 lab=drive2}
C {devices/parax_cap.sym} 880 -400 0 0 {name=C11 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 880 -410 0 0 {name=l96 lab=delay2}
C {devices/parax_cap.sym} 1040 -400 0 0 {name=C12 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1040 -410 0 0 {name=l97 lab=drive3}
C {devices/parax_cap.sym} 1200 -400 0 0 {name=C13 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1200 -410 0 0 {name=l98 lab=delay3}
C {devices/parax_cap.sym} 1360 -400 0 0 {name=C14 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1360 -410 0 0 {name=l99 lab=drive4}
C {devices/parax_cap.sym} 1520 -400 0 0 {name=C15 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1520 -410 0 0 {name=l100 lab=delay4}
C {devices/parax_cap.sym} 1680 -400 0 0 {name=C16 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1680 -410 0 0 {name=l101 lab=drive5}
C {devices/parax_cap.sym} 1840 -400 0 0 {name=C17 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1840 -410 0 0 {name=l102 lab=delay5}
C {devices/parax_cap.sym} 2000 -400 0 0 {name=C18 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2000 -410 0 0 {name=l103 lab=drive6}
C {devices/parax_cap.sym} 2160 -400 0 0 {name=C19 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2160 -410 0 0 {name=l104 lab=delay6}
C {devices/parax_cap.sym} 2320 -400 0 0 {name=C20 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2320 -410 0 0 {name=l105 lab=drive7}
C {devices/parax_cap.sym} 2480 -400 0 0 {name=C21 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2480 -410 0 0 {name=l106 lab=delay7}
