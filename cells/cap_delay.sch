v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -260 -120 -200 -120 {lab=in}
N -140 0 -70 0 {lab=in}
N 20 -300 20 -270 {lab=vdd}
N 20 -240 40 -240 {lab=vdd}
N 40 -240 40 -300 {lab=vdd}
N 20 270 20 300 {lab=vss}
N 20 240 40 240 {lab=vss}
N 40 240 40 300 {lab=vss}
N 20 -210 20 0 {lab=stage0}
N 20 0 20 210 {lab=stage0}
N -70 -240 -70 0 {lab=in}
N -70 0 -70 240 {lab=in}
N -20 -240 -70 -240 {lab=in}
N -20 240 -70 240 {lab=in}
N 20 0 120 0 {lab=stage0}
N 120 0 330 0 {lab=stage0}
N 120 0 120 40 {lab=stage0}
N 420 -300 420 -270 {lab=vdd}
N 420 -240 440 -240 {lab=vdd}
N 440 -240 440 -300 {lab=vdd}
N 420 -140 440 -140 {lab=vdd}
N 440 -140 440 -240 {lab=vdd}
N 420 -210 420 -190 {lab=pull_up1}
N 420 -190 420 -170 {lab=pull_up1}
N 420 -190 360 -190 {lab=pull_up1}
N 420 270 420 300 {lab=vss}
N 420 240 440 240 {lab=vss}
N 440 240 440 300 {lab=vss}
N 420 140 440 140 {lab=vss}
N 440 140 440 240 {lab=vss}
N 420 170 420 190 {lab=pull_down1}
N 420 190 420 210 {lab=pull_down1}
N 420 190 360 190 {lab=pull_down1}
N 420 -110 420 0 {lab=stage1}
N 420 0 420 110 {lab=stage1}
N 330 -240 330 -140 {lab=stage0}
N 330 -140 330 0 {lab=stage0}
N 330 0 330 140 {lab=stage0}
N 330 140 330 240 {lab=stage0}
N 380 -240 330 -240 {lab=stage0}
N 380 -140 330 -140 {lab=stage0}
N 380 140 330 140 {lab=stage0}
N 380 240 330 240 {lab=stage0}
N 420 0 520 0 {lab=stage1}
N 520 0 730 0 {lab=stage1}
N 520 0 520 40 {lab=stage1}
N 820 -300 820 -270 {lab=vdd}
N 820 -240 840 -240 {lab=vdd}
N 840 -240 840 -300 {lab=vdd}
N 820 -140 840 -140 {lab=vdd}
N 840 -140 840 -240 {lab=vdd}
N 820 -210 820 -190 {lab=pull_up2}
N 820 -190 820 -170 {lab=pull_up2}
N 820 -190 760 -190 {lab=pull_up2}
N 820 270 820 300 {lab=vss}
N 820 240 840 240 {lab=vss}
N 840 240 840 300 {lab=vss}
N 820 140 840 140 {lab=vss}
N 840 140 840 240 {lab=vss}
N 820 170 820 190 {lab=pull_down2}
N 820 190 820 210 {lab=pull_down2}
N 820 190 760 190 {lab=pull_down2}
N 820 -110 820 0 {lab=stage2}
N 820 0 820 110 {lab=stage2}
N 730 -240 730 -140 {lab=stage1}
N 730 -140 730 0 {lab=stage1}
N 730 0 730 140 {lab=stage1}
N 730 140 730 240 {lab=stage1}
N 780 -240 730 -240 {lab=stage1}
N 780 -140 730 -140 {lab=stage1}
N 780 140 730 140 {lab=stage1}
N 780 240 730 240 {lab=stage1}
N 820 0 920 0 {lab=stage2}
N 920 0 1130 0 {lab=stage2}
N 920 0 920 40 {lab=stage2}
N 1220 -300 1220 -270 {lab=vdd}
N 1220 -240 1240 -240 {lab=vdd}
N 1240 -240 1240 -300 {lab=vdd}
N 1220 -140 1240 -140 {lab=vdd}
N 1240 -140 1240 -240 {lab=vdd}
N 1220 -210 1220 -190 {lab=pull_up3}
N 1220 -190 1220 -170 {lab=pull_up3}
N 1220 -190 1160 -190 {lab=pull_up3}
N 1220 270 1220 300 {lab=vss}
N 1220 240 1240 240 {lab=vss}
N 1240 240 1240 300 {lab=vss}
N 1220 140 1240 140 {lab=vss}
N 1240 140 1240 240 {lab=vss}
N 1220 170 1220 190 {lab=pull_down3}
N 1220 190 1220 210 {lab=pull_down3}
N 1220 190 1160 190 {lab=pull_down3}
N 1220 -110 1220 0 {lab=stage3}
N 1220 0 1220 110 {lab=stage3}
N 1130 -240 1130 -140 {lab=stage2}
N 1130 -140 1130 0 {lab=stage2}
N 1130 0 1130 140 {lab=stage2}
N 1130 140 1130 240 {lab=stage2}
N 1180 -240 1130 -240 {lab=stage2}
N 1180 -140 1130 -140 {lab=stage2}
N 1180 140 1130 140 {lab=stage2}
N 1180 240 1130 240 {lab=stage2}
N 1220 0 1320 0 {lab=stage3}
N 1320 0 1530 0 {lab=stage3}
N 1320 0 1320 40 {lab=stage3}
N 1620 -300 1620 -270 {lab=vdd}
N 1620 -240 1640 -240 {lab=vdd}
N 1640 -240 1640 -300 {lab=vdd}
N 1620 -140 1640 -140 {lab=vdd}
N 1640 -140 1640 -240 {lab=vdd}
N 1620 -210 1620 -190 {lab=pull_up4}
N 1620 -190 1620 -170 {lab=pull_up4}
N 1620 -190 1560 -190 {lab=pull_up4}
N 1620 270 1620 300 {lab=vss}
N 1620 240 1640 240 {lab=vss}
N 1640 240 1640 300 {lab=vss}
N 1620 140 1640 140 {lab=vss}
N 1640 140 1640 240 {lab=vss}
N 1620 170 1620 190 {lab=pull_down4}
N 1620 190 1620 210 {lab=pull_down4}
N 1620 190 1560 190 {lab=pull_down4}
N 1620 -110 1620 0 {lab=stage4}
N 1620 0 1620 110 {lab=stage4}
N 1530 -240 1530 -140 {lab=stage3}
N 1530 -140 1530 0 {lab=stage3}
N 1530 0 1530 140 {lab=stage3}
N 1530 140 1530 240 {lab=stage3}
N 1580 -240 1530 -240 {lab=stage3}
N 1580 -140 1530 -140 {lab=stage3}
N 1580 140 1530 140 {lab=stage3}
N 1580 240 1530 240 {lab=stage3}
N 1620 0 1720 0 {lab=stage4}
N 1720 0 1930 0 {lab=stage4}
N 1720 0 1720 40 {lab=stage4}
N 2020 -300 2020 -270 {lab=vdd}
N 2020 -240 2040 -240 {lab=vdd}
N 2040 -240 2040 -300 {lab=vdd}
N 2020 -140 2040 -140 {lab=vdd}
N 2040 -140 2040 -240 {lab=vdd}
N 2020 -210 2020 -190 {lab=pull_up5}
N 2020 -190 2020 -170 {lab=pull_up5}
N 2020 -190 1960 -190 {lab=pull_up5}
N 2020 270 2020 300 {lab=vss}
N 2020 240 2040 240 {lab=vss}
N 2040 240 2040 300 {lab=vss}
N 2020 140 2040 140 {lab=vss}
N 2040 140 2040 240 {lab=vss}
N 2020 170 2020 190 {lab=pull_down5}
N 2020 190 2020 210 {lab=pull_down5}
N 2020 190 1960 190 {lab=pull_down5}
N 2020 -110 2020 0 {lab=stage5}
N 2020 0 2020 110 {lab=stage5}
N 1930 -240 1930 -140 {lab=stage4}
N 1930 -140 1930 0 {lab=stage4}
N 1930 0 1930 140 {lab=stage4}
N 1930 140 1930 240 {lab=stage4}
N 1980 -240 1930 -240 {lab=stage4}
N 1980 -140 1930 -140 {lab=stage4}
N 1980 140 1930 140 {lab=stage4}
N 1980 240 1930 240 {lab=stage4}
N 2020 0 2120 0 {lab=stage5}
N 2120 0 2330 0 {lab=stage5}
N 2120 0 2120 40 {lab=stage5}
N 2420 -300 2420 -270 {lab=vdd}
N 2420 -240 2440 -240 {lab=vdd}
N 2440 -240 2440 -300 {lab=vdd}
N 2420 -140 2440 -140 {lab=vdd}
N 2440 -140 2440 -240 {lab=vdd}
N 2420 -210 2420 -190 {lab=pull_up6}
N 2420 -190 2420 -170 {lab=pull_up6}
N 2420 -190 2360 -190 {lab=pull_up6}
N 2420 270 2420 300 {lab=vss}
N 2420 240 2440 240 {lab=vss}
N 2440 240 2440 300 {lab=vss}
N 2420 140 2440 140 {lab=vss}
N 2440 140 2440 240 {lab=vss}
N 2420 170 2420 190 {lab=pull_down6}
N 2420 190 2420 210 {lab=pull_down6}
N 2420 190 2360 190 {lab=pull_down6}
N 2420 -110 2420 0 {lab=stage6}
N 2420 0 2420 110 {lab=stage6}
N 2330 -240 2330 -140 {lab=stage5}
N 2330 -140 2330 0 {lab=stage5}
N 2330 0 2330 140 {lab=stage5}
N 2330 140 2330 240 {lab=stage5}
N 2380 -240 2330 -240 {lab=stage5}
N 2380 -140 2330 -140 {lab=stage5}
N 2380 140 2330 140 {lab=stage5}
N 2380 240 2330 240 {lab=stage5}
N 2420 0 2520 0 {lab=stage6}
N 2520 0 2730 0 {lab=stage6}
N 2520 0 2520 40 {lab=stage6}
N -260 -300 20 -300 {lab=vdd}
N -260 300 20 300 {lab=vss}
N 20 -300 40 -300 {lab=vdd}
N 20 300 40 300 {lab=vss}
N 40 -300 420 -300 {lab=vdd}
N 40 300 420 300 {lab=vss}
N 420 -300 440 -300 {lab=vdd}
N 420 300 440 300 {lab=vss}
N 440 -300 820 -300 {lab=vdd}
N 440 300 820 300 {lab=vss}
N 820 -300 840 -300 {lab=vdd}
N 820 300 840 300 {lab=vss}
N 840 -300 1220 -300 {lab=vdd}
N 840 300 1220 300 {lab=vss}
N 1220 -300 1240 -300 {lab=vdd}
N 1220 300 1240 300 {lab=vss}
N 1240 -300 1620 -300 {lab=vdd}
N 1240 300 1620 300 {lab=vss}
N 1620 -300 1640 -300 {lab=vdd}
N 1620 300 1640 300 {lab=vss}
N 1640 -300 2020 -300 {lab=vdd}
N 1640 300 2020 300 {lab=vss}
N 2020 -300 2040 -300 {lab=vdd}
N 2020 300 2040 300 {lab=vss}
N 2040 -300 2420 -300 {lab=vdd}
N 2040 300 2420 300 {lab=vss}
N 2420 -300 2440 -300 {lab=vdd}
N 2420 300 2440 300 {lab=vss}
N 2820 -300 2820 -270 {lab=vdd}
N 2820 -240 2840 -240 {lab=vdd}
N 2840 -240 2840 -300 {lab=vdd}
N 2820 270 2820 300 {lab=vss}
N 2820 240 2840 240 {lab=vss}
N 2840 240 2840 300 {lab=vss}
N 2820 -210 2820 0 {lab=copy1}
N 2820 0 2820 210 {lab=copy1}
N 2730 -240 2730 0 {lab=stage6}
N 2730 0 2730 240 {lab=stage6}
N 2780 -240 2730 -240 {lab=stage6}
N 2780 240 2730 240 {lab=stage6}
N 2820 0 2920 0 {lab=copy1}
N 2920 0 3020 0 {lab=copy1}
N 3020 0 3130 0 {lab=copy1}
N 2920 0 2920 40 {lab=copy1}
N 3020 -140 3020 0 {lab=copy1}
N 3020 0 3020 140 {lab=copy1}
N 3060 -110 3060 -140 {lab=vdd}
N 3060 -140 3060 -170 {lab=vdd}
N 3060 -170 3060 -300 {lab=vdd}
N 3060 110 3060 140 {lab=vss}
N 3060 140 3060 170 {lab=vss}
N 3060 170 3060 300 {lab=vss}
N 3220 -300 3220 -270 {lab=vdd}
N 3220 -240 3240 -240 {lab=vdd}
N 3240 -240 3240 -300 {lab=vdd}
N 3220 270 3220 300 {lab=vss}
N 3220 240 3240 240 {lab=vss}
N 3240 240 3240 300 {lab=vss}
N 3220 -210 3220 0 {lab=copy2}
N 3220 0 3220 210 {lab=copy2}
N 3130 -240 3130 0 {lab=copy1}
N 3130 0 3130 240 {lab=copy1}
N 3180 -240 3130 -240 {lab=copy1}
N 3180 240 3130 240 {lab=copy1}
N 3220 0 3320 0 {lab=copy2}
N 3320 0 3420 0 {lab=copy2}
N 3420 0 3530 0 {lab=copy2}
N 3320 0 3320 40 {lab=copy2}
N 3420 -140 3420 0 {lab=copy2}
N 3420 0 3420 140 {lab=copy2}
N 3460 -110 3460 -140 {lab=vdd}
N 3460 -140 3460 -170 {lab=vdd}
N 3460 -170 3460 -300 {lab=vdd}
N 3460 110 3460 140 {lab=vss}
N 3460 140 3460 170 {lab=vss}
N 3460 170 3460 300 {lab=vss}
N 3620 -300 3620 -270 {lab=vdd}
N 3620 -240 3640 -240 {lab=vdd}
N 3640 -240 3640 -300 {lab=vdd}
N 3620 270 3620 300 {lab=vss}
N 3620 240 3640 240 {lab=vss}
N 3640 240 3640 300 {lab=vss}
N 3620 -210 3620 0 {lab=out}
N 3620 0 3620 210 {lab=out}
N 3530 -240 3530 0 {lab=copy2}
N 3530 0 3530 240 {lab=copy2}
N 3580 -240 3530 -240 {lab=copy2}
N 3580 240 3530 240 {lab=copy2}
N 3620 0 3700 0 {lab=out}
N 4040 -120 4100 -120 {lab=out}
N 2440 -300 2820 -300 {lab=vdd}
N 2440 300 2820 300 {lab=vss}
N 2820 -300 2840 -300 {lab=vdd}
N 2820 300 2840 300 {lab=vss}
N 2840 -300 3060 -300 {lab=vdd}
N 2840 300 3060 300 {lab=vss}
N 3060 -300 3220 -300 {lab=vdd}
N 3060 300 3220 300 {lab=vss}
N 3220 -300 3240 -300 {lab=vdd}
N 3220 300 3240 300 {lab=vss}
N 3240 -300 3460 -300 {lab=vdd}
N 3240 300 3460 300 {lab=vss}
N 3460 -300 3620 -300 {lab=vdd}
N 3460 300 3620 300 {lab=vss}
N 3620 -300 3640 -300 {lab=vdd}
N 3620 300 3640 300 {lab=vss}
C {devices/ipin.sym} -260 -120 0 0 {name=p1 lab=in}
C {devices/opin.sym} 4100 -120 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -260 -300 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -260 300 0 1 {name=p4 lab=vss}
C {devices/lab_pin.sym} -200 -120 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} 4040 -120 0 0 {name=l2 lab=out}
C {devices/lab_pin.sym} -140 0 0 0 {name=l3 lab=in}
C {devices/pmos4.sym} 0 -240 0 0 {name=M1 model=pmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/nmos4.sym} 0 240 0 0 {name=M2 model=nmos_rvt w=0 l=20n extra="nfin=16" m=1}
C {devices/parax_cap.sym} 120 50 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/pmos4.sym} 400 -240 0 0 {name=M3 model=pmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/pmos4.sym} 400 -140 0 0 {name=M4 model=pmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/nmos4.sym} 400 140 0 0 {name=M5 model=nmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/nmos4.sym} 400 240 0 0 {name=M6 model=nmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/parax_cap.sym} 360 -180 0 0 {name=C2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 360 200 0 0 {name=C3 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 520 50 0 0 {name=C4 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/pmos4.sym} 800 -240 0 0 {name=M7 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/pmos4.sym} 800 -140 0 0 {name=M8 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/nmos4.sym} 800 140 0 0 {name=M9 model=nmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/nmos4.sym} 800 240 0 0 {name=M10 model=nmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/parax_cap.sym} 760 -180 0 0 {name=C5 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 760 200 0 0 {name=C6 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 920 50 0 0 {name=C7 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/pmos4.sym} 1200 -240 0 0 {name=M11 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/pmos4.sym} 1200 -140 0 0 {name=M12 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/nmos4.sym} 1200 140 0 0 {name=M13 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/nmos4.sym} 1200 240 0 0 {name=M14 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/parax_cap.sym} 1160 -180 0 0 {name=C8 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1160 200 0 0 {name=C9 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1320 50 0 0 {name=C10 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/pmos4.sym} 1600 -240 0 0 {name=M15 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/pmos4.sym} 1600 -140 0 0 {name=M16 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/nmos4.sym} 1600 140 0 0 {name=M17 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/nmos4.sym} 1600 240 0 0 {name=M18 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/parax_cap.sym} 1560 -180 0 0 {name=C11 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1560 200 0 0 {name=C12 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1720 50 0 0 {name=C13 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/pmos4.sym} 2000 -240 0 0 {name=M19 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/pmos4.sym} 2000 -140 0 0 {name=M20 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/nmos4.sym} 2000 140 0 0 {name=M21 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/nmos4.sym} 2000 240 0 0 {name=M22 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/parax_cap.sym} 1960 -180 0 0 {name=C14 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1960 200 0 0 {name=C15 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 2120 50 0 0 {name=C16 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/pmos4.sym} 2400 -240 0 0 {name=M23 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/pmos4.sym} 2400 -140 0 0 {name=M24 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/nmos4.sym} 2400 140 0 0 {name=M25 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/nmos4.sym} 2400 240 0 0 {name=M26 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/parax_cap.sym} 2360 -180 0 0 {name=C17 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 2360 200 0 0 {name=C18 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 2520 50 0 0 {name=C19 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
T {16 fins: the same load on the phase as before} 50 -252 0 0 0.16 0.16 {}
T {16 fins: a sharp edge into the chain} 50 228 0 0 0.16 0.16 {}
T {3 fins: with the next stage's pull-down, sets the tt delay} 450 -152 0 0 0.16 0.16 {}
T {4 fins up, 3 down: slows the fall that leads the capture clock rise, 2.2 ps at tt} 850 -152 0 0 0.16 0.16 {}
T {4 fins, stacked: tracks the mux and edge path} 1250 -152 0 0 0.16 0.16 {}
T {4 fins, stacked: tracks the mux and edge path} 1650 -152 0 0 0.16 0.16 {}
T {4 fins, stacked: tracks the mux and edge path} 2050 -152 0 0 0.16 0.16 {}
T {4 fins, stacked: tracks the mux and edge path} 2450 -152 0 0 0.16 0.16 {}
T {DELAY CHAIN} -200 -460 0 0 0.3 0.3 {}
T {Driven from the next phase, so it holds the mux delay, the edge path delay and less half a phase} -200 -400 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2800 -240 0 0 {name=M27 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 2800 240 0 0 {name=M28 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/parax_cap.sym} 2920 50 0 0 {name=C20 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/pmos4.sym} 3040 -140 0 0 {name=M29 model=pmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/nmos4.sym} 3040 140 0 0 {name=M30 model=nmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/pmos4.sym} 3200 -240 0 0 {name=M31 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 3200 240 0 0 {name=M32 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/parax_cap.sym} 3320 50 0 0 {name=C21 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/pmos4.sym} 3440 -140 0 0 {name=M33 model=pmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/nmos4.sym} 3440 140 0 0 {name=M34 model=nmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/pmos4.sym} 3600 -240 0 0 {name=M35 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/nmos4.sym} 3600 240 0 0 {name=M36 model=nmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 3700 0 0 1 {name=l4 lab=out}
T {1 fin slvt: matches one gate delay of clk_duty, scales with it at ss} 2850 -252 0 0 0.16 0.16 {}
T {3 fins up and down as gate load: with the next stage, sets the delay} 3070 -152 0 0 0.16 0.16 {}
T {1 fin slvt: the second gate delay of clk_duty} 3250 -252 0 0 0.16 0.16 {}
T {3 fins up and down as gate load: with the output inverter, sets the delay} 3470 -152 0 0 0.16 0.16 {}
T {4 fins: drives one flop clock and its wire} 3650 -252 0 0 0.16 0.16 {}
T {4 fins} 3650 228 0 0 0.16 0.16 {}
T {MATCHING STAGES} 2760 -460 0 0 0.3 0.3 {}
T {Two slvt stages copy the two gate delays that clk_duty adds to the sampling clock} 2760 -400 0 0 0.2 0.2 {}
