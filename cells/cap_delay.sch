v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 0 40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=vss}
C {devices/pmos4.sym} 400 0 0 0 {name=M1 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l2 lab=pstack}
C {devices/lab_pin.sym} 380 0 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 lab=vdd}
T {16 fins: same as a mux branch} 430 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 660 0 0 0 {name=M2 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l7 lab=pstack}
C {devices/lab_pin.sym} 680 30 0 0 {name=l8 lab=merge}
C {devices/lab_pin.sym} 640 0 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=vdd}
T {16 fins: replica select device, always on} 690 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 920 0 0 0 {name=M3 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 940 -30 0 0 {name=l13 lab=merge}
C {devices/lab_pin.sym} 940 30 0 0 {name=l14 lab=nstack}
C {devices/lab_pin.sym} 900 0 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 940 0 0 0 {name=l16 lab=vss}
T {16 fins: replica select device, always on} 950 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1180 0 0 0 {name=M4 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l19 lab=nstack}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l21 lab=in}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l22 lab=vss}
T {16 fins: same as a mux branch} 1210 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1440 0 0 0 {name=M5 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l26 lab=merge}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 lab=vdd}
T {16 fins: off dummy, loads merge like an idle mux branch} 1470 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1700 0 0 0 {name=M6 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l31 lab=merge}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l34 lab=vss}
T {16 fins: off dummy, loads merge like an idle mux branch} 1730 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1960 0 0 0 {name=M7 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1980 -30 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1980 30 0 0 {name=l38 lab=merge}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l40 lab=vdd}
T {16 fins: off dummy, loads merge like an idle mux branch} 1990 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2220 0 0 0 {name=M8 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 2240 -30 0 0 {name=l43 lab=merge}
C {devices/lab_pin.sym} 2240 30 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 2200 0 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 2240 0 0 0 {name=l46 lab=vss}
T {16 fins: off dummy, loads merge like an idle mux branch} 2250 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2480 0 0 0 {name=M9 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l50 lab=merge}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l52 lab=vdd}
T {16 fins: off dummy, loads merge like an idle mux branch} 2510 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2740 0 0 0 {name=M10 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 2760 -30 0 0 {name=l55 lab=merge}
C {devices/lab_pin.sym} 2760 30 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2760 0 0 0 {name=l58 lab=vss}
T {16 fins: off dummy, loads merge like an idle mux branch} 2770 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3000 0 0 0 {name=M11 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l62 lab=merge}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l64 lab=vdd}
T {16 fins: off dummy, loads merge like an idle mux branch} 3030 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3260 0 0 0 {name=M12 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 3280 -30 0 0 {name=l67 lab=merge}
C {devices/lab_pin.sym} 3280 30 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 3240 0 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l70 lab=vss}
T {16 fins: off dummy, loads merge like an idle mux branch} 3290 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 400 200 0 0 {name=M13 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 420 170 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 420 230 0 0 {name=l74 lab=merge}
C {devices/lab_pin.sym} 380 200 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 420 200 0 0 {name=l76 lab=vdd}
T {16 fins: off dummy, loads merge like an idle mux branch} 430 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 660 200 0 0 {name=M14 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 680 170 0 0 {name=l79 lab=merge}
C {devices/lab_pin.sym} 680 230 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 640 200 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 680 200 0 0 {name=l82 lab=vss}
T {16 fins: off dummy, loads merge like an idle mux branch} 690 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 920 200 0 0 {name=M15 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 940 170 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 940 230 0 0 {name=l86 lab=merge}
C {devices/lab_pin.sym} 900 200 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 940 200 0 0 {name=l88 lab=vdd}
T {16 fins: off dummy, loads merge like an idle mux branch} 950 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1180 200 0 0 {name=M16 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l91 lab=merge}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l94 lab=vss}
T {16 fins: off dummy, loads merge like an idle mux branch} 1210 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1440 200 0 0 {name=M17 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l98 lab=merge}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l100 lab=vdd}
T {16 fins: off dummy, loads merge like an idle mux branch} 1470 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1700 200 0 0 {name=M18 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l103 lab=merge}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l106 lab=vss}
T {16 fins: off dummy, loads merge like an idle mux branch} 1730 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1960 200 0 0 {name=M19 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1980 170 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1980 230 0 0 {name=l110 lab=mux_out}
C {devices/lab_pin.sym} 1940 200 0 0 {name=l111 lab=merge}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l112 lab=vdd}
T {16 fins: same as the mux output inverter} 1990 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2220 200 0 0 {name=M20 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 2240 170 0 0 {name=l115 lab=mux_out}
C {devices/lab_pin.sym} 2240 230 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 2200 200 0 0 {name=l117 lab=merge}
C {devices/lab_pin.sym} 2240 200 0 0 {name=l118 lab=vss}
T {16 fins: same as the mux output inverter} 2250 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2480 200 0 0 {name=M21 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 2500 170 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 2500 230 0 0 {name=l122 lab=chain_p0}
C {devices/lab_pin.sym} 2460 200 0 0 {name=l123 lab=mux_out}
C {devices/lab_pin.sym} 2500 200 0 0 {name=l124 lab=vdd}
T {16 fins: 16 fins for matching, stacked to halve the energy per ps} 2510 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2740 200 0 0 {name=M22 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 2760 170 0 0 {name=l127 lab=chain_p0}
C {devices/lab_pin.sym} 2760 230 0 0 {name=l128 lab=chain1}
C {devices/lab_pin.sym} 2720 200 0 0 {name=l129 lab=mux_out}
C {devices/lab_pin.sym} 2760 200 0 0 {name=l130 lab=vdd}
T {16 fins: 16 fins for matching, stacked to halve the energy per ps} 2770 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3000 200 0 0 {name=M23 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 3020 170 0 0 {name=l133 lab=chain1}
C {devices/lab_pin.sym} 3020 230 0 0 {name=l134 lab=chain_n0}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l135 lab=mux_out}
C {devices/lab_pin.sym} 3020 200 0 0 {name=l136 lab=vss}
T {16 fins: 16 fins for matching, stacked to halve the energy per ps} 3030 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3260 200 0 0 {name=M24 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 3280 170 0 0 {name=l139 lab=chain_n0}
C {devices/lab_pin.sym} 3280 230 0 0 {name=l140 lab=vss}
C {devices/lab_pin.sym} 3240 200 0 0 {name=l141 lab=mux_out}
C {devices/lab_pin.sym} 3280 200 0 0 {name=l142 lab=vss}
T {16 fins: 16 fins for matching, stacked to halve the energy per ps} 3290 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 400 400 0 0 {name=M25 model=nmos_rvt w=0 l=20n extra="nfin=16" m=2}
C {devices/lab_pin.sym} 420 370 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 420 430 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 380 400 0 0 {name=l147 lab=chain1}
C {devices/lab_pin.sym} 420 400 0 0 {name=l148 lab=vss}
T {16 fins: delay trim load, m sets the step} 430 440 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 660 400 0 0 {name=M26 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 680 370 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 680 430 0 0 {name=l152 lab=chain_p1}
C {devices/lab_pin.sym} 640 400 0 0 {name=l153 lab=chain1}
C {devices/lab_pin.sym} 680 400 0 0 {name=l154 lab=vdd}
T {16 fins: 16 fins for matching, stacked to halve the energy per ps} 690 440 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 920 400 0 0 {name=M27 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 940 370 0 0 {name=l157 lab=chain_p1}
C {devices/lab_pin.sym} 940 430 0 0 {name=l158 lab=chain2}
C {devices/lab_pin.sym} 900 400 0 0 {name=l159 lab=chain1}
C {devices/lab_pin.sym} 940 400 0 0 {name=l160 lab=vdd}
T {16 fins: 16 fins for matching, stacked to halve the energy per ps} 950 440 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1180 400 0 0 {name=M28 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l163 lab=chain2}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l164 lab=chain_n1}
C {devices/lab_pin.sym} 1160 400 0 0 {name=l165 lab=chain1}
C {devices/lab_pin.sym} 1200 400 0 0 {name=l166 lab=vss}
T {16 fins: 16 fins for matching, stacked to halve the energy per ps} 1210 440 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1440 400 0 0 {name=M29 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1460 370 0 0 {name=l169 lab=chain_n1}
C {devices/lab_pin.sym} 1460 430 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l171 lab=chain1}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l172 lab=vss}
T {16 fins: 16 fins for matching, stacked to halve the energy per ps} 1470 440 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1700 400 0 0 {name=M30 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 1720 430 0 0 {name=l176 lab=chain_p2}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l177 lab=chain2}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l178 lab=vdd}
T {16 fins: 16 fins for matching, stacked to halve the energy per ps} 1730 440 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1960 400 0 0 {name=M31 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 1980 370 0 0 {name=l181 lab=chain_p2}
C {devices/lab_pin.sym} 1980 430 0 0 {name=l182 lab=chain3}
C {devices/lab_pin.sym} 1940 400 0 0 {name=l183 lab=chain2}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l184 lab=vdd}
T {16 fins: 16 fins for matching, stacked to halve the energy per ps} 1990 440 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2220 400 0 0 {name=M32 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 2240 370 0 0 {name=l187 lab=chain3}
C {devices/lab_pin.sym} 2240 430 0 0 {name=l188 lab=chain_n2}
C {devices/lab_pin.sym} 2200 400 0 0 {name=l189 lab=chain2}
C {devices/lab_pin.sym} 2240 400 0 0 {name=l190 lab=vss}
T {16 fins: 16 fins for matching, stacked to halve the energy per ps} 2250 440 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2480 400 0 0 {name=M33 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 2500 370 0 0 {name=l193 lab=chain_n2}
C {devices/lab_pin.sym} 2500 430 0 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 2460 400 0 0 {name=l195 lab=chain2}
C {devices/lab_pin.sym} 2500 400 0 0 {name=l196 lab=vss}
T {16 fins: 16 fins for matching, stacked to halve the energy per ps} 2510 440 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2740 400 0 0 {name=M34 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 2760 370 0 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 2760 430 0 0 {name=l200 lab=out}
C {devices/lab_pin.sym} 2720 400 0 0 {name=l201 lab=chain3}
C {devices/lab_pin.sym} 2760 400 0 0 {name=l202 lab=vdd}
T {4 fins: drives one capture flop clock} 2770 440 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3000 400 0 0 {name=M35 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 3020 370 0 0 {name=l205 lab=out}
C {devices/lab_pin.sym} 3020 430 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l207 lab=chain3}
C {devices/lab_pin.sym} 3020 400 0 0 {name=l208 lab=vss}
T {4 fins: drives one capture flop clock} 3030 440 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 400 -400 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 400 -410 0 0 {name=w0 lab=chain1}
C {devices/parax_cap.sym} 560 -400 0 0 {name=C2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 560 -410 0 0 {name=w1 lab=chain2}
C {devices/parax_cap.sym} 720 -400 0 0 {name=C3 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 720 -410 0 0 {name=w2 lab=chain3}
C {devices/parax_cap.sym} 880 -400 0 0 {name=C4 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 880 -410 0 0 {name=w3 lab=chain_n0}
C {devices/parax_cap.sym} 1040 -400 0 0 {name=C5 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1040 -410 0 0 {name=w4 lab=chain_n1}
C {devices/parax_cap.sym} 1200 -400 0 0 {name=C6 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1200 -410 0 0 {name=w5 lab=chain_n2}
C {devices/parax_cap.sym} 1360 -400 0 0 {name=C7 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1360 -410 0 0 {name=w6 lab=chain_p0}
C {devices/parax_cap.sym} 1520 -400 0 0 {name=C8 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1520 -410 0 0 {name=w7 lab=chain_p1}
C {devices/parax_cap.sym} 1680 -400 0 0 {name=C9 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1680 -410 0 0 {name=w8 lab=chain_p2}
C {devices/parax_cap.sym} 1840 -400 0 0 {name=C10 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1840 -410 0 0 {name=w9 lab=merge}
C {devices/parax_cap.sym} 2000 -400 0 0 {name=C11 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2000 -410 0 0 {name=w10 lab=mux_out}
C {devices/parax_cap.sym} 2160 -400 0 0 {name=C12 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2160 -410 0 0 {name=w11 lab=nstack}
C {devices/parax_cap.sym} 400 -500 0 0 {name=C13 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 400 -510 0 0 {name=w12 lab=pstack}
