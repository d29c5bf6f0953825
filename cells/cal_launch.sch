v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by tools/draw_cal_launch.py} -820 -560 0 0 0.2 0.2 {}
C {devices/ipin.sym} -820 -500 0 0 {name=p1 lab=ph_cal}
C {devices/ipin.sym} -820 -460 0 0 {name=p2 lab=cal}
C {devices/opin.sym} -820 -420 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -820 -380 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -820 -340 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -820 -300 0 0 {name=p6 lab=vss}
T {CLOCK BUFFERS} -700 -330 0 0 0.16 0.16 {}
N -820 -40 -720 -40 {lab=ph_cal}
C {devices/lab_pin.sym} -820 -40 0 0 {name=l1 sig_type=std_logic lab=ph_cal}
C {devices/pmos4.sym} -700 -100 0 0 {name=M1 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
T {2 fins: the load on clk_even} -670 -142 0 0 0.16 0.16 {}
C {devices/nmos4.sym} -700 20 0 0 {name=M2 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
T {2 fins} -670 50 0 0 0.16 0.16 {}
N -720 -100 -720 -40 {lab=ph_cal}
N -720 -40 -720 20 {lab=ph_cal}
N -680 -70 -680 -40 {lab=ckb}
N -680 -40 -680 -10 {lab=ckb}
N -680 -100 -660 -100 {lab=vdd}
N -660 -100 -660 -130 {lab=vdd}
N -680 -130 -660 -130 {lab=vdd}
N -680 -130 -680 -160 {lab=vdd}
C {devices/lab_pin.sym} -680 -160 0 1 {name=l2 sig_type=std_logic lab=vdd}
N -680 20 -660 20 {lab=vss}
N -660 20 -660 50 {lab=vss}
N -680 50 -660 50 {lab=vss}
N -680 50 -680 80 {lab=vss}
C {devices/lab_pin.sym} -680 80 0 1 {name=l3 sig_type=std_logic lab=vss}
N -680 -40 -520 -40 {lab=ckb}
C {devices/pmos4.sym} -500 -100 0 0 {name=M3 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
T {2 fins} -470 -142 0 0 0.16 0.16 {}
C {devices/nmos4.sym} -500 20 0 0 {name=M4 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
T {2 fins} -470 50 0 0 0.16 0.16 {}
N -520 -100 -520 -40 {lab=ckb}
N -520 -40 -520 20 {lab=ckb}
N -480 -70 -480 -40 {lab=ck}
N -480 -40 -480 -10 {lab=ck}
N -480 -100 -460 -100 {lab=vdd}
N -460 -100 -460 -130 {lab=vdd}
N -480 -130 -460 -130 {lab=vdd}
N -480 -130 -480 -160 {lab=vdd}
C {devices/lab_pin.sym} -480 -160 0 1 {name=l4 sig_type=std_logic lab=vdd}
N -480 20 -460 20 {lab=vss}
N -460 20 -460 50 {lab=vss}
N -480 50 -460 50 {lab=vss}
N -480 50 -480 80 {lab=vss}
C {devices/lab_pin.sym} -480 80 0 1 {name=l5 sig_type=std_logic lab=vss}
N -600 -40 -600 -20 {lab=ckb}
C {devices/parax_cap.sym} -600 -10 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
N -600 -40 -600 -40 {lab=ckb}
C {devices/lab_pin.sym} -560 -40 0 1 {name=l6 sig_type=std_logic lab=ckb}
N -480 -40 -380 -40 {lab=ck}
N -430 -40 -430 -20 {lab=ck}
C {devices/parax_cap.sym} -430 -10 0 0 {name=C2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} -380 -40 0 1 {name=l7 sig_type=std_logic lab=ck}
T {MASTER: tracks the inverted output while ph_cal is low} -40 -330 0 0 0.16 0.16 {}
C {devices/res.sym} 20 -200 0 0 {name=R1 value="'5000*res_scale'" m=1}
T {5 kohm: 0.35 to 0.5 V of swing, and a loop gain over one with the hold pair} 40 -210 0 0 0.16 0.16 {}
C {devices/res.sym} 220 -200 0 0 {name=R2 value="'5100*res_scale'" m=1}
T {5.1 kohm: 2 percent uneven, so the divider leaves its balanced rest state} 240 -210 0 0 0.16 0.16 {}
N 20 -230 20 -260 {lab=vdd}
N 220 -230 220 -260 {lab=vdd}
N 20 -260 220 -260 {lab=vdd}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 0 0 0 0 {name=M5 model=nmos_slvt w=0 l=20n extra="nfin=3" m=1}
T {3 fins: track pair} 30 30 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 200 0 0 0 {name=M6 model=nmos_slvt w=0 l=20n extra="nfin=3" m=1}
T {3 fins} 230 30 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 400 0 0 0 {name=M7 model=nmos_slvt w=0 l=20n extra="nfin=3" m=1}
T {3 fins: hold pair} 430 30 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 600 0 0 0 {name=M8 model=nmos_slvt w=0 l=20n extra="nfin=3" m=1}
T {3 fins} 630 30 0 0 0.16 0.16 {}
N 20 -170 20 -100 {lab=mp}
N 20 -100 20 -30 {lab=mp}
N 20 -100 420 -100 {lab=mp}
N 420 -100 420 -30 {lab=mp}
N 420 -100 560 -100 {lab=mp}
N 560 -100 560 0 {lab=mp}
N 560 0 580 0 {lab=mp}
N 420 -100 420 -100 {lab=mp}
N 80 -100 80 -80 {lab=mp}
C {devices/parax_cap.sym} 80 -70 0 0 {name=C3 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
N 220 -170 220 -140 {lab=mn}
N 220 -140 220 -30 {lab=mn}
N 220 -140 620 -140 {lab=mn}
N 620 -140 620 -30 {lab=mn}
N 360 -140 360 0 {lab=mn}
N 360 0 380 0 {lab=mn}
N 680 -140 680 -120 {lab=mn}
C {devices/parax_cap.sym} 680 -110 0 0 {name=C4 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
N 620 -140 720 -140 {lab=mn}
C {devices/lab_pin.sym} 720 -140 0 1 {name=l9 sig_type=std_logic lab=mn}
N 20 -100 -60 -100 {lab=mp}
C {devices/lab_pin.sym} -60 -100 0 0 {name=l10 sig_type=std_logic lab=mp}
N -20 0 -60 0 {lab=slave_p}
C {devices/lab_pin.sym} -60 0 0 0 {name=l11 sig_type=std_logic lab=slave_p}
N 180 0 140 0 {lab=slave_n}
N 140 0 140 40 {lab=slave_n}
C {devices/lab_pin.sym} 140 40 0 0 {name=l12 sig_type=std_logic lab=slave_n}
N 20 0 40 0 {lab=vss}
C {devices/lab_pin.sym} 40 0 0 1 {name=l13 sig_type=std_logic lab=vss}
N 220 0 240 0 {lab=vss}
C {devices/lab_pin.sym} 240 0 0 1 {name=l14 sig_type=std_logic lab=vss}
N 420 0 440 0 {lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l15 sig_type=std_logic lab=vss}
N 620 0 640 0 {lab=vss}
C {devices/lab_pin.sym} 640 0 0 1 {name=l16 sig_type=std_logic lab=vss}
N 20 30 20 60 {lab=mp_track}
N 220 30 220 60 {lab=mp_track}
N 20 60 220 60 {lab=mp_track}
N 420 30 420 60 {lab=mp_hold}
N 620 30 620 60 {lab=mp_hold}
N 420 60 620 60 {lab=mp_hold}
N 170 60 170 80 {lab=mp_track}
C {devices/parax_cap.sym} 170 90 0 0 {name=C5 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
N 570 60 570 80 {lab=mp_hold}
C {devices/parax_cap.sym} 570 90 0 0 {name=C6 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/nmos4.sym} 100 150 0 0 {name=M9 model=nmos_slvt w=0 l=20n extra="nfin=4" m=1}
T {4 fins: clock pair, tracks on ckb} 130 180 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 500 150 0 0 {name=M10 model=nmos_slvt w=0 l=20n extra="nfin=4" m=1}
T {4 fins: holds on ck} 530 180 0 0 0.16 0.16 {}
N 120 60 120 120 {lab=mp_track}
N 520 60 520 120 {lab=mp_hold}
N 80 150 40 150 {lab=ckb}
C {devices/lab_pin.sym} 40 150 0 0 {name=l17 sig_type=std_logic lab=ckb}
N 480 150 440 150 {lab=ck}
C {devices/lab_pin.sym} 440 150 0 0 {name=l18 sig_type=std_logic lab=ck}
N 120 150 140 150 {lab=vss}
C {devices/lab_pin.sym} 140 150 0 1 {name=l19 sig_type=std_logic lab=vss}
N 120 180 120 210 {lab=mp_tail}
N 520 150 540 150 {lab=vss}
C {devices/lab_pin.sym} 540 150 0 1 {name=l20 sig_type=std_logic lab=vss}
N 520 180 520 210 {lab=mp_tail}
N 120 210 520 210 {lab=mp_tail}
N 220 210 220 230 {lab=mp_tail}
C {devices/parax_cap.sym} 220 240 0 0 {name=C7 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/nmos4.sym} 300 270 0 0 {name=M11 model=nmos_slvt w=0 l=20n extra="nfin=8" m=1}
T {8 fins: tail, on only while cal is high} 330 300 0 0 0.16 0.16 {}
N 320 210 320 240 {lab=mp_tail}
N 280 270 240 270 {lab=cal}
C {devices/lab_pin.sym} 240 270 0 0 {name=l21 sig_type=std_logic lab=cal}
N 320 270 340 270 {lab=vss}
N 340 270 340 300 {lab=vss}
N 320 300 340 300 {lab=vss}
N 320 300 320 330 {lab=vss}
C {devices/lab_pin.sym} 320 330 0 1 {name=l22 sig_type=std_logic lab=vss}
T {SLAVE: passes the master while ph_cal is high, so the output turns once a clock period} 1060 -330 0 0 0.16 0.16 {}
C {devices/res.sym} 1120 -200 0 0 {name=R3 value="'5000*res_scale'" m=1}
T {5 kohm: 0.35 to 0.5 V of swing, and a loop gain over one with the hold pair} 1140 -210 0 0 0.16 0.16 {}
C {devices/res.sym} 1320 -200 0 0 {name=R4 value="'5000*res_scale'" m=1}
T {5 kohm} 1340 -210 0 0 0.16 0.16 {}
N 1120 -230 1120 -260 {lab=vdd}
N 1320 -230 1320 -260 {lab=vdd}
N 1120 -260 1320 -260 {lab=vdd}
C {devices/lab_pin.sym} 1320 -260 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 1100 0 0 0 {name=M12 model=nmos_slvt w=0 l=20n extra="nfin=3" m=1}
T {3 fins: track pair} 1130 30 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 1300 0 0 0 {name=M13 model=nmos_slvt w=0 l=20n extra="nfin=3" m=1}
T {3 fins} 1330 30 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 1500 0 0 0 {name=M14 model=nmos_slvt w=0 l=20n extra="nfin=3" m=1}
T {3 fins: hold pair} 1530 30 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 1700 0 0 0 {name=M15 model=nmos_slvt w=0 l=20n extra="nfin=3" m=1}
T {3 fins} 1730 30 0 0 0.16 0.16 {}
N 1120 -170 1120 -100 {lab=slave_n}
N 1120 -100 1120 -30 {lab=slave_n}
N 1120 -100 1520 -100 {lab=slave_n}
N 1520 -100 1520 -30 {lab=slave_n}
N 1520 -100 1660 -100 {lab=slave_n}
N 1660 -100 1660 0 {lab=slave_n}
N 1660 0 1680 0 {lab=slave_n}
N 1520 -100 1520 -100 {lab=slave_n}
N 1180 -100 1180 -80 {lab=slave_n}
C {devices/parax_cap.sym} 1180 -70 0 0 {name=C8 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
N 1320 -170 1320 -140 {lab=slave_p}
N 1320 -140 1320 -30 {lab=slave_p}
N 1320 -140 1720 -140 {lab=slave_p}
N 1720 -140 1720 -30 {lab=slave_p}
N 1460 -140 1460 0 {lab=slave_p}
N 1460 0 1480 0 {lab=slave_p}
N 1780 -140 1780 -120 {lab=slave_p}
C {devices/parax_cap.sym} 1780 -110 0 0 {name=C9 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
N 1720 -140 1820 -140 {lab=slave_p}
C {devices/lab_pin.sym} 1820 -140 0 1 {name=l24 sig_type=std_logic lab=slave_p}
N 1120 -100 1040 -100 {lab=slave_n}
C {devices/lab_pin.sym} 1040 -100 0 0 {name=l25 sig_type=std_logic lab=slave_n}
N 1080 0 1040 0 {lab=mp}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l26 sig_type=std_logic lab=mp}
N 1280 0 1240 0 {lab=mn}
N 1240 0 1240 40 {lab=mn}
C {devices/lab_pin.sym} 1240 40 0 0 {name=l27 sig_type=std_logic lab=mn}
N 1120 0 1140 0 {lab=vss}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l28 sig_type=std_logic lab=vss}
N 1320 0 1340 0 {lab=vss}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l29 sig_type=std_logic lab=vss}
N 1520 0 1540 0 {lab=vss}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l30 sig_type=std_logic lab=vss}
N 1720 0 1740 0 {lab=vss}
C {devices/lab_pin.sym} 1740 0 0 1 {name=l31 sig_type=std_logic lab=vss}
N 1120 30 1120 60 {lab=slave_n_track}
N 1320 30 1320 60 {lab=slave_n_track}
N 1120 60 1320 60 {lab=slave_n_track}
N 1520 30 1520 60 {lab=slave_n_hold}
N 1720 30 1720 60 {lab=slave_n_hold}
N 1520 60 1720 60 {lab=slave_n_hold}
N 1270 60 1270 80 {lab=slave_n_track}
C {devices/parax_cap.sym} 1270 90 0 0 {name=C10 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
N 1670 60 1670 80 {lab=slave_n_hold}
C {devices/parax_cap.sym} 1670 90 0 0 {name=C11 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/nmos4.sym} 1200 150 0 0 {name=M16 model=nmos_slvt w=0 l=20n extra="nfin=4" m=1}
T {4 fins: clock pair, tracks on ck} 1230 180 0 0 0.16 0.16 {}
C {devices/nmos4.sym} 1600 150 0 0 {name=M17 model=nmos_slvt w=0 l=20n extra="nfin=4" m=1}
T {4 fins: holds on ckb} 1630 180 0 0 0.16 0.16 {}
N 1220 60 1220 120 {lab=slave_n_track}
N 1620 60 1620 120 {lab=slave_n_hold}
N 1180 150 1140 150 {lab=ck}
C {devices/lab_pin.sym} 1140 150 0 0 {name=l32 sig_type=std_logic lab=ck}
N 1580 150 1540 150 {lab=ckb}
C {devices/lab_pin.sym} 1540 150 0 0 {name=l33 sig_type=std_logic lab=ckb}
N 1220 150 1240 150 {lab=vss}
C {devices/lab_pin.sym} 1240 150 0 1 {name=l34 sig_type=std_logic lab=vss}
N 1220 180 1220 210 {lab=slave_n_tail}
N 1620 150 1640 150 {lab=vss}
C {devices/lab_pin.sym} 1640 150 0 1 {name=l35 sig_type=std_logic lab=vss}
N 1620 180 1620 210 {lab=slave_n_tail}
N 1220 210 1620 210 {lab=slave_n_tail}
N 1320 210 1320 230 {lab=slave_n_tail}
C {devices/parax_cap.sym} 1320 240 0 0 {name=C12 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/nmos4.sym} 1400 270 0 0 {name=M18 model=nmos_slvt w=0 l=20n extra="nfin=8" m=1}
T {8 fins: tail, on only while cal is high} 1430 300 0 0 0.16 0.16 {}
N 1420 210 1420 240 {lab=slave_n_tail}
N 1380 270 1340 270 {lab=cal}
C {devices/lab_pin.sym} 1340 270 0 0 {name=l36 sig_type=std_logic lab=cal}
N 1420 270 1440 270 {lab=vss}
N 1440 270 1440 300 {lab=vss}
N 1420 300 1440 300 {lab=vss}
N 1420 300 1420 330 {lab=vss}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l37 sig_type=std_logic lab=vss}
T {OUTPUT} 1960 -330 0 0 0.16 0.16 {}
C {devices/res.sym} 2000 -100 0 0 {name=R5 value="'3000*res_scale'" m=1}
T {3 kohm: sets the launch delay with the copy's 8-fin gates} 2020 -110 0 0 0.16 0.16 {}
N 2000 -130 2000 -180 {lab=slave_p}
C {devices/lab_pin.sym} 2000 -180 0 1 {name=l38 sig_type=std_logic lab=slave_p}
N 2000 -70 2000 -20 {lab=outp}
C {devices/lab_pin.sym} 2000 -20 0 1 {name=l39 sig_type=std_logic lab=outp}
C {devices/res.sym} 2200 -100 0 0 {name=R6 value="'3000*res_scale'" m=1}
T {3 kohm: sets the launch delay with the copy's 8-fin gates} 2220 -110 0 0 0.16 0.16 {}
N 2200 -130 2200 -180 {lab=slave_n}
C {devices/lab_pin.sym} 2200 -180 0 1 {name=l40 sig_type=std_logic lab=slave_n}
N 2200 -70 2200 -20 {lab=outn}
C {devices/lab_pin.sym} 2200 -20 0 1 {name=l41 sig_type=std_logic lab=outn}
