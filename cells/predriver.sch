v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by tools/draw_predriver.py} -400 -460 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=pu_n}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=pd}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
N -120 60 -20 60 {lab=in}
C {devices/lab_pin.sym} -120 60 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/pmos4.sym} 0 0 0 0 {name=M1 model=pmos_rvt w=0 l=20n extra="nfin=5" m=1}
T {5 fins: fanout of about 3 from ser_final} 60 -12 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 0 120 0 0 {name=M2 model=nmos_rvt w=0 l=20n extra="nfin=5" m=1}
T {5 fins} 60 108 0 0 0.16 0.16 {}
N -20 0 -20 60 {lab=in}
N -20 60 -20 120 {lab=in}
N 20 30 20 60 {lab=u1}
N 20 60 20 90 {lab=u1}
N 20 0 40 0 {lab=vdd}
N 40 0 40 -30 {lab=vdd}
N 20 -30 40 -30 {lab=vdd}
N 20 -30 20 -60 {lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 20 120 40 120 {lab=vss}
N 40 120 40 150 {lab=vss}
N 20 150 40 150 {lab=vss}
N 20 150 20 180 {lab=vss}
C {devices/lab_pin.sym} 20 180 0 1 {name=l3 sig_type=std_logic lab=vss}
N 20 60 100 60 {lab=u1}
N 100 60 280 60 {lab=u1}
N 100 60 100 80 {lab=u1}
C {devices/parax_cap.sym} 100 90 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 100 60 0 1 {name=l4 sig_type=std_logic lab=u1}
C {devices/pmos4.sym} 300 0 0 0 {name=M3 model=pmos_rvt w=0 l=20n extra="nfin=30" m=1}
T {30 fins: taper of about 6, NMOS larger for the pad fall} 360 -12 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 300 120 0 0 {name=M4 model=nmos_rvt w=0 l=20n extra="nfin=32" m=1}
T {32 fins} 360 108 0 0 0.16 0.16 {}
N 280 0 280 60 {lab=u1}
N 280 60 280 120 {lab=u1}
N 320 30 320 60 {lab=u2}
N 320 60 320 90 {lab=u2}
N 320 0 340 0 {lab=vdd}
N 340 0 340 -30 {lab=vdd}
N 320 -30 340 -30 {lab=vdd}
N 320 -30 320 -60 {lab=vdd}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 320 120 340 120 {lab=vss}
N 340 120 340 150 {lab=vss}
N 320 150 340 150 {lab=vss}
N 320 150 320 180 {lab=vss}
C {devices/lab_pin.sym} 320 180 0 1 {name=l6 sig_type=std_logic lab=vss}
N 320 60 400 60 {lab=u2}
N 400 60 580 60 {lab=u2}
N 400 60 400 80 {lab=u2}
C {devices/parax_cap.sym} 400 90 0 0 {name=C2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 400 60 0 1 {name=l7 sig_type=std_logic lab=u2}
C {devices/pmos4.sym} 600 0 0 0 {name=M5 model=pmos_rvt w=0 l=20n extra="nfin=160" m=1}
T {160 fins: taper of about 5, then 2034 gate fins of six pull-up legs} 660 -12 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 600 120 0 0 {name=M6 model=nmos_rvt w=0 l=20n extra="nfin=150" m=1}
T {150 fins} 660 108 0 0 0.16 0.16 {}
N 580 0 580 60 {lab=u2}
N 580 60 580 120 {lab=u2}
N 620 30 620 60 {lab=pu_n}
N 620 60 620 90 {lab=pu_n}
N 620 0 640 0 {lab=vdd}
N 640 0 640 -30 {lab=vdd}
N 620 -30 640 -30 {lab=vdd}
N 620 -30 620 -60 {lab=vdd}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l8 sig_type=std_logic lab=vdd}
N 620 120 640 120 {lab=vss}
N 640 120 640 150 {lab=vss}
N 620 150 640 150 {lab=vss}
N 620 150 620 180 {lab=vss}
C {devices/lab_pin.sym} 620 180 0 1 {name=l9 sig_type=std_logic lab=vss}
N 620 60 700 60 {lab=pu_n}
N 700 60 760 60 {lab=pu_n}
C {devices/lab_pin.sym} 760 60 0 1 {name=l10 sig_type=std_logic lab=pu_n}
N -120 460 -20 460 {lab=in}
C {devices/lab_pin.sym} -120 460 0 0 {name=l11 sig_type=std_logic lab=in}
C {devices/pmos4.sym} 0 400 0 0 {name=M7 model=pmos_rvt w=0 l=20n extra="nfin=5" m=1}
T {5 fins: fanout of about 3 from ser_final} 60 388 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 0 520 0 0 {name=M8 model=nmos_rvt w=0 l=20n extra="nfin=5" m=1}
T {5 fins} 60 508 0 0 0.16 0.16 {}
N -20 400 -20 460 {lab=in}
N -20 460 -20 520 {lab=in}
N 20 430 20 460 {lab=d1}
N 20 460 20 490 {lab=d1}
N 20 400 40 400 {lab=vdd}
N 40 400 40 370 {lab=vdd}
N 20 370 40 370 {lab=vdd}
N 20 370 20 340 {lab=vdd}
C {devices/lab_pin.sym} 20 340 0 1 {name=l12 sig_type=std_logic lab=vdd}
N 20 520 40 520 {lab=vss}
N 40 520 40 550 {lab=vss}
N 20 550 40 550 {lab=vss}
N 20 550 20 580 {lab=vss}
C {devices/lab_pin.sym} 20 580 0 1 {name=l13 sig_type=std_logic lab=vss}
N 20 460 100 460 {lab=d1}
N 100 460 280 460 {lab=d1}
N 100 460 100 480 {lab=d1}
C {devices/parax_cap.sym} 100 490 0 0 {name=C3 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 100 460 0 1 {name=l14 sig_type=std_logic lab=d1}
C {devices/pmos4.sym} 300 400 0 0 {name=M9 model=pmos_rvt w=0 l=20n extra="nfin=26" m=1}
T {26 fins: taper of about 5, NMOS larger for the pad fall} 360 388 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 300 520 0 0 {name=M10 model=nmos_rvt w=0 l=20n extra="nfin=28" m=1}
T {28 fins} 360 508 0 0 0.16 0.16 {}
N 280 400 280 460 {lab=d1}
N 280 460 280 520 {lab=d1}
N 320 430 320 460 {lab=d2}
N 320 460 320 490 {lab=d2}
N 320 400 340 400 {lab=vdd}
N 340 400 340 370 {lab=vdd}
N 320 370 340 370 {lab=vdd}
N 320 370 320 340 {lab=vdd}
C {devices/lab_pin.sym} 320 340 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 320 520 340 520 {lab=vss}
N 340 520 340 550 {lab=vss}
N 320 550 340 550 {lab=vss}
N 320 550 320 580 {lab=vss}
C {devices/lab_pin.sym} 320 580 0 1 {name=l16 sig_type=std_logic lab=vss}
N 320 460 400 460 {lab=d2}
N 400 460 580 460 {lab=d2}
N 400 460 400 480 {lab=d2}
C {devices/parax_cap.sym} 400 490 0 0 {name=C4 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 400 460 0 1 {name=l17 sig_type=std_logic lab=d2}
C {devices/pmos4.sym} 600 400 0 0 {name=M11 model=pmos_rvt w=0 l=20n extra="nfin=130" m=1}
T {130 fins: taper of about 5, then 1356 gate fins of six pull-down legs} 660 388 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 600 520 0 0 {name=M12 model=nmos_rvt w=0 l=20n extra="nfin=124" m=1}
T {124 fins} 660 508 0 0 0.16 0.16 {}
N 580 400 580 460 {lab=d2}
N 580 460 580 520 {lab=d2}
N 620 430 620 460 {lab=pd}
N 620 460 620 490 {lab=pd}
N 620 400 640 400 {lab=vdd}
N 640 400 640 370 {lab=vdd}
N 620 370 640 370 {lab=vdd}
N 620 370 620 340 {lab=vdd}
C {devices/lab_pin.sym} 620 340 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 620 520 640 520 {lab=vss}
N 640 520 640 550 {lab=vss}
N 620 550 640 550 {lab=vss}
N 620 550 620 580 {lab=vss}
C {devices/lab_pin.sym} 620 580 0 1 {name=l19 sig_type=std_logic lab=vss}
N 620 460 700 460 {lab=pd}
N 700 460 760 460 {lab=pd}
C {devices/lab_pin.sym} 760 460 0 1 {name=l20 sig_type=std_logic lab=pd}
