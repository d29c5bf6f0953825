v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 420 -30 420 -60 {lab=in_a}
N 420 -60 440 -60 {lab=in_a}
N 440 -60 460 -60 {lab=in_a}
N 460 -60 460 -30 {lab=in_a}
N 440 -60 440 -200 {lab=in_a}
N 420 30 420 60 {lab=out_a}
N 420 60 440 60 {lab=out_a}
N 440 60 460 60 {lab=out_a}
N 460 60 460 30 {lab=out_a}
N 440 60 440 260 {lab=out_a}
N 420 0 400 0 {lab=vss}
N 400 0 400 400 {lab=vss}
N 460 0 480 0 {lab=vdd}
N 480 0 480 -400 {lab=vdd}
N 380 0 340 0 {lab=swap_b}
N 340 0 340 180 {lab=swap_b}
N 500 0 540 0 {lab=swap}
N 540 0 540 140 {lab=swap}
N 820 -30 820 -60 {lab=in_b}
N 820 -60 840 -60 {lab=in_b}
N 840 -60 860 -60 {lab=in_b}
N 860 -60 860 -30 {lab=in_b}
N 840 -60 840 -260 {lab=in_b}
N 820 30 820 60 {lab=out_b}
N 820 60 840 60 {lab=out_b}
N 840 60 860 60 {lab=out_b}
N 860 60 860 30 {lab=out_b}
N 840 60 840 300 {lab=out_b}
N 820 0 800 0 {lab=vss}
N 800 0 800 400 {lab=vss}
N 860 0 880 0 {lab=vdd}
N 880 0 880 -400 {lab=vdd}
N 780 0 740 0 {lab=swap_b}
N 740 0 740 180 {lab=swap_b}
N 900 0 940 0 {lab=swap}
N 940 0 940 140 {lab=swap}
N 1220 -30 1220 -60 {lab=in_a}
N 1220 -60 1240 -60 {lab=in_a}
N 1240 -60 1260 -60 {lab=in_a}
N 1260 -60 1260 -30 {lab=in_a}
N 1240 -60 1240 -200 {lab=in_a}
N 1220 30 1220 60 {lab=out_b}
N 1220 60 1240 60 {lab=out_b}
N 1240 60 1260 60 {lab=out_b}
N 1260 60 1260 30 {lab=out_b}
N 1240 60 1240 300 {lab=out_b}
N 1220 0 1200 0 {lab=vss}
N 1200 0 1200 400 {lab=vss}
N 1260 0 1280 0 {lab=vdd}
N 1280 0 1280 -400 {lab=vdd}
N 1180 0 1140 0 {lab=swap}
N 1140 0 1140 140 {lab=swap}
N 1300 0 1340 0 {lab=swap_b}
N 1340 0 1340 180 {lab=swap_b}
N 1620 -30 1620 -60 {lab=in_b}
N 1620 -60 1640 -60 {lab=in_b}
N 1640 -60 1660 -60 {lab=in_b}
N 1660 -60 1660 -30 {lab=in_b}
N 1640 -60 1640 -260 {lab=in_b}
N 1620 30 1620 60 {lab=out_a}
N 1620 60 1640 60 {lab=out_a}
N 1640 60 1660 60 {lab=out_a}
N 1660 60 1660 30 {lab=out_a}
N 1640 60 1640 260 {lab=out_a}
N 1620 0 1600 0 {lab=vss}
N 1600 0 1600 400 {lab=vss}
N 1660 0 1680 0 {lab=vdd}
N 1680 0 1680 -400 {lab=vdd}
N 1580 0 1540 0 {lab=swap}
N 1540 0 1540 140 {lab=swap}
N 1700 0 1740 0 {lab=swap_b}
N 1740 0 1740 180 {lab=swap_b}
N 2020 -130 2020 -400 {lab=vdd}
N 2020 -100 2040 -100 {lab=vdd}
N 2040 -100 2040 -400 {lab=vdd}
N 2020 130 2020 400 {lab=vss}
N 2020 100 2040 100 {lab=vss}
N 2040 100 2040 400 {lab=vss}
N 2020 -70 2020 0 {lab=swap_b}
N 2020 0 2020 70 {lab=swap_b}
N 2020 0 2100 0 {lab=swap_b}
N 2100 0 2100 180 {lab=swap_b}
N 2100 0 2160 0 {lab=swap_b}
N 1980 -100 1940 -100 {lab=swap}
N 1940 -100 1940 100 {lab=swap}
N 1980 100 1940 100 {lab=swap}
N 1940 100 1940 140 {lab=swap}
N 200 -400 480 -400 {lab=vdd}
N 480 -400 880 -400 {lab=vdd}
N 880 -400 1280 -400 {lab=vdd}
N 1280 -400 1680 -400 {lab=vdd}
N 1680 -400 2020 -400 {lab=vdd}
N 2020 -400 2040 -400 {lab=vdd}
N 200 400 400 400 {lab=vss}
N 400 400 800 400 {lab=vss}
N 800 400 1200 400 {lab=vss}
N 1200 400 1600 400 {lab=vss}
N 1600 400 2020 400 {lab=vss}
N 2020 400 2040 400 {lab=vss}
N 200 -200 440 -200 {lab=in_a}
N 440 -200 1240 -200 {lab=in_a}
N 200 -260 840 -260 {lab=in_b}
N 840 -260 1640 -260 {lab=in_b}
N 440 260 1640 260 {lab=out_a}
N 1640 260 2200 260 {lab=out_a}
N 840 300 1240 300 {lab=out_b}
N 1240 300 2200 300 {lab=out_b}
N 200 140 540 140 {lab=swap}
N 540 140 940 140 {lab=swap}
N 940 140 1140 140 {lab=swap}
N 1140 140 1540 140 {lab=swap}
N 1540 140 1940 140 {lab=swap}
N 340 180 740 180 {lab=swap_b}
N 740 180 1340 180 {lab=swap_b}
N 1340 180 1740 180 {lab=swap_b}
N 1740 180 2100 180 {lab=swap_b}
C {devices/nmos4.sym} 400 0 0 0 {name=M1 model=nmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {devices/pmos4.sym} 480 0 0 1 {name=M2 model=pmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {devices/nmos4.sym} 800 0 0 0 {name=M3 model=nmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {devices/pmos4.sym} 880 0 0 1 {name=M4 model=pmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {devices/nmos4.sym} 1200 0 0 0 {name=M5 model=nmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {devices/pmos4.sym} 1280 0 0 1 {name=M6 model=pmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {devices/nmos4.sym} 1600 0 0 0 {name=M7 model=nmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {devices/pmos4.sym} 1680 0 0 1 {name=M8 model=pmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {devices/pmos4.sym} 2000 -100 0 0 {name=M9 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/nmos4.sym} 2000 100 0 0 {name=M10 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/parax_cap.sym} 2160 10 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2160 0 0 1 {name=l1 sig_type=std_logic lab=swap_b}
C {devices/ipin.sym} 200 -200 0 0 {name=p2 lab=in_a}
C {devices/ipin.sym} 200 -260 0 0 {name=p3 lab=in_b}
C {devices/ipin.sym} 200 140 0 0 {name=p4 lab=swap}
C {devices/iopin.sym} 200 -400 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 200 400 0 0 {name=p6 lab=vss}
C {devices/opin.sym} 2200 260 0 0 {name=p7 lab=out_a}
C {devices/opin.sym} 2200 300 0 0 {name=p8 lab=out_b}
T {16 fins: straight pass, low enough in resistance to restore the comparator input after each kick} 450 -52 0 0 0.16 0.16 {}
T {16 fins: pass, lvt for the half-rail pin} 172 -52 0 0 0.16 0.16 {}
T {16 fins: straight pass, low enough in resistance to restore the comparator input after each kick} 850 -52 0 0 0.16 0.16 {}
T {16 fins: pass, lvt for the half-rail pin} 572 -52 0 0 0.16 0.16 {}
T {16 fins: crossed pass, low enough in resistance to restore the comparator input after each kick} 1250 -52 0 0 0.16 0.16 {}
T {16 fins: pass, lvt for the half-rail pin} 972 -52 0 0 0.16 0.16 {}
T {16 fins: crossed pass, low enough in resistance to restore the comparator input after each kick} 1650 -52 0 0 0.16 0.16 {}
T {16 fins: pass, lvt for the half-rail pin} 1372 -52 0 0 0.16 0.16 {}
T {4 fins: swap_b drives four 16-fin gates} 2050 -152 0 0 0.16 0.16 {}
T {4 fins: swap_b} 2050 48 0 0 0.16 0.16 {}
T {out_a follows in_a and out_b follows in_b while swap is low; swap high exchanges them.} 200 -520 0 0 0.2 0.2 {}
