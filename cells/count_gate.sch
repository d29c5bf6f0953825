v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -300 20 -270 {lab=vdd}
N 20 -240 40 -240 {lab=vdd}
N 40 -240 40 -300 {lab=vdd}
N 20 -210 20 0 {lab=amp_b}
N 20 0 20 210 {lab=amp_b}
N 20 240 40 240 {lab=vss}
N 40 240 40 300 {lab=vss}
N 20 270 20 300 {lab=vss}
N -70 -240 -70 0 {lab=amp}
N -70 0 -70 240 {lab=amp}
N -20 -240 -70 -240 {lab=amp}
N -20 240 -70 240 {lab=amp}
N -140 0 -70 0 {lab=amp}
N 20 0 120 0 {lab=amp_b}
N 120 0 200 0 {lab=amp_b}
N 120 0 120 40 {lab=amp_b}
N 420 -300 420 -270 {lab=vdd}
N 420 -240 440 -240 {lab=vdd}
N 440 -240 440 -300 {lab=vdd}
N 420 -210 420 0 {lab=amp_d}
N 420 0 420 210 {lab=amp_d}
N 420 240 440 240 {lab=vss}
N 440 240 440 300 {lab=vss}
N 420 270 420 300 {lab=vss}
N 330 -240 330 0 {lab=amp_b}
N 330 0 330 240 {lab=amp_b}
N 380 -240 330 -240 {lab=amp_b}
N 380 240 330 240 {lab=amp_b}
N 260 0 330 0 {lab=amp_b}
N 420 0 520 0 {lab=amp_d}
N 520 0 600 0 {lab=amp_d}
N 520 0 520 40 {lab=amp_d}
N 820 -300 820 -270 {lab=vdd}
N 820 -240 840 -240 {lab=vdd}
N 840 -240 840 -300 {lab=vdd}
N 820 -210 820 0 {lab=en_b}
N 820 0 820 210 {lab=en_b}
N 820 240 840 240 {lab=vss}
N 840 240 840 300 {lab=vss}
N 820 270 820 300 {lab=vss}
N 730 -240 730 0 {lab=en}
N 730 0 730 240 {lab=en}
N 780 -240 730 -240 {lab=en}
N 780 240 730 240 {lab=en}
N 660 0 730 0 {lab=en}
N 820 0 920 0 {lab=en_b}
N 920 0 1000 0 {lab=en_b}
N 920 0 920 40 {lab=en_b}
N 1320 -300 1320 -270 {lab=vdd}
N 1320 -240 1340 -240 {lab=vdd}
N 1340 -240 1340 -300 {lab=vdd}
N 1320 -140 1340 -140 {lab=vdd}
N 1340 -140 1340 -240 {lab=vdd}
N 1320 -210 1320 -190 {lab=low_mid}
N 1320 -190 1320 -170 {lab=low_mid}
N 1320 -190 1240 -190 {lab=low_mid}
N 1240 -190 1240 -170 {lab=low_mid}
N 1320 -110 1320 0 {lab=low_clk}
N 1320 0 1320 210 {lab=low_clk}
N 1320 0 1420 0 {lab=low_clk}
N 1420 0 1420 210 {lab=low_clk}
N 1420 0 1520 0 {lab=low_clk}
N 1520 0 1600 0 {lab=low_clk}
N 1520 0 1520 40 {lab=low_clk}
N 1320 240 1340 240 {lab=vss}
N 1340 240 1340 300 {lab=vss}
N 1320 270 1320 300 {lab=vss}
N 1420 240 1440 240 {lab=vss}
N 1440 240 1440 300 {lab=vss}
N 1420 270 1420 300 {lab=vss}
N 1920 -300 1920 -270 {lab=vdd}
N 1920 -240 1940 -240 {lab=vdd}
N 1940 -240 1940 -300 {lab=vdd}
N 1920 -140 1940 -140 {lab=vdd}
N 1940 -140 1940 -240 {lab=vdd}
N 1920 -210 1920 -190 {lab=high_mid}
N 1920 -190 1920 -170 {lab=high_mid}
N 1920 -190 1840 -190 {lab=high_mid}
N 1840 -190 1840 -170 {lab=high_mid}
N 1920 -110 1920 0 {lab=high_clk}
N 1920 0 1920 210 {lab=high_clk}
N 1920 0 2020 0 {lab=high_clk}
N 2020 0 2020 210 {lab=high_clk}
N 2020 0 2120 0 {lab=high_clk}
N 2120 0 2200 0 {lab=high_clk}
N 2120 0 2120 40 {lab=high_clk}
N 1920 240 1940 240 {lab=vss}
N 1940 240 1940 300 {lab=vss}
N 1920 270 1920 300 {lab=vss}
N 2020 240 2040 240 {lab=vss}
N 2040 240 2040 300 {lab=vss}
N 2020 270 2020 300 {lab=vss}
N -260 -300 20 -300 {lab=vdd}
N 20 -300 40 -300 {lab=vdd}
N 40 -300 420 -300 {lab=vdd}
N 420 -300 440 -300 {lab=vdd}
N 440 -300 820 -300 {lab=vdd}
N 820 -300 840 -300 {lab=vdd}
N 840 -300 1320 -300 {lab=vdd}
N 1320 -300 1340 -300 {lab=vdd}
N 1340 -300 1920 -300 {lab=vdd}
N 1920 -300 1940 -300 {lab=vdd}
N -260 300 20 300 {lab=vss}
N 20 300 40 300 {lab=vss}
N 40 300 420 300 {lab=vss}
N 420 300 440 300 {lab=vss}
N 440 300 820 300 {lab=vss}
N 820 300 840 300 {lab=vss}
N 840 300 1320 300 {lab=vss}
N 1320 300 1340 300 {lab=vss}
N 1340 300 1420 300 {lab=vss}
N 1420 300 1440 300 {lab=vss}
N 1440 300 1920 300 {lab=vss}
N 1920 300 1940 300 {lab=vss}
N 1940 300 2020 300 {lab=vss}
N 2020 300 2040 300 {lab=vss}
N -260 -120 -200 -120 {lab=amp}
N -260 -60 -200 -60 {lab=en}
N 2440 -120 2500 -120 {lab=low_clk}
N 2440 -60 2500 -60 {lab=high_clk}
C {devices/pmos4.sym} 0 -240 0 0 {name=M1 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 0 240 0 0 {name=M2 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} -140 0 0 0 {name=l1 lab=amp}
C {devices/lab_pin.sym} 200 0 0 1 {name=l2 lab=amp_b}
C {devices/parax_cap.sym} 120 50 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/pmos4.sym} 400 -240 0 0 {name=M3 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 400 240 0 0 {name=M4 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 260 0 0 0 {name=l3 lab=amp_b}
C {devices/lab_pin.sym} 600 0 0 1 {name=l4 lab=amp_d}
C {devices/parax_cap.sym} 520 50 0 0 {name=C2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/pmos4.sym} 800 -240 0 0 {name=M5 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 800 240 0 0 {name=M6 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 660 0 0 0 {name=l5 lab=en}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l6 lab=en_b}
C {devices/parax_cap.sym} 920 50 0 0 {name=C3 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/pmos4.sym} 1300 -240 0 0 {name=M7 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/pmos4.sym} 1300 -140 0 0 {name=M8 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/nmos4.sym} 1300 240 0 0 {name=M9 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 1400 240 0 0 {name=M10 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/parax_cap.sym} 1240 -160 0 0 {name=C4 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1600 0 0 1 {name=l7 lab=low_clk}
C {devices/parax_cap.sym} 1520 50 0 0 {name=C5 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1280 -240 0 0 {name=l8 lab=en_b}
C {devices/lab_pin.sym} 1280 -140 0 0 {name=l9 lab=amp_d}
C {devices/lab_pin.sym} 1280 240 0 0 {name=l10 lab=amp_d}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l11 lab=en_b}
C {devices/pmos4.sym} 1900 -240 0 0 {name=M11 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/pmos4.sym} 1900 -140 0 0 {name=M12 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/nmos4.sym} 1900 240 0 0 {name=M13 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 2000 240 0 0 {name=M14 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/parax_cap.sym} 1840 -160 0 0 {name=C6 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l12 lab=high_clk}
C {devices/parax_cap.sym} 2120 50 0 0 {name=C7 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1880 -240 0 0 {name=l13 lab=en_b}
C {devices/lab_pin.sym} 1880 -140 0 0 {name=l14 lab=amp_b}
C {devices/lab_pin.sym} 1880 240 0 0 {name=l15 lab=amp_b}
C {devices/lab_pin.sym} 1980 240 0 0 {name=l16 lab=en_b}
C {devices/ipin.sym} -260 -120 0 0 {name=p1 lab=amp}
C {devices/ipin.sym} -260 -60 0 0 {name=p2 lab=en}
C {devices/opin.sym} 2500 -120 0 0 {name=p3 lab=low_clk}
C {devices/opin.sym} 2500 -60 0 0 {name=p4 lab=high_clk}
C {devices/iopin.sym} -260 -300 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -260 300 0 1 {name=p6 lab=vss}
C {devices/lab_pin.sym} -200 -120 0 1 {name=l17 lab=amp}
C {devices/lab_pin.sym} -200 -60 0 1 {name=l18 lab=en}
C {devices/lab_pin.sym} 2440 -120 0 0 {name=l19 lab=low_clk}
C {devices/lab_pin.sym} 2440 -60 0 0 {name=l20 lab=high_clk}
T {1 fin: the only load this cell puts on the amplifier output} 50 -252 0 0 0.16 0.16 {}
T {1 fin: matches the PMOS, the added load on the amplifier stays below 1 fF} 50 228 0 0 0.16 0.16 {}
T {1 fin: restores the amplifier polarity for the low gate} 450 -252 0 0 0.16 0.16 {}
T {1 fin: drives one NOR input pair} 450 228 0 0 0.16 0.16 {}
T {1 fin: count_en changes once a burst, speed does not matter} 850 -252 0 0 0.16 0.16 {}
T {1 fin} 850 228 0 0 0.16 0.16 {}
T {4 fins: series pair, the rising low_clk edge is the counted one} 1350 -252 0 0 0.16 0.16 {}
T {4 fins: second of the series pair, next to the output} 1350 -152 0 0 0.16 0.16 {}
T {2 fins: parallel pull-down, falls while the line is high} 1350 228 0 0 0.16 0.16 {}
T {2 fins: pulls low_clk down when count_en falls} 1450 228 0 0 0.16 0.16 {}
T {4 fins: series pair, the rising high_clk edge is the counted one} 1950 -252 0 0 0.16 0.16 {}
T {4 fins: second of the series pair, next to the output} 1950 -152 0 0 0.16 0.16 {}
T {2 fins: parallel pull-down, falls while the line is low} 1950 228 0 0 0.16 0.16 {}
T {2 fins: pulls high_clk down when count_en falls} 2050 228 0 0 0.16 0.16 {}
T {low_clk rises on each falling line edge and high_clk on each rising one while count_en is high.
Opening the gate on the idle line gives high_clk one extra edge.} -260 -420 0 0 0.2 0.2 {}
