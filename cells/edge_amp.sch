v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -400 0 -400 {lab=vdd}
N 0 -400 200 -400 {lab=vdd}
N 200 -400 320 -400 {lab=vdd}
N 320 -400 420 -400 {lab=vdd}
N 420 -400 520 -400 {lab=vdd}
N 520 -400 720 -400 {lab=vdd}
N 720 -400 820 -400 {lab=vdd}
N 820 -400 920 -400 {lab=vdd}
N 920 -400 1050 -400 {lab=vdd}
N 1050 -400 1760 -400 {lab=vdd}
N -200 400 100 400 {lab=vss}
N 100 400 620 400 {lab=vss}
N 620 400 1050 400 {lab=vss}
N 1050 400 1760 400 {lab=vss}
N 0 -400 0 -280 {lab=vdd}
N 200 -400 200 -280 {lab=vdd}
N 0 -220 0 -190 {lab=cmln}
N 0 -190 0 -170 {lab=cmln}
N 0 -170 0 -130 {lab=cmln}
N 200 -220 200 -160 {lab=cmlp}
N 200 -160 200 -130 {lab=cmlp}
N -200 -100 -40 -100 {lab=in}
N 120 -100 160 -100 {lab=vref_edge}
N 0 -70 0 -40 {lab=tail}
N 0 -40 50 -40 {lab=tail}
N 50 -40 100 -40 {lab=tail}
N 100 -40 200 -40 {lab=tail}
N 200 -70 200 -40 {lab=tail}
N 0 -100 40 -100 {lab=vss}
N 200 -100 240 -100 {lab=vss}
N 100 -40 100 -20 {lab=tail}
N 100 40 100 60 {lab=tail_mid}
N 100 60 100 80 {lab=tail_mid}
N 100 140 100 400 {lab=vss}
N 100 110 100 140 {lab=vss}
N 100 10 140 10 {lab=vss}
N 60 10 60 60 {lab=en}
N 60 60 60 110 {lab=en}
N -200 60 60 60 {lab=en}
N 520 30 520 50 {lab=conv_tail}
N 520 50 620 50 {lab=conv_tail}
N 620 50 660 50 {lab=conv_tail}
N 660 50 720 50 {lab=conv_tail}
N 720 30 720 50 {lab=conv_tail}
N 620 50 620 70 {lab=conv_tail}
N 620 130 620 400 {lab=vss}
N 620 100 620 130 {lab=vss}
N 520 0 560 0 {lab=vss}
N 720 0 760 0 {lab=vss}
N 560 100 580 100 {lab=en}
N 320 -400 320 -230 {lab=vdd}
N 320 -230 320 -200 {lab=vdd}
N 420 -400 420 -230 {lab=vdd}
N 420 -230 420 -200 {lab=vdd}
N 520 -400 520 -230 {lab=vdd}
N 520 -230 520 -200 {lab=vdd}
N 720 -400 720 -230 {lab=vdd}
N 720 -230 720 -200 {lab=vdd}
N 820 -400 820 -230 {lab=vdd}
N 820 -230 820 -200 {lab=vdd}
N 920 -400 920 -230 {lab=vdd}
N 920 -230 920 -200 {lab=vdd}
N 320 -170 320 -120 {lab=convp}
N 320 -120 420 -120 {lab=convp}
N 420 -120 500 -120 {lab=convp}
N 500 -120 520 -120 {lab=convp}
N 420 -170 420 -120 {lab=convp}
N 520 -170 520 -150 {lab=convp}
N 520 -150 520 -120 {lab=convp}
N 520 -120 520 -80 {lab=convp}
N 520 -80 520 -30 {lab=convp}
N 720 -170 720 -150 {lab=convn}
N 720 -150 720 -120 {lab=convn}
N 720 -120 720 -60 {lab=convn}
N 720 -60 720 -30 {lab=convn}
N 720 -120 740 -120 {lab=convn}
N 740 -120 820 -120 {lab=convn}
N 820 -120 920 -120 {lab=convn}
N 920 -170 920 -120 {lab=convn}
N 820 -170 820 -120 {lab=convn}
N 480 -200 480 -150 {lab=convp}
N 480 -150 520 -150 {lab=convp}
N 680 -200 680 -150 {lab=convn}
N 680 -150 720 -150 {lab=convn}
N 380 -270 380 -200 {lab=convn}
N 380 -270 740 -270 {lab=convn}
N 740 -270 740 -120 {lab=convn}
N 780 -290 780 -200 {lab=convp}
N 500 -290 780 -290 {lab=convp}
N 500 -290 500 -120 {lab=convp}
N 260 -200 280 -200 {lab=en}
N 860 -200 880 -200 {lab=en}
N 0 -190 260 -190 {lab=cmln}
N 260 -190 260 0 {lab=cmln}
N 260 0 480 0 {lab=cmln}
N 200 -160 230 -160 {lab=cmlp}
N 230 -160 230 200 {lab=cmlp}
N 230 200 680 200 {lab=cmlp}
N 680 0 680 200 {lab=cmlp}
N 1050 -400 1050 -300 {lab=vdd}
N 1050 -300 1120 -300 {lab=vdd}
N 1120 -300 1235 -300 {lab=vdd}
N 1235 -300 1270 -300 {lab=vdd}
N 1270 -300 1335 -300 {lab=vdd}
N 1335 -300 1420 -300 {lab=vdd}
N 1420 -300 1620 -300 {lab=vdd}
N 1620 -300 1720 -300 {lab=vdd}
N 1720 -300 1870 -300 {lab=vdd}
N 1870 -300 1900 -300 {lab=vdd}
N 1050 100 1050 400 {lab=vss}
N 1050 100 1120 100 {lab=vss}
N 1120 100 1235 100 {lab=vss}
N 1235 100 1270 100 {lab=vss}
N 1270 100 1335 100 {lab=vss}
N 1335 100 1420 100 {lab=vss}
N 1420 100 1620 100 {lab=vss}
N 1620 100 1720 100 {lab=vss}
N 1720 100 1870 100 {lab=vss}
N 1870 100 1900 100 {lab=vss}
N 1120 -120 1120 -100 {lab=bufn}
N 1120 -100 1120 -80 {lab=bufn}
N 1080 -150 1080 -80 {lab=convp}
N 1080 -80 1080 -50 {lab=convp}
N 1120 -180 1120 -150 {lab=vdd}
N 1120 -50 1120 -20 {lab=vss}
N 1120 -300 1120 -180 {lab=vdd}
N 1120 -20 1120 100 {lab=vss}
N 1220 -120 1220 -100 {lab=bufp}
N 1220 -100 1220 -80 {lab=bufp}
N 1180 -150 1180 -100 {lab=bufn}
N 1180 -100 1180 -50 {lab=bufn}
N 1220 -210 1220 -180 {lab=couple_p}
N 1220 -20 1220 10 {lab=couple_n}
N 1220 -150 1235 -150 {lab=vdd}
N 1235 -300 1235 -150 {lab=vdd}
N 1220 -50 1235 -50 {lab=vss}
N 1235 -50 1235 100 {lab=vss}
N 1320 -120 1320 -90 {lab=bufn}
N 1320 -90 1320 -80 {lab=bufn}
N 1280 -150 1280 -100 {lab=bufp}
N 1280 -100 1280 -50 {lab=bufp}
N 1320 -210 1320 -180 {lab=couple_p}
N 1320 -20 1320 10 {lab=couple_n}
N 1320 -150 1335 -150 {lab=vdd}
N 1335 -300 1335 -150 {lab=vdd}
N 1320 -50 1335 -50 {lab=vss}
N 1335 -50 1335 100 {lab=vss}
N 1220 -210 1270 -210 {lab=couple_p}
N 1270 -210 1320 -210 {lab=couple_p}
N 1220 10 1270 10 {lab=couple_n}
N 1270 10 1320 10 {lab=couple_n}
N 1270 -230 1270 -210 {lab=couple_p}
N 1270 -300 1270 -290 {lab=vdd}
N 1270 -290 1270 -260 {lab=vdd}
N 1210 -260 1230 -260 {lab=en_b}
N 1270 10 1270 30 {lab=couple_n}
N 1270 90 1270 100 {lab=vss}
N 1270 60 1270 90 {lab=vss}
N 1210 60 1230 60 {lab=en}
N 1870 -120 1870 -100 {lab=en_b}
N 1870 -100 1870 -80 {lab=en_b}
N 1830 -150 1830 -100 {lab=en}
N 1830 -100 1830 -50 {lab=en}
N 1870 -180 1870 -150 {lab=vdd}
N 1870 -50 1870 -20 {lab=vss}
N 1870 -300 1870 -180 {lab=vdd}
N 1870 -20 1870 100 {lab=vss}
N 1810 -100 1830 -100 {lab=en}
N 1870 -100 1890 -100 {lab=en_b}
N 1420 -120 1420 -90 {lab=bufp}
N 1420 -90 1420 -80 {lab=bufp}
N 1380 -150 1380 -60 {lab=convn}
N 1380 -60 1380 -50 {lab=convn}
N 1420 -180 1420 -150 {lab=vdd}
N 1420 -50 1420 -20 {lab=vss}
N 1420 -300 1420 -180 {lab=vdd}
N 1420 -20 1420 100 {lab=vss}
N 1620 -120 1620 -90 {lab=out}
N 1620 -90 1620 -80 {lab=out}
N 1580 -150 1580 -100 {lab=bufn}
N 1580 -100 1580 -50 {lab=bufn}
N 1620 -180 1620 -150 {lab=vdd}
N 1620 -50 1620 -20 {lab=vss}
N 1620 -300 1620 -180 {lab=vdd}
N 1620 -20 1620 100 {lab=vss}
N 1720 -120 1720 -90 {lab=dummy}
N 1720 -90 1720 -80 {lab=dummy}
N 1680 -150 1680 -100 {lab=bufp}
N 1680 -100 1680 -50 {lab=bufp}
N 1720 -180 1720 -150 {lab=vdd}
N 1720 -50 1720 -20 {lab=vss}
N 1720 -300 1720 -180 {lab=vdd}
N 1720 -20 1720 100 {lab=vss}
N 520 -80 560 -80 {lab=convp}
N 560 -80 1080 -80 {lab=convp}
N 720 -60 760 -60 {lab=convn}
N 760 -60 1380 -60 {lab=convn}
N 1120 -100 1160 -100 {lab=bufn}
N 1160 -100 1180 -100 {lab=bufn}
N 1220 -100 1250 -100 {lab=bufp}
N 1250 -100 1280 -100 {lab=bufp}
N 1320 -90 1340 -90 {lab=bufn}
N 1340 -340 1340 -90 {lab=bufn}
N 1340 -340 1480 -340 {lab=bufn}
N 1480 -340 1560 -340 {lab=bufn}
N 1560 -340 1560 -100 {lab=bufn}
N 1560 -100 1580 -100 {lab=bufn}
N 1160 -340 1340 -340 {lab=bufn}
N 1160 -340 1160 -100 {lab=bufn}
N 1420 -90 1440 -90 {lab=bufp}
N 1440 -90 1440 160 {lab=bufp}
N 1440 160 1660 160 {lab=bufp}
N 1660 -100 1660 160 {lab=bufp}
N 1660 -100 1680 -100 {lab=bufp}
N 1250 160 1300 160 {lab=bufp}
N 1300 160 1440 160 {lab=bufp}
N 1250 -100 1250 160 {lab=bufp}
N 1620 -90 1640 -90 {lab=out}
N 1640 -330 1640 -90 {lab=out}
N -80 -170 0 -170 {lab=cmln}
N 230 200 230 250 {lab=cmlp}
N 50 -40 50 -30 {lab=tail}
N 100 60 150 60 {lab=tail_mid}
N 660 50 660 70 {lab=conv_tail}
N 560 -80 560 -70 {lab=convp}
N 760 -60 760 -50 {lab=convn}
N 1480 -340 1480 -320 {lab=bufn}
N 1300 160 1300 210 {lab=bufp}
N 1760 -90 1760 -70 {lab=dummy}
N 1720 -90 1760 -90 {lab=dummy}
N 1180 -210 1180 -200 {lab=couple_p}
N 1180 -210 1220 -210 {lab=couple_p}
N 1180 10 1180 20 {lab=couple_n}
N 1180 10 1220 10 {lab=couple_n}
N 1910 -100 1910 -70 {lab=en_b}
N 1890 -100 1910 -100 {lab=en_b}
C {devices/ipin.sym} -200 -100 0 0 {name=p0 lab=in}
C {devices/ipin.sym} 120 -100 0 0 {name=p1 lab=vref_edge}
C {devices/ipin.sym} -200 60 0 0 {name=p2 lab=en}
C {devices/opin.sym} 1640 -330 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -200 -400 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 400 0 0 {name=p5 lab=vss}
C {devices/res.sym} 0 -250 0 0 {name=R1 value="'8000*res_scale'" m=1}
T {8k: swing near 0.3 V at tt} 15 -260 0 0 0.2 0.2 {}
C {devices/res.sym} 200 -250 0 0 {name=R2 value="'8000*res_scale'" m=1}
T {8k: matches R1} 215 -260 0 0 0.2 0.2 {}
C {devices/nmos4.sym} -20 -100 0 0 {name=M1 model=nmos_slvt w=0 l=20n extra="nfin=8" m=1}
T {8 fins: steers the tail on 75 mV} -170 -70 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 180 -100 0 0 {name=M2 model=nmos_slvt w=0 l=20n extra="nfin=8" m=1}
T {8 fins: matches M1} 210 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 40 -100 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/nmos4.sym} 80 10 0 0 {name=M3 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
T {2 fins stacked: about 30 uA tail} 110 0 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 80 110 0 0 {name=M4 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 140 10 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/nmos4.sym} 500 0 0 0 {name=M5 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
T {2 fins: converter pair} 390 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 700 0 0 0 {name=M6 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
T {matches M5} 730 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 600 100 0 0 {name=M7 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
T {converter tail} 630 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 0 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 100 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/pmos4.sym} 300 -200 0 0 {name=M12 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
T {holds convp high when off} 260 -260 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 400 -200 0 0 {name=M10 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
T {1 fin: cross load} 430 -260 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 500 -200 0 0 {name=M8 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
T {2 fins: diode, stronger than M10, no hysteresis} 460 -290 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 700 -200 0 0 {name=M9 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
T {matches M8} 730 -260 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 800 -200 0 0 {name=M11 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
T {matches M10} 830 -260 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 900 -200 0 0 {name=M13 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
T {holds convn high when off} 930 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l7 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l8 sig_type=std_logic lab=en}
C {devices/pmos4.sym} 1100 -150 0 0 {name=M15 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
T {2 fins} 1130 -160 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1100 -50 0 0 {name=M14 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/pmos4.sym} 1200 -150 0 0 {name=M19 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
T {1 fin: aligns bufn and bufp} 1230 -160 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1200 -50 0 0 {name=M18 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/pmos4.sym} 1300 -150 0 0 {name=M21 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 1300 -50 0 0 {name=M20 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/pmos4.sym} 1250 -260 0 0 {name=M26 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
T {cuts the aligning pair while en is low} 1050 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1210 -260 0 0 {name=l9 sig_type=std_logic lab=en_b}
C {devices/nmos4.sym} 1250 60 0 0 {name=M27 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1210 60 0 0 {name=l10 sig_type=std_logic lab=en}
C {devices/pmos4.sym} 1850 -150 0 0 {name=M29 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 1850 -50 0 0 {name=M28 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1810 -100 0 0 {name=l11 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1890 -100 0 0 {name=l12 sig_type=std_logic lab=en_b}
C {devices/pmos4.sym} 1400 -150 0 0 {name=M17 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
T {matches M15} 1430 -160 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1400 -50 0 0 {name=M16 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/pmos4.sym} 1600 -150 0 0 {name=M23 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
T {2 fins} 1630 -160 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 -50 0 0 {name=M22 model=nmos_slvt w=0 l=20n extra="nfin=3" m=1}
T {3 fins: evens rise and fall} 1630 -60 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1700 -150 0 0 {name=M25 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
T {dummy: equal load on bufp} 1730 -160 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1700 -50 0 0 {name=M24 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/parax_cap.sym} -80 -160 0 0 {name=C3 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 230 260 0 0 {name=C4 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 50 -20 0 0 {name=C9 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 150 70 0 0 {name=C10 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 660 80 0 0 {name=C5 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 560 -60 0 0 {name=C7 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 760 -40 0 0 {name=C6 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1480 -310 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1300 220 0 0 {name=C2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1760 -60 0 0 {name=C8 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1180 -190 0 0 {name=C11 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1180 30 0 0 {name=C12 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1910 -60 0 0 {name=C13 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
