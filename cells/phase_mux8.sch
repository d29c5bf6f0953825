v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=ph0}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=ph1}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=ph2}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=ph3}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=ph4}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=ph5}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=ph6}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=ph7}
C {devices/ipin.sym} 0 320 0 0 {name=p9 lab=sel0}
C {devices/ipin.sym} 0 360 0 0 {name=p10 lab=sel1}
C {devices/ipin.sym} 0 400 0 0 {name=p11 lab=sel2}
C {devices/ipin.sym} 0 440 0 0 {name=p12 lab=sel3}
C {devices/ipin.sym} 0 480 0 0 {name=p13 lab=sel4}
C {devices/ipin.sym} 0 520 0 0 {name=p14 lab=sel5}
C {devices/ipin.sym} 0 560 0 0 {name=p15 lab=sel6}
C {devices/ipin.sym} 0 600 0 0 {name=p16 lab=sel7}
C {devices/opin.sym} 0 640 0 0 {name=p17 lab=out}
C {devices/iopin.sym} 0 680 0 0 {name=p18 lab=vdd}
C {devices/iopin.sym} 0 720 0 0 {name=p19 lab=vss}
C {devices/pmos4.sym} 400 0 0 0 {name=M1 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l2 lab=selb0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l3 lab=sel0}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 lab=vdd}
T {1 fin: static select, off the clock path} 430 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 660 0 0 0 {name=M2 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l7 lab=selb0}
C {devices/lab_pin.sym} 680 30 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 640 0 0 0 {name=l9 lab=sel0}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=vss}
T {1 fin: static select, off the clock path} 690 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 920 0 0 0 {name=M3 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 940 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 940 30 0 0 {name=l14 lab=selb1}
C {devices/lab_pin.sym} 900 0 0 0 {name=l15 lab=sel1}
C {devices/lab_pin.sym} 940 0 0 0 {name=l16 lab=vdd}
T {1 fin: static select, off the clock path} 950 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1180 0 0 0 {name=M4 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l19 lab=selb1}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l21 lab=sel1}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l22 lab=vss}
T {1 fin: static select, off the clock path} 1210 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1440 0 0 0 {name=M5 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l26 lab=selb2}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l27 lab=sel2}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 lab=vdd}
T {1 fin: static select, off the clock path} 1470 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1700 0 0 0 {name=M6 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l31 lab=selb2}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l33 lab=sel2}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l34 lab=vss}
T {1 fin: static select, off the clock path} 1730 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1960 0 0 0 {name=M7 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1980 -30 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1980 30 0 0 {name=l38 lab=selb3}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l39 lab=sel3}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l40 lab=vdd}
T {1 fin: static select, off the clock path} 1990 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2220 0 0 0 {name=M8 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2240 -30 0 0 {name=l43 lab=selb3}
C {devices/lab_pin.sym} 2240 30 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 2200 0 0 0 {name=l45 lab=sel3}
C {devices/lab_pin.sym} 2240 0 0 0 {name=l46 lab=vss}
T {1 fin: static select, off the clock path} 2250 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2480 0 0 0 {name=M9 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l50 lab=selb4}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l51 lab=sel4}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l52 lab=vdd}
T {1 fin: static select, off the clock path} 2510 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2740 0 0 0 {name=M10 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2760 -30 0 0 {name=l55 lab=selb4}
C {devices/lab_pin.sym} 2760 30 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l57 lab=sel4}
C {devices/lab_pin.sym} 2760 0 0 0 {name=l58 lab=vss}
T {1 fin: static select, off the clock path} 2770 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3000 0 0 0 {name=M11 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l62 lab=selb5}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l63 lab=sel5}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l64 lab=vdd}
T {1 fin: static select, off the clock path} 3030 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3260 0 0 0 {name=M12 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 3280 -30 0 0 {name=l67 lab=selb5}
C {devices/lab_pin.sym} 3280 30 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 3240 0 0 0 {name=l69 lab=sel5}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l70 lab=vss}
T {1 fin: static select, off the clock path} 3290 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 400 200 0 0 {name=M13 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 420 170 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 420 230 0 0 {name=l74 lab=selb6}
C {devices/lab_pin.sym} 380 200 0 0 {name=l75 lab=sel6}
C {devices/lab_pin.sym} 420 200 0 0 {name=l76 lab=vdd}
T {1 fin: static select, off the clock path} 430 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 660 200 0 0 {name=M14 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 680 170 0 0 {name=l79 lab=selb6}
C {devices/lab_pin.sym} 680 230 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 640 200 0 0 {name=l81 lab=sel6}
C {devices/lab_pin.sym} 680 200 0 0 {name=l82 lab=vss}
T {1 fin: static select, off the clock path} 690 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 920 200 0 0 {name=M15 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 940 170 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 940 230 0 0 {name=l86 lab=selb7}
C {devices/lab_pin.sym} 900 200 0 0 {name=l87 lab=sel7}
C {devices/lab_pin.sym} 940 200 0 0 {name=l88 lab=vdd}
T {1 fin: static select, off the clock path} 950 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1180 200 0 0 {name=M16 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l91 lab=selb7}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l93 lab=sel7}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l94 lab=vss}
T {1 fin: static select, off the clock path} 1210 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1440 200 0 0 {name=M17 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l98 lab=pstack0}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l99 lab=ph0}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l100 lab=vdd}
T {16 fins: clock device on the rail side, 16 fins for delay matching} 1470 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1700 200 0 0 {name=M18 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l103 lab=pstack0}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l104 lab=merge}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l105 lab=selb0}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l106 lab=vdd}
T {16 fins: select device next to the shared node, isolates idle branches} 1730 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1960 200 0 0 {name=M19 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1980 170 0 0 {name=l109 lab=merge}
C {devices/lab_pin.sym} 1980 230 0 0 {name=l110 lab=nstack0}
C {devices/lab_pin.sym} 1940 200 0 0 {name=l111 lab=sel0}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l112 lab=vss}
T {16 fins: select device next to the shared node, isolates idle branches} 1990 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2220 200 0 0 {name=M20 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 2240 170 0 0 {name=l115 lab=nstack0}
C {devices/lab_pin.sym} 2240 230 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 2200 200 0 0 {name=l117 lab=ph0}
C {devices/lab_pin.sym} 2240 200 0 0 {name=l118 lab=vss}
T {16 fins: clock device on the rail side, 16 fins for delay matching} 2250 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2480 200 0 0 {name=M21 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 2500 170 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 2500 230 0 0 {name=l122 lab=pstack1}
C {devices/lab_pin.sym} 2460 200 0 0 {name=l123 lab=ph1}
C {devices/lab_pin.sym} 2500 200 0 0 {name=l124 lab=vdd}
T {16 fins: clock device on the rail side, 16 fins for delay matching} 2510 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2740 200 0 0 {name=M22 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 2760 170 0 0 {name=l127 lab=pstack1}
C {devices/lab_pin.sym} 2760 230 0 0 {name=l128 lab=merge}
C {devices/lab_pin.sym} 2720 200 0 0 {name=l129 lab=selb1}
C {devices/lab_pin.sym} 2760 200 0 0 {name=l130 lab=vdd}
T {16 fins: select device next to the shared node, isolates idle branches} 2770 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3000 200 0 0 {name=M23 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 3020 170 0 0 {name=l133 lab=merge}
C {devices/lab_pin.sym} 3020 230 0 0 {name=l134 lab=nstack1}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l135 lab=sel1}
C {devices/lab_pin.sym} 3020 200 0 0 {name=l136 lab=vss}
T {16 fins: select device next to the shared node, isolates idle branches} 3030 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3260 200 0 0 {name=M24 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 3280 170 0 0 {name=l139 lab=nstack1}
C {devices/lab_pin.sym} 3280 230 0 0 {name=l140 lab=vss}
C {devices/lab_pin.sym} 3240 200 0 0 {name=l141 lab=ph1}
C {devices/lab_pin.sym} 3280 200 0 0 {name=l142 lab=vss}
T {16 fins: clock device on the rail side, 16 fins for delay matching} 3290 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 400 400 0 0 {name=M25 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 420 370 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 420 430 0 0 {name=l146 lab=pstack2}
C {devices/lab_pin.sym} 380 400 0 0 {name=l147 lab=ph2}
C {devices/lab_pin.sym} 420 400 0 0 {name=l148 lab=vdd}
T {16 fins: clock device on the rail side, 16 fins for delay matching} 430 440 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 660 400 0 0 {name=M26 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 680 370 0 0 {name=l151 lab=pstack2}
C {devices/lab_pin.sym} 680 430 0 0 {name=l152 lab=merge}
C {devices/lab_pin.sym} 640 400 0 0 {name=l153 lab=selb2}
C {devices/lab_pin.sym} 680 400 0 0 {name=l154 lab=vdd}
T {16 fins: select device next to the shared node, isolates idle branches} 690 440 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 920 400 0 0 {name=M27 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 940 370 0 0 {name=l157 lab=merge}
C {devices/lab_pin.sym} 940 430 0 0 {name=l158 lab=nstack2}
C {devices/lab_pin.sym} 900 400 0 0 {name=l159 lab=sel2}
C {devices/lab_pin.sym} 940 400 0 0 {name=l160 lab=vss}
T {16 fins: select device next to the shared node, isolates idle branches} 950 440 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1180 400 0 0 {name=M28 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l163 lab=nstack2}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l164 lab=vss}
C {devices/lab_pin.sym} 1160 400 0 0 {name=l165 lab=ph2}
C {devices/lab_pin.sym} 1200 400 0 0 {name=l166 lab=vss}
T {16 fins: clock device on the rail side, 16 fins for delay matching} 1210 440 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1440 400 0 0 {name=M29 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1460 370 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 1460 430 0 0 {name=l170 lab=pstack3}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l171 lab=ph3}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l172 lab=vdd}
T {16 fins: clock device on the rail side, 16 fins for delay matching} 1470 440 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1700 400 0 0 {name=M30 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l175 lab=pstack3}
C {devices/lab_pin.sym} 1720 430 0 0 {name=l176 lab=merge}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l177 lab=selb3}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l178 lab=vdd}
T {16 fins: select device next to the shared node, isolates idle branches} 1730 440 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1960 400 0 0 {name=M31 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1980 370 0 0 {name=l181 lab=merge}
C {devices/lab_pin.sym} 1980 430 0 0 {name=l182 lab=nstack3}
C {devices/lab_pin.sym} 1940 400 0 0 {name=l183 lab=sel3}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l184 lab=vss}
T {16 fins: select device next to the shared node, isolates idle branches} 1990 440 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2220 400 0 0 {name=M32 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 2240 370 0 0 {name=l187 lab=nstack3}
C {devices/lab_pin.sym} 2240 430 0 0 {name=l188 lab=vss}
C {devices/lab_pin.sym} 2200 400 0 0 {name=l189 lab=ph3}
C {devices/lab_pin.sym} 2240 400 0 0 {name=l190 lab=vss}
T {16 fins: clock device on the rail side, 16 fins for delay matching} 2250 440 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2480 400 0 0 {name=M33 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 2500 370 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 2500 430 0 0 {name=l194 lab=pstack4}
C {devices/lab_pin.sym} 2460 400 0 0 {name=l195 lab=ph4}
C {devices/lab_pin.sym} 2500 400 0 0 {name=l196 lab=vdd}
T {16 fins: clock device on the rail side, 16 fins for delay matching} 2510 440 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2740 400 0 0 {name=M34 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 2760 370 0 0 {name=l199 lab=pstack4}
C {devices/lab_pin.sym} 2760 430 0 0 {name=l200 lab=merge}
C {devices/lab_pin.sym} 2720 400 0 0 {name=l201 lab=selb4}
C {devices/lab_pin.sym} 2760 400 0 0 {name=l202 lab=vdd}
T {16 fins: select device next to the shared node, isolates idle branches} 2770 440 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3000 400 0 0 {name=M35 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 3020 370 0 0 {name=l205 lab=merge}
C {devices/lab_pin.sym} 3020 430 0 0 {name=l206 lab=nstack4}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l207 lab=sel4}
C {devices/lab_pin.sym} 3020 400 0 0 {name=l208 lab=vss}
T {16 fins: select device next to the shared node, isolates idle branches} 3030 440 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3260 400 0 0 {name=M36 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 3280 370 0 0 {name=l211 lab=nstack4}
C {devices/lab_pin.sym} 3280 430 0 0 {name=l212 lab=vss}
C {devices/lab_pin.sym} 3240 400 0 0 {name=l213 lab=ph4}
C {devices/lab_pin.sym} 3280 400 0 0 {name=l214 lab=vss}
T {16 fins: clock device on the rail side, 16 fins for delay matching} 3290 440 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 400 600 0 0 {name=M37 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 420 570 0 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 420 630 0 0 {name=l218 lab=pstack5}
C {devices/lab_pin.sym} 380 600 0 0 {name=l219 lab=ph5}
C {devices/lab_pin.sym} 420 600 0 0 {name=l220 lab=vdd}
T {16 fins: clock device on the rail side, 16 fins for delay matching} 430 640 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 660 600 0 0 {name=M38 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 680 570 0 0 {name=l223 lab=pstack5}
C {devices/lab_pin.sym} 680 630 0 0 {name=l224 lab=merge}
C {devices/lab_pin.sym} 640 600 0 0 {name=l225 lab=selb5}
C {devices/lab_pin.sym} 680 600 0 0 {name=l226 lab=vdd}
T {16 fins: select device next to the shared node, isolates idle branches} 690 640 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 920 600 0 0 {name=M39 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 940 570 0 0 {name=l229 lab=merge}
C {devices/lab_pin.sym} 940 630 0 0 {name=l230 lab=nstack5}
C {devices/lab_pin.sym} 900 600 0 0 {name=l231 lab=sel5}
C {devices/lab_pin.sym} 940 600 0 0 {name=l232 lab=vss}
T {16 fins: select device next to the shared node, isolates idle branches} 950 640 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1180 600 0 0 {name=M40 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l235 lab=nstack5}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l236 lab=vss}
C {devices/lab_pin.sym} 1160 600 0 0 {name=l237 lab=ph5}
C {devices/lab_pin.sym} 1200 600 0 0 {name=l238 lab=vss}
T {16 fins: clock device on the rail side, 16 fins for delay matching} 1210 640 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1440 600 0 0 {name=M41 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1460 570 0 0 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l242 lab=pstack6}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l243 lab=ph6}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l244 lab=vdd}
T {16 fins: clock device on the rail side, 16 fins for delay matching} 1470 640 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1700 600 0 0 {name=M42 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l247 lab=pstack6}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l248 lab=merge}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l249 lab=selb6}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l250 lab=vdd}
T {16 fins: select device next to the shared node, isolates idle branches} 1730 640 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1960 600 0 0 {name=M43 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1980 570 0 0 {name=l253 lab=merge}
C {devices/lab_pin.sym} 1980 630 0 0 {name=l254 lab=nstack6}
C {devices/lab_pin.sym} 1940 600 0 0 {name=l255 lab=sel6}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l256 lab=vss}
T {16 fins: select device next to the shared node, isolates idle branches} 1990 640 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2220 600 0 0 {name=M44 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 2240 570 0 0 {name=l259 lab=nstack6}
C {devices/lab_pin.sym} 2240 630 0 0 {name=l260 lab=vss}
C {devices/lab_pin.sym} 2200 600 0 0 {name=l261 lab=ph6}
C {devices/lab_pin.sym} 2240 600 0 0 {name=l262 lab=vss}
T {16 fins: clock device on the rail side, 16 fins for delay matching} 2250 640 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2480 600 0 0 {name=M45 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 2500 570 0 0 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 2500 630 0 0 {name=l266 lab=pstack7}
C {devices/lab_pin.sym} 2460 600 0 0 {name=l267 lab=ph7}
C {devices/lab_pin.sym} 2500 600 0 0 {name=l268 lab=vdd}
T {16 fins: clock device on the rail side, 16 fins for delay matching} 2510 640 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2740 600 0 0 {name=M46 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 2760 570 0 0 {name=l271 lab=pstack7}
C {devices/lab_pin.sym} 2760 630 0 0 {name=l272 lab=merge}
C {devices/lab_pin.sym} 2720 600 0 0 {name=l273 lab=selb7}
C {devices/lab_pin.sym} 2760 600 0 0 {name=l274 lab=vdd}
T {16 fins: select device next to the shared node, isolates idle branches} 2770 640 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3000 600 0 0 {name=M47 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 3020 570 0 0 {name=l277 lab=merge}
C {devices/lab_pin.sym} 3020 630 0 0 {name=l278 lab=nstack7}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l279 lab=sel7}
C {devices/lab_pin.sym} 3020 600 0 0 {name=l280 lab=vss}
T {16 fins: select device next to the shared node, isolates idle branches} 3030 640 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3260 600 0 0 {name=M48 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 3280 570 0 0 {name=l283 lab=nstack7}
C {devices/lab_pin.sym} 3280 630 0 0 {name=l284 lab=vss}
C {devices/lab_pin.sym} 3240 600 0 0 {name=l285 lab=ph7}
C {devices/lab_pin.sym} 3280 600 0 0 {name=l286 lab=vss}
T {16 fins: clock device on the rail side, 16 fins for delay matching} 3290 640 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 400 800 0 0 {name=M49 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 420 770 0 0 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 420 830 0 0 {name=l290 lab=out}
C {devices/lab_pin.sym} 380 800 0 0 {name=l291 lab=merge}
C {devices/lab_pin.sym} 420 800 0 0 {name=l292 lab=vdd}
T {16 fins: drives two slicer tails and flop clocks} 430 840 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 660 800 0 0 {name=M50 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 680 770 0 0 {name=l295 lab=out}
C {devices/lab_pin.sym} 680 830 0 0 {name=l296 lab=vss}
C {devices/lab_pin.sym} 640 800 0 0 {name=l297 lab=merge}
C {devices/lab_pin.sym} 680 800 0 0 {name=l298 lab=vss}
T {16 fins: drives two slicer tails and flop clocks} 690 840 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 400 -400 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 400 -410 0 0 {name=w0 lab=merge}
C {devices/parax_cap.sym} 560 -400 0 0 {name=C2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 560 -410 0 0 {name=w1 lab=nstack0}
C {devices/parax_cap.sym} 720 -400 0 0 {name=C3 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 720 -410 0 0 {name=w2 lab=nstack1}
C {devices/parax_cap.sym} 880 -400 0 0 {name=C4 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 880 -410 0 0 {name=w3 lab=nstack2}
C {devices/parax_cap.sym} 1040 -400 0 0 {name=C5 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1040 -410 0 0 {name=w4 lab=nstack3}
C {devices/parax_cap.sym} 1200 -400 0 0 {name=C6 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1200 -410 0 0 {name=w5 lab=nstack4}
C {devices/parax_cap.sym} 1360 -400 0 0 {name=C7 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1360 -410 0 0 {name=w6 lab=nstack5}
C {devices/parax_cap.sym} 1520 -400 0 0 {name=C8 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1520 -410 0 0 {name=w7 lab=nstack6}
C {devices/parax_cap.sym} 1680 -400 0 0 {name=C9 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1680 -410 0 0 {name=w8 lab=nstack7}
C {devices/parax_cap.sym} 1840 -400 0 0 {name=C10 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1840 -410 0 0 {name=w9 lab=pstack0}
C {devices/parax_cap.sym} 2000 -400 0 0 {name=C11 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2000 -410 0 0 {name=w10 lab=pstack1}
C {devices/parax_cap.sym} 2160 -400 0 0 {name=C12 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2160 -410 0 0 {name=w11 lab=pstack2}
C {devices/parax_cap.sym} 400 -500 0 0 {name=C13 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 400 -510 0 0 {name=w12 lab=pstack3}
C {devices/parax_cap.sym} 560 -500 0 0 {name=C14 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 560 -510 0 0 {name=w13 lab=pstack4}
C {devices/parax_cap.sym} 720 -500 0 0 {name=C15 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 720 -510 0 0 {name=w14 lab=pstack5}
C {devices/parax_cap.sym} 880 -500 0 0 {name=C16 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 880 -510 0 0 {name=w15 lab=pstack6}
C {devices/parax_cap.sym} 1040 -500 0 0 {name=C17 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1040 -510 0 0 {name=w16 lab=pstack7}
C {devices/parax_cap.sym} 1200 -500 0 0 {name=C18 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1200 -510 0 0 {name=w17 lab=selb0}
C {devices/parax_cap.sym} 1360 -500 0 0 {name=C19 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1360 -510 0 0 {name=w18 lab=selb1}
C {devices/parax_cap.sym} 1520 -500 0 0 {name=C20 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1520 -510 0 0 {name=w19 lab=selb2}
C {devices/parax_cap.sym} 1680 -500 0 0 {name=C21 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1680 -510 0 0 {name=w20 lab=selb3}
C {devices/parax_cap.sym} 1840 -500 0 0 {name=C22 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1840 -510 0 0 {name=w21 lab=selb4}
C {devices/parax_cap.sym} 2000 -500 0 0 {name=C23 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2000 -510 0 0 {name=w22 lab=selb5}
C {devices/parax_cap.sym} 2160 -500 0 0 {name=C24 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2160 -510 0 0 {name=w23 lab=selb6}
C {devices/parax_cap.sym} 400 -600 0 0 {name=C25 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 400 -610 0 0 {name=w24 lab=selb7}
