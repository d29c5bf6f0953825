v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=d0}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=d1}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=clkb}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {devices/pmos4.sym} 0 0 0 0 {name=M1 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=l0_in_sp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {2 fins: with 1 fin the latch took about 40 ps to settle at ss, past the ph0o edge} 60 -40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 500 0 0 0 {name=M2 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=l0_in_sp}
C {devices/lab_pin.sym} 520 30 0 0 {name=l6 sig_type=std_logic lab=l0_x}
C {devices/lab_pin.sym} 480 0 0 0 {name=l7 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {2 fins: with 1 fin the latch took about 40 ps to settle at ss, past the ph0o edge} 560 -40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1000 0 0 0 {name=M3 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l9 sig_type=std_logic lab=l0_x}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l10 sig_type=std_logic lab=l0_in_sn}
C {devices/lab_pin.sym} 980 0 0 0 {name=l11 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {2 fins: as the PMOS, so ph4o carries the fins added on ph0o} 1060 -40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1500 0 0 0 {name=M4 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l13 sig_type=std_logic lab=l0_in_sn}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l15 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {2 fins: as the PMOS, for setup on a rising input} 1560 -40 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2000 0 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2000 -10 0 0 {name=l17 sig_type=std_logic lab=l0_in_sp}
C {devices/parax_cap.sym} 2500 0 0 0 {name=C2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2500 -10 0 0 {name=l18 sig_type=std_logic lab=l0_in_sn}
C {devices/pmos4.sym} 3000 0 0 0 {name=M5 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l20 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l21 sig_type=std_logic lab=l0_x}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {1 fin: 8 GHz latch, minimum device meets setup} 3060 -40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3500 0 0 0 {name=M6 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l23 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 3520 30 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l25 sig_type=std_logic lab=l0_x}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l26 sig_type=std_logic lab=vss}
T {1 fin: 8 GHz latch, minimum device meets setup} 3560 -40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 320 0 0 {name=M7 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 20 290 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 350 0 0 {name=l28 sig_type=std_logic lab=l0_fb_sp}
C {devices/lab_pin.sym} -20 320 0 0 {name=l29 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 20 320 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {1 fin: keeper, weakest device} 60 280 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 500 320 0 0 {name=M8 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 520 290 0 0 {name=l31 sig_type=std_logic lab=l0_fb_sp}
C {devices/lab_pin.sym} 520 350 0 0 {name=l32 sig_type=std_logic lab=l0_x}
C {devices/lab_pin.sym} 480 320 0 0 {name=l33 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 520 320 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {1 fin: keeper, weakest device} 560 280 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1000 320 0 0 {name=M9 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l35 sig_type=std_logic lab=l0_x}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l36 sig_type=std_logic lab=l0_fb_sn}
C {devices/lab_pin.sym} 980 320 0 0 {name=l37 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l38 sig_type=std_logic lab=vss}
T {1 fin: keeper, weakest device} 1060 280 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1500 320 0 0 {name=M10 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l39 sig_type=std_logic lab=l0_fb_sn}
C {devices/lab_pin.sym} 1520 350 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l41 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l42 sig_type=std_logic lab=vss}
T {1 fin: keeper, weakest device} 1560 280 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2000 320 0 0 {name=C3 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2000 310 0 0 {name=l43 sig_type=std_logic lab=l0_fb_sp}
C {devices/parax_cap.sym} 2500 320 0 0 {name=C4 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2500 310 0 0 {name=l44 sig_type=std_logic lab=l0_fb_sn}
C {devices/parax_cap.sym} 3000 320 0 0 {name=C5 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3000 310 0 0 {name=l45 sig_type=std_logic lab=l0_x}
C {devices/pmos4.sym} 3500 320 0 0 {name=M11 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 3520 290 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3520 350 0 0 {name=l47 sig_type=std_logic lab=l1_in_sp}
C {devices/lab_pin.sym} 3480 320 0 0 {name=l48 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3520 320 0 0 {name=l49 sig_type=std_logic lab=vdd}
T {2 fins: with 1 fin the latch took about 40 ps to settle at ss, past the ph0o edge} 3560 280 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 640 0 0 {name=M12 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 20 610 0 0 {name=l50 sig_type=std_logic lab=l1_in_sp}
C {devices/lab_pin.sym} 20 670 0 0 {name=l51 sig_type=std_logic lab=l1_x}
C {devices/lab_pin.sym} -20 640 0 0 {name=l52 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 640 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {2 fins: with 1 fin the latch took about 40 ps to settle at ss, past the ph0o edge} 60 600 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 500 640 0 0 {name=M13 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 520 610 0 0 {name=l54 sig_type=std_logic lab=l1_x}
C {devices/lab_pin.sym} 520 670 0 0 {name=l55 sig_type=std_logic lab=l1_in_sn}
C {devices/lab_pin.sym} 480 640 0 0 {name=l56 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 520 640 0 0 {name=l57 sig_type=std_logic lab=vss}
T {2 fins: as the PMOS, so ph4o carries the fins added on ph0o} 560 600 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1000 640 0 0 {name=M14 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1020 610 0 0 {name=l58 sig_type=std_logic lab=l1_in_sn}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 640 0 0 {name=l60 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l61 sig_type=std_logic lab=vss}
T {2 fins: as the PMOS, for setup on a rising input} 1060 600 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1500 640 0 0 {name=C6 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l62 sig_type=std_logic lab=l1_in_sp}
C {devices/parax_cap.sym} 2000 640 0 0 {name=C7 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l63 sig_type=std_logic lab=l1_in_sn}
C {devices/pmos4.sym} 2500 640 0 0 {name=M15 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2520 610 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 670 0 0 {name=l65 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2480 640 0 0 {name=l66 sig_type=std_logic lab=l1_x}
C {devices/lab_pin.sym} 2520 640 0 0 {name=l67 sig_type=std_logic lab=vdd}
T {1 fin: 8 GHz latch, minimum device meets setup} 2560 600 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3000 640 0 0 {name=M16 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 3020 610 0 0 {name=l68 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 3020 670 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 640 0 0 {name=l70 sig_type=std_logic lab=l1_x}
C {devices/lab_pin.sym} 3020 640 0 0 {name=l71 sig_type=std_logic lab=vss}
T {1 fin: 8 GHz latch, minimum device meets setup} 3060 600 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3500 640 0 0 {name=M17 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 3520 610 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3520 670 0 0 {name=l73 sig_type=std_logic lab=l1_fb_sp}
C {devices/lab_pin.sym} 3480 640 0 0 {name=l74 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 3520 640 0 0 {name=l75 sig_type=std_logic lab=vdd}
T {1 fin: keeper, weakest device} 3560 600 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 960 0 0 {name=M18 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 20 930 0 0 {name=l76 sig_type=std_logic lab=l1_fb_sp}
C {devices/lab_pin.sym} 20 990 0 0 {name=l77 sig_type=std_logic lab=l1_x}
C {devices/lab_pin.sym} -20 960 0 0 {name=l78 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 960 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {1 fin: keeper, weakest device} 60 920 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 500 960 0 0 {name=M19 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 520 930 0 0 {name=l80 sig_type=std_logic lab=l1_x}
C {devices/lab_pin.sym} 520 990 0 0 {name=l81 sig_type=std_logic lab=l1_fb_sn}
C {devices/lab_pin.sym} 480 960 0 0 {name=l82 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 520 960 0 0 {name=l83 sig_type=std_logic lab=vss}
T {1 fin: keeper, weakest device} 560 920 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1000 960 0 0 {name=M20 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l84 sig_type=std_logic lab=l1_fb_sn}
C {devices/lab_pin.sym} 1020 990 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 960 0 0 {name=l86 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l87 sig_type=std_logic lab=vss}
T {1 fin: keeper, weakest device} 1060 920 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1500 960 0 0 {name=C8 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1500 950 0 0 {name=l88 sig_type=std_logic lab=l1_fb_sp}
C {devices/parax_cap.sym} 2000 960 0 0 {name=C9 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2000 950 0 0 {name=l89 sig_type=std_logic lab=l1_fb_sn}
C {devices/parax_cap.sym} 2500 960 0 0 {name=C10 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2500 950 0 0 {name=l90 sig_type=std_logic lab=l1_x}
C {devices/pmos4.sym} 3000 960 0 0 {name=M21 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 3020 930 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 990 0 0 {name=l92 sig_type=std_logic lab=l2_in_sp}
C {devices/lab_pin.sym} 2980 960 0 0 {name=l93 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 3020 960 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {1 fin: 8 GHz latch, minimum device meets setup} 3060 920 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3500 960 0 0 {name=M22 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 3520 930 0 0 {name=l95 sig_type=std_logic lab=l2_in_sp}
C {devices/lab_pin.sym} 3520 990 0 0 {name=l96 sig_type=std_logic lab=l2_x}
C {devices/lab_pin.sym} 3480 960 0 0 {name=l97 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 3520 960 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {1 fin: 8 GHz latch, minimum device meets setup} 3560 920 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 1280 0 0 {name=M23 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l99 sig_type=std_logic lab=l2_x}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l100 sig_type=std_logic lab=l2_in_sn}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l101 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l102 sig_type=std_logic lab=vss}
T {1 fin: 8 GHz latch, minimum device meets setup} 60 1240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 500 1280 0 0 {name=M24 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 520 1250 0 0 {name=l103 sig_type=std_logic lab=l2_in_sn}
C {devices/lab_pin.sym} 520 1310 0 0 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 1280 0 0 {name=l105 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 520 1280 0 0 {name=l106 sig_type=std_logic lab=vss}
T {1 fin: 8 GHz latch, minimum device meets setup} 560 1240 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1000 1280 0 0 {name=C11 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1000 1270 0 0 {name=l107 sig_type=std_logic lab=l2_in_sp}
C {devices/parax_cap.sym} 1500 1280 0 0 {name=C12 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1500 1270 0 0 {name=l108 sig_type=std_logic lab=l2_in_sn}
C {devices/pmos4.sym} 2000 1280 0 0 {name=M25 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2020 1250 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 1310 0 0 {name=l110 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1980 1280 0 0 {name=l111 sig_type=std_logic lab=l2_x}
C {devices/lab_pin.sym} 2020 1280 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {1 fin: 8 GHz latch, minimum device meets setup} 2060 1240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2500 1280 0 0 {name=M26 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2520 1250 0 0 {name=l113 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 2520 1310 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 1280 0 0 {name=l115 sig_type=std_logic lab=l2_x}
C {devices/lab_pin.sym} 2520 1280 0 0 {name=l116 sig_type=std_logic lab=vss}
T {1 fin: 8 GHz latch, minimum device meets setup} 2560 1240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3000 1280 0 0 {name=M27 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 3020 1250 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 1310 0 0 {name=l118 sig_type=std_logic lab=l2_fb_sp}
C {devices/lab_pin.sym} 2980 1280 0 0 {name=l119 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 3020 1280 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {1 fin: keeper, weakest device} 3060 1240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3500 1280 0 0 {name=M28 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 3520 1250 0 0 {name=l121 sig_type=std_logic lab=l2_fb_sp}
C {devices/lab_pin.sym} 3520 1310 0 0 {name=l122 sig_type=std_logic lab=l2_x}
C {devices/lab_pin.sym} 3480 1280 0 0 {name=l123 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 3520 1280 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {1 fin: keeper, weakest device} 3560 1240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 1600 0 0 {name=M29 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l125 sig_type=std_logic lab=l2_x}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l126 sig_type=std_logic lab=l2_fb_sn}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l127 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l128 sig_type=std_logic lab=vss}
T {1 fin: keeper, weakest device} 60 1560 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 500 1600 0 0 {name=M30 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 520 1570 0 0 {name=l129 sig_type=std_logic lab=l2_fb_sn}
C {devices/lab_pin.sym} 520 1630 0 0 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 1600 0 0 {name=l131 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 520 1600 0 0 {name=l132 sig_type=std_logic lab=vss}
T {1 fin: keeper, weakest device} 560 1560 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1000 1600 0 0 {name=C13 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1000 1590 0 0 {name=l133 sig_type=std_logic lab=l2_fb_sp}
C {devices/parax_cap.sym} 1500 1600 0 0 {name=C14 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1500 1590 0 0 {name=l134 sig_type=std_logic lab=l2_fb_sn}
C {devices/parax_cap.sym} 2000 1600 0 0 {name=C15 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2000 1590 0 0 {name=l135 sig_type=std_logic lab=l2_x}
C {devices/parax_cap.sym} 2500 1600 0 0 {name=C16 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2500 1590 0 0 {name=l136 sig_type=std_logic lab=a0}
C {devices/parax_cap.sym} 3000 1600 0 0 {name=C17 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3000 1590 0 0 {name=l137 sig_type=std_logic lab=b1}
C {devices/parax_cap.sym} 3500 1600 0 0 {name=C18 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3500 1590 0 0 {name=l138 sig_type=std_logic lab=a1}
C {devices/pmos4.sym} 0 1920 0 0 {name=M31 model=pmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l140 sig_type=std_logic lab=m0_sp}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l141 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {3 fins: PMOS mux leg, evens rise and fall at ss} 60 1880 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 500 1920 0 0 {name=M32 model=pmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 520 1890 0 0 {name=l143 sig_type=std_logic lab=m0_sp}
C {devices/lab_pin.sym} 520 1950 0 0 {name=l144 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 480 1920 0 0 {name=l145 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 520 1920 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {3 fins: PMOS mux leg, evens rise and fall at ss} 560 1880 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1000 1920 0 0 {name=M33 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1020 1890 0 0 {name=l147 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1020 1950 0 0 {name=l148 sig_type=std_logic lab=m0_sn}
C {devices/lab_pin.sym} 980 1920 0 0 {name=l149 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1020 1920 0 0 {name=l150 sig_type=std_logic lab=vss}
T {2 fins: mux leg sets the 62.5 ps bit edges} 1060 1880 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1500 1920 0 0 {name=M34 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1520 1890 0 0 {name=l151 sig_type=std_logic lab=m0_sn}
C {devices/lab_pin.sym} 1520 1950 0 0 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 1920 0 0 {name=l153 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 1520 1920 0 0 {name=l154 sig_type=std_logic lab=vss}
T {2 fins: mux leg sets the 62.5 ps bit edges} 1560 1880 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2000 1920 0 0 {name=C19 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2000 1910 0 0 {name=l155 sig_type=std_logic lab=m0_sp}
C {devices/parax_cap.sym} 2500 1920 0 0 {name=C20 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2500 1910 0 0 {name=l156 sig_type=std_logic lab=m0_sn}
C {devices/pmos4.sym} 3000 1920 0 0 {name=M35 model=pmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 3020 1890 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 1950 0 0 {name=l158 sig_type=std_logic lab=m1_sp}
C {devices/lab_pin.sym} 2980 1920 0 0 {name=l159 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 3020 1920 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {3 fins: PMOS mux leg, evens rise and fall at ss} 3060 1880 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3500 1920 0 0 {name=M36 model=pmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 3520 1890 0 0 {name=l161 sig_type=std_logic lab=m1_sp}
C {devices/lab_pin.sym} 3520 1950 0 0 {name=l162 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 3480 1920 0 0 {name=l163 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 3520 1920 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {3 fins: PMOS mux leg, evens rise and fall at ss} 3560 1880 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 2240 0 0 {name=M37 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 20 2210 0 0 {name=l165 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l166 sig_type=std_logic lab=m1_sn}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l167 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 2240 0 0 {name=l168 sig_type=std_logic lab=vss}
T {2 fins: mux leg sets the 62.5 ps bit edges} 60 2200 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 500 2240 0 0 {name=M38 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 520 2210 0 0 {name=l169 sig_type=std_logic lab=m1_sn}
C {devices/lab_pin.sym} 520 2270 0 0 {name=l170 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 2240 0 0 {name=l171 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 520 2240 0 0 {name=l172 sig_type=std_logic lab=vss}
T {2 fins: mux leg sets the 62.5 ps bit edges} 560 2200 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1000 2240 0 0 {name=C21 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1000 2230 0 0 {name=l173 sig_type=std_logic lab=m1_sp}
C {devices/parax_cap.sym} 1500 2240 0 0 {name=C22 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1500 2230 0 0 {name=l174 sig_type=std_logic lab=m1_sn}
C {devices/parax_cap.sym} 2000 2240 0 0 {name=C23 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2000 2230 0 0 {name=l175 sig_type=std_logic lab=m}
C {devices/pmos4.sym} 2500 2240 0 0 {name=M39 model=pmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 2520 2210 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 2270 0 0 {name=l177 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2480 2240 0 0 {name=l178 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 2520 2240 0 0 {name=l179 sig_type=std_logic lab=vdd}
T {3 fins: PMOS upsized, evens rise and fall at ss} 2560 2200 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3000 2240 0 0 {name=M40 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 3020 2210 0 0 {name=l180 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3020 2270 0 0 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 2240 0 0 {name=l182 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 3020 2240 0 0 {name=l183 sig_type=std_logic lab=vss}
T {2 fins: drives both predriver chains, rise and fall balanced} 3060 2200 0 0 0.2 0.2 {}
