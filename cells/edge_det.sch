v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p0 lab=in}
C {devices/ipin.sym} -200 20 0 0 {name=p1 lab=en}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 80 0 0 {name=p4 lab=vss}
C {devices/nmos4.sym} 0 300 0 0 {name=M1N model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=vss}
T {2 fins: keeps the falling branch close to the rising one} -40 345 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 260 300 0 0 {name=M1P model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 280 270 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 300 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 280 330 0 0 {name=l7 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 280 300 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {2 fins: keeps the falling branch close to the rising one} 220 345 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 520 300 0 0 {name=M2N model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 540 270 0 0 {name=l9 sig_type=std_logic lab=chain1}
C {devices/lab_pin.sym} 500 300 0 0 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 540 330 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {2 fins lvt: delay stage, sets the pulse width} 480 345 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 780 300 0 0 {name=M2P model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 300 0 0 {name=l14 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 800 330 0 0 {name=l15 sig_type=std_logic lab=chain1}
C {devices/lab_pin.sym} 800 300 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {2 fins lvt: delay stage, sets the pulse width} 740 345 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1040 300 0 0 {name=M3N model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l17 sig_type=std_logic lab=chain2}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l18 sig_type=std_logic lab=chain1}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l20 sig_type=std_logic lab=vss}
T {2 fins lvt: delay stage, sets the pulse width} 1000 345 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1300 300 0 0 {name=M3P model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l22 sig_type=std_logic lab=chain1}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l23 sig_type=std_logic lab=chain2}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {2 fins lvt: delay stage, sets the pulse width} 1260 345 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1560 300 0 0 {name=M4N model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l25 sig_type=std_logic lab=chain3}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l26 sig_type=std_logic lab=chain2}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l28 sig_type=std_logic lab=vss}
T {2 fins lvt: delay stage, sets the pulse width} 1520 345 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1820 300 0 0 {name=M4P model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1840 270 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 300 0 0 {name=l30 sig_type=std_logic lab=chain2}
C {devices/lab_pin.sym} 1840 330 0 0 {name=l31 sig_type=std_logic lab=chain3}
C {devices/lab_pin.sym} 1840 300 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {2 fins lvt: delay stage, sets the pulse width} 1780 345 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2080 300 0 0 {name=M5N model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l33 sig_type=std_logic lab=chain4}
C {devices/lab_pin.sym} 2060 300 0 0 {name=l34 sig_type=std_logic lab=chain3}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {2 fins lvt: delay stage, sets the pulse width} 2040 345 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2340 300 0 0 {name=M5P model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2360 270 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 300 0 0 {name=l38 sig_type=std_logic lab=chain3}
C {devices/lab_pin.sym} 2360 330 0 0 {name=l39 sig_type=std_logic lab=chain4}
C {devices/lab_pin.sym} 2360 300 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {2 fins lvt: delay stage, sets the pulse width} 2300 345 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2600 300 0 0 {name=M6N model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2620 270 0 0 {name=l41 sig_type=std_logic lab=chain5}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l42 sig_type=std_logic lab=chain4}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {2 fins lvt: delay stage, sets the pulse width} 2560 345 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 520 0 0 {name=M6P model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 20 490 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 520 0 0 {name=l46 sig_type=std_logic lab=chain4}
C {devices/lab_pin.sym} 20 550 0 0 {name=l47 sig_type=std_logic lab=chain5}
C {devices/lab_pin.sym} 20 520 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {2 fins lvt: delay stage, sets the pulse width} -40 565 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 260 520 0 0 {name=M7N model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 280 490 0 0 {name=l49 sig_type=std_logic lab=chain6}
C {devices/lab_pin.sym} 240 520 0 0 {name=l50 sig_type=std_logic lab=chain5}
C {devices/lab_pin.sym} 280 550 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 520 0 0 {name=l52 sig_type=std_logic lab=vss}
T {2 fins lvt: delay stage, sets the pulse width} 220 565 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 520 520 0 0 {name=M7P model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 540 490 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 520 0 0 {name=l54 sig_type=std_logic lab=chain5}
C {devices/lab_pin.sym} 540 550 0 0 {name=l55 sig_type=std_logic lab=chain6}
C {devices/lab_pin.sym} 540 520 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {2 fins lvt: delay stage, sets the pulse width} 480 565 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 780 520 0 0 {name=M8N model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 800 490 0 0 {name=l57 sig_type=std_logic lab=dlyb}
C {devices/lab_pin.sym} 760 520 0 0 {name=l58 sig_type=std_logic lab=chain6}
C {devices/lab_pin.sym} 800 550 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 520 0 0 {name=l60 sig_type=std_logic lab=vss}
T {2 fins lvt: delay stage, sets the pulse width} 740 565 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1040 520 0 0 {name=M8P model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1060 490 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l62 sig_type=std_logic lab=chain6}
C {devices/lab_pin.sym} 1060 550 0 0 {name=l63 sig_type=std_logic lab=dlyb}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {2 fins lvt: delay stage, sets the pulse width} 1000 565 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1300 520 0 0 {name=M9N model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1320 490 0 0 {name=l65 sig_type=std_logic lab=dly}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l66 sig_type=std_logic lab=dlyb}
C {devices/lab_pin.sym} 1320 550 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 520 0 0 {name=l68 sig_type=std_logic lab=vss}
T {2 fins lvt: delay stage, sets the pulse width} 1260 565 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1560 520 0 0 {name=M9P model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1580 490 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l70 sig_type=std_logic lab=dlyb}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l71 sig_type=std_logic lab=dly}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {2 fins lvt: delay stage, sets the pulse width} 1520 565 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1820 520 0 0 {name=M10A model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1840 490 0 0 {name=l73 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1800 520 0 0 {name=l74 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1840 550 0 0 {name=l75 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 1840 520 0 0 {name=l76 sig_type=std_logic lab=vss}
T {2 fins lvt: XNOR pull-down, three high} 1780 565 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2080 520 0 0 {name=M10B model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2100 490 0 0 {name=l77 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 2060 520 0 0 {name=l78 sig_type=std_logic lab=dlyb}
C {devices/lab_pin.sym} 2100 550 0 0 {name=l79 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 2100 520 0 0 {name=l80 sig_type=std_logic lab=vss}
T {2 fins lvt: XNOR pull-down, three high} 2040 565 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2340 520 0 0 {name=M10C model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2360 490 0 0 {name=l81 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2320 520 0 0 {name=l82 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 2360 550 0 0 {name=l83 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 2360 520 0 0 {name=l84 sig_type=std_logic lab=vss}
T {2 fins lvt: XNOR pull-down, three high} 2300 565 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2600 520 0 0 {name=M10D model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2620 490 0 0 {name=l85 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 2580 520 0 0 {name=l86 sig_type=std_logic lab=dly}
C {devices/lab_pin.sym} 2620 550 0 0 {name=l87 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 2620 520 0 0 {name=l88 sig_type=std_logic lab=vss}
T {2 fins lvt: XNOR pull-down, three high} 2560 565 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 740 0 0 {name=M10E model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 20 710 0 0 {name=l89 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} -20 740 0 0 {name=l90 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 770 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 740 0 0 {name=l92 sig_type=std_logic lab=vss}
T {4 fins: enable footer shared by both branches} -40 785 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 260 740 0 0 {name=M10F model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 280 710 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 740 0 0 {name=l94 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 280 770 0 0 {name=l95 sig_type=std_logic lab=pu1}
C {devices/lab_pin.sym} 280 740 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {4 fins lvt: XNOR pull-up, two high, rises in time at ss} 220 785 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 520 740 0 0 {name=M10G model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 540 710 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 740 0 0 {name=l98 sig_type=std_logic lab=dlyb}
C {devices/lab_pin.sym} 540 770 0 0 {name=l99 sig_type=std_logic lab=pu1}
C {devices/lab_pin.sym} 540 740 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {4 fins lvt: XNOR pull-up, two high, rises in time at ss} 480 785 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 780 740 0 0 {name=M10H model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 800 710 0 0 {name=l101 sig_type=std_logic lab=pu1}
C {devices/lab_pin.sym} 760 740 0 0 {name=l102 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 800 770 0 0 {name=l103 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 800 740 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {4 fins lvt: XNOR pull-up, two high, rises in time at ss} 740 785 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1040 740 0 0 {name=M10I model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1060 710 0 0 {name=l105 sig_type=std_logic lab=pu1}
C {devices/lab_pin.sym} 1020 740 0 0 {name=l106 sig_type=std_logic lab=dly}
C {devices/lab_pin.sym} 1060 770 0 0 {name=l107 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1060 740 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {4 fins lvt: XNOR pull-up, two high, rises in time at ss} 1000 785 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1300 740 0 0 {name=M10J model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1320 710 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 740 0 0 {name=l110 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1320 770 0 0 {name=l111 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1320 740 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {1 fin: holds xn high when en low} 1260 785 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1560 740 0 0 {name=M11N model=nmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 1580 710 0 0 {name=l113 sig_type=std_logic lab=xnb}
C {devices/lab_pin.sym} 1540 740 0 0 {name=l114 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1580 770 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 740 0 0 {name=l116 sig_type=std_logic lab=vss}
T {3 fins: passes the short high time at ss} 1520 785 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1820 740 0 0 {name=M11P model=pmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 1840 710 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 740 0 0 {name=l118 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1840 770 0 0 {name=l119 sig_type=std_logic lab=xnb}
C {devices/lab_pin.sym} 1840 740 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {3 fins: passes the short high time at ss} 1780 785 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2080 740 0 0 {name=M12N model=nmos_rvt w=0 l=20n extra="nfin=5" m=1}
C {devices/lab_pin.sym} 2100 710 0 0 {name=l121 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2060 740 0 0 {name=l122 sig_type=std_logic lab=xnb}
C {devices/lab_pin.sym} 2100 770 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 740 0 0 {name=l124 sig_type=std_logic lab=vss}
T {5 fins: drives eight capture flops} 2040 785 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2340 740 0 0 {name=M12P model=pmos_rvt w=0 l=20n extra="nfin=5" m=1}
C {devices/lab_pin.sym} 2360 710 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 740 0 0 {name=l126 sig_type=std_logic lab=xnb}
C {devices/lab_pin.sym} 2360 770 0 0 {name=l127 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2360 740 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {5 fins: drives eight capture flops} 2300 785 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 3000 0 0 0 {name=CW0 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3000 -10 0 0 {name=l129 sig_type=std_logic lab=chain1}
C {devices/parax_cap.sym} 3120 0 0 0 {name=CW1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3120 -10 0 0 {name=l130 sig_type=std_logic lab=chain2}
C {devices/parax_cap.sym} 3240 0 0 0 {name=CW2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3240 -10 0 0 {name=l131 sig_type=std_logic lab=chain3}
C {devices/parax_cap.sym} 3360 0 0 0 {name=CW3 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3360 -10 0 0 {name=l132 sig_type=std_logic lab=chain4}
C {devices/parax_cap.sym} 3480 0 0 0 {name=CW4 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3480 -10 0 0 {name=l133 sig_type=std_logic lab=chain5}
C {devices/parax_cap.sym} 3600 0 0 0 {name=CW5 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3600 -10 0 0 {name=l134 sig_type=std_logic lab=chain6}
C {devices/parax_cap.sym} 3720 0 0 0 {name=CW6 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3720 -10 0 0 {name=l135 sig_type=std_logic lab=dly}
C {devices/parax_cap.sym} 3840 0 0 0 {name=CW7 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3840 -10 0 0 {name=l136 sig_type=std_logic lab=dlyb}
C {devices/parax_cap.sym} 3000 80 0 0 {name=CW8 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3000 70 0 0 {name=l137 sig_type=std_logic lab=foot}
C {devices/parax_cap.sym} 3120 80 0 0 {name=CW9 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3120 70 0 0 {name=l138 sig_type=std_logic lab=inb}
C {devices/parax_cap.sym} 3240 80 0 0 {name=CW10 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3240 70 0 0 {name=l139 sig_type=std_logic lab=pd1}
C {devices/parax_cap.sym} 3360 80 0 0 {name=CW11 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3360 70 0 0 {name=l140 sig_type=std_logic lab=pd2}
C {devices/parax_cap.sym} 3480 80 0 0 {name=CW12 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3480 70 0 0 {name=l141 sig_type=std_logic lab=pu1}
C {devices/parax_cap.sym} 3600 80 0 0 {name=CW13 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3600 70 0 0 {name=l142 sig_type=std_logic lab=xn}
C {devices/parax_cap.sym} 3720 80 0 0 {name=CW14 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3720 70 0 0 {name=l143 sig_type=std_logic lab=xnb}
