v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=hi}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=lo}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=prev}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {devices/pmos4.sym} 0 0 0 0 {name=M1 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=prevb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=prev}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {2 fins: select inverter, lvt because the DFE loop must close within 45 ps at ss} 60 -50 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 400 0 0 0 {name=M2 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=prevb}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=prev}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {2 fins: select inverter} 460 -50 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 800 0 0 0 {name=M3 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 30 0 0 {name=l10 sig_type=std_logic lab=selhi}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {2 fins: minimum stack for the loop} 860 -50 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1200 0 0 0 {name=M4 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 sig_type=std_logic lab=selhi}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=prev}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {2 fins: minimum stack for the loop} 1260 -50 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 200 0 0 {name=M5 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 sig_type=std_logic lab=selhi}
C {devices/lab_pin.sym} 20 230 0 0 {name=l18 sig_type=std_logic lab=xhi}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 sig_type=std_logic lab=prev}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {2 fins: select on top, it switches late} 60 150 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 400 200 0 0 {name=M6 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 420 170 0 0 {name=l21 sig_type=std_logic lab=xhi}
C {devices/lab_pin.sym} 420 230 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l23 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 420 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {2 fins: data input} 460 150 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 800 200 0 0 {name=M7 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 820 170 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 230 0 0 {name=l26 sig_type=std_logic lab=sello}
C {devices/lab_pin.sym} 780 200 0 0 {name=l27 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 820 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {2 fins: minimum stack for the loop} 860 150 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1200 200 0 0 {name=M8 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l30 sig_type=std_logic lab=sello}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l31 sig_type=std_logic lab=prevb}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {2 fins: minimum stack for the loop} 1260 150 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 400 0 0 {name=M9 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 sig_type=std_logic lab=sello}
C {devices/lab_pin.sym} 20 430 0 0 {name=l34 sig_type=std_logic lab=xlo}
C {devices/lab_pin.sym} -20 400 0 0 {name=l35 sig_type=std_logic lab=prevb}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 sig_type=std_logic lab=vss}
T {2 fins: select on top, it switches late} 60 350 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 400 400 0 0 {name=M10 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 420 370 0 0 {name=l37 sig_type=std_logic lab=xlo}
C {devices/lab_pin.sym} 420 430 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 400 0 0 {name=l39 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 420 400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {2 fins: data input} 460 350 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 800 400 0 0 {name=M11 model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 820 370 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 430 0 0 {name=l42 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 780 400 0 0 {name=l43 sig_type=std_logic lab=selhi}
C {devices/lab_pin.sym} 820 400 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {3 fins: drives the other mux and the retime flop} 860 350 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1200 400 0 0 {name=M12 model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l46 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l47 sig_type=std_logic lab=sello}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {3 fins: drives the other mux and the retime flop} 1260 350 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 600 0 0 {name=M13 model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 630 0 0 {name=l50 sig_type=std_logic lab=xout}
C {devices/lab_pin.sym} -20 600 0 0 {name=l51 sig_type=std_logic lab=selhi}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=vss}
T {3 fins: output stack} 60 550 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 400 600 0 0 {name=M14 model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 420 570 0 0 {name=l53 sig_type=std_logic lab=xout}
C {devices/lab_pin.sym} 420 630 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 600 0 0 {name=l55 sig_type=std_logic lab=sello}
C {devices/lab_pin.sym} 420 600 0 0 {name=l56 sig_type=std_logic lab=vss}
T {3 fins: output stack} 460 550 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 0 900 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 0 890 0 0 {name=l57 sig_type=std_logic lab=prevb}
C {devices/parax_cap.sym} 150 900 0 0 {name=C2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 150 890 0 0 {name=l58 sig_type=std_logic lab=selhi}
C {devices/parax_cap.sym} 300 900 0 0 {name=C3 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 300 890 0 0 {name=l59 sig_type=std_logic lab=sello}
C {devices/parax_cap.sym} 450 900 0 0 {name=C4 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 450 890 0 0 {name=l60 sig_type=std_logic lab=xhi}
C {devices/parax_cap.sym} 600 900 0 0 {name=C5 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 600 890 0 0 {name=l61 sig_type=std_logic lab=xlo}
C {devices/parax_cap.sym} 750 900 0 0 {name=C6 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 750 890 0 0 {name=l62 sig_type=std_logic lab=xout}
