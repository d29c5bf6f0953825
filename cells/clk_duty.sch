v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by tools/draw_clk_duty.py} -300 -460 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -300 0 0 {name=l1 lab=a}
N -300 -300 -240 -300 {lab=a}
C {devices/lab_pin.sym} -240 -300 0 1 {name=l2 sig_type=std_logic lab=a}
C {devices/ipin.sym} -300 -260 0 0 {name=l3 lab=b}
N -300 -260 -240 -260 {lab=b}
C {devices/lab_pin.sym} -240 -260 0 1 {name=l4 sig_type=std_logic lab=b}
C {devices/opin.sym} -300 -220 0 0 {name=l5 lab=out}
N -300 -220 -240 -220 {lab=out}
C {devices/lab_pin.sym} -240 -220 0 1 {name=l6 sig_type=std_logic lab=out}
C {devices/iopin.sym} -300 -180 0 0 {name=l7 lab=vdd}
N -300 -180 -240 -180 {lab=vdd}
C {devices/lab_pin.sym} -240 -180 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -300 -140 0 0 {name=l9 lab=vss}
N -300 -140 -240 -140 {lab=vss}
C {devices/lab_pin.sym} -240 -140 0 1 {name=l10 sig_type=std_logic lab=vss}
T {SET: ph k rising edge through a pass gate, window closes three inverters later} -100 -380 0 0 0.25 0.25 {}
C {devices/pmos4.sym} 0 -100 0 0 {name=M1 model=pmos_rvt w=0 l=20n extra="nfin=7" m=1}
T {7/6 fins: delay matched to the reset side's inverter} 60 -112 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 0 100 0 0 {name=M2 model=nmos_rvt w=0 l=20n extra="nfin=6" m=1}
T {gate at vdd} 60 88 0 0 0.16 0.16 {}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l12 sig_type=std_logic lab=vdd}
N 20 -100 50 -100 {lab=vdd}
C {devices/lab_pin.sym} 50 -100 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 20 100 50 100 {lab=vss}
C {devices/lab_pin.sym} 50 100 0 1 {name=l14 sig_type=std_logic lab=vss}
N 20 -130 20 -160 {lab=a}
N 20 -160 -60 -160 {lab=a}
N -60 -160 -60 0 {lab=a}
N -60 0 -60 160 {lab=a}
N -60 160 20 160 {lab=a}
N 20 160 20 130 {lab=a}
N -60 0 -100 0 {lab=a}
C {devices/lab_pin.sym} -100 0 0 0 {name=l15 sig_type=std_logic lab=a}
N 20 -70 20 0 {lab=a_t}
N 20 70 20 0 {lab=a_t}
N 20 0 100 0 {lab=a_t}
C {devices/lab_pin.sym} 100 0 0 1 {name=l16 sig_type=std_logic lab=a_t}
C {devices/parax_cap.sym} 70 10 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/pmos4.sym} 400 -100 0 0 {name=M3 model=pmos_rvt w=0 l=20n extra="nfin=3" m=1}
T {3 fins: fast rearm when a falls} 460 -112 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 400 100 0 0 {name=M4 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
T {1 fin: slow, stretches the window} 460 88 0 0 0.16 0.16 {}
N 420 -130 420 -160 {lab=vdd}
N 420 -100 450 -100 {lab=vdd}
N 450 -100 450 -160 {lab=vdd}
N 420 -160 450 -160 {lab=vdd}
C {devices/lab_pin.sym} 450 -160 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 420 130 420 160 {lab=vss}
N 420 100 450 100 {lab=vss}
N 450 100 450 160 {lab=vss}
N 420 160 450 160 {lab=vss}
C {devices/lab_pin.sym} 450 160 0 1 {name=l18 sig_type=std_logic lab=vss}
N 420 -70 420 0 {lab=a_1}
N 420 70 420 0 {lab=a_1}
N 380 -100 360 -100 {lab=a}
N 360 -100 360 0 {lab=a}
N 360 0 360 100 {lab=a}
N 360 100 380 100 {lab=a}
N 360 0 320 0 {lab=a}
C {devices/lab_pin.sym} 320 0 0 0 {name=l19 sig_type=std_logic lab=a}
C {devices/pmos4.sym} 600 -100 0 0 {name=M5 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
T {1 fin} 660 -112 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 600 100 0 0 {name=M6 model=nmos_rvt w=0 l=20n extra="nfin=3" m=1}
T {3 fins: rearm} 660 88 0 0 0.16 0.16 {}
N 620 -130 620 -160 {lab=vdd}
N 620 -100 650 -100 {lab=vdd}
N 650 -100 650 -160 {lab=vdd}
N 620 -160 650 -160 {lab=vdd}
C {devices/lab_pin.sym} 650 -160 0 1 {name=l20 sig_type=std_logic lab=vdd}
N 620 130 620 160 {lab=vss}
N 620 100 650 100 {lab=vss}
N 650 100 650 160 {lab=vss}
N 620 160 650 160 {lab=vss}
C {devices/lab_pin.sym} 650 160 0 1 {name=l21 sig_type=std_logic lab=vss}
N 620 -70 620 0 {lab=a_2}
N 620 70 620 0 {lab=a_2}
N 580 -100 560 -100 {lab=a_1}
N 560 -100 560 0 {lab=a_1}
N 560 0 560 100 {lab=a_1}
N 560 100 580 100 {lab=a_1}
C {devices/pmos4.sym} 800 -100 0 0 {name=M7 model=pmos_rvt w=0 l=20n extra="nfin=3" m=1}
T {3 fins: rearm} 860 -112 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 800 100 0 0 {name=M8 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
T {1 fin} 860 88 0 0 0.16 0.16 {}
N 820 -130 820 -160 {lab=vdd}
N 820 -100 850 -100 {lab=vdd}
N 850 -100 850 -160 {lab=vdd}
N 820 -160 850 -160 {lab=vdd}
C {devices/lab_pin.sym} 850 -160 0 1 {name=l22 sig_type=std_logic lab=vdd}
N 820 130 820 160 {lab=vss}
N 820 100 850 100 {lab=vss}
N 850 100 850 160 {lab=vss}
N 820 160 850 160 {lab=vss}
C {devices/lab_pin.sym} 850 160 0 1 {name=l23 sig_type=std_logic lab=vss}
N 820 -70 820 0 {lab=a_stopb}
N 820 70 820 0 {lab=a_stopb}
N 780 -100 760 -100 {lab=a_2}
N 760 -100 760 0 {lab=a_2}
N 760 0 760 100 {lab=a_2}
N 760 100 780 100 {lab=a_2}
N 820 0 900 0 {lab=a_stopb}
C {devices/lab_pin.sym} 900 0 0 1 {name=l24 sig_type=std_logic lab=a_stopb}
C {devices/parax_cap.sym} 870 10 0 0 {name=C2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
N 420 0 560 0 {lab=a_1}
N 620 0 760 0 {lab=a_2}
C {devices/parax_cap.sym} 490 10 0 0 {name=C3 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 490 0 0 1 {name=l25 sig_type=std_logic lab=a_1}
C {devices/parax_cap.sym} 690 10 0 0 {name=C4 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 690 0 0 1 {name=l26 sig_type=std_logic lab=a_2}
T {RESET: ph k+4 rising edge through an inverter, window closes two inverters after its pass gate} -100 420 0 0 0.25 0.25 {}
C {devices/pmos4.sym} 0 700 0 0 {name=M9 model=pmos_rvt w=0 l=20n extra="nfin=8" m=1}
T {8 fins: drives the 20-fin reset PMOS} 60 688 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 0 900 0 0 {name=M10 model=nmos_rvt w=0 l=20n extra="nfin=8" m=1}
T {8 fins} 60 888 0 0 0.16 0.16 {}
N 20 670 20 640 {lab=vdd}
N 20 700 50 700 {lab=vdd}
N 50 700 50 640 {lab=vdd}
N 20 640 50 640 {lab=vdd}
C {devices/lab_pin.sym} 50 640 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 20 930 20 960 {lab=vss}
N 20 900 50 900 {lab=vss}
N 50 900 50 960 {lab=vss}
N 20 960 50 960 {lab=vss}
C {devices/lab_pin.sym} 50 960 0 1 {name=l28 sig_type=std_logic lab=vss}
N 20 730 20 800 {lab=b_c}
N 20 870 20 800 {lab=b_c}
N -20 700 -40 700 {lab=b}
N -40 700 -40 800 {lab=b}
N -40 800 -40 900 {lab=b}
N -40 900 -20 900 {lab=b}
N -40 800 -80 800 {lab=b}
C {devices/lab_pin.sym} -80 800 0 0 {name=l29 sig_type=std_logic lab=b}
N 20 800 100 800 {lab=b_c}
C {devices/lab_pin.sym} 100 800 0 1 {name=l30 sig_type=std_logic lab=b_c}
C {devices/parax_cap.sym} 70 810 0 0 {name=C5 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/pmos4.sym} 400 700 0 0 {name=M11 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
T {2 fins: start of the reset window chain} 460 688 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 400 900 0 0 {name=M12 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
T {gate at vdd} 460 888 0 0 0.16 0.16 {}
C {devices/lab_pin.sym} 380 700 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 900 0 0 {name=l32 sig_type=std_logic lab=vdd}
N 420 700 450 700 {lab=vdd}
C {devices/lab_pin.sym} 450 700 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 420 900 450 900 {lab=vss}
C {devices/lab_pin.sym} 450 900 0 1 {name=l34 sig_type=std_logic lab=vss}
N 420 670 420 640 {lab=b}
N 420 640 340 640 {lab=b}
N 340 640 340 800 {lab=b}
N 340 800 340 960 {lab=b}
N 340 960 420 960 {lab=b}
N 420 960 420 930 {lab=b}
N 340 800 300 800 {lab=b}
C {devices/lab_pin.sym} 300 800 0 0 {name=l35 sig_type=std_logic lab=b}
N 420 730 420 800 {lab=b_t}
N 420 870 420 800 {lab=b_t}
N 420 800 500 800 {lab=b_t}
C {devices/lab_pin.sym} 500 800 0 1 {name=l36 sig_type=std_logic lab=b_t}
C {devices/parax_cap.sym} 470 810 0 0 {name=C6 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/pmos4.sym} 800 700 0 0 {name=M13 model=pmos_rvt w=0 l=20n extra="nfin=3" m=1}
T {3 fins: rearm} 860 688 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 800 900 0 0 {name=M14 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
T {1 fin} 860 888 0 0 0.16 0.16 {}
N 820 670 820 640 {lab=vdd}
N 820 700 850 700 {lab=vdd}
N 850 700 850 640 {lab=vdd}
N 820 640 850 640 {lab=vdd}
C {devices/lab_pin.sym} 850 640 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 820 930 820 960 {lab=vss}
N 820 900 850 900 {lab=vss}
N 850 900 850 960 {lab=vss}
N 820 960 850 960 {lab=vss}
C {devices/lab_pin.sym} 850 960 0 1 {name=l38 sig_type=std_logic lab=vss}
N 820 730 820 800 {lab=b_2}
N 820 870 820 800 {lab=b_2}
N 780 700 760 700 {lab=b_t}
N 760 700 760 800 {lab=b_t}
N 760 800 760 900 {lab=b_t}
N 760 900 780 900 {lab=b_t}
C {devices/pmos4.sym} 1000 700 0 0 {name=M15 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
T {1 fin} 1060 688 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 1000 900 0 0 {name=M16 model=nmos_rvt w=0 l=20n extra="nfin=3" m=1}
T {3 fins: rearm} 1060 888 0 0 0.16 0.16 {}
N 1020 670 1020 640 {lab=vdd}
N 1020 700 1050 700 {lab=vdd}
N 1050 700 1050 640 {lab=vdd}
N 1020 640 1050 640 {lab=vdd}
C {devices/lab_pin.sym} 1050 640 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 1020 930 1020 960 {lab=vss}
N 1020 900 1050 900 {lab=vss}
N 1050 900 1050 960 {lab=vss}
N 1020 960 1050 960 {lab=vss}
C {devices/lab_pin.sym} 1050 960 0 1 {name=l40 sig_type=std_logic lab=vss}
N 1020 730 1020 800 {lab=b_stop}
N 1020 870 1020 800 {lab=b_stop}
N 980 700 960 700 {lab=b_2}
N 960 700 960 800 {lab=b_2}
N 960 800 960 900 {lab=b_2}
N 960 900 980 900 {lab=b_2}
N 1020 800 1100 800 {lab=b_stop}
C {devices/lab_pin.sym} 1100 800 0 1 {name=l41 sig_type=std_logic lab=b_stop}
C {devices/parax_cap.sym} 1070 810 0 0 {name=C7 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
N 500 800 760 800 {lab=b_t}
N 820 800 960 800 {lab=b_2}
C {devices/parax_cap.sym} 890 810 0 0 {name=C8 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 890 800 0 1 {name=l42 sig_type=std_logic lab=b_2}
T {LATCH} 1300 -380 0 0 0.25 0.25 {}
C {devices/pmos4.sym} 1400 -150 0 0 {name=M17 model=pmos_rvt w=0 l=20n extra="nfin=20" m=1}
T {20 fins: stops the pull-up, gate b_stop} 1460 -162 0 0 0.16 0.16 {}
C {devices/pmos4.sym} 1400 -50 0 0 {name=M18 model=pmos_rvt w=0 l=20n extra="nfin=20" m=1}
T {20 fins: pulls xn up at the ph k+4 edge, gate b_c} 1460 -62 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 1400 150 0 0 {name=M19 model=nmos_rvt w=0 l=20n extra="nfin=14" m=1}
T {14 fins: pulls xn down at the ph k edge, gate a_t} 1460 138 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 1400 250 0 0 {name=M20 model=nmos_rvt w=0 l=20n extra="nfin=14" m=1}
T {14 fins: stops the pull-down, gate a_stopb} 1460 238 0 0 0.16 0.16 {}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l43 sig_type=std_logic lab=b_stop}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l44 sig_type=std_logic lab=b_c}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l45 sig_type=std_logic lab=a_t}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l46 sig_type=std_logic lab=a_stopb}
N 1420 -180 1420 -220 {lab=vdd}
N 1420 -150 1460 -150 {lab=vdd}
N 1420 -50 1460 -50 {lab=vdd}
N 1460 -50 1460 -150 {lab=vdd}
N 1460 -150 1460 -220 {lab=vdd}
N 1420 -220 1460 -220 {lab=vdd}
C {devices/lab_pin.sym} 1460 -220 0 1 {name=l47 sig_type=std_logic lab=vdd}
N 1420 -120 1420 -80 {lab=reset}
C {devices/parax_cap.sym} 1390 -90 0 0 {name=C9 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1390 -100 0 0 {name=l48 sig_type=std_logic lab=reset}
N 1390 -100 1420 -100 {lab=reset}
N 1420 -20 1420 50 {lab=xn}
N 1420 50 1420 120 {lab=xn}
N 1420 50 1600 50 {lab=xn}
C {devices/lab_pin.sym} 1600 50 0 1 {name=l49 sig_type=std_logic lab=xn}
C {devices/parax_cap.sym} 1520 60 0 0 {name=C10 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
N 1420 180 1420 220 {lab=set}
C {devices/parax_cap.sym} 1390 210 0 0 {name=C11 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1390 200 0 0 {name=l50 sig_type=std_logic lab=set}
N 1390 200 1420 200 {lab=set}
N 1420 280 1420 320 {lab=vss}
N 1420 150 1460 150 {lab=vss}
N 1420 250 1460 250 {lab=vss}
N 1460 150 1460 250 {lab=vss}
N 1460 250 1460 320 {lab=vss}
N 1420 320 1460 320 {lab=vss}
C {devices/lab_pin.sym} 1460 320 0 1 {name=l51 sig_type=std_logic lab=vss}
T {KEEPER} 1300 580 0 0 0.25 0.25 {}
C {devices/pmos4.sym} 1400 700 0 0 {name=M21 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
T {1 fin: keeper} 1460 688 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 1400 900 0 0 {name=M22 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
T {1 fin} 1460 888 0 0 0.16 0.16 {}
N 1420 670 1420 640 {lab=vdd}
N 1420 700 1450 700 {lab=vdd}
N 1450 700 1450 640 {lab=vdd}
N 1420 640 1450 640 {lab=vdd}
C {devices/lab_pin.sym} 1450 640 0 1 {name=l52 sig_type=std_logic lab=vdd}
N 1420 930 1420 960 {lab=vss}
N 1420 900 1450 900 {lab=vss}
N 1450 900 1450 960 {lab=vss}
N 1420 960 1450 960 {lab=vss}
C {devices/lab_pin.sym} 1450 960 0 1 {name=l53 sig_type=std_logic lab=vss}
N 1420 730 1420 800 {lab=keep}
N 1420 870 1420 800 {lab=keep}
N 1380 700 1360 700 {lab=xn}
N 1360 700 1360 800 {lab=xn}
N 1360 800 1360 900 {lab=xn}
N 1360 900 1380 900 {lab=xn}
N 1360 800 1320 800 {lab=xn}
C {devices/lab_pin.sym} 1320 800 0 0 {name=l54 sig_type=std_logic lab=xn}
C {devices/pmos4.sym} 1600 700 0 0 {name=M23 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
T {1 fin: keeper feedback} 1660 688 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 1600 900 0 0 {name=M24 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
T {1 fin} 1660 888 0 0 0.16 0.16 {}
N 1620 670 1620 640 {lab=vdd}
N 1620 700 1650 700 {lab=vdd}
N 1650 700 1650 640 {lab=vdd}
N 1620 640 1650 640 {lab=vdd}
C {devices/lab_pin.sym} 1650 640 0 1 {name=l55 sig_type=std_logic lab=vdd}
N 1620 930 1620 960 {lab=vss}
N 1620 900 1650 900 {lab=vss}
N 1650 900 1650 960 {lab=vss}
N 1620 960 1650 960 {lab=vss}
C {devices/lab_pin.sym} 1650 960 0 1 {name=l56 sig_type=std_logic lab=vss}
N 1620 730 1620 800 {lab=xn}
N 1620 870 1620 800 {lab=xn}
N 1580 700 1560 700 {lab=keep}
N 1560 700 1560 800 {lab=keep}
N 1560 800 1560 900 {lab=keep}
N 1560 900 1580 900 {lab=keep}
N 1420 800 1560 800 {lab=keep}
C {devices/parax_cap.sym} 1490 810 0 0 {name=C12 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1490 800 0 1 {name=l57 sig_type=std_logic lab=keep}
N 1620 800 1700 800 {lab=xn}
C {devices/lab_pin.sym} 1700 800 0 1 {name=l58 sig_type=std_logic lab=xn}
T {OUTPUT: drives the slicers and catch flop, 146 fins} 1900 -380 0 0 0.25 0.25 {}
C {devices/pmos4.sym} 2000 -100 0 0 {name=M25 model=pmos_rvt w=0 l=20n extra="nfin=20" m=1}
T {20 fins} 2060 -112 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 2000 100 0 0 {name=M26 model=nmos_rvt w=0 l=20n extra="nfin=22" m=1}
T {22 fins: NMOS ahead, equal edges into the slicer load} 2060 88 0 0 0.16 0.16 {}
N 2020 -130 2020 -160 {lab=vdd}
N 2020 -100 2050 -100 {lab=vdd}
N 2050 -100 2050 -160 {lab=vdd}
N 2020 -160 2050 -160 {lab=vdd}
C {devices/lab_pin.sym} 2050 -160 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 2020 130 2020 160 {lab=vss}
N 2020 100 2050 100 {lab=vss}
N 2050 100 2050 160 {lab=vss}
N 2020 160 2050 160 {lab=vss}
C {devices/lab_pin.sym} 2050 160 0 1 {name=l60 sig_type=std_logic lab=vss}
N 2020 -70 2020 0 {lab=out}
N 2020 70 2020 0 {lab=out}
N 1980 -100 1960 -100 {lab=xn}
N 1960 -100 1960 0 {lab=xn}
N 1960 0 1960 100 {lab=xn}
N 1960 100 1980 100 {lab=xn}
N 1960 0 1920 0 {lab=xn}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l61 sig_type=std_logic lab=xn}
N 2020 0 2100 0 {lab=out}
C {devices/lab_pin.sym} 2100 0 0 1 {name=l62 sig_type=std_logic lab=out}
