v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p6 lab=in}
C {devices/ipin.sym} -200 20 0 0 {name=p7 lab=vref_edge}
C {devices/ipin.sym} -200 40 0 0 {name=p8 lab=en}
C {devices/opin.sym} -200 60 0 0 {name=p9 lab=out}
C {devices/iopin.sym} -200 80 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -200 100 0 0 {name=p11 lab=vss}
C {devices/res.sym} 0 0 0 0 {name=R1 value="'8000*res_scale'" m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l14 sig_type=std_logic lab=cmln}
T {8k: CML swing near 0.3 V at tt} -40 45 0 0 0.2 0.2 {}
C {devices/res.sym} 120 0 0 0 {name=R2 value="'8000*res_scale'" m=1}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 30 0 0 {name=l18 sig_type=std_logic lab=cmlp}
T {8k: matches R1} 80 45 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 240 0 0 0 {name=M1 model=nmos_slvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l21 sig_type=std_logic lab=cmln}
C {devices/lab_pin.sym} 220 0 0 0 {name=l22 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 260 30 0 0 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 260 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {8 fins: steers the tail on 75 mV} 200 45 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 360 0 0 0 {name=M2 model=nmos_slvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l27 sig_type=std_logic lab=cmlp}
C {devices/lab_pin.sym} 340 0 0 0 {name=l28 sig_type=std_logic lab=vref_edge}
C {devices/lab_pin.sym} 380 30 0 0 {name=l29 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l30 sig_type=std_logic lab=vss}
T {8 fins: matches M1} 320 45 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 480 0 0 0 {name=M3 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l33 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 460 0 0 0 {name=l34 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 500 30 0 0 {name=l35 sig_type=std_logic lab=tail_mid}
C {devices/lab_pin.sym} 500 0 0 0 {name=l36 sig_type=std_logic lab=vss}
T {2 fins stacked: about 30 uA tail} 440 45 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 600 0 0 0 {name=M4 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l39 sig_type=std_logic lab=tail_mid}
C {devices/lab_pin.sym} 580 0 0 0 {name=l40 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 30 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l42 sig_type=std_logic lab=vss}
T {stack with M3} 560 45 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 720 0 0 0 {name=M5 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l45 sig_type=std_logic lab=convp}
C {devices/lab_pin.sym} 700 0 0 0 {name=l46 sig_type=std_logic lab=cmln}
C {devices/lab_pin.sym} 740 30 0 0 {name=l47 sig_type=std_logic lab=conv_tail}
C {devices/lab_pin.sym} 740 0 0 0 {name=l48 sig_type=std_logic lab=vss}
T {2 fins: converter pair} 680 45 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 840 0 0 0 {name=M6 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l51 sig_type=std_logic lab=convn}
C {devices/lab_pin.sym} 820 0 0 0 {name=l52 sig_type=std_logic lab=cmlp}
C {devices/lab_pin.sym} 860 30 0 0 {name=l53 sig_type=std_logic lab=conv_tail}
C {devices/lab_pin.sym} 860 0 0 0 {name=l54 sig_type=std_logic lab=vss}
T {matches M5} 800 45 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 960 0 0 0 {name=M7 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l57 sig_type=std_logic lab=conv_tail}
C {devices/lab_pin.sym} 940 0 0 0 {name=l58 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 980 30 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l60 sig_type=std_logic lab=vss}
T {converter tail} 920 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1080 0 0 0 {name=M8 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l63 sig_type=std_logic lab=convp}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l64 sig_type=std_logic lab=convp}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {2 fins: diode load, stronger than M10 so the pair has no hysteresis} 1040 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1200 0 0 0 {name=M9 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l69 sig_type=std_logic lab=convn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l70 sig_type=std_logic lab=convn}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {matches M8} 1160 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1320 0 0 0 {name=M10 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1340 30 0 0 {name=l75 sig_type=std_logic lab=convp}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l76 sig_type=std_logic lab=convn}
C {devices/lab_pin.sym} 1340 -30 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {1 fin: cross load for gain} 1280 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1440 0 0 0 {name=M11 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l81 sig_type=std_logic lab=convn}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l82 sig_type=std_logic lab=convp}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {matches M10} 1400 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1560 0 0 0 {name=M12 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l87 sig_type=std_logic lab=convp}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l88 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {holds convp high when off} 1520 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1680 0 0 0 {name=M13 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l93 sig_type=std_logic lab=convn}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l94 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {holds convn high when off} 1640 45 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1800 0 0 0 {name=M14 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l99 sig_type=std_logic lab=bufn}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l100 sig_type=std_logic lab=convp}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l102 sig_type=std_logic lab=vss}
T {2 fins} 1760 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1920 0 0 0 {name=M15 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l105 sig_type=std_logic lab=bufn}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l106 sig_type=std_logic lab=convp}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 2040 0 0 0 {name=M16 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2060 -30 0 0 {name=l110 sig_type=std_logic lab=bufp}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l111 sig_type=std_logic lab=convn}
C {devices/lab_pin.sym} 2060 30 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l113 sig_type=std_logic lab=vss}
T {2 fins, matches M14} 2000 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2160 0 0 0 {name=M17 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l116 sig_type=std_logic lab=bufp}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l117 sig_type=std_logic lab=convn}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 2280 0 0 0 {name=M18 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2300 -30 0 0 {name=l121 sig_type=std_logic lab=bufp}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l122 sig_type=std_logic lab=bufn}
C {devices/lab_pin.sym} 2300 30 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 0 0 0 {name=l124 sig_type=std_logic lab=vss}
T {1 fin: aligns bufn and bufp} 2240 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2400 0 0 0 {name=M19 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l127 sig_type=std_logic lab=bufp}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l128 sig_type=std_logic lab=bufn}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 2520 0 0 0 {name=M20 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2540 -30 0 0 {name=l132 sig_type=std_logic lab=bufn}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l133 sig_type=std_logic lab=bufp}
C {devices/lab_pin.sym} 2540 30 0 0 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l135 sig_type=std_logic lab=vss}
T {1 fin: aligns bufn and bufp} 2480 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2640 0 0 0 {name=M21 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2660 30 0 0 {name=l138 sig_type=std_logic lab=bufn}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l139 sig_type=std_logic lab=bufp}
C {devices/lab_pin.sym} 2660 -30 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2660 0 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 2760 0 0 0 {name=M22 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2780 -30 0 0 {name=l143 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2740 0 0 0 {name=l144 sig_type=std_logic lab=bufn}
C {devices/lab_pin.sym} 2780 30 0 0 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l146 sig_type=std_logic lab=vss}
T {2 fins: drives the detector} 2720 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2880 0 0 0 {name=M23 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2900 30 0 0 {name=l149 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l150 sig_type=std_logic lab=bufn}
C {devices/lab_pin.sym} 2900 -30 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2900 0 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 3000 0 0 0 {name=M24 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l154 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l155 sig_type=std_logic lab=bufp}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l156 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l157 sig_type=std_logic lab=vss}
T {dummy: equal load on bufp} 2960 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3120 0 0 0 {name=M25 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 3140 30 0 0 {name=l160 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 3100 0 0 0 {name=l161 sig_type=std_logic lab=bufp}
C {devices/lab_pin.sym} 3140 -30 0 0 {name=l162 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3140 0 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {devices/parax_cap.sym} 3240 0 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3240 -10 0 0 {name=l165 sig_type=std_logic lab=bufn}
C {devices/parax_cap.sym} 3360 0 0 0 {name=C2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3360 -10 0 0 {name=l167 sig_type=std_logic lab=bufp}
C {devices/parax_cap.sym} 3480 0 0 0 {name=C3 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3480 -10 0 0 {name=l169 sig_type=std_logic lab=cmln}
C {devices/parax_cap.sym} 3600 0 0 0 {name=C4 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3600 -10 0 0 {name=l171 sig_type=std_logic lab=cmlp}
C {devices/parax_cap.sym} 3720 0 0 0 {name=C5 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3720 -10 0 0 {name=l173 sig_type=std_logic lab=conv_tail}
C {devices/parax_cap.sym} 3840 0 0 0 {name=C6 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3840 -10 0 0 {name=l175 sig_type=std_logic lab=convn}
C {devices/parax_cap.sym} 3960 0 0 0 {name=C7 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3960 -10 0 0 {name=l177 sig_type=std_logic lab=convp}
C {devices/parax_cap.sym} 4080 0 0 0 {name=C8 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 4080 -10 0 0 {name=l179 sig_type=std_logic lab=dummy}
C {devices/parax_cap.sym} 4200 0 0 0 {name=C9 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 4200 -10 0 0 {name=l181 sig_type=std_logic lab=tail}
C {devices/parax_cap.sym} 4320 0 0 0 {name=C10 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 4320 -10 0 0 {name=l183 sig_type=std_logic lab=tail_mid}
