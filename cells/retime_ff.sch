v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=clk}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {devices/pmos4.sym} 0 0 0 0 {name=M1 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {2 fins: local clock complement} 60 -50 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 400 0 0 0 {name=M2 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {2 fins: local clock complement} 460 -50 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 800 0 0 0 {name=M3 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=mst}
C {devices/lab_pin.sym} 820 30 0 0 {name=l10 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {2 fins: input gate} 860 -50 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1200 0 0 0 {name=M4 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 sig_type=std_logic lab=mst}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {2 fins: input gate} 1260 -50 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 200 0 0 {name=M5 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 230 0 0 {name=l18 sig_type=std_logic lab=mstb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 sig_type=std_logic lab=mst}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {2 fins: master inverter} 60 150 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 400 200 0 0 {name=M6 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 420 170 0 0 {name=l21 sig_type=std_logic lab=mstb}
C {devices/lab_pin.sym} 420 230 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l23 sig_type=std_logic lab=mst}
C {devices/lab_pin.sym} 420 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {2 fins: master inverter} 460 150 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 800 200 0 0 {name=M7 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 820 170 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 230 0 0 {name=l26 sig_type=std_logic lab=mkp}
C {devices/lab_pin.sym} 780 200 0 0 {name=l27 sig_type=std_logic lab=mstb}
C {devices/lab_pin.sym} 820 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {1 fin: weak keeper} 860 150 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1200 200 0 0 {name=M8 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l29 sig_type=std_logic lab=mkp}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l30 sig_type=std_logic lab=mst}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l31 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {1 fin: keeper gate} 1260 150 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 400 0 0 {name=M9 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 sig_type=std_logic lab=mst}
C {devices/lab_pin.sym} 20 430 0 0 {name=l34 sig_type=std_logic lab=mkn}
C {devices/lab_pin.sym} -20 400 0 0 {name=l35 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 sig_type=std_logic lab=vss}
T {1 fin: keeper gate} 60 350 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 400 400 0 0 {name=M10 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 420 370 0 0 {name=l37 sig_type=std_logic lab=mkn}
C {devices/lab_pin.sym} 420 430 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 400 0 0 {name=l39 sig_type=std_logic lab=mstb}
C {devices/lab_pin.sym} 420 400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {1 fin: weak keeper} 460 350 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 800 400 0 0 {name=M11 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 820 370 0 0 {name=l41 sig_type=std_logic lab=slv}
C {devices/lab_pin.sym} 820 430 0 0 {name=l42 sig_type=std_logic lab=mstb}
C {devices/lab_pin.sym} 780 400 0 0 {name=l43 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {2 fins: slave gate} 860 350 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1200 400 0 0 {name=M12 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l45 sig_type=std_logic lab=mstb}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l46 sig_type=std_logic lab=slv}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l47 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {2 fins: slave gate} 1260 350 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 600 0 0 {name=M13 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 630 0 0 {name=l50 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 600 0 0 {name=l51 sig_type=std_logic lab=slv}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {2 fins: output driver} 60 550 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 400 600 0 0 {name=M14 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 420 570 0 0 {name=l53 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 420 630 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 600 0 0 {name=l55 sig_type=std_logic lab=slv}
C {devices/lab_pin.sym} 420 600 0 0 {name=l56 sig_type=std_logic lab=vss}
T {2 fins: output driver} 460 550 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 800 600 0 0 {name=M15 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 820 570 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 630 0 0 {name=l58 sig_type=std_logic lab=skp}
C {devices/lab_pin.sym} 780 600 0 0 {name=l59 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 820 600 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {1 fin: weak keeper} 860 550 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1200 600 0 0 {name=M16 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l61 sig_type=std_logic lab=skp}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l62 sig_type=std_logic lab=slv}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l63 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {1 fin: keeper gate} 1260 550 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 800 0 0 {name=M17 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 20 770 0 0 {name=l65 sig_type=std_logic lab=slv}
C {devices/lab_pin.sym} 20 830 0 0 {name=l66 sig_type=std_logic lab=skn}
C {devices/lab_pin.sym} -20 800 0 0 {name=l67 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 800 0 0 {name=l68 sig_type=std_logic lab=vss}
T {1 fin: keeper gate} 60 750 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 400 800 0 0 {name=M18 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 420 770 0 0 {name=l69 sig_type=std_logic lab=skn}
C {devices/lab_pin.sym} 420 830 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 800 0 0 {name=l71 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 420 800 0 0 {name=l72 sig_type=std_logic lab=vss}
T {1 fin: weak keeper} 460 750 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 0 1100 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l73 sig_type=std_logic lab=clkb}
C {devices/parax_cap.sym} 150 1100 0 0 {name=C2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 150 1090 0 0 {name=l74 sig_type=std_logic lab=mst}
C {devices/parax_cap.sym} 300 1100 0 0 {name=C3 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 300 1090 0 0 {name=l75 sig_type=std_logic lab=mstb}
C {devices/parax_cap.sym} 450 1100 0 0 {name=C4 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 450 1090 0 0 {name=l76 sig_type=std_logic lab=mkp}
C {devices/parax_cap.sym} 600 1100 0 0 {name=C5 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 600 1090 0 0 {name=l77 sig_type=std_logic lab=mkn}
C {devices/parax_cap.sym} 750 1100 0 0 {name=C6 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 750 1090 0 0 {name=l78 sig_type=std_logic lab=slv}
C {devices/parax_cap.sym} 900 1100 0 0 {name=C7 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 900 1090 0 0 {name=l79 sig_type=std_logic lab=skp}
C {devices/parax_cap.sym} 1050 1100 0 0 {name=C8 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1050 1090 0 0 {name=l80 sig_type=std_logic lab=skn}
