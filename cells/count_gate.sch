v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -300 20 -270 {lab=vdd}
N 20 -240 40 -240 {lab=vdd}
N 40 -240 40 -300 {lab=vdd}
N 20 270 20 300 {lab=vss}
N 20 240 40 240 {lab=vss}
N 40 240 40 300 {lab=vss}
N 20 -210 20 0 {lab=amp_b}
N 20 0 20 210 {lab=amp_b}
N -70 -240 -70 0 {lab=amp}
N -70 0 -70 240 {lab=amp}
N -20 -240 -70 -240 {lab=amp}
N -20 240 -70 240 {lab=amp}
N -140 0 -70 0 {lab=amp}
N 20 0 100 0 {lab=amp_b}
N 100 0 180 0 {lab=amp_b}
N 100 0 100 40 {lab=amp_b}
N 420 -300 420 -270 {lab=vdd}
N 420 -240 440 -240 {lab=vdd}
N 440 -240 440 -300 {lab=vdd}
N 420 270 420 300 {lab=vss}
N 420 240 440 240 {lab=vss}
N 440 240 440 300 {lab=vss}
N 420 -210 420 0 {lab=amp_d}
N 420 0 420 210 {lab=amp_d}
N 330 -240 330 0 {lab=amp_b}
N 330 0 330 240 {lab=amp_b}
N 380 -240 330 -240 {lab=amp_b}
N 380 240 330 240 {lab=amp_b}
N 260 0 330 0 {lab=amp_b}
N 420 0 500 0 {lab=amp_d}
N 500 0 580 0 {lab=amp_d}
N 500 0 500 40 {lab=amp_d}
N 820 -300 820 -270 {lab=vdd}
N 820 -240 840 -240 {lab=vdd}
N 840 -240 840 -300 {lab=vdd}
N 820 270 820 300 {lab=vss}
N 820 240 840 240 {lab=vss}
N 840 240 840 300 {lab=vss}
N 820 -210 820 0 {lab=amp_db}
N 820 0 820 210 {lab=amp_db}
N 730 -240 730 0 {lab=amp_d}
N 730 0 730 240 {lab=amp_d}
N 780 -240 730 -240 {lab=amp_d}
N 780 240 730 240 {lab=amp_d}
N 660 0 730 0 {lab=amp_d}
N 820 0 900 0 {lab=amp_db}
N 900 0 980 0 {lab=amp_db}
N 900 0 900 40 {lab=amp_db}
N 1220 -300 1220 -270 {lab=vdd}
N 1220 -240 1240 -240 {lab=vdd}
N 1240 -240 1240 -300 {lab=vdd}
N 1220 270 1220 300 {lab=vss}
N 1220 240 1240 240 {lab=vss}
N 1240 240 1240 300 {lab=vss}
N 1220 -210 1220 0 {lab=amp_dd}
N 1220 0 1220 210 {lab=amp_dd}
N 1130 -240 1130 0 {lab=amp_db}
N 1130 0 1130 240 {lab=amp_db}
N 1180 -240 1130 -240 {lab=amp_db}
N 1180 240 1130 240 {lab=amp_db}
N 1060 0 1130 0 {lab=amp_db}
N 1220 0 1300 0 {lab=amp_dd}
N 1300 0 1380 0 {lab=amp_dd}
N 1300 0 1300 40 {lab=amp_dd}
N 1720 -300 1720 -270 {lab=vdd}
N 1720 -240 1740 -240 {lab=vdd}
N 1740 -240 1740 -300 {lab=vdd}
N 1820 -300 1820 -270 {lab=vdd}
N 1820 -240 1840 -240 {lab=vdd}
N 1840 -240 1840 -300 {lab=vdd}
N 1720 -210 1720 0 {lab=en_nand}
N 1820 -210 1820 0 {lab=en_nand}
N 1720 0 1820 0 {lab=en_nand}
N 1720 0 1720 110 {lab=en_nand}
N 1720 170 1720 190 {lab=en_nand_mid}
N 1720 190 1720 210 {lab=en_nand_mid}
N 1720 190 1640 190 {lab=en_nand_mid}
N 1640 190 1640 230 {lab=en_nand_mid}
N 1720 140 1740 140 {lab=vss}
N 1740 140 1740 240 {lab=vss}
N 1720 270 1720 300 {lab=vss}
N 1720 240 1740 240 {lab=vss}
N 1740 240 1740 300 {lab=vss}
N 1820 0 1900 0 {lab=en_nand}
N 1900 0 1980 0 {lab=en_nand}
N 1900 0 1900 40 {lab=en_nand}
N 2220 -300 2220 -270 {lab=vdd}
N 2220 -240 2240 -240 {lab=vdd}
N 2240 -240 2240 -300 {lab=vdd}
N 2220 270 2220 300 {lab=vss}
N 2220 240 2240 240 {lab=vss}
N 2240 240 2240 300 {lab=vss}
N 2220 -210 2220 0 {lab=en_buf}
N 2220 0 2220 210 {lab=en_buf}
N 2130 -240 2130 0 {lab=en_nand}
N 2130 0 2130 240 {lab=en_nand}
N 2180 -240 2130 -240 {lab=en_nand}
N 2180 240 2130 240 {lab=en_nand}
N 2060 0 2130 0 {lab=en_nand}
N 2220 0 2300 0 {lab=en_buf}
N 2300 0 2380 0 {lab=en_buf}
N 2300 0 2300 40 {lab=en_buf}
N 2620 -300 2620 -270 {lab=vdd}
N 2620 -240 2640 -240 {lab=vdd}
N 2640 -240 2640 -300 {lab=vdd}
N 2620 270 2620 300 {lab=vss}
N 2620 240 2640 240 {lab=vss}
N 2640 240 2640 300 {lab=vss}
N 2620 -210 2620 0 {lab=en_late_b}
N 2620 0 2620 210 {lab=en_late_b}
N 2530 -240 2530 0 {lab=en_buf}
N 2530 0 2530 240 {lab=en_buf}
N 2580 -240 2530 -240 {lab=en_buf}
N 2580 240 2530 240 {lab=en_buf}
N 2460 0 2530 0 {lab=en_buf}
N 2620 0 2700 0 {lab=en_late_b}
N 2700 0 2780 0 {lab=en_late_b}
N 2700 0 2700 40 {lab=en_late_b}
N 3020 -300 3020 -270 {lab=vdd}
N 3020 -240 3040 -240 {lab=vdd}
N 3040 -240 3040 -300 {lab=vdd}
N 3020 270 3020 300 {lab=vss}
N 3020 240 3040 240 {lab=vss}
N 3040 240 3040 300 {lab=vss}
N 3020 -210 3020 0 {lab=rst}
N 3020 0 3020 210 {lab=rst}
N 2930 -240 2930 0 {lab=rst_n}
N 2930 0 2930 240 {lab=rst_n}
N 2980 -240 2930 -240 {lab=rst_n}
N 2980 240 2930 240 {lab=rst_n}
N 2860 0 2930 0 {lab=rst_n}
N 3020 0 3100 0 {lab=rst}
N 3100 0 3180 0 {lab=rst}
N 3100 0 3100 40 {lab=rst}
N 3620 -300 3620 -270 {lab=vdd}
N 3620 -240 3640 -240 {lab=vdd}
N 3640 -240 3640 -300 {lab=vdd}
N 3780 -300 3780 -270 {lab=vdd}
N 3780 -240 3800 -240 {lab=vdd}
N 3800 -240 3800 -300 {lab=vdd}
N 3780 -140 3800 -140 {lab=vdd}
N 3800 -140 3800 -240 {lab=vdd}
N 3780 -210 3780 -190 {lab=low_en_keep}
N 3780 -190 3780 -170 {lab=low_en_keep}
N 3780 -190 3860 -190 {lab=low_en_keep}
N 3860 -190 3860 -150 {lab=low_en_keep}
N 3620 -210 3620 0 {lab=low_en}
N 3780 -110 3780 0 {lab=low_en}
N 3620 0 3780 0 {lab=low_en}
N 3620 0 3620 110 {lab=low_en}
N 3780 0 3940 0 {lab=low_en}
N 3940 0 3940 210 {lab=low_en}
N 3940 240 3960 240 {lab=vss}
N 3960 240 3960 300 {lab=vss}
N 3940 270 3940 300 {lab=vss}
N 3620 170 3620 190 {lab=low_en_hold}
N 3620 190 3620 210 {lab=low_en_hold}
N 3620 190 3460 190 {lab=low_en_hold}
N 3460 190 3460 210 {lab=low_en_hold}
N 3620 140 3640 140 {lab=vss}
N 3640 140 3640 240 {lab=vss}
N 3620 270 3620 300 {lab=vss}
N 3620 240 3640 240 {lab=vss}
N 3640 240 3640 300 {lab=vss}
N 3460 240 3480 240 {lab=vss}
N 3480 240 3480 300 {lab=vss}
N 3460 270 3460 300 {lab=vss}
N 3940 0 4020 0 {lab=low_en}
N 4020 0 4100 0 {lab=low_en}
N 4020 0 4020 40 {lab=low_en}
N 3460 190 3380 190 {lab=low_en_hold}
N 3380 190 3380 230 {lab=low_en_hold}
N 4320 -300 4320 -270 {lab=vdd}
N 4320 -240 4340 -240 {lab=vdd}
N 4340 -240 4340 -300 {lab=vdd}
N 4320 270 4320 300 {lab=vss}
N 4320 240 4340 240 {lab=vss}
N 4340 240 4340 300 {lab=vss}
N 4320 -210 4320 0 {lab=low_en_b}
N 4320 0 4320 210 {lab=low_en_b}
N 4230 -240 4230 0 {lab=low_en}
N 4230 0 4230 240 {lab=low_en}
N 4280 -240 4230 -240 {lab=low_en}
N 4280 240 4230 240 {lab=low_en}
N 4160 0 4230 0 {lab=low_en}
N 4320 0 4400 0 {lab=low_en_b}
N 4400 0 4480 0 {lab=low_en_b}
N 4400 0 4400 40 {lab=low_en_b}
N 4820 -300 4820 -270 {lab=vdd}
N 4820 -240 4840 -240 {lab=vdd}
N 4840 -240 4840 -300 {lab=vdd}
N 4820 -140 4840 -140 {lab=vdd}
N 4840 -140 4840 -240 {lab=vdd}
N 4820 -210 4820 -190 {lab=low_clk_mid}
N 4820 -190 4820 -170 {lab=low_clk_mid}
N 4820 -190 4740 -190 {lab=low_clk_mid}
N 4740 -190 4740 -170 {lab=low_clk_mid}
N 4820 -110 4820 0 {lab=low_clk}
N 4820 0 4820 210 {lab=low_clk}
N 4820 0 4920 0 {lab=low_clk}
N 4920 0 4920 210 {lab=low_clk}
N 4920 0 5020 0 {lab=low_clk}
N 5020 0 5100 0 {lab=low_clk}
N 5020 0 5020 40 {lab=low_clk}
N 4820 270 4820 300 {lab=vss}
N 4820 240 4840 240 {lab=vss}
N 4840 240 4840 300 {lab=vss}
N 4920 270 4920 300 {lab=vss}
N 4920 240 4940 240 {lab=vss}
N 4940 240 4940 300 {lab=vss}
N 5620 -300 5620 -270 {lab=vdd}
N 5620 -240 5640 -240 {lab=vdd}
N 5640 -240 5640 -300 {lab=vdd}
N 5780 -300 5780 -270 {lab=vdd}
N 5780 -240 5800 -240 {lab=vdd}
N 5800 -240 5800 -300 {lab=vdd}
N 5780 -140 5800 -140 {lab=vdd}
N 5800 -140 5800 -240 {lab=vdd}
N 5780 -210 5780 -190 {lab=high_en_keep}
N 5780 -190 5780 -170 {lab=high_en_keep}
N 5780 -190 5860 -190 {lab=high_en_keep}
N 5860 -190 5860 -150 {lab=high_en_keep}
N 5620 -210 5620 0 {lab=high_en}
N 5780 -110 5780 0 {lab=high_en}
N 5620 0 5780 0 {lab=high_en}
N 5620 0 5620 110 {lab=high_en}
N 5780 0 5940 0 {lab=high_en}
N 5940 0 5940 210 {lab=high_en}
N 5940 240 5960 240 {lab=vss}
N 5960 240 5960 300 {lab=vss}
N 5940 270 5940 300 {lab=vss}
N 5620 170 5620 190 {lab=high_en_hold}
N 5620 190 5620 210 {lab=high_en_hold}
N 5620 190 5460 190 {lab=high_en_hold}
N 5460 190 5460 210 {lab=high_en_hold}
N 5620 140 5640 140 {lab=vss}
N 5640 140 5640 240 {lab=vss}
N 5620 270 5620 300 {lab=vss}
N 5620 240 5640 240 {lab=vss}
N 5640 240 5640 300 {lab=vss}
N 5460 240 5480 240 {lab=vss}
N 5480 240 5480 300 {lab=vss}
N 5460 270 5460 300 {lab=vss}
N 5940 0 6020 0 {lab=high_en}
N 6020 0 6100 0 {lab=high_en}
N 6020 0 6020 40 {lab=high_en}
N 5460 190 5380 190 {lab=high_en_hold}
N 5380 190 5380 230 {lab=high_en_hold}
N 6320 -300 6320 -270 {lab=vdd}
N 6320 -240 6340 -240 {lab=vdd}
N 6340 -240 6340 -300 {lab=vdd}
N 6320 270 6320 300 {lab=vss}
N 6320 240 6340 240 {lab=vss}
N 6340 240 6340 300 {lab=vss}
N 6320 -210 6320 0 {lab=high_en_b}
N 6320 0 6320 210 {lab=high_en_b}
N 6230 -240 6230 0 {lab=high_en}
N 6230 0 6230 240 {lab=high_en}
N 6280 -240 6230 -240 {lab=high_en}
N 6280 240 6230 240 {lab=high_en}
N 6160 0 6230 0 {lab=high_en}
N 6320 0 6400 0 {lab=high_en_b}
N 6400 0 6480 0 {lab=high_en_b}
N 6400 0 6400 40 {lab=high_en_b}
N 6820 -300 6820 -270 {lab=vdd}
N 6820 -240 6840 -240 {lab=vdd}
N 6840 -240 6840 -300 {lab=vdd}
N 6820 -140 6840 -140 {lab=vdd}
N 6840 -140 6840 -240 {lab=vdd}
N 6820 -210 6820 -190 {lab=high_clk_mid}
N 6820 -190 6820 -170 {lab=high_clk_mid}
N 6820 -190 6740 -190 {lab=high_clk_mid}
N 6740 -190 6740 -170 {lab=high_clk_mid}
N 6820 -110 6820 0 {lab=high_clk}
N 6820 0 6820 210 {lab=high_clk}
N 6820 0 6920 0 {lab=high_clk}
N 6920 0 6920 210 {lab=high_clk}
N 6920 0 7020 0 {lab=high_clk}
N 7020 0 7100 0 {lab=high_clk}
N 7020 0 7020 40 {lab=high_clk}
N 6820 270 6820 300 {lab=vss}
N 6820 240 6840 240 {lab=vss}
N 6840 240 6840 300 {lab=vss}
N 6920 270 6920 300 {lab=vss}
N 6920 240 6940 240 {lab=vss}
N 6940 240 6940 300 {lab=vss}
N -260 -300 20 -300 {lab=vdd}
N 20 -300 40 -300 {lab=vdd}
N 40 -300 420 -300 {lab=vdd}
N 420 -300 440 -300 {lab=vdd}
N 440 -300 820 -300 {lab=vdd}
N 820 -300 840 -300 {lab=vdd}
N 840 -300 1220 -300 {lab=vdd}
N 1220 -300 1240 -300 {lab=vdd}
N 1240 -300 1720 -300 {lab=vdd}
N 1720 -300 1740 -300 {lab=vdd}
N 1740 -300 1820 -300 {lab=vdd}
N 1820 -300 1840 -300 {lab=vdd}
N 1840 -300 2220 -300 {lab=vdd}
N 2220 -300 2240 -300 {lab=vdd}
N 2240 -300 2620 -300 {lab=vdd}
N 2620 -300 2640 -300 {lab=vdd}
N 2640 -300 3020 -300 {lab=vdd}
N 3020 -300 3040 -300 {lab=vdd}
N 3040 -300 3620 -300 {lab=vdd}
N 3620 -300 3640 -300 {lab=vdd}
N 3640 -300 3780 -300 {lab=vdd}
N 3780 -300 3800 -300 {lab=vdd}
N 3800 -300 4320 -300 {lab=vdd}
N 4320 -300 4340 -300 {lab=vdd}
N 4340 -300 4820 -300 {lab=vdd}
N 4820 -300 4840 -300 {lab=vdd}
N 4840 -300 5620 -300 {lab=vdd}
N 5620 -300 5640 -300 {lab=vdd}
N 5640 -300 5780 -300 {lab=vdd}
N 5780 -300 5800 -300 {lab=vdd}
N 5800 -300 6320 -300 {lab=vdd}
N 6320 -300 6340 -300 {lab=vdd}
N 6340 -300 6820 -300 {lab=vdd}
N 6820 -300 6840 -300 {lab=vdd}
N -260 300 20 300 {lab=vss}
N 20 300 40 300 {lab=vss}
N 40 300 420 300 {lab=vss}
N 420 300 440 300 {lab=vss}
N 440 300 820 300 {lab=vss}
N 820 300 840 300 {lab=vss}
N 840 300 1220 300 {lab=vss}
N 1220 300 1240 300 {lab=vss}
N 1240 300 1720 300 {lab=vss}
N 1720 300 1740 300 {lab=vss}
N 1740 300 2220 300 {lab=vss}
N 2220 300 2240 300 {lab=vss}
N 2240 300 2620 300 {lab=vss}
N 2620 300 2640 300 {lab=vss}
N 2640 300 3020 300 {lab=vss}
N 3020 300 3040 300 {lab=vss}
N 3040 300 3460 300 {lab=vss}
N 3460 300 3480 300 {lab=vss}
N 3480 300 3620 300 {lab=vss}
N 3620 300 3640 300 {lab=vss}
N 3640 300 3940 300 {lab=vss}
N 3940 300 3960 300 {lab=vss}
N 3960 300 4320 300 {lab=vss}
N 4320 300 4340 300 {lab=vss}
N 4340 300 4820 300 {lab=vss}
N 4820 300 4840 300 {lab=vss}
N 4840 300 4920 300 {lab=vss}
N 4920 300 4940 300 {lab=vss}
N 4940 300 5460 300 {lab=vss}
N 5460 300 5480 300 {lab=vss}
N 5480 300 5620 300 {lab=vss}
N 5620 300 5640 300 {lab=vss}
N 5640 300 5940 300 {lab=vss}
N 5940 300 5960 300 {lab=vss}
N 5960 300 6320 300 {lab=vss}
N 6320 300 6340 300 {lab=vss}
N 6340 300 6820 300 {lab=vss}
N 6820 300 6840 300 {lab=vss}
N 6840 300 6920 300 {lab=vss}
N 6920 300 6940 300 {lab=vss}
N -260 -120 -200 -120 {lab=amp}
N -260 -90 -200 -90 {lab=en}
N -260 -60 -200 -60 {lab=rst_n}
N 7340 -120 7400 -120 {lab=low_clk}
N 7340 -60 7400 -60 {lab=high_clk}
C {devices/pmos4.sym} 0 -240 0 0 {name=M1 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 0 240 0 0 {name=M2 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} -140 0 0 0 {name=l1 lab=amp}
C {devices/parax_cap.sym} 100 50 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 180 0 0 1 {name=l2 lab=amp_b}
C {devices/pmos4.sym} 400 -240 0 0 {name=M3 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 400 240 0 0 {name=M4 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 260 0 0 0 {name=l3 lab=amp_b}
C {devices/parax_cap.sym} 500 50 0 0 {name=C2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 580 0 0 1 {name=l4 lab=amp_d}
C {devices/pmos4.sym} 800 -240 0 0 {name=M5 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 800 240 0 0 {name=M6 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 660 0 0 0 {name=l5 lab=amp_d}
C {devices/parax_cap.sym} 900 50 0 0 {name=C3 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 980 0 0 1 {name=l6 lab=amp_db}
C {devices/pmos4.sym} 1200 -240 0 0 {name=M7 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 1200 240 0 0 {name=M8 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l7 lab=amp_db}
C {devices/parax_cap.sym} 1300 50 0 0 {name=C4 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l8 lab=amp_dd}
C {devices/pmos4.sym} 1700 -240 0 0 {name=M9 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/pmos4.sym} 1800 -240 0 0 {name=M10 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 1700 140 0 0 {name=M11 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 1700 240 0 0 {name=M12 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/parax_cap.sym} 1640 240 0 0 {name=C5 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1680 -240 0 0 {name=l9 lab=en}
C {devices/lab_pin.sym} 1780 -240 0 0 {name=l10 lab=rst_n}
C {devices/lab_pin.sym} 1680 140 0 0 {name=l11 lab=en}
C {devices/lab_pin.sym} 1680 240 0 0 {name=l12 lab=rst_n}
C {devices/parax_cap.sym} 1900 50 0 0 {name=C6 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l13 lab=en_nand}
C {devices/pmos4.sym} 2200 -240 0 0 {name=M13 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 2200 240 0 0 {name=M14 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l14 lab=en_nand}
C {devices/parax_cap.sym} 2300 50 0 0 {name=C7 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2380 0 0 1 {name=l15 lab=en_buf}
C {devices/pmos4.sym} 2600 -240 0 0 {name=M15 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 2600 240 0 0 {name=M16 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l16 lab=en_buf}
C {devices/parax_cap.sym} 2700 50 0 0 {name=C8 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2780 0 0 1 {name=l17 lab=en_late_b}
C {devices/pmos4.sym} 3000 -240 0 0 {name=M17 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 3000 240 0 0 {name=M18 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l18 lab=rst_n}
C {devices/parax_cap.sym} 3100 50 0 0 {name=C9 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3180 0 0 1 {name=l19 lab=rst}
C {devices/pmos4.sym} 3600 -240 0 0 {name=M19 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/pmos4.sym} 3760 -240 0 0 {name=M20 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/pmos4.sym} 3760 -140 0 0 {name=M21 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 3600 140 0 0 {name=M22 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 3600 240 0 0 {name=M23 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 3440 240 0 0 {name=M24 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 3920 240 0 0 {name=M25 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/parax_cap.sym} 3860 -140 0 0 {name=C10 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3580 -240 0 0 {name=l20 lab=en_late_b}
C {devices/lab_pin.sym} 3740 -240 0 0 {name=l21 lab=low_en_b}
C {devices/lab_pin.sym} 3740 -140 0 0 {name=l22 lab=amp_d}
C {devices/lab_pin.sym} 3580 140 0 0 {name=l23 lab=en_late_b}
C {devices/lab_pin.sym} 3580 240 0 0 {name=l24 lab=amp_d}
C {devices/lab_pin.sym} 3420 240 0 0 {name=l25 lab=low_en_b}
C {devices/lab_pin.sym} 3900 240 0 0 {name=l26 lab=rst}
C {devices/parax_cap.sym} 4020 50 0 0 {name=C11 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 4100 0 0 1 {name=l27 lab=low_en}
C {devices/parax_cap.sym} 3380 240 0 0 {name=C12 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/pmos4.sym} 4300 -240 0 0 {name=M26 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 4300 240 0 0 {name=M27 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 4160 0 0 0 {name=l28 lab=low_en}
C {devices/parax_cap.sym} 4400 50 0 0 {name=C13 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 4480 0 0 1 {name=l29 lab=low_en_b}
C {devices/pmos4.sym} 4800 -240 0 0 {name=M28 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/pmos4.sym} 4800 -140 0 0 {name=M29 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/nmos4.sym} 4800 240 0 0 {name=M30 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 4900 240 0 0 {name=M31 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/parax_cap.sym} 4740 -160 0 0 {name=C14 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 5020 50 0 0 {name=C15 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 5100 0 0 1 {name=l30 lab=low_clk}
C {devices/lab_pin.sym} 4780 -240 0 0 {name=l31 lab=low_en_b}
C {devices/lab_pin.sym} 4780 -140 0 0 {name=l32 lab=amp_dd}
C {devices/lab_pin.sym} 4780 240 0 0 {name=l33 lab=amp_dd}
C {devices/lab_pin.sym} 4880 240 0 0 {name=l34 lab=low_en_b}
C {devices/pmos4.sym} 5600 -240 0 0 {name=M32 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/pmos4.sym} 5760 -240 0 0 {name=M33 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/pmos4.sym} 5760 -140 0 0 {name=M34 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 5600 140 0 0 {name=M35 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 5600 240 0 0 {name=M36 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 5440 240 0 0 {name=M37 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 5920 240 0 0 {name=M38 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/parax_cap.sym} 5860 -140 0 0 {name=C16 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 5580 -240 0 0 {name=l35 lab=en_late_b}
C {devices/lab_pin.sym} 5740 -240 0 0 {name=l36 lab=high_en_b}
C {devices/lab_pin.sym} 5740 -140 0 0 {name=l37 lab=amp_b}
C {devices/lab_pin.sym} 5580 140 0 0 {name=l38 lab=en_late_b}
C {devices/lab_pin.sym} 5580 240 0 0 {name=l39 lab=amp_b}
C {devices/lab_pin.sym} 5420 240 0 0 {name=l40 lab=high_en_b}
C {devices/lab_pin.sym} 5900 240 0 0 {name=l41 lab=rst}
C {devices/parax_cap.sym} 6020 50 0 0 {name=C17 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 6100 0 0 1 {name=l42 lab=high_en}
C {devices/parax_cap.sym} 5380 240 0 0 {name=C18 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/pmos4.sym} 6300 -240 0 0 {name=M39 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 6300 240 0 0 {name=M40 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 6160 0 0 0 {name=l43 lab=high_en}
C {devices/parax_cap.sym} 6400 50 0 0 {name=C19 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 6480 0 0 1 {name=l44 lab=high_en_b}
C {devices/pmos4.sym} 6800 -240 0 0 {name=M41 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/pmos4.sym} 6800 -140 0 0 {name=M42 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/nmos4.sym} 6800 240 0 0 {name=M43 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 6900 240 0 0 {name=M44 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/parax_cap.sym} 6740 -160 0 0 {name=C20 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 7020 50 0 0 {name=C21 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 7100 0 0 1 {name=l45 lab=high_clk}
C {devices/lab_pin.sym} 6780 -240 0 0 {name=l46 lab=high_en_b}
C {devices/lab_pin.sym} 6780 -140 0 0 {name=l47 lab=amp_db}
C {devices/lab_pin.sym} 6780 240 0 0 {name=l48 lab=amp_db}
C {devices/lab_pin.sym} 6880 240 0 0 {name=l49 lab=high_en_b}
C {devices/ipin.sym} -260 -120 0 0 {name=p1 lab=amp}
C {devices/ipin.sym} -260 -90 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -260 -60 0 0 {name=p3 lab=rst_n}
C {devices/opin.sym} 7400 -120 0 0 {name=p4 lab=low_clk}
C {devices/opin.sym} 7400 -60 0 0 {name=p5 lab=high_clk}
C {devices/iopin.sym} -260 -300 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -260 300 0 1 {name=p7 lab=vss}
C {devices/lab_pin.sym} -200 -120 0 1 {name=l50 lab=amp}
C {devices/lab_pin.sym} -200 -90 0 1 {name=l51 lab=en}
C {devices/lab_pin.sym} -200 -60 0 1 {name=l52 lab=rst_n}
C {devices/lab_pin.sym} 7340 -120 0 0 {name=l53 lab=low_clk}
C {devices/lab_pin.sym} 7340 -60 0 0 {name=l54 lab=high_clk}
T {1 fin: the only load this cell puts on the amplifier output} 50 -252 0 0 0.16 0.16 {}
T {1 fin: matches the PMOS} 50 228 0 0 0.16 0.16 {}
T {1 fin: clocks the low latch} 450 -252 0 0 0.16 0.16 {}
T {1 fin} 450 228 0 0 0.16 0.16 {}
T {1 fin: drives the high NOR pair} 850 -252 0 0 0.16 0.16 {}
T {1 fin: two stages behind the high latch's clock} 850 228 0 0 0.16 0.16 {}
T {1 fin: drives the low NOR pair} 1250 -252 0 0 0.16 0.16 {}
T {1 fin: two stages behind the low latch's clock} 1250 228 0 0 0.16 0.16 {}
T {1 fin: count_en changes once a burst} 1750 -252 0 0 0.16 0.16 {}
T {1 fin: count_rst_n low holds the latches' set off} 1850 -252 0 0 0.16 0.16 {}
T {1 fin} 1750 128 0 0 0.16 0.16 {}
T {1 fin} 1750 228 0 0 0.16 0.16 {}
T {1 fin: delays the shut behind the latch clocks} 2250 -252 0 0 0.16 0.16 {}
T {1 fin} 2250 228 0 0 0.16 0.16 {}
T {1 fin: three stages from count_en} 2650 -252 0 0 0.16 0.16 {}
T {1 fin} 2650 228 0 0 0.16 0.16 {}
T {1 fin: reset is slow} 3050 -252 0 0 0.16 0.16 {}
T {1 fin} 3050 228 0 0 0.16 0.16 {}
T {1 fin: sets on count_en at any time, opened only on the idle line} 3650 -252 0 0 0.16 0.16 {}
T {1 fin: keeper, weaker than the clear} 3810 -252 0 0 0.16 0.16 {}
T {1 fin: keeper off while the latch is open} 3810 -152 0 0 0.16 0.16 {}
T {2 fins: clear, with count_en low} 3650 128 0 0 0.16 0.16 {}
T {2 fins: open while the line is high and low_clk is held} 3650 228 0 0 0.16 0.16 {}
T {1 fin: keeper, holds low_en low} 3490 228 0 0 0.16 0.16 {}
T {1 fin: clears while count_rst_n is low} 3970 228 0 0 0.16 0.16 {}
T {2 fins: sets the race against the NOR clock input} 4350 -252 0 0 0.16 0.16 {}
T {2 fins} 4350 228 0 0 0.16 0.16 {}
T {4 fins: series pair, the rising low_clk edge is the counted one} 4850 -252 0 0 0.16 0.16 {}
T {4 fins: second of the series pair, next to the output} 4850 -152 0 0 0.16 0.16 {}
T {2 fins: parallel pull-down, falls while the line is high} 4850 228 0 0 0.16 0.16 {}
T {2 fins: pulls low_clk down when the latch shuts} 4950 228 0 0 0.16 0.16 {}
T {1 fin: sets on count_en at any time, opened only on the idle line} 5650 -252 0 0 0.16 0.16 {}
T {1 fin: keeper, weaker than the clear} 5810 -252 0 0 0.16 0.16 {}
T {1 fin: keeper off while the latch is open} 5810 -152 0 0 0.16 0.16 {}
T {2 fins: clear, with count_en low} 5650 128 0 0 0.16 0.16 {}
T {2 fins: open while the line is low and high_clk is held} 5650 228 0 0 0.16 0.16 {}
T {1 fin: keeper, holds high_en low} 5490 228 0 0 0.16 0.16 {}
T {1 fin: clears while count_rst_n is low} 5970 228 0 0 0.16 0.16 {}
T {2 fins: sets the race against the NOR clock input} 6350 -252 0 0 0.16 0.16 {}
T {2 fins} 6350 228 0 0 0.16 0.16 {}
T {4 fins: series pair, the rising high_clk edge is the counted one} 6850 -252 0 0 0.16 0.16 {}
T {4 fins: second of the series pair, next to the output} 6850 -152 0 0 0.16 0.16 {}
T {2 fins: parallel pull-down, falls while the line is low} 6850 228 0 0 0.16 0.16 {}
T {2 fins: pulls high_clk down when the latch shuts} 6950 228 0 0 0.16 0.16 {}
T {Each counter clock is a latch and a NOR. A latch clears only while its clock is held low by the line, so count_en's fall
gives whole pulses. The latch clock leads the NOR's clock input by two stages. count_en sets the latches at once, which is
glitch-free only on the idle line, where the logic opens the gate and high_clk gives one extra edge.} -260 -460 0 0 0.2 0.2 {}
