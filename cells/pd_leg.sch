v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=pad}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=gate}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=code0}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=code1}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=code2}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=code3}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=code4}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=code5}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -40 0 0 {name=p10 lab=vss}
C {devices/res.sym} 0 0 0 0 {name=R1 value="'227*res_scale'" m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=mid_base}
C {devices/nmos4.sym} 500 0 0 0 {name=M1 model=nmos_rvt w=0 l=20n extra="nfin=100" m=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l3 sig_type=std_logic lab=mid_base}
C {devices/lab_pin.sym} 520 30 0 0 {name=l4 sig_type=std_logic lab=st_base}
C {devices/lab_pin.sym} 480 0 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {100 fins: always on, matches the code devices} 560 -40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1000 0 0 0 {name=M2 model=nmos_rvt w=0 l=20n extra="nfin=100" m=1}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l7 sig_type=std_logic lab=st_base}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l9 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {100 fins: data device, 50 units} 1060 -40 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1500 0 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1500 -10 0 0 {name=l11 sig_type=std_logic lab=mid_base}
C {devices/parax_cap.sym} 2000 0 0 0 {name=C2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2000 -10 0 0 {name=l12 sig_type=std_logic lab=st_base}
C {devices/res.sym} 2500 0 0 0 {name=R2 value="'354.6875*res_scale'" m=1}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l13 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l14 sig_type=std_logic lab=mid_c5}
C {devices/nmos4.sym} 3000 0 0 0 {name=M3 model=nmos_rvt w=0 l=20n extra="nfin=64" m=1}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l15 sig_type=std_logic lab=mid_c5}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l16 sig_type=std_logic lab=st_c5}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l17 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {64 fins: code device, 32 units} 3060 -40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3500 0 0 0 {name=M4 model=nmos_rvt w=0 l=20n extra="nfin=64" m=1}
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l19 sig_type=std_logic lab=st_c5}
C {devices/lab_pin.sym} 3520 30 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l21 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {64 fins: data device, 32 units} 3560 -40 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 0 320 0 0 {name=C3 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 0 310 0 0 {name=l23 sig_type=std_logic lab=mid_c5}
C {devices/parax_cap.sym} 500 320 0 0 {name=C4 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 500 310 0 0 {name=l24 sig_type=std_logic lab=st_c5}
C {devices/res.sym} 1000 320 0 0 {name=R3 value="'709.375*res_scale'" m=1}
C {devices/lab_pin.sym} 1000 290 0 0 {name=l25 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 1000 350 0 0 {name=l26 sig_type=std_logic lab=mid_c4}
C {devices/nmos4.sym} 1500 320 0 0 {name=M5 model=nmos_rvt w=0 l=20n extra="nfin=32" m=1}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l27 sig_type=std_logic lab=mid_c4}
C {devices/lab_pin.sym} 1520 350 0 0 {name=l28 sig_type=std_logic lab=st_c4}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l29 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l30 sig_type=std_logic lab=vss}
T {32 fins: code device, 16 units} 1560 280 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2000 320 0 0 {name=M6 model=nmos_rvt w=0 l=20n extra="nfin=32" m=1}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l31 sig_type=std_logic lab=st_c4}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l33 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l34 sig_type=std_logic lab=vss}
T {32 fins: data device, 16 units} 2060 280 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2500 320 0 0 {name=C5 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2500 310 0 0 {name=l35 sig_type=std_logic lab=mid_c4}
C {devices/parax_cap.sym} 3000 320 0 0 {name=C6 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3000 310 0 0 {name=l36 sig_type=std_logic lab=st_c4}
C {devices/res.sym} 3500 320 0 0 {name=R4 value="'1418.75*res_scale'" m=1}
C {devices/lab_pin.sym} 3500 290 0 0 {name=l37 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 3500 350 0 0 {name=l38 sig_type=std_logic lab=mid_c3}
C {devices/nmos4.sym} 0 640 0 0 {name=M7 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 20 610 0 0 {name=l39 sig_type=std_logic lab=mid_c3}
C {devices/lab_pin.sym} 20 670 0 0 {name=l40 sig_type=std_logic lab=st_c3}
C {devices/lab_pin.sym} -20 640 0 0 {name=l41 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 20 640 0 0 {name=l42 sig_type=std_logic lab=vss}
T {16 fins: code device, 8 units} 60 600 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 500 640 0 0 {name=M8 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 520 610 0 0 {name=l43 sig_type=std_logic lab=st_c3}
C {devices/lab_pin.sym} 520 670 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 640 0 0 {name=l45 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 520 640 0 0 {name=l46 sig_type=std_logic lab=vss}
T {16 fins: data device, 8 units} 560 600 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1000 640 0 0 {name=C7 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l47 sig_type=std_logic lab=mid_c3}
C {devices/parax_cap.sym} 1500 640 0 0 {name=C8 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l48 sig_type=std_logic lab=st_c3}
C {devices/res.sym} 2000 640 0 0 {name=R5 value="'2837.5*res_scale'" m=1}
C {devices/lab_pin.sym} 2000 610 0 0 {name=l49 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 2000 670 0 0 {name=l50 sig_type=std_logic lab=mid_c2}
C {devices/nmos4.sym} 2500 640 0 0 {name=M9 model=nmos_rvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 2520 610 0 0 {name=l51 sig_type=std_logic lab=mid_c2}
C {devices/lab_pin.sym} 2520 670 0 0 {name=l52 sig_type=std_logic lab=st_c2}
C {devices/lab_pin.sym} 2480 640 0 0 {name=l53 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 2520 640 0 0 {name=l54 sig_type=std_logic lab=vss}
T {8 fins: code device, 4 units} 2560 600 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3000 640 0 0 {name=M10 model=nmos_rvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 3020 610 0 0 {name=l55 sig_type=std_logic lab=st_c2}
C {devices/lab_pin.sym} 3020 670 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 640 0 0 {name=l57 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 3020 640 0 0 {name=l58 sig_type=std_logic lab=vss}
T {8 fins: data device, 4 units} 3060 600 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 3500 640 0 0 {name=C9 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3500 630 0 0 {name=l59 sig_type=std_logic lab=mid_c2}
C {devices/parax_cap.sym} 0 960 0 0 {name=C10 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 0 950 0 0 {name=l60 sig_type=std_logic lab=st_c2}
C {devices/res.sym} 500 960 0 0 {name=R6 value="'5675*res_scale'" m=1}
C {devices/lab_pin.sym} 500 930 0 0 {name=l61 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 500 990 0 0 {name=l62 sig_type=std_logic lab=mid_c1}
C {devices/nmos4.sym} 1000 960 0 0 {name=M11 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l63 sig_type=std_logic lab=mid_c1}
C {devices/lab_pin.sym} 1020 990 0 0 {name=l64 sig_type=std_logic lab=st_c1}
C {devices/lab_pin.sym} 980 960 0 0 {name=l65 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l66 sig_type=std_logic lab=vss}
T {4 fins: code device, 2 units} 1060 920 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1500 960 0 0 {name=M12 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l67 sig_type=std_logic lab=st_c1}
C {devices/lab_pin.sym} 1520 990 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 960 0 0 {name=l69 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1520 960 0 0 {name=l70 sig_type=std_logic lab=vss}
T {4 fins: data device, 2 units} 1560 920 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2000 960 0 0 {name=C11 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2000 950 0 0 {name=l71 sig_type=std_logic lab=mid_c1}
C {devices/parax_cap.sym} 2500 960 0 0 {name=C12 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2500 950 0 0 {name=l72 sig_type=std_logic lab=st_c1}
C {devices/res.sym} 3000 960 0 0 {name=R7 value="'11350*res_scale'" m=1}
C {devices/lab_pin.sym} 3000 930 0 0 {name=l73 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 3000 990 0 0 {name=l74 sig_type=std_logic lab=mid_c0}
C {devices/nmos4.sym} 3500 960 0 0 {name=M13 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 3520 930 0 0 {name=l75 sig_type=std_logic lab=mid_c0}
C {devices/lab_pin.sym} 3520 990 0 0 {name=l76 sig_type=std_logic lab=st_c0}
C {devices/lab_pin.sym} 3480 960 0 0 {name=l77 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 3520 960 0 0 {name=l78 sig_type=std_logic lab=vss}
T {2 fins: code device, 1 units} 3560 920 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 1280 0 0 {name=M14 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l79 sig_type=std_logic lab=st_c0}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l81 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l82 sig_type=std_logic lab=vss}
T {2 fins: data device, 1 units} 60 1240 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 500 1280 0 0 {name=C13 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 500 1270 0 0 {name=l83 sig_type=std_logic lab=mid_c0}
C {devices/parax_cap.sym} 1000 1280 0 0 {name=C14 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1000 1270 0 0 {name=l84 sig_type=std_logic lab=st_c0}
