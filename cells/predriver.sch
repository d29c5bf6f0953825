v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=pu_n}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=pd}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {devices/pmos4.sym} 0 0 0 0 {name=M1 model=pmos_rvt w=0 l=20n extra="nfin=5" m=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {5 fins: fanout of about 3 from ser_final} 60 -40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 500 0 0 0 {name=M2 model=nmos_rvt w=0 l=20n extra="nfin=5" m=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 520 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 0 0 0 {name=l7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {5 fins} 560 -40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1000 0 0 0 {name=M3 model=pmos_rvt w=0 l=20n extra="nfin=30" m=1}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l10 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l11 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {30 fins: taper of about 6, NMOS larger for the pad fall} 1060 -40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1500 0 0 0 {name=M4 model=nmos_rvt w=0 l=20n extra="nfin=32" m=1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l13 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l15 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {32 fins} 1560 -40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2000 0 0 0 {name=M5 model=pmos_rvt w=0 l=20n extra="nfin=160" m=1}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l18 sig_type=std_logic lab=pu_n}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l19 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {160 fins: taper of about 5, then 2034 gate fins of six pull-up legs} 2060 -40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2500 0 0 0 {name=M6 model=nmos_rvt w=0 l=20n extra="nfin=150" m=1}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l21 sig_type=std_logic lab=pu_n}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l23 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {150 fins} 2560 -40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3000 0 0 0 {name=M7 model=pmos_rvt w=0 l=20n extra="nfin=5" m=1}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l26 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l27 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {5 fins: fanout of about 3 from ser_final} 3060 -40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3500 0 0 0 {name=M8 model=nmos_rvt w=0 l=20n extra="nfin=5" m=1}
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l29 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3520 30 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l31 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {5 fins} 3560 -40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 320 0 0 {name=M9 model=pmos_rvt w=0 l=20n extra="nfin=26" m=1}
C {devices/lab_pin.sym} 20 290 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 350 0 0 {name=l34 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} -20 320 0 0 {name=l35 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 320 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {26 fins: taper of about 5, NMOS larger for the pad fall} 60 280 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 500 320 0 0 {name=M10 model=nmos_rvt w=0 l=20n extra="nfin=28" m=1}
C {devices/lab_pin.sym} 520 290 0 0 {name=l37 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 520 350 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 320 0 0 {name=l39 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 520 320 0 0 {name=l40 sig_type=std_logic lab=vss}
T {28 fins} 560 280 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1000 320 0 0 {name=M11 model=pmos_rvt w=0 l=20n extra="nfin=130" m=1}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l42 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 980 320 0 0 {name=l43 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {130 fins: taper of about 5, then 1356 gate fins of six pull-down legs} 1060 280 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1500 320 0 0 {name=M12 model=nmos_rvt w=0 l=20n extra="nfin=124" m=1}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l45 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1520 350 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l47 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l48 sig_type=std_logic lab=vss}
T {124 fins} 1560 280 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2000 320 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2000 310 0 0 {name=l49 sig_type=std_logic lab=u1}
C {devices/parax_cap.sym} 2500 320 0 0 {name=C2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2500 310 0 0 {name=l50 sig_type=std_logic lab=u2}
C {devices/parax_cap.sym} 3000 320 0 0 {name=C3 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3000 310 0 0 {name=l51 sig_type=std_logic lab=d1}
C {devices/parax_cap.sym} 3500 320 0 0 {name=C4 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3500 310 0 0 {name=l52 sig_type=std_logic lab=d2}
