v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p6 lab=in}
C {devices/ipin.sym} -200 20 0 0 {name=p7 lab=cal}
C {devices/ipin.sym} -200 40 0 0 {name=p8 lab=ph_cal}
C {devices/ipin.sym} -200 60 0 0 {name=p9 lab=det_code0}
C {devices/ipin.sym} -200 80 0 0 {name=p10 lab=det_code1}
C {devices/ipin.sym} -200 100 0 0 {name=p11 lab=det_code2}
C {devices/ipin.sym} -200 120 0 0 {name=p12 lab=det_code3}
C {devices/ipin.sym} -200 140 0 0 {name=p13 lab=en}
C {devices/opin.sym} -200 160 0 0 {name=p14 lab=out}
C {devices/iopin.sym} -200 180 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -200 200 0 0 {name=p16 lab=vss}
C {devices/nmos4.sym} 0 0 0 0 {name=MA1 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l18 sig_type=std_logic lab=pcal_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l19 sig_type=std_logic lab=ph_cal}
C {devices/lab_pin.sym} 20 30 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l21 sig_type=std_logic lab=vss}
T {copy of the amplifier output stage} -40 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 120 0 0 0 {name=MA2 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 140 30 0 0 {name=l24 sig_type=std_logic lab=pcal_b}
C {devices/lab_pin.sym} 100 0 0 0 {name=l25 sig_type=std_logic lab=ph_cal}
C {devices/lab_pin.sym} 140 -30 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 0 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 240 0 0 0 {name=MA3 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l29 sig_type=std_logic lab=pcal}
C {devices/lab_pin.sym} 220 0 0 0 {name=l30 sig_type=std_logic lab=pcal_b}
C {devices/lab_pin.sym} 260 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 360 0 0 0 {name=MA4 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 380 30 0 0 {name=l34 sig_type=std_logic lab=pcal}
C {devices/lab_pin.sym} 340 0 0 0 {name=l35 sig_type=std_logic lab=pcal_b}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 480 0 0 0 {name=MS1 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l39 sig_type=std_logic lab=cal_b}
C {devices/lab_pin.sym} 460 0 0 0 {name=l40 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 500 30 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 600 0 0 0 {name=MS2 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l44 sig_type=std_logic lab=cal_b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l45 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 720 0 0 0 {name=MT1 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l49 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 700 0 0 0 {name=l50 sig_type=std_logic lab=cal_b}
C {devices/lab_pin.sym} 740 30 0 0 {name=l51 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 740 0 0 0 {name=l52 sig_type=std_logic lab=vss}
T {2 fins: select switch} 680 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 840 0 0 0 {name=MT2 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 860 30 0 0 {name=l55 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 820 0 0 0 {name=l56 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l57 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 860 0 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 960 0 0 0 {name=MT3 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l60 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 940 0 0 0 {name=l61 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 980 30 0 0 {name=l62 sig_type=std_logic lab=pcal}
C {devices/lab_pin.sym} 980 0 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 1080 0 0 0 {name=MT4 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l65 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l66 sig_type=std_logic lab=cal_b}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l67 sig_type=std_logic lab=pcal}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 1200 0 0 0 {name=MP1 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l70 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l71 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 1320 0 0 0 {name=MP2 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1340 30 0 0 {name=l75 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l76 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1340 -30 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 1440 0 0 0 {name=MP3 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l80 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l81 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l83 sig_type=std_logic lab=vss}
T {splitter} 1400 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1560 0 0 0 {name=MP4 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l86 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l87 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 1680 0 0 0 {name=MP7 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l91 sig_type=std_logic lab=sel_pass}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l93 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l94 sig_type=std_logic lab=vss}
T {pass gate held on, 1 fin n and 2 fins p: matches the extra inverter of the true side at every corner} 1640 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1800 0 0 0 {name=MP8 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l97 sig_type=std_logic lab=sel_pass}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l99 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 1920 0 0 0 {name=MP5 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l102 sig_type=std_logic lab=early_b}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l103 sig_type=std_logic lab=sel_pass}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 2040 0 0 0 {name=MP6 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2060 30 0 0 {name=l107 sig_type=std_logic lab=early_b}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l108 sig_type=std_logic lab=sel_pass}
C {devices/lab_pin.sym} 2060 -30 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 2160 0 0 0 {name=MD1 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l112 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l113 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l115 sig_type=std_logic lab=vss}
T {2 fins: drives the trim node} 2120 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2280 0 0 0 {name=MD2 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2300 30 0 0 {name=l118 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l119 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 2300 -30 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2300 0 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 2400 0 0 0 {name=MD3 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l123 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l124 sig_type=std_logic lab=early_b}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 2520 0 0 0 {name=MD4 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 2540 30 0 0 {name=l128 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l129 sig_type=std_logic lab=early_b}
C {devices/lab_pin.sym} 2540 -30 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 2640 0 0 0 {name=MW1 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2660 -30 0 0 {name=l133 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l134 sig_type=std_logic lab=det_code0}
C {devices/lab_pin.sym} 2660 30 0 0 {name=l135 sig_type=std_logic lab=load0}
C {devices/lab_pin.sym} 2660 0 0 0 {name=l136 sig_type=std_logic lab=vss}
T {1 fin: switch of the least bit} 2600 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2760 0 0 0 {name=MW2 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2780 30 0 0 {name=l139 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 2740 0 0 0 {name=l140 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 2780 -30 0 0 {name=l141 sig_type=std_logic lab=load0}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 2880 0 0 0 {name=MW3 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2900 -30 0 0 {name=l144 sig_type=std_logic lab=load0}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l145 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 2900 30 0 0 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2900 0 0 0 {name=l147 sig_type=std_logic lab=vss}
C {devices/nmos4.sym} 3000 0 0 0 {name=MW4 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l149 sig_type=std_logic lab=dummy0}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l150 sig_type=std_logic lab=load0}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l152 sig_type=std_logic lab=vss}
T {2 fins: load of the least bit} 2960 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3120 0 0 0 {name=MW5 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 3140 30 0 0 {name=l155 sig_type=std_logic lab=dummy0}
C {devices/lab_pin.sym} 3100 0 0 0 {name=l156 sig_type=std_logic lab=load0}
C {devices/lab_pin.sym} 3140 -30 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3140 0 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 3240 0 0 0 {name=MW6 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 3260 -30 0 0 {name=l160 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l161 sig_type=std_logic lab=det_code0}
C {devices/lab_pin.sym} 3260 30 0 0 {name=l162 sig_type=std_logic lab=load0_b}
C {devices/lab_pin.sym} 3260 0 0 0 {name=l163 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 3360 0 0 0 {name=MW7 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 3380 30 0 0 {name=l165 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 3340 0 0 0 {name=l166 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 3380 -30 0 0 {name=l167 sig_type=std_logic lab=load0_b}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 3480 0 0 0 {name=MW8 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 3500 -30 0 0 {name=l170 sig_type=std_logic lab=load0_b}
C {devices/lab_pin.sym} 3460 0 0 0 {name=l171 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 3500 30 0 0 {name=l172 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3500 0 0 0 {name=l173 sig_type=std_logic lab=vss}
C {devices/nmos4.sym} 3600 0 0 0 {name=MW9 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l175 sig_type=std_logic lab=dummy0_b}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l176 sig_type=std_logic lab=load0_b}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l177 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l178 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 3720 0 0 0 {name=MW10 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 3740 30 0 0 {name=l180 sig_type=std_logic lab=dummy0_b}
C {devices/lab_pin.sym} 3700 0 0 0 {name=l181 sig_type=std_logic lab=load0_b}
C {devices/lab_pin.sym} 3740 -30 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3740 0 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 3840 0 0 0 {name=MC1 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 3860 -30 0 0 {name=l185 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 3820 0 0 0 {name=l186 sig_type=std_logic lab=det_code0}
C {devices/lab_pin.sym} 3860 30 0 0 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3860 0 0 0 {name=l188 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 3960 0 0 0 {name=MC2 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 3980 30 0 0 {name=l190 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 3940 0 0 0 {name=l191 sig_type=std_logic lab=det_code0}
C {devices/lab_pin.sym} 3980 -30 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 4080 0 0 0 {name=MW11 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 4100 -30 0 0 {name=l195 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 4060 0 0 0 {name=l196 sig_type=std_logic lab=det_code1}
C {devices/lab_pin.sym} 4100 30 0 0 {name=l197 sig_type=std_logic lab=load1}
C {devices/lab_pin.sym} 4100 0 0 0 {name=l198 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 4200 0 0 0 {name=MW12 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 4220 30 0 0 {name=l200 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l201 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l202 sig_type=std_logic lab=load1}
C {devices/lab_pin.sym} 4220 0 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 4320 0 0 0 {name=MW13 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 4340 -30 0 0 {name=l205 sig_type=std_logic lab=load1}
C {devices/lab_pin.sym} 4300 0 0 0 {name=l206 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 4340 30 0 0 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4340 0 0 0 {name=l208 sig_type=std_logic lab=vss}
C {devices/nmos4.sym} 4440 0 0 0 {name=MW14 model=nmos_slvt w=0 l=20n extra="nfin=5" m=1}
C {devices/lab_pin.sym} 4460 -30 0 0 {name=l210 sig_type=std_logic lab=dummy1}
C {devices/lab_pin.sym} 4420 0 0 0 {name=l211 sig_type=std_logic lab=load1}
C {devices/lab_pin.sym} 4460 30 0 0 {name=l212 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4460 0 0 0 {name=l213 sig_type=std_logic lab=vss}
T {5 fins: weights rise past two because a wide switch loses some of its load} 4400 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4560 0 0 0 {name=MW15 model=pmos_slvt w=0 l=20n extra="nfin=5" m=1}
C {devices/lab_pin.sym} 4580 30 0 0 {name=l216 sig_type=std_logic lab=dummy1}
C {devices/lab_pin.sym} 4540 0 0 0 {name=l217 sig_type=std_logic lab=load1}
C {devices/lab_pin.sym} 4580 -30 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 4680 0 0 0 {name=MW16 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 4700 -30 0 0 {name=l221 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 4660 0 0 0 {name=l222 sig_type=std_logic lab=det_code1}
C {devices/lab_pin.sym} 4700 30 0 0 {name=l223 sig_type=std_logic lab=load1_b}
C {devices/lab_pin.sym} 4700 0 0 0 {name=l224 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 4800 0 0 0 {name=MW17 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 4820 30 0 0 {name=l226 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l227 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 4820 -30 0 0 {name=l228 sig_type=std_logic lab=load1_b}
C {devices/lab_pin.sym} 4820 0 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 4920 0 0 0 {name=MW18 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 4940 -30 0 0 {name=l231 sig_type=std_logic lab=load1_b}
C {devices/lab_pin.sym} 4900 0 0 0 {name=l232 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 4940 30 0 0 {name=l233 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4940 0 0 0 {name=l234 sig_type=std_logic lab=vss}
C {devices/nmos4.sym} 5040 0 0 0 {name=MW19 model=nmos_slvt w=0 l=20n extra="nfin=5" m=1}
C {devices/lab_pin.sym} 5060 -30 0 0 {name=l236 sig_type=std_logic lab=dummy1_b}
C {devices/lab_pin.sym} 5020 0 0 0 {name=l237 sig_type=std_logic lab=load1_b}
C {devices/lab_pin.sym} 5060 30 0 0 {name=l238 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5060 0 0 0 {name=l239 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 5160 0 0 0 {name=MW20 model=pmos_slvt w=0 l=20n extra="nfin=5" m=1}
C {devices/lab_pin.sym} 5180 30 0 0 {name=l241 sig_type=std_logic lab=dummy1_b}
C {devices/lab_pin.sym} 5140 0 0 0 {name=l242 sig_type=std_logic lab=load1_b}
C {devices/lab_pin.sym} 5180 -30 0 0 {name=l243 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5180 0 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 5280 0 0 0 {name=MC3 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 5300 -30 0 0 {name=l246 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 5260 0 0 0 {name=l247 sig_type=std_logic lab=det_code1}
C {devices/lab_pin.sym} 5300 30 0 0 {name=l248 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5300 0 0 0 {name=l249 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 5400 0 0 0 {name=MC4 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 5420 30 0 0 {name=l251 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 5380 0 0 0 {name=l252 sig_type=std_logic lab=det_code1}
C {devices/lab_pin.sym} 5420 -30 0 0 {name=l253 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5420 0 0 0 {name=l254 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 5520 0 0 0 {name=MW21 model=nmos_slvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 5540 -30 0 0 {name=l256 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 5500 0 0 0 {name=l257 sig_type=std_logic lab=det_code2}
C {devices/lab_pin.sym} 5540 30 0 0 {name=l258 sig_type=std_logic lab=load2}
C {devices/lab_pin.sym} 5540 0 0 0 {name=l259 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 5640 0 0 0 {name=MW22 model=pmos_slvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 5660 30 0 0 {name=l261 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 5620 0 0 0 {name=l262 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 5660 -30 0 0 {name=l263 sig_type=std_logic lab=load2}
C {devices/lab_pin.sym} 5660 0 0 0 {name=l264 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 5760 0 0 0 {name=MW23 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 5780 -30 0 0 {name=l266 sig_type=std_logic lab=load2}
C {devices/lab_pin.sym} 5740 0 0 0 {name=l267 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 5780 30 0 0 {name=l268 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5780 0 0 0 {name=l269 sig_type=std_logic lab=vss}
C {devices/nmos4.sym} 5880 0 0 0 {name=MW24 model=nmos_slvt w=0 l=20n extra="nfin=10" m=1}
C {devices/lab_pin.sym} 5900 -30 0 0 {name=l271 sig_type=std_logic lab=dummy2}
C {devices/lab_pin.sym} 5860 0 0 0 {name=l272 sig_type=std_logic lab=load2}
C {devices/lab_pin.sym} 5900 30 0 0 {name=l273 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5900 0 0 0 {name=l274 sig_type=std_logic lab=vss}
T {10 fins} 5840 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 6000 0 0 0 {name=MW25 model=pmos_slvt w=0 l=20n extra="nfin=10" m=1}
C {devices/lab_pin.sym} 6020 30 0 0 {name=l277 sig_type=std_logic lab=dummy2}
C {devices/lab_pin.sym} 5980 0 0 0 {name=l278 sig_type=std_logic lab=load2}
C {devices/lab_pin.sym} 6020 -30 0 0 {name=l279 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6020 0 0 0 {name=l280 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 6120 0 0 0 {name=MW26 model=nmos_slvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 6140 -30 0 0 {name=l282 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 6100 0 0 0 {name=l283 sig_type=std_logic lab=det_code2}
C {devices/lab_pin.sym} 6140 30 0 0 {name=l284 sig_type=std_logic lab=load2_b}
C {devices/lab_pin.sym} 6140 0 0 0 {name=l285 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 6240 0 0 0 {name=MW27 model=pmos_slvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 6260 30 0 0 {name=l287 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 6220 0 0 0 {name=l288 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 6260 -30 0 0 {name=l289 sig_type=std_logic lab=load2_b}
C {devices/lab_pin.sym} 6260 0 0 0 {name=l290 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 6360 0 0 0 {name=MW28 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 6380 -30 0 0 {name=l292 sig_type=std_logic lab=load2_b}
C {devices/lab_pin.sym} 6340 0 0 0 {name=l293 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 6380 30 0 0 {name=l294 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6380 0 0 0 {name=l295 sig_type=std_logic lab=vss}
C {devices/nmos4.sym} 6480 0 0 0 {name=MW29 model=nmos_slvt w=0 l=20n extra="nfin=10" m=1}
C {devices/lab_pin.sym} 6500 -30 0 0 {name=l297 sig_type=std_logic lab=dummy2_b}
C {devices/lab_pin.sym} 6460 0 0 0 {name=l298 sig_type=std_logic lab=load2_b}
C {devices/lab_pin.sym} 6500 30 0 0 {name=l299 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6500 0 0 0 {name=l300 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 6600 0 0 0 {name=MW30 model=pmos_slvt w=0 l=20n extra="nfin=10" m=1}
C {devices/lab_pin.sym} 6620 30 0 0 {name=l302 sig_type=std_logic lab=dummy2_b}
C {devices/lab_pin.sym} 6580 0 0 0 {name=l303 sig_type=std_logic lab=load2_b}
C {devices/lab_pin.sym} 6620 -30 0 0 {name=l304 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6620 0 0 0 {name=l305 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 6720 0 0 0 {name=MC5 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 6740 -30 0 0 {name=l307 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 6700 0 0 0 {name=l308 sig_type=std_logic lab=det_code2}
C {devices/lab_pin.sym} 6740 30 0 0 {name=l309 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6740 0 0 0 {name=l310 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 6840 0 0 0 {name=MC6 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 6860 30 0 0 {name=l312 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 6820 0 0 0 {name=l313 sig_type=std_logic lab=det_code2}
C {devices/lab_pin.sym} 6860 -30 0 0 {name=l314 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6860 0 0 0 {name=l315 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 6960 0 0 0 {name=MW31 model=nmos_slvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 6980 -30 0 0 {name=l317 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 6940 0 0 0 {name=l318 sig_type=std_logic lab=det_code3}
C {devices/lab_pin.sym} 6980 30 0 0 {name=l319 sig_type=std_logic lab=load3}
C {devices/lab_pin.sym} 6980 0 0 0 {name=l320 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 7080 0 0 0 {name=MW32 model=pmos_slvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 7100 30 0 0 {name=l322 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 7060 0 0 0 {name=l323 sig_type=std_logic lab=code3_b}
C {devices/lab_pin.sym} 7100 -30 0 0 {name=l324 sig_type=std_logic lab=load3}
C {devices/lab_pin.sym} 7100 0 0 0 {name=l325 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 7200 0 0 0 {name=MW33 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 7220 -30 0 0 {name=l327 sig_type=std_logic lab=load3}
C {devices/lab_pin.sym} 7180 0 0 0 {name=l328 sig_type=std_logic lab=code3_b}
C {devices/lab_pin.sym} 7220 30 0 0 {name=l329 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7220 0 0 0 {name=l330 sig_type=std_logic lab=vss}
C {devices/nmos4.sym} 7320 0 0 0 {name=MW34 model=nmos_slvt w=0 l=20n extra="nfin=20" m=1}
C {devices/lab_pin.sym} 7340 -30 0 0 {name=l332 sig_type=std_logic lab=dummy3}
C {devices/lab_pin.sym} 7300 0 0 0 {name=l333 sig_type=std_logic lab=load3}
C {devices/lab_pin.sym} 7340 30 0 0 {name=l334 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7340 0 0 0 {name=l335 sig_type=std_logic lab=vss}
T {20 fins} 7280 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 7440 0 0 0 {name=MW35 model=pmos_slvt w=0 l=20n extra="nfin=20" m=1}
C {devices/lab_pin.sym} 7460 30 0 0 {name=l338 sig_type=std_logic lab=dummy3}
C {devices/lab_pin.sym} 7420 0 0 0 {name=l339 sig_type=std_logic lab=load3}
C {devices/lab_pin.sym} 7460 -30 0 0 {name=l340 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7460 0 0 0 {name=l341 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 7560 0 0 0 {name=MW36 model=nmos_slvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 7580 -30 0 0 {name=l343 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 7540 0 0 0 {name=l344 sig_type=std_logic lab=det_code3}
C {devices/lab_pin.sym} 7580 30 0 0 {name=l345 sig_type=std_logic lab=load3_b}
C {devices/lab_pin.sym} 7580 0 0 0 {name=l346 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 7680 0 0 0 {name=MW37 model=pmos_slvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 7700 30 0 0 {name=l348 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 7660 0 0 0 {name=l349 sig_type=std_logic lab=code3_b}
C {devices/lab_pin.sym} 7700 -30 0 0 {name=l350 sig_type=std_logic lab=load3_b}
C {devices/lab_pin.sym} 7700 0 0 0 {name=l351 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 7800 0 0 0 {name=MW38 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 7820 -30 0 0 {name=l353 sig_type=std_logic lab=load3_b}
C {devices/lab_pin.sym} 7780 0 0 0 {name=l354 sig_type=std_logic lab=code3_b}
C {devices/lab_pin.sym} 7820 30 0 0 {name=l355 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7820 0 0 0 {name=l356 sig_type=std_logic lab=vss}
C {devices/nmos4.sym} 7920 0 0 0 {name=MW39 model=nmos_slvt w=0 l=20n extra="nfin=20" m=1}
C {devices/lab_pin.sym} 7940 -30 0 0 {name=l358 sig_type=std_logic lab=dummy3_b}
C {devices/lab_pin.sym} 7900 0 0 0 {name=l359 sig_type=std_logic lab=load3_b}
C {devices/lab_pin.sym} 7940 30 0 0 {name=l360 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7940 0 0 0 {name=l361 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 8040 0 0 0 {name=MW40 model=pmos_slvt w=0 l=20n extra="nfin=20" m=1}
C {devices/lab_pin.sym} 8060 30 0 0 {name=l363 sig_type=std_logic lab=dummy3_b}
C {devices/lab_pin.sym} 8020 0 0 0 {name=l364 sig_type=std_logic lab=load3_b}
C {devices/lab_pin.sym} 8060 -30 0 0 {name=l365 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 8060 0 0 0 {name=l366 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 8160 0 0 0 {name=MC7 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 8180 -30 0 0 {name=l368 sig_type=std_logic lab=code3_b}
C {devices/lab_pin.sym} 8140 0 0 0 {name=l369 sig_type=std_logic lab=det_code3}
C {devices/lab_pin.sym} 8180 30 0 0 {name=l370 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 8180 0 0 0 {name=l371 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 8280 0 0 0 {name=MC8 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 8300 30 0 0 {name=l373 sig_type=std_logic lab=code3_b}
C {devices/lab_pin.sym} 8260 0 0 0 {name=l374 sig_type=std_logic lab=det_code3}
C {devices/lab_pin.sym} 8300 -30 0 0 {name=l375 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 8300 0 0 0 {name=l376 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 8400 0 0 0 {name=ML1 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 8420 -30 0 0 {name=l378 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 8380 0 0 0 {name=l379 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 8420 30 0 0 {name=l380 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 8420 0 0 0 {name=l381 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 8520 0 0 0 {name=ML2 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 8540 30 0 0 {name=l383 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 8500 0 0 0 {name=l384 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 8540 -30 0 0 {name=l385 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 8540 0 0 0 {name=l386 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 8640 0 0 0 {name=ML3 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 8660 -30 0 0 {name=l388 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 8620 0 0 0 {name=l389 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 8660 30 0 0 {name=l390 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 8660 0 0 0 {name=l391 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 8760 0 0 0 {name=ML4 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 8780 30 0 0 {name=l393 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 8740 0 0 0 {name=l394 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 8780 -30 0 0 {name=l395 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 8780 0 0 0 {name=l396 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 8880 0 0 0 {name=MX1 model=nmos_slvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 8900 -30 0 0 {name=l398 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 8860 0 0 0 {name=l399 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 8900 30 0 0 {name=l400 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 8900 0 0 0 {name=l401 sig_type=std_logic lab=vss}
T {3 fins: XNOR pull-down} 8840 45 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 9000 0 0 0 {name=MX2 model=nmos_slvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 9020 -30 0 0 {name=l404 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 8980 0 0 0 {name=l405 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 9020 30 0 0 {name=l406 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 9020 0 0 0 {name=l407 sig_type=std_logic lab=vss}
C {devices/nmos4.sym} 9120 0 0 0 {name=MX3 model=nmos_slvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 9140 -30 0 0 {name=l409 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 9100 0 0 0 {name=l410 sig_type=std_logic lab=early_b}
C {devices/lab_pin.sym} 9140 30 0 0 {name=l411 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 9140 0 0 0 {name=l412 sig_type=std_logic lab=vss}
C {devices/nmos4.sym} 9240 0 0 0 {name=MX4 model=nmos_slvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 9260 -30 0 0 {name=l414 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 9220 0 0 0 {name=l415 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 9260 30 0 0 {name=l416 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 9260 0 0 0 {name=l417 sig_type=std_logic lab=vss}
C {devices/nmos4.sym} 9360 0 0 0 {name=MX5 model=nmos_slvt w=0 l=20n extra="nfin=6" m=1}
C {devices/lab_pin.sym} 9380 -30 0 0 {name=l419 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 9340 0 0 0 {name=l420 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 9380 30 0 0 {name=l421 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 9380 0 0 0 {name=l422 sig_type=std_logic lab=vss}
T {6 fins: footer} 9320 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 9480 0 0 0 {name=MX6 model=pmos_slvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 9500 30 0 0 {name=l425 sig_type=std_logic lab=pu_a}
C {devices/lab_pin.sym} 9460 0 0 0 {name=l426 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 9500 -30 0 0 {name=l427 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 9500 0 0 0 {name=l428 sig_type=std_logic lab=vdd}
T {4 fins: XNOR pull-up, two separate stacks so both pulse ends switch the lower device} 9440 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 9600 0 0 0 {name=MX7 model=pmos_slvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 9620 30 0 0 {name=l431 sig_type=std_logic lab=pu_b}
C {devices/lab_pin.sym} 9580 0 0 0 {name=l432 sig_type=std_logic lab=early_b}
C {devices/lab_pin.sym} 9620 -30 0 0 {name=l433 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 9620 0 0 0 {name=l434 sig_type=std_logic lab=vdd}
C {devices/pmos4.sym} 9720 0 0 0 {name=MX8 model=pmos_slvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 9740 30 0 0 {name=l436 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 9700 0 0 0 {name=l437 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 9740 -30 0 0 {name=l438 sig_type=std_logic lab=pu_b}
C {devices/lab_pin.sym} 9740 0 0 0 {name=l439 sig_type=std_logic lab=vdd}
C {devices/pmos4.sym} 9840 0 0 0 {name=MX9 model=pmos_slvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 9860 30 0 0 {name=l441 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 9820 0 0 0 {name=l442 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 9860 -30 0 0 {name=l443 sig_type=std_logic lab=pu_a}
C {devices/lab_pin.sym} 9860 0 0 0 {name=l444 sig_type=std_logic lab=vdd}
C {devices/pmos4.sym} 9960 0 0 0 {name=MX10 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 9980 30 0 0 {name=l446 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 9940 0 0 0 {name=l447 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 9980 -30 0 0 {name=l448 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 9980 0 0 0 {name=l449 sig_type=std_logic lab=vdd}
T {holds xn high when off} 9920 45 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 10080 0 0 0 {name=MO1 model=nmos_slvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 10100 -30 0 0 {name=l452 sig_type=std_logic lab=xn_b}
C {devices/lab_pin.sym} 10060 0 0 0 {name=l453 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 10100 30 0 0 {name=l454 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 10100 0 0 0 {name=l455 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 10200 0 0 0 {name=MO2 model=pmos_slvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 10220 30 0 0 {name=l457 sig_type=std_logic lab=xn_b}
C {devices/lab_pin.sym} 10180 0 0 0 {name=l458 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 10220 -30 0 0 {name=l459 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 10220 0 0 0 {name=l460 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 10320 0 0 0 {name=MO3 model=nmos_slvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 10340 -30 0 0 {name=l462 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 10300 0 0 0 {name=l463 sig_type=std_logic lab=xn_b}
C {devices/lab_pin.sym} 10340 30 0 0 {name=l464 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 10340 0 0 0 {name=l465 sig_type=std_logic lab=vss}
T {8 fins: drives eight flops and the doubled wire} 10280 45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 10440 0 0 0 {name=MO4 model=pmos_slvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 10460 30 0 0 {name=l468 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 10420 0 0 0 {name=l469 sig_type=std_logic lab=xn_b}
C {devices/lab_pin.sym} 10460 -30 0 0 {name=l470 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 10460 0 0 0 {name=l471 sig_type=std_logic lab=vdd}
C {devices/parax_cap.sym} 10560 0 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 10560 -10 0 0 {name=l473 sig_type=std_logic lab=cal_b}
C {devices/parax_cap.sym} 10680 0 0 0 {name=C2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 10680 -10 0 0 {name=l475 sig_type=std_logic lab=code0_b}
C {devices/parax_cap.sym} 10800 0 0 0 {name=C3 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 10800 -10 0 0 {name=l477 sig_type=std_logic lab=code1_b}
C {devices/parax_cap.sym} 10920 0 0 0 {name=C4 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 10920 -10 0 0 {name=l479 sig_type=std_logic lab=code2_b}
C {devices/parax_cap.sym} 11040 0 0 0 {name=C5 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 11040 -10 0 0 {name=l481 sig_type=std_logic lab=code3_b}
C {devices/parax_cap.sym} 11160 0 0 0 {name=C6 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 11160 -10 0 0 {name=l483 sig_type=std_logic lab=dummy0}
C {devices/parax_cap.sym} 11280 0 0 0 {name=C7 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 11280 -10 0 0 {name=l485 sig_type=std_logic lab=dummy0_b}
C {devices/parax_cap.sym} 11400 0 0 0 {name=C8 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 11400 -10 0 0 {name=l487 sig_type=std_logic lab=dummy1}
C {devices/parax_cap.sym} 11520 0 0 0 {name=C9 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 11520 -10 0 0 {name=l489 sig_type=std_logic lab=dummy1_b}
C {devices/parax_cap.sym} 11640 0 0 0 {name=C10 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 11640 -10 0 0 {name=l491 sig_type=std_logic lab=dummy2}
C {devices/parax_cap.sym} 11760 0 0 0 {name=C11 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 11760 -10 0 0 {name=l493 sig_type=std_logic lab=dummy2_b}
C {devices/parax_cap.sym} 11880 0 0 0 {name=C12 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 11880 -10 0 0 {name=l495 sig_type=std_logic lab=dummy3}
C {devices/parax_cap.sym} 12000 0 0 0 {name=C13 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 12000 -10 0 0 {name=l497 sig_type=std_logic lab=dummy3_b}
C {devices/parax_cap.sym} 12120 0 0 0 {name=C14 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 12120 -10 0 0 {name=l499 sig_type=std_logic lab=early}
C {devices/parax_cap.sym} 12240 0 0 0 {name=C15 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 12240 -10 0 0 {name=l501 sig_type=std_logic lab=early_b}
C {devices/parax_cap.sym} 12360 0 0 0 {name=C16 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 12360 -10 0 0 {name=l503 sig_type=std_logic lab=foot}
C {devices/parax_cap.sym} 12480 0 0 0 {name=C17 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 12480 -10 0 0 {name=l505 sig_type=std_logic lab=late}
C {devices/parax_cap.sym} 12600 0 0 0 {name=C18 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 12600 -10 0 0 {name=l507 sig_type=std_logic lab=late_b}
C {devices/parax_cap.sym} 12720 0 0 0 {name=C19 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 12720 -10 0 0 {name=l509 sig_type=std_logic lab=load0}
C {devices/parax_cap.sym} 12840 0 0 0 {name=C20 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 12840 -10 0 0 {name=l511 sig_type=std_logic lab=load0_b}
C {devices/parax_cap.sym} 12960 0 0 0 {name=C21 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 12960 -10 0 0 {name=l513 sig_type=std_logic lab=load1}
C {devices/parax_cap.sym} 13080 0 0 0 {name=C22 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 13080 -10 0 0 {name=l515 sig_type=std_logic lab=load1_b}
C {devices/parax_cap.sym} 13200 0 0 0 {name=C23 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 13200 -10 0 0 {name=l517 sig_type=std_logic lab=load2}
C {devices/parax_cap.sym} 13320 0 0 0 {name=C24 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 13320 -10 0 0 {name=l519 sig_type=std_logic lab=load2_b}
C {devices/parax_cap.sym} 13440 0 0 0 {name=C25 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 13440 -10 0 0 {name=l521 sig_type=std_logic lab=load3}
C {devices/parax_cap.sym} 13560 0 0 0 {name=C26 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 13560 -10 0 0 {name=l523 sig_type=std_logic lab=load3_b}
C {devices/parax_cap.sym} 13680 0 0 0 {name=C27 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 13680 -10 0 0 {name=l525 sig_type=std_logic lab=mid}
C {devices/parax_cap.sym} 13800 0 0 0 {name=C28 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 13800 -10 0 0 {name=l527 sig_type=std_logic lab=mid_b}
C {devices/parax_cap.sym} 13920 0 0 0 {name=C29 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 13920 -10 0 0 {name=l529 sig_type=std_logic lab=pcal}
C {devices/parax_cap.sym} 14040 0 0 0 {name=C30 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 14040 -10 0 0 {name=l531 sig_type=std_logic lab=pcal_b}
C {devices/parax_cap.sym} 14160 0 0 0 {name=C31 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 14160 -10 0 0 {name=l533 sig_type=std_logic lab=pd1}
C {devices/parax_cap.sym} 14280 0 0 0 {name=C32 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 14280 -10 0 0 {name=l535 sig_type=std_logic lab=pd2}
C {devices/parax_cap.sym} 14400 0 0 0 {name=C33 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 14400 -10 0 0 {name=l537 sig_type=std_logic lab=pu_a}
C {devices/parax_cap.sym} 14520 0 0 0 {name=C34 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 14520 -10 0 0 {name=l539 sig_type=std_logic lab=pu_b}
C {devices/parax_cap.sym} 14640 0 0 0 {name=C35 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 14640 -10 0 0 {name=l541 sig_type=std_logic lab=sel}
C {devices/parax_cap.sym} 14760 0 0 0 {name=C36 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 14760 -10 0 0 {name=l543 sig_type=std_logic lab=sel_b}
C {devices/parax_cap.sym} 14880 0 0 0 {name=C37 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 14880 -10 0 0 {name=l545 sig_type=std_logic lab=sel_pass}
C {devices/parax_cap.sym} 15000 0 0 0 {name=C38 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 15000 -10 0 0 {name=l547 sig_type=std_logic lab=xn}
C {devices/parax_cap.sym} 15120 0 0 0 {name=C39 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 15120 -10 0 0 {name=l549 sig_type=std_logic lab=xn_b}
