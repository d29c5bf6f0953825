v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/capa.sym} 0 0 0 0 {name=C1 value="'200f*cap_scale'" m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/nmos4.sym} 500 0 0 0 {name=M1 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l3 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 520 30 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 0 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {16 fins: grounded-gate clamp to vss} 560 -40 0 0 0.2 0.2 {}
