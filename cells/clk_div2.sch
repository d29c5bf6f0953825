v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -300 20 -270 {lab=vdd}
N 20 -240 40 -240 {lab=vdd}
N 40 -240 40 -300 {lab=vdd}
N 20 -210 20 0 {lab=clkb}
N 20 0 20 210 {lab=clkb}
N 20 240 40 240 {lab=vss}
N 40 240 40 300 {lab=vss}
N 20 270 20 300 {lab=vss}
N -70 -240 -70 0 {lab=clk}
N -70 0 -70 240 {lab=clk}
N -20 -240 -70 -240 {lab=clk}
N -20 240 -70 240 {lab=clk}
N 20 0 80 0 {lab=clkb}
N 80 0 120 0 {lab=clkb}
N 80 0 80 40 {lab=clkb}
N 400 -300 400 -270 {lab=vdd}
N 400 -240 420 -240 {lab=vdd}
N 420 -240 420 -300 {lab=vdd}
N 400 -210 400 -190 {lab=x_M3}
N 400 -190 400 -170 {lab=x_M3}
N 400 -190 370 -190 {lab=x_M3}
N 400 -140 420 -140 {lab=vdd}
N 420 -140 420 -240 {lab=vdd}
N 400 -110 400 0 {lab=m}
N 400 0 400 110 {lab=m}
N 400 140 420 140 {lab=vss}
N 420 140 420 240 {lab=vss}
N 400 170 400 190 {lab=x_M5}
N 400 190 400 210 {lab=x_M5}
N 400 190 370 190 {lab=x_M5}
N 400 240 420 240 {lab=vss}
N 420 240 420 300 {lab=vss}
N 400 270 400 300 {lab=vss}
N 310 -240 310 240 {lab=out}
N 360 -240 310 -240 {lab=out}
N 360 240 310 240 {lab=out}
N 780 -300 780 -270 {lab=vdd}
N 780 -240 800 -240 {lab=vdd}
N 800 -240 800 -300 {lab=vdd}
N 780 -210 780 -190 {lab=x_M7}
N 780 -190 780 -170 {lab=x_M7}
N 780 -190 750 -190 {lab=x_M7}
N 780 -140 800 -140 {lab=vdd}
N 800 -140 800 -240 {lab=vdd}
N 780 -110 780 0 {lab=m}
N 780 0 780 110 {lab=m}
N 780 140 800 140 {lab=vss}
N 800 140 800 240 {lab=vss}
N 780 170 780 190 {lab=x_M9}
N 780 190 780 210 {lab=x_M9}
N 780 190 750 190 {lab=x_M9}
N 780 240 800 240 {lab=vss}
N 800 240 800 300 {lab=vss}
N 780 270 780 300 {lab=vss}
N 690 -240 690 240 {lab=mq}
N 740 -240 690 -240 {lab=mq}
N 740 240 690 240 {lab=mq}
N 400 0 500 0 {lab=m}
N 500 0 580 0 {lab=m}
N 580 0 780 0 {lab=m}
N 780 0 1070 0 {lab=m}
N 580 0 580 40 {lab=m}
N 1160 -300 1160 -270 {lab=vdd}
N 1160 -240 1180 -240 {lab=vdd}
N 1180 -240 1180 -300 {lab=vdd}
N 1160 -210 1160 0 {lab=mq}
N 1160 0 1160 110 {lab=mq}
N 1160 140 1180 140 {lab=vss}
N 1180 140 1180 240 {lab=vss}
N 1160 170 1160 190 {lab=x_M13}
N 1160 190 1160 210 {lab=x_M13}
N 1160 190 1130 190 {lab=x_M13}
N 1160 240 1180 240 {lab=vss}
N 1180 240 1180 300 {lab=vss}
N 1160 270 1160 300 {lab=vss}
N 1240 -210 1160 -210 {lab=mq}
N 1240 -270 1240 -300 {lab=vdd}
N 1240 -240 1260 -240 {lab=vdd}
N 1260 -240 1260 -300 {lab=vdd}
N 1070 -240 1070 0 {lab=m}
N 1070 0 1070 140 {lab=m}
N 1120 -240 1070 -240 {lab=m}
N 1120 140 1070 140 {lab=m}
N 1660 -300 1660 -270 {lab=vdd}
N 1660 -240 1680 -240 {lab=vdd}
N 1680 -240 1680 -300 {lab=vdd}
N 1660 -210 1660 -190 {lab=x_M15}
N 1660 -190 1660 -170 {lab=x_M15}
N 1660 -190 1630 -190 {lab=x_M15}
N 1660 -140 1680 -140 {lab=vdd}
N 1680 -140 1680 -240 {lab=vdd}
N 1660 -110 1660 0 {lab=s}
N 1660 0 1660 110 {lab=s}
N 1660 140 1680 140 {lab=vss}
N 1680 140 1680 240 {lab=vss}
N 1660 170 1660 190 {lab=x_M17}
N 1660 190 1660 210 {lab=x_M17}
N 1660 190 1630 190 {lab=x_M17}
N 1660 240 1680 240 {lab=vss}
N 1680 240 1680 300 {lab=vss}
N 1660 270 1660 300 {lab=vss}
N 1570 -240 1570 0 {lab=mq}
N 1570 0 1570 240 {lab=mq}
N 1620 -240 1570 -240 {lab=mq}
N 1620 240 1570 240 {lab=mq}
N 1160 0 1260 0 {lab=mq}
N 1260 0 1340 0 {lab=mq}
N 1340 0 1570 0 {lab=mq}
N 1340 0 1340 40 {lab=mq}
N 1570 240 1570 340 {lab=mq}
N 1570 340 690 340 {lab=mq}
N 690 340 690 240 {lab=mq}
N 2040 -300 2040 -270 {lab=vdd}
N 2040 -240 2060 -240 {lab=vdd}
N 2060 -240 2060 -300 {lab=vdd}
N 2040 -210 2040 -190 {lab=x_M19}
N 2040 -190 2040 -170 {lab=x_M19}
N 2040 -190 2010 -190 {lab=x_M19}
N 2040 -140 2060 -140 {lab=vdd}
N 2060 -140 2060 -240 {lab=vdd}
N 2040 -110 2040 0 {lab=s}
N 2040 0 2040 110 {lab=s}
N 2040 140 2060 140 {lab=vss}
N 2060 140 2060 240 {lab=vss}
N 2040 170 2040 190 {lab=x_M21}
N 2040 190 2040 210 {lab=x_M21}
N 2040 190 2010 190 {lab=x_M21}
N 2040 240 2060 240 {lab=vss}
N 2060 240 2060 300 {lab=vss}
N 2040 270 2040 300 {lab=vss}
N 1950 -240 1950 240 {lab=q}
N 2000 -240 1950 -240 {lab=q}
N 2000 240 1950 240 {lab=q}
N 1660 0 1760 0 {lab=s}
N 1760 0 1840 0 {lab=s}
N 1840 0 2040 0 {lab=s}
N 2040 0 2330 0 {lab=s}
N 1840 0 1840 40 {lab=s}
N 2420 -300 2420 -270 {lab=vdd}
N 2420 -240 2440 -240 {lab=vdd}
N 2440 -240 2440 -300 {lab=vdd}
N 2420 -210 2420 0 {lab=q}
N 2420 0 2420 110 {lab=q}
N 2420 140 2440 140 {lab=vss}
N 2440 140 2440 240 {lab=vss}
N 2420 170 2420 190 {lab=x_M25}
N 2420 190 2420 210 {lab=x_M25}
N 2420 190 2390 190 {lab=x_M25}
N 2420 240 2440 240 {lab=vss}
N 2440 240 2440 300 {lab=vss}
N 2420 270 2420 300 {lab=vss}
N 2500 -210 2420 -210 {lab=q}
N 2500 -270 2500 -300 {lab=vdd}
N 2500 -240 2520 -240 {lab=vdd}
N 2520 -240 2520 -300 {lab=vdd}
N 2330 -240 2330 0 {lab=s}
N 2330 0 2330 140 {lab=s}
N 2380 -240 2330 -240 {lab=s}
N 2380 140 2330 140 {lab=s}
N 2940 -300 2940 -270 {lab=vdd}
N 2940 -240 2960 -240 {lab=vdd}
N 2960 -240 2960 -300 {lab=vdd}
N 2940 -210 2940 0 {lab=out}
N 2940 0 2940 210 {lab=out}
N 2940 240 2960 240 {lab=vss}
N 2960 240 2960 300 {lab=vss}
N 2940 270 2940 300 {lab=vss}
N 2850 -240 2850 0 {lab=q}
N 2850 0 2850 240 {lab=q}
N 2900 -240 2850 -240 {lab=q}
N 2900 240 2850 240 {lab=q}
N 2420 0 2520 0 {lab=q}
N 2520 0 2600 0 {lab=q}
N 2600 0 2850 0 {lab=q}
N 2600 0 2600 40 {lab=q}
N 2850 240 2850 340 {lab=q}
N 2850 340 1950 340 {lab=q}
N 1950 340 1950 240 {lab=q}
N 3320 -300 3320 -270 {lab=vdd}
N 3320 -240 3340 -240 {lab=vdd}
N 3340 -240 3340 -300 {lab=vdd}
N 3320 -210 3320 0 {lab=outb}
N 3320 0 3320 210 {lab=outb}
N 3320 240 3340 240 {lab=vss}
N 3340 240 3340 300 {lab=vss}
N 3320 270 3320 300 {lab=vss}
N 3230 -240 3230 0 {lab=out}
N 3230 0 3230 240 {lab=out}
N 3280 -240 3230 -240 {lab=out}
N 3280 240 3230 240 {lab=out}
N 2940 0 3230 0 {lab=out}
N 3230 -240 3230 -340 {lab=out}
N 3230 -340 310 -340 {lab=out}
N 310 -340 310 -240 {lab=out}
N 3320 0 3440 0 {lab=outb}
N 3230 -340 3440 -340 {lab=out}
N -100 -300 20 -300 {lab=vdd}
N 20 -300 40 -300 {lab=vdd}
N 40 -300 400 -300 {lab=vdd}
N 400 -300 420 -300 {lab=vdd}
N 420 -300 780 -300 {lab=vdd}
N 780 -300 800 -300 {lab=vdd}
N 800 -300 1160 -300 {lab=vdd}
N 1160 -300 1180 -300 {lab=vdd}
N 1180 -300 1240 -300 {lab=vdd}
N 1240 -300 1260 -300 {lab=vdd}
N 1260 -300 1660 -300 {lab=vdd}
N 1660 -300 1680 -300 {lab=vdd}
N 1680 -300 2040 -300 {lab=vdd}
N 2040 -300 2060 -300 {lab=vdd}
N 2060 -300 2420 -300 {lab=vdd}
N 2420 -300 2440 -300 {lab=vdd}
N 2440 -300 2500 -300 {lab=vdd}
N 2500 -300 2520 -300 {lab=vdd}
N 2520 -300 2940 -300 {lab=vdd}
N 2940 -300 2960 -300 {lab=vdd}
N 2960 -300 3320 -300 {lab=vdd}
N 3320 -300 3340 -300 {lab=vdd}
N 3340 -300 3360 -300 {lab=vdd}
N -100 300 20 300 {lab=vss}
N 20 300 40 300 {lab=vss}
N 40 300 400 300 {lab=vss}
N 400 300 420 300 {lab=vss}
N 420 300 780 300 {lab=vss}
N 780 300 800 300 {lab=vss}
N 800 300 1160 300 {lab=vss}
N 1160 300 1180 300 {lab=vss}
N 1180 300 1660 300 {lab=vss}
N 1660 300 1680 300 {lab=vss}
N 1680 300 2040 300 {lab=vss}
N 2040 300 2060 300 {lab=vss}
N 2060 300 2420 300 {lab=vss}
N 2420 300 2440 300 {lab=vss}
N 2440 300 2940 300 {lab=vss}
N 2940 300 2960 300 {lab=vss}
N 2960 300 3320 300 {lab=vss}
N 3320 300 3340 300 {lab=vss}
N 3340 300 3360 300 {lab=vss}
N -140 0 -70 0 {lab=clk}
N -140 120 -110 120 {lab=rst_n}
N -140 -300 -100 -300 {lab=vdd}
N -140 300 -100 300 {lab=vss}
C {devices/pmos4.sym} 0 -240 0 0 {name=M1 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 0 240 0 0 {name=M2 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/pmos4.sym} 380 -240 0 0 {name=M3 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/pmos4.sym} 380 -140 0 0 {name=M4 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 380 140 0 0 {name=M5 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 380 240 0 0 {name=M6 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/pmos4.sym} 760 -240 0 0 {name=M7 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/pmos4.sym} 760 -140 0 0 {name=M8 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 760 140 0 0 {name=M9 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 760 240 0 0 {name=M10 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/pmos4.sym} 1140 -240 0 0 {name=M11 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 1140 140 0 0 {name=M13 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 1140 240 0 0 {name=M14 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/pmos4.sym} 1220 -240 0 0 {name=M12 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/pmos4.sym} 1640 -240 0 0 {name=M15 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/pmos4.sym} 1640 -140 0 0 {name=M16 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 1640 140 0 0 {name=M17 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 1640 240 0 0 {name=M18 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/pmos4.sym} 2020 -240 0 0 {name=M19 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/pmos4.sym} 2020 -140 0 0 {name=M20 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 2020 140 0 0 {name=M21 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 2020 240 0 0 {name=M22 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/pmos4.sym} 2400 -240 0 0 {name=M23 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 2400 140 0 0 {name=M25 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 2400 240 0 0 {name=M26 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/pmos4.sym} 2480 -240 0 0 {name=M24 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/pmos4.sym} 2920 -240 0 0 {name=M27 model=pmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/nmos4.sym} 2920 240 0 0 {name=M28 model=nmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/pmos4.sym} 3300 -240 0 0 {name=M29 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 3300 240 0 0 {name=M30 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 120 0 0 1 {name=l1 lab=clkb}
C {devices/lab_pin.sym} 360 -140 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 360 140 0 0 {name=l3 lab=clkb}
C {devices/lab_pin.sym} 740 -140 0 0 {name=l4 lab=clkb}
C {devices/lab_pin.sym} 740 140 0 0 {name=l5 lab=clk}
C {devices/lab_wire.sym} 500 0 0 0 {name=l6 lab=m}
C {devices/lab_pin.sym} 1200 -240 0 0 {name=l7 lab=rst_n}
C {devices/lab_pin.sym} 1120 240 0 0 {name=l8 lab=rst_n}
C {devices/lab_pin.sym} 1620 -140 0 0 {name=l9 lab=clkb}
C {devices/lab_pin.sym} 1620 140 0 0 {name=l10 lab=clk}
C {devices/lab_wire.sym} 1260 0 0 0 {name=l11 lab=mq}
C {devices/lab_pin.sym} 2000 -140 0 0 {name=l12 lab=clk}
C {devices/lab_pin.sym} 2000 140 0 0 {name=l13 lab=clkb}
C {devices/lab_wire.sym} 1760 0 0 0 {name=l14 lab=s}
C {devices/lab_pin.sym} 2460 -240 0 0 {name=l15 lab=rst_n}
C {devices/lab_pin.sym} 2380 240 0 0 {name=l16 lab=rst_n}
C {devices/lab_wire.sym} 2520 0 0 0 {name=l17 lab=q}
C {devices/lab_pin.sym} -110 120 0 1 {name=l18 lab=rst_n}
C {devices/ipin.sym} -140 0 0 0 {name=l19 lab=clk}
C {devices/ipin.sym} -140 120 0 0 {name=l20 lab=rst_n}
C {devices/opin.sym} 3440 -340 0 0 {name=l21 lab=out}
C {devices/opin.sym} 3440 0 0 0 {name=l22 lab=outb}
C {devices/iopin.sym} -140 -300 0 1 {name=l23 lab=vdd}
C {devices/iopin.sym} -140 300 0 1 {name=l24 lab=vss}
C {devices/parax_cap.sym} 80 50 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 370 -180 0 0 {name=C2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 370 200 0 0 {name=C3 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 750 -180 0 0 {name=C4 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 750 200 0 0 {name=C5 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 580 50 0 0 {name=C6 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1130 200 0 0 {name=C7 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1630 -180 0 0 {name=C8 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1630 200 0 0 {name=C9 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1340 50 0 0 {name=C10 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 2010 -180 0 0 {name=C11 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 2010 200 0 0 {name=C12 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1840 50 0 0 {name=C13 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 2390 200 0 0 {name=C14 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 2600 50 0 0 {name=C15 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
T {2 fins: local clkb for the clocked stacks} 50 -252 0 0 0.16 0.16 {}
T {2 fins} 50 228 0 0 0.16 0.16 {}
T {2 fins: master input, sets setup at ss} 430 -252 0 0 0.16 0.16 {}
T {2 fins} 430 -152 0 0 0.16 0.16 {}
T {2 fins} 430 128 0 0 0.16 0.16 {}
T {2 fins: master input} 430 228 0 0 0.16 0.16 {}
T {1 fin: keeper, holds m while clk is high} 810 -252 0 0 0.16 0.16 {}
T {1 fin} 810 -152 0 0 0.16 0.16 {}
T {1 fin} 810 128 0 0 0.16 0.16 {}
T {1 fin: keeper} 810 228 0 0 0.16 0.16 {}
T {2 fins: master output, rst_n low forces it high} 1290 -252 0 0 0.16 0.16 {}
T {2 fins} 1290 128 0 0 0.16 0.16 {}
T {2 fins: reset at the rail, outside the clocked stacks} 1290 228 0 0 0.16 0.16 {}
T {2 fins: slave stage, sets clock-to-output} 1690 -252 0 0 0.16 0.16 {}
T {2 fins} 1690 -152 0 0 0.16 0.16 {}
T {2 fins} 1690 128 0 0 0.16 0.16 {}
T {2 fins: slave stage} 1690 228 0 0 0.16 0.16 {}
T {1 fin: keeper, holds s while clk is low} 2070 -252 0 0 0.16 0.16 {}
T {1 fin} 2070 -152 0 0 0.16 0.16 {}
T {1 fin} 2070 128 0 0 0.16 0.16 {}
T {1 fin: keeper} 2070 228 0 0 0.16 0.16 {}
T {2 fins: slave output, rst_n low forces it high} 2550 -252 0 0 0.16 0.16 {}
T {2 fins} 2550 128 0 0 0.16 0.16 {}
T {2 fins: reset at the rail} 2550 228 0 0 0.16 0.16 {}
T {3 fins: drives the next divider and the retime flop} 2970 -252 0 0 0.16 0.16 {}
T {3 fins} 2970 228 0 0 0.16 0.16 {}
T {1 fin: complement, unused in the clock path} 3350 -252 0 0 0.16 0.16 {}
T {1 fin} 3350 228 0 0 0.16 0.16 {}
