v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -230 20 -500 {lab=vdd}
N 20 -200 40 -200 {lab=vdd}
N 40 -200 40 -500 {lab=vdd}
N 20 230 20 500 {lab=vss}
N 20 200 40 200 {lab=vss}
N 40 200 40 500 {lab=vss}
N 20 -170 20 0 {lab=clk_b}
N 20 0 20 170 {lab=clk_b}
N 20 0 140 0 {lab=clk_b}
N -20 -200 -60 -200 {lab=clk}
N -60 -200 -60 0 {lab=clk}
N -60 0 -60 200 {lab=clk}
N -60 200 -20 200 {lab=clk}
N -200 0 -60 0 {lab=clk}
N 700 -450 700 -500 {lab=vdd}
N 700 -420 720 -420 {lab=vdd}
N 720 -420 720 -500 {lab=vdd}
N 660 -420 600 -420 {lab=clk_b}
N 600 -420 600 -470 {lab=clk_b}
N 600 -470 140 -470 {lab=clk_b}
N 700 -390 700 -360 {lab=tail}
N 520 -330 520 -360 {lab=tail}
N 520 -300 540 -300 {lab=tail}
N 540 -300 540 -360 {lab=tail}
N 880 -330 880 -360 {lab=tail}
N 880 -300 860 -300 {lab=tail}
N 860 -300 860 -360 {lab=tail}
N 520 -360 540 -360 {lab=tail}
N 540 -360 620 -360 {lab=tail}
N 620 -360 700 -360 {lab=tail}
N 700 -360 860 -360 {lab=tail}
N 860 -360 880 -360 {lab=tail}
N 480 -300 -200 -300 {lab=inn}
N 920 -300 980 -300 {lab=inp}
N 980 -300 980 -480 {lab=inp}
N 980 -480 -200 -480 {lab=inp}
N 520 -270 520 -240 {lab=dp}
N 520 -240 520 -210 {lab=dp}
N 520 -180 540 -180 {lab=dp}
N 540 -180 540 -240 {lab=dp}
N 540 -240 520 -240 {lab=dp}
N 880 -270 880 -240 {lab=dn}
N 880 -240 880 -210 {lab=dn}
N 880 -180 860 -180 {lab=dn}
N 860 -180 860 -240 {lab=dn}
N 860 -240 880 -240 {lab=dn}
N 520 -150 520 -90 {lab=sp}
N 520 -90 520 -30 {lab=sp}
N 880 -150 880 -110 {lab=sn}
N 880 -110 880 -30 {lab=sn}
N 520 -90 960 -90 {lab=sp}
N 960 -180 960 -90 {lab=sp}
N 960 -90 960 0 {lab=sp}
N 920 -180 960 -180 {lab=sp}
N 920 0 960 0 {lab=sp}
N 880 -110 440 -110 {lab=sn}
N 440 -180 440 -110 {lab=sn}
N 440 -110 440 0 {lab=sn}
N 480 -180 440 -180 {lab=sn}
N 480 0 440 0 {lab=sn}
N 520 30 520 60 {lab=vss}
N 520 60 540 60 {lab=vss}
N 520 0 540 0 {lab=vss}
N 540 0 540 60 {lab=vss}
N 540 60 540 500 {lab=vss}
N 880 30 880 60 {lab=vss}
N 880 60 860 60 {lab=vss}
N 880 0 860 0 {lab=vss}
N 860 0 860 60 {lab=vss}
N 860 60 860 500 {lab=vss}
N 520 -240 400 -240 {lab=dp}
N 400 -240 320 -240 {lab=dp}
N 320 -240 320 -230 {lab=dp}
N 880 -240 980 -240 {lab=dn}
N 980 -240 1080 -240 {lab=dn}
N 1080 -240 1080 -230 {lab=dn}
N 520 -90 220 -90 {lab=sp}
N 880 -110 1180 -110 {lab=sn}
N 1180 -110 1180 -90 {lab=sn}
N 1180 -110 1340 -110 {lab=sn}
N 320 -200 340 -200 {lab=vss}
N 340 -200 340 -150 {lab=vss}
N 340 -150 320 -150 {lab=vss}
N 320 -170 320 -150 {lab=vss}
N 320 -150 320 500 {lab=vss}
N 220 -60 240 -60 {lab=vss}
N 240 -60 240 -10 {lab=vss}
N 240 -10 220 -10 {lab=vss}
N 220 -30 220 -10 {lab=vss}
N 220 -10 220 500 {lab=vss}
N 1080 -200 1060 -200 {lab=vss}
N 1060 -200 1060 -150 {lab=vss}
N 1060 -150 1080 -150 {lab=vss}
N 1080 -170 1080 -150 {lab=vss}
N 1080 -150 1080 500 {lab=vss}
N 1180 -60 1160 -60 {lab=vss}
N 1160 -60 1160 -10 {lab=vss}
N 1160 -10 1180 -10 {lab=vss}
N 1180 -30 1180 -10 {lab=vss}
N 1180 -10 1180 500 {lab=vss}
N 140 -470 140 -200 {lab=clk_b}
N 140 -200 140 -60 {lab=clk_b}
N 140 -60 140 0 {lab=clk_b}
N 140 0 140 300 {lab=clk_b}
N 280 -200 140 -200 {lab=clk_b}
N 180 -60 140 -60 {lab=clk_b}
N 1260 -200 1260 -60 {lab=clk_b}
N 1260 -60 1260 300 {lab=clk_b}
N 1120 -200 1260 -200 {lab=clk_b}
N 1220 -60 1260 -60 {lab=clk_b}
N 140 300 1260 300 {lab=clk_b}
N 1420 -330 1420 -500 {lab=vdd}
N 1420 -300 1440 -300 {lab=vdd}
N 1420 -180 1440 -180 {lab=vdd}
N 1440 -180 1440 -300 {lab=vdd}
N 1440 -300 1440 -500 {lab=vdd}
N 1420 -270 1420 -240 {lab=na}
N 1420 -240 1420 -210 {lab=na}
N 1420 -240 1470 -240 {lab=na}
N 1420 -150 1420 0 {lab=outp}
N 1420 0 1420 40 {lab=outp}
N 1420 40 1420 70 {lab=outp}
N 1420 40 1580 40 {lab=outp}
N 1580 40 1580 70 {lab=outp}
N 1420 130 1420 500 {lab=vss}
N 1420 100 1440 100 {lab=vss}
N 1440 100 1440 500 {lab=vss}
N 1580 130 1580 500 {lab=vss}
N 1580 100 1600 100 {lab=vss}
N 1600 100 1600 500 {lab=vss}
N 1820 -330 1820 -500 {lab=vdd}
N 1820 -300 1840 -300 {lab=vdd}
N 1820 -180 1840 -180 {lab=vdd}
N 1840 -180 1840 -300 {lab=vdd}
N 1840 -300 1840 -500 {lab=vdd}
N 1820 -270 1820 -240 {lab=nb}
N 1820 -240 1820 -210 {lab=nb}
N 1820 -240 1870 -240 {lab=nb}
N 1820 -150 1820 0 {lab=outn}
N 1820 0 1820 40 {lab=outn}
N 1820 40 1820 70 {lab=outn}
N 1820 40 1980 40 {lab=outn}
N 1980 40 1980 70 {lab=outn}
N 1820 130 1820 500 {lab=vss}
N 1820 100 1840 100 {lab=vss}
N 1840 100 1840 500 {lab=vss}
N 1980 130 1980 500 {lab=vss}
N 1980 100 2000 100 {lab=vss}
N 2000 100 2000 500 {lab=vss}
N 1340 -300 1340 -110 {lab=sn}
N 1340 -110 1340 100 {lab=sn}
N 1380 -300 1340 -300 {lab=sn}
N 1380 100 1340 100 {lab=sn}
N 960 0 960 220 {lab=sp}
N 960 220 1000 220 {lab=sp}
N 1000 220 1740 220 {lab=sp}
N 1740 -300 1740 100 {lab=sp}
N 1740 100 1740 220 {lab=sp}
N 1780 -300 1740 -300 {lab=sp}
N 1780 100 1740 100 {lab=sp}
N 1420 0 1680 0 {lab=outp}
N 1680 -420 1680 -180 {lab=outp}
N 1680 -180 1680 0 {lab=outp}
N 1680 0 1680 180 {lab=outp}
N 1780 -180 1680 -180 {lab=outp}
N 1680 180 1900 180 {lab=outp}
N 1900 180 1900 100 {lab=outp}
N 1900 100 1940 100 {lab=outp}
N 1680 -420 2200 -420 {lab=outp}
N 1820 -60 1300 -60 {lab=outn}
N 1820 -150 1820 -60 {lab=outn}
N 1820 -60 1820 0 {lab=outn}
N 1300 -180 1300 -60 {lab=outn}
N 1300 -60 1300 160 {lab=outn}
N 1380 -180 1300 -180 {lab=outn}
N 1300 160 1500 160 {lab=outn}
N 1500 160 1500 100 {lab=outn}
N 1500 100 1540 100 {lab=outn}
N 1820 0 2200 0 {lab=outn}
N -200 -500 20 -500 {lab=vdd}
N 20 -500 40 -500 {lab=vdd}
N 40 -500 700 -500 {lab=vdd}
N 700 -500 720 -500 {lab=vdd}
N 720 -500 1420 -500 {lab=vdd}
N 1420 -500 1440 -500 {lab=vdd}
N 1440 -500 1820 -500 {lab=vdd}
N 1820 -500 1840 -500 {lab=vdd}
N -200 500 20 500 {lab=vss}
N 20 500 40 500 {lab=vss}
N 40 500 220 500 {lab=vss}
N 220 500 320 500 {lab=vss}
N 320 500 540 500 {lab=vss}
N 540 500 860 500 {lab=vss}
N 860 500 1080 500 {lab=vss}
N 1080 500 1180 500 {lab=vss}
N 1180 500 1420 500 {lab=vss}
N 1420 500 1440 500 {lab=vss}
N 1440 500 1580 500 {lab=vss}
N 1580 500 1600 500 {lab=vss}
N 1600 500 1820 500 {lab=vss}
N 1820 500 1840 500 {lab=vss}
N 1840 500 1980 500 {lab=vss}
N 1980 500 2000 500 {lab=vss}
C {devices/pmos4.sym} 0 -200 0 0 {name=M1 model=pmos_rvt w=0 l=20n extra="nfin=8" m=1}
C {devices/nmos4.sym} 0 200 0 0 {name=M2 model=nmos_rvt w=0 l=20n extra="nfin=8" m=1}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {devices/pmos4.sym} 680 -420 0 0 {name=M3 model=pmos_rvt w=0 l=20n extra="nfin=64" m=1}
C {devices/pmos4.sym} 500 -300 0 0 {name=M4 model=pmos_lvt w=0 l=20n extra="nfin=256" m=1}
C {devices/pmos4.sym} 900 -300 0 1 {name=M5 model=pmos_lvt w=0 l=20n extra="nfin=256" m=1}
C {devices/parax_cap.sym} 620 -350 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 620 -360 0 0 {name=l2 sig_type=std_logic lab=tail}
C {devices/ipin.sym} -200 -300 0 0 {name=p3 lab=inn}
C {devices/ipin.sym} -200 -480 0 0 {name=p4 lab=inp}
C {devices/pmos4.sym} 500 -180 0 0 {name=M6 model=pmos_rvt w=0 l=20n extra="nfin=64" m=1}
C {devices/pmos4.sym} 900 -180 0 1 {name=M7 model=pmos_rvt w=0 l=20n extra="nfin=64" m=1}
C {devices/nmos4.sym} 500 0 0 0 {name=M8 model=nmos_rvt w=0 l=20n extra="nfin=64" m=1}
C {devices/nmos4.sym} 900 0 0 1 {name=M9 model=nmos_rvt w=0 l=20n extra="nfin=64" m=1}
C {devices/parax_cap.sym} 440 10 0 0 {name=C2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 440 0 0 1 {name=l5 sig_type=std_logic lab=sn}
C {devices/nmos4.sym} 300 -200 0 0 {name=M10 model=nmos_rvt w=0 l=20n extra="nfin=8" m=1}
C {devices/nmos4.sym} 200 -60 0 0 {name=M11 model=nmos_rvt w=0 l=20n extra="nfin=8" m=1}
C {devices/nmos4.sym} 1100 -200 0 1 {name=M12 model=nmos_rvt w=0 l=20n extra="nfin=8" m=1}
C {devices/nmos4.sym} 1200 -60 0 1 {name=M13 model=nmos_rvt w=0 l=20n extra="nfin=8" m=1}
C {devices/parax_cap.sym} 400 -230 0 0 {name=C3 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 400 -240 0 1 {name=l6 sig_type=std_logic lab=dp}
C {devices/parax_cap.sym} 980 -230 0 0 {name=C4 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l7 sig_type=std_logic lab=dn}
C {devices/parax_cap.sym} 140 310 0 0 {name=C5 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 140 300 0 1 {name=l8 sig_type=std_logic lab=clk_b}
C {devices/pmos4.sym} 1400 -300 0 0 {name=M14 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/pmos4.sym} 1400 -180 0 0 {name=M15 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/nmos4.sym} 1400 100 0 0 {name=M16 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 1560 100 0 0 {name=M17 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/pmos4.sym} 1800 -300 0 0 {name=M18 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/pmos4.sym} 1800 -180 0 0 {name=M19 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/nmos4.sym} 1800 100 0 0 {name=M20 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 1960 100 0 0 {name=M21 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/parax_cap.sym} 1470 -230 0 0 {name=C6 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1470 -240 0 0 {name=l9 sig_type=std_logic lab=na}
C {devices/parax_cap.sym} 1870 -230 0 0 {name=C7 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1870 -240 0 0 {name=l10 sig_type=std_logic lab=nb}
C {devices/parax_cap.sym} 1000 230 0 0 {name=C8 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1000 220 0 0 {name=l11 sig_type=std_logic lab=sp}
C {devices/opin.sym} 2200 -420 0 0 {name=p12 lab=outp}
C {devices/opin.sym} 2200 0 0 0 {name=p13 lab=outn}
C {devices/iopin.sym} -200 -500 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -200 500 0 0 {name=p15 lab=vss}
T {8 fins: clk_b drives the tail and four reset gates} 50 -252 0 0 0.16 0.16 {}
T {8 fins: clk_b} 50 148 0 0 0.16 0.16 {}
T {64 fins: tail, sets the integration time} 730 -472 0 0 0.16 0.16 {}
T {256 fins: input, 2.2 mV offset sigma for the pair, lvt for a 0.33 V input} 550 -352 0 0 0.16 0.16 {}
T {256 fins: input, matches the other side} 608 -352 0 0 0.16 0.16 {}
T {64 fins: latch, large for a small share of the offset} 550 -232 0 0 0.16 0.16 {}
T {64 fins: latch} 800 -232 0 0 0.16 0.16 {}
T {64 fins: latch, large for a small share of the offset} 550 -52 0 0 0.16 0.16 {}
T {64 fins: latch} 800 -52 0 0 0.16 0.16 {}
T {8 fins: clears dp, the input pair's drain} 350 -252 0 0 0.16 0.16 {}
T {8 fins: clears sp} 250 -112 0 0 0.16 0.16 {}
T {8 fins: clears dn} 968 -252 0 0 0.16 0.16 {}
T {8 fins: clears sn} 1068 -112 0 0 0.16 0.16 {}
T {4 fins: NOR on sn} 1450 -352 0 0 0.16 0.16 {}
T {4 fins: NOR on outn, holds outp} 1450 -232 0 0 0.16 0.16 {}
T {2 fins: NOR on sn, clears outp when sn rises} 1450 48 0 0 0.16 0.16 {}
T {2 fins: NOR on outn} 1610 48 0 0 0.16 0.16 {}
T {4 fins: NOR on sp} 1850 -352 0 0 0.16 0.16 {}
T {4 fins: NOR on outp, holds outn} 1850 -232 0 0 0.16 0.16 {}
T {2 fins: NOR on sp, clears outn when sp rises} 1850 48 0 0 0.16 0.16 {}
T {2 fins: NOR on outp} 2010 48 0 0 0.16 0.16 {}
T {Clocked comparator with a PMOS input pair for the zq pin near VDDQ/2. It resolves on each rising clk;
outp goes high when inp is above inn and the NOR latch holds the result through the reset phase.} -200 -640 0 0 0.2 0.2 {}
