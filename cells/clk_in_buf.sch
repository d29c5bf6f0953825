v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 0 40 0 0 {name=p2 lab=out}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=outb}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vss}
C {devices/pmos4.sym} 400 0 0 0 {name=M1 model=pmos_rvt w=0 l=20n extra="nfin=5" m=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l2 lab=inb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 lab=vdd}
T {5 fins: ratio sets a 50 percent duty cycle behind the 100 ohm source} 430 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 660 0 0 0 {name=M2 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l7 lab=inb}
C {devices/lab_pin.sym} 680 30 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 640 0 0 0 {name=l9 lab=in}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=vss}
T {4 fins: ratio sets a 50 percent duty cycle behind the 100 ohm source} 690 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 920 0 0 0 {name=M3 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 940 -30 0 0 {name=l13 lab=intg}
C {devices/lab_pin.sym} 940 30 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 900 0 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 940 0 0 0 {name=l16 lab=vss}
T {2 fins: always-on pass gate, sized with its PMOS to match the first inverter's delay} 950 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1180 0 0 0 {name=M4 model=pmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l19 lab=in}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l20 lab=intg}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l22 lab=vdd}
T {3 fins: always-on pass gate, matches the first inverter's delay} 1210 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1440 0 0 0 {name=M5 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l26 lab=intg}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l27 lab=inb}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 lab=vdd}
T {1 fin: minimum keeper, pulls the two paths into line without slowing them} 1470 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1700 0 0 0 {name=M6 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l31 lab=intg}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l33 lab=inb}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l34 lab=vss}
T {1 fin: minimum keeper, pulls the two paths into line without slowing them} 1730 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1960 0 0 0 {name=M7 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1980 -30 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1980 30 0 0 {name=l38 lab=inb}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l39 lab=intg}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l40 lab=vdd}
T {1 fin: minimum keeper, pulls the two paths into line without slowing them} 1990 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2220 0 0 0 {name=M8 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2240 -30 0 0 {name=l43 lab=inb}
C {devices/lab_pin.sym} 2240 30 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 2200 0 0 0 {name=l45 lab=intg}
C {devices/lab_pin.sym} 2240 0 0 0 {name=l46 lab=vss}
T {1 fin: minimum keeper, pulls the two paths into line without slowing them} 2250 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2480 0 0 0 {name=M9 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l50 lab=out}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l51 lab=inb}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l52 lab=vdd}
T {4 fins: drives four blender inputs, equal on both outputs for skew} 2510 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2740 0 0 0 {name=M10 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 2760 -30 0 0 {name=l55 lab=out}
C {devices/lab_pin.sym} 2760 30 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l57 lab=inb}
C {devices/lab_pin.sym} 2760 0 0 0 {name=l58 lab=vss}
T {4 fins: drives four blender inputs, equal on both outputs for skew} 2770 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3000 0 0 0 {name=M11 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l62 lab=outb}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l63 lab=intg}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l64 lab=vdd}
T {4 fins: drives four blender inputs, equal on both outputs for skew} 3030 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3260 0 0 0 {name=M12 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 3280 -30 0 0 {name=l67 lab=outb}
C {devices/lab_pin.sym} 3280 30 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 3240 0 0 0 {name=l69 lab=intg}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l70 lab=vss}
T {4 fins: drives four blender inputs, equal on both outputs for skew} 3290 40 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 400 -400 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 400 -410 0 0 {name=w0 lab=inb}
C {devices/parax_cap.sym} 560 -400 0 0 {name=C2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 560 -410 0 0 {name=w1 lab=intg}
