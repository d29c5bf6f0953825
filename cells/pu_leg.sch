v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=pad}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=gate_n}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=code0}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=code1}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=code2}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=code3}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=code4}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=code5}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=vddq}
C {devices/iopin.sym} -400 -40 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 0 0 0 {name=p11 lab=vss}
C {devices/pmos4.sym} 0 0 0 0 {name=M1 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=code0_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {1 fin: static code inverter} 60 -40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 500 0 0 0 {name=M2 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=code0_n}
C {devices/lab_pin.sym} 520 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 0 0 0 {name=l7 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {1 fin: static code inverter} 560 -40 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1000 0 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1000 -10 0 0 {name=l9 sig_type=std_logic lab=code0_n}
C {devices/pmos4.sym} 1500 0 0 0 {name=M3 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l11 sig_type=std_logic lab=code1_n}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l12 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l13 sig_type=std_logic lab=vdd}
T {1 fin: static code inverter} 1560 -40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2000 0 0 0 {name=M4 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l14 sig_type=std_logic lab=code1_n}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l16 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l17 sig_type=std_logic lab=vss}
T {1 fin: static code inverter} 2060 -40 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2500 0 0 0 {name=C2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2500 -10 0 0 {name=l18 sig_type=std_logic lab=code1_n}
C {devices/pmos4.sym} 3000 0 0 0 {name=M5 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l20 sig_type=std_logic lab=code2_n}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l21 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {1 fin: static code inverter} 3060 -40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3500 0 0 0 {name=M6 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l23 sig_type=std_logic lab=code2_n}
C {devices/lab_pin.sym} 3520 30 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l25 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l26 sig_type=std_logic lab=vss}
T {1 fin: static code inverter} 3560 -40 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 0 320 0 0 {name=C3 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 0 310 0 0 {name=l27 sig_type=std_logic lab=code2_n}
C {devices/pmos4.sym} 500 320 0 0 {name=M7 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 520 290 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 350 0 0 {name=l29 sig_type=std_logic lab=code3_n}
C {devices/lab_pin.sym} 480 320 0 0 {name=l30 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 520 320 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {1 fin: static code inverter} 560 280 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1000 320 0 0 {name=M8 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l32 sig_type=std_logic lab=code3_n}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 320 0 0 {name=l34 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l35 sig_type=std_logic lab=vss}
T {1 fin: static code inverter} 1060 280 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1500 320 0 0 {name=C4 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1500 310 0 0 {name=l36 sig_type=std_logic lab=code3_n}
C {devices/pmos4.sym} 2000 320 0 0 {name=M9 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l38 sig_type=std_logic lab=code4_n}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l39 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {1 fin: static code inverter} 2060 280 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2500 320 0 0 {name=M10 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2520 290 0 0 {name=l41 sig_type=std_logic lab=code4_n}
C {devices/lab_pin.sym} 2520 350 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 320 0 0 {name=l43 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 2520 320 0 0 {name=l44 sig_type=std_logic lab=vss}
T {1 fin: static code inverter} 2560 280 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 3000 320 0 0 {name=C5 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3000 310 0 0 {name=l45 sig_type=std_logic lab=code4_n}
C {devices/pmos4.sym} 3500 320 0 0 {name=M11 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 3520 290 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3520 350 0 0 {name=l47 sig_type=std_logic lab=code5_n}
C {devices/lab_pin.sym} 3480 320 0 0 {name=l48 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 3520 320 0 0 {name=l49 sig_type=std_logic lab=vdd}
T {1 fin: static code inverter} 3560 280 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 640 0 0 {name=M12 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 20 610 0 0 {name=l50 sig_type=std_logic lab=code5_n}
C {devices/lab_pin.sym} 20 670 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 640 0 0 {name=l52 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 20 640 0 0 {name=l53 sig_type=std_logic lab=vss}
T {1 fin: static code inverter} 60 600 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 500 640 0 0 {name=C6 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 500 630 0 0 {name=l54 sig_type=std_logic lab=code5_n}
C {devices/res.sym} 1000 640 0 0 {name=R1 value="'236*res_scale'" m=1}
C {devices/lab_pin.sym} 1000 610 0 0 {name=l55 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l56 sig_type=std_logic lab=mid_base}
C {devices/pmos4.sym} 1500 640 0 0 {name=M13 model=pmos_rvt w=0 l=20n extra="nfin=150" m=1}
C {devices/lab_pin.sym} 1520 610 0 0 {name=l57 sig_type=std_logic lab=st_base}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l58 sig_type=std_logic lab=mid_base}
C {devices/lab_pin.sym} 1480 640 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 640 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {150 fins: always on, matches the code devices} 1560 600 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2000 640 0 0 {name=M14 model=pmos_rvt w=0 l=20n extra="nfin=150" m=1}
C {devices/lab_pin.sym} 2020 610 0 0 {name=l61 sig_type=std_logic lab=vddq}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l62 sig_type=std_logic lab=st_base}
C {devices/lab_pin.sym} 1980 640 0 0 {name=l63 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 2020 640 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {150 fins: data device, 50 units} 2060 600 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2500 640 0 0 {name=C7 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2500 630 0 0 {name=l65 sig_type=std_logic lab=mid_base}
C {devices/parax_cap.sym} 3000 640 0 0 {name=C8 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3000 630 0 0 {name=l66 sig_type=std_logic lab=st_base}
C {devices/res.sym} 3500 640 0 0 {name=R2 value="'368.75*res_scale'" m=1}
C {devices/lab_pin.sym} 3500 610 0 0 {name=l67 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 3500 670 0 0 {name=l68 sig_type=std_logic lab=mid_c5}
C {devices/pmos4.sym} 0 960 0 0 {name=M15 model=pmos_rvt w=0 l=20n extra="nfin=96" m=1}
C {devices/lab_pin.sym} 20 930 0 0 {name=l69 sig_type=std_logic lab=st_c5}
C {devices/lab_pin.sym} 20 990 0 0 {name=l70 sig_type=std_logic lab=mid_c5}
C {devices/lab_pin.sym} -20 960 0 0 {name=l71 sig_type=std_logic lab=code5_n}
C {devices/lab_pin.sym} 20 960 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {96 fins: code device, 32 units} 60 920 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 500 960 0 0 {name=M16 model=pmos_rvt w=0 l=20n extra="nfin=96" m=1}
C {devices/lab_pin.sym} 520 930 0 0 {name=l73 sig_type=std_logic lab=vddq}
C {devices/lab_pin.sym} 520 990 0 0 {name=l74 sig_type=std_logic lab=st_c5}
C {devices/lab_pin.sym} 480 960 0 0 {name=l75 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 520 960 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {96 fins: data device, 32 units} 560 920 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1000 960 0 0 {name=C9 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1000 950 0 0 {name=l77 sig_type=std_logic lab=mid_c5}
C {devices/parax_cap.sym} 1500 960 0 0 {name=C10 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1500 950 0 0 {name=l78 sig_type=std_logic lab=st_c5}
C {devices/res.sym} 2000 960 0 0 {name=R3 value="'737.5*res_scale'" m=1}
C {devices/lab_pin.sym} 2000 930 0 0 {name=l79 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 2000 990 0 0 {name=l80 sig_type=std_logic lab=mid_c4}
C {devices/pmos4.sym} 2500 960 0 0 {name=M17 model=pmos_rvt w=0 l=20n extra="nfin=48" m=1}
C {devices/lab_pin.sym} 2520 930 0 0 {name=l81 sig_type=std_logic lab=st_c4}
C {devices/lab_pin.sym} 2520 990 0 0 {name=l82 sig_type=std_logic lab=mid_c4}
C {devices/lab_pin.sym} 2480 960 0 0 {name=l83 sig_type=std_logic lab=code4_n}
C {devices/lab_pin.sym} 2520 960 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {48 fins: code device, 16 units} 2560 920 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3000 960 0 0 {name=M18 model=pmos_rvt w=0 l=20n extra="nfin=48" m=1}
C {devices/lab_pin.sym} 3020 930 0 0 {name=l85 sig_type=std_logic lab=vddq}
C {devices/lab_pin.sym} 3020 990 0 0 {name=l86 sig_type=std_logic lab=st_c4}
C {devices/lab_pin.sym} 2980 960 0 0 {name=l87 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 3020 960 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {48 fins: data device, 16 units} 3060 920 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 3500 960 0 0 {name=C11 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3500 950 0 0 {name=l89 sig_type=std_logic lab=mid_c4}
C {devices/parax_cap.sym} 0 1280 0 0 {name=C12 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l90 sig_type=std_logic lab=st_c4}
C {devices/res.sym} 500 1280 0 0 {name=R4 value="'1475*res_scale'" m=1}
C {devices/lab_pin.sym} 500 1250 0 0 {name=l91 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 500 1310 0 0 {name=l92 sig_type=std_logic lab=mid_c3}
C {devices/pmos4.sym} 1000 1280 0 0 {name=M19 model=pmos_rvt w=0 l=20n extra="nfin=24" m=1}
C {devices/lab_pin.sym} 1020 1250 0 0 {name=l93 sig_type=std_logic lab=st_c3}
C {devices/lab_pin.sym} 1020 1310 0 0 {name=l94 sig_type=std_logic lab=mid_c3}
C {devices/lab_pin.sym} 980 1280 0 0 {name=l95 sig_type=std_logic lab=code3_n}
C {devices/lab_pin.sym} 1020 1280 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {24 fins: code device, 8 units} 1060 1240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1500 1280 0 0 {name=M20 model=pmos_rvt w=0 l=20n extra="nfin=24" m=1}
C {devices/lab_pin.sym} 1520 1250 0 0 {name=l97 sig_type=std_logic lab=vddq}
C {devices/lab_pin.sym} 1520 1310 0 0 {name=l98 sig_type=std_logic lab=st_c3}
C {devices/lab_pin.sym} 1480 1280 0 0 {name=l99 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1520 1280 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {24 fins: data device, 8 units} 1560 1240 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2000 1280 0 0 {name=C13 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2000 1270 0 0 {name=l101 sig_type=std_logic lab=mid_c3}
C {devices/parax_cap.sym} 2500 1280 0 0 {name=C14 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2500 1270 0 0 {name=l102 sig_type=std_logic lab=st_c3}
C {devices/res.sym} 3000 1280 0 0 {name=R5 value="'2950*res_scale'" m=1}
C {devices/lab_pin.sym} 3000 1250 0 0 {name=l103 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 3000 1310 0 0 {name=l104 sig_type=std_logic lab=mid_c2}
C {devices/pmos4.sym} 3500 1280 0 0 {name=M21 model=pmos_rvt w=0 l=20n extra="nfin=12" m=1}
C {devices/lab_pin.sym} 3520 1250 0 0 {name=l105 sig_type=std_logic lab=st_c2}
C {devices/lab_pin.sym} 3520 1310 0 0 {name=l106 sig_type=std_logic lab=mid_c2}
C {devices/lab_pin.sym} 3480 1280 0 0 {name=l107 sig_type=std_logic lab=code2_n}
C {devices/lab_pin.sym} 3520 1280 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {12 fins: code device, 4 units} 3560 1240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 1600 0 0 {name=M22 model=pmos_rvt w=0 l=20n extra="nfin=12" m=1}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l109 sig_type=std_logic lab=vddq}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l110 sig_type=std_logic lab=st_c2}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l111 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {12 fins: data device, 4 units} 60 1560 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 500 1600 0 0 {name=C15 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 500 1590 0 0 {name=l113 sig_type=std_logic lab=mid_c2}
C {devices/parax_cap.sym} 1000 1600 0 0 {name=C16 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1000 1590 0 0 {name=l114 sig_type=std_logic lab=st_c2}
C {devices/res.sym} 1500 1600 0 0 {name=R6 value="'5900*res_scale'" m=1}
C {devices/lab_pin.sym} 1500 1570 0 0 {name=l115 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 1500 1630 0 0 {name=l116 sig_type=std_logic lab=mid_c1}
C {devices/pmos4.sym} 2000 1600 0 0 {name=M23 model=pmos_rvt w=0 l=20n extra="nfin=6" m=1}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l117 sig_type=std_logic lab=st_c1}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l118 sig_type=std_logic lab=mid_c1}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l119 sig_type=std_logic lab=code1_n}
C {devices/lab_pin.sym} 2020 1600 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {6 fins: code device, 2 units} 2060 1560 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2500 1600 0 0 {name=M24 model=pmos_rvt w=0 l=20n extra="nfin=6" m=1}
C {devices/lab_pin.sym} 2520 1570 0 0 {name=l121 sig_type=std_logic lab=vddq}
C {devices/lab_pin.sym} 2520 1630 0 0 {name=l122 sig_type=std_logic lab=st_c1}
C {devices/lab_pin.sym} 2480 1600 0 0 {name=l123 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 2520 1600 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {6 fins: data device, 2 units} 2560 1560 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 3000 1600 0 0 {name=C17 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3000 1590 0 0 {name=l125 sig_type=std_logic lab=mid_c1}
C {devices/parax_cap.sym} 3500 1600 0 0 {name=C18 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3500 1590 0 0 {name=l126 sig_type=std_logic lab=st_c1}
C {devices/res.sym} 0 1920 0 0 {name=R7 value="'11800*res_scale'" m=1}
C {devices/lab_pin.sym} 0 1890 0 0 {name=l127 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 0 1950 0 0 {name=l128 sig_type=std_logic lab=mid_c0}
C {devices/pmos4.sym} 500 1920 0 0 {name=M25 model=pmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 520 1890 0 0 {name=l129 sig_type=std_logic lab=st_c0}
C {devices/lab_pin.sym} 520 1950 0 0 {name=l130 sig_type=std_logic lab=mid_c0}
C {devices/lab_pin.sym} 480 1920 0 0 {name=l131 sig_type=std_logic lab=code0_n}
C {devices/lab_pin.sym} 520 1920 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {3 fins: code device, 1 units} 560 1880 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1000 1920 0 0 {name=M26 model=pmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 1020 1890 0 0 {name=l133 sig_type=std_logic lab=vddq}
C {devices/lab_pin.sym} 1020 1950 0 0 {name=l134 sig_type=std_logic lab=st_c0}
C {devices/lab_pin.sym} 980 1920 0 0 {name=l135 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1020 1920 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {3 fins: data device, 1 units} 1060 1880 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1500 1920 0 0 {name=C19 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1500 1910 0 0 {name=l137 sig_type=std_logic lab=mid_c0}
C {devices/parax_cap.sym} 2000 1920 0 0 {name=C20 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2000 1910 0 0 {name=l138 sig_type=std_logic lab=st_c0}
