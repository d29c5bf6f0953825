v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 fins: input stage settles the 4:2 data within half a period at ss} 50 -252 0 0 0.16 0.16 {}
T {2 fins} 50 -152 0 0 0.16 0.16 {}
T {2 fins} 50 128 0 0 0.16 0.16 {}
T {2 fins} 50 228 0 0 0.16 0.16 {}
T {1 fin: keeper, weakest device} 430 -252 0 0 0.16 0.16 {}
T {1 fin} 430 -152 0 0 0.16 0.16 {}
T {1 fin} 430 128 0 0 0.16 0.16 {}
T {1 fin} 430 228 0 0 0.16 0.16 {}
T {2 fins: a0 must settle before the mux selects it} 810 -252 0 0 0.16 0.16 {}
T {2 fins} 810 228 0 0 0.16 0.16 {}
T {2 fins: input stage settles the 4:2 data within half a period at ss} 1350 -252 0 0 0.16 0.16 {}
T {2 fins} 1350 -152 0 0 0.16 0.16 {}
T {2 fins} 1350 128 0 0 0.16 0.16 {}
T {2 fins} 1350 228 0 0 0.16 0.16 {}
T {1 fin: keeper, weakest device} 1730 -252 0 0 0.16 0.16 {}
T {1 fin} 1730 -152 0 0 0.16 0.16 {}
T {1 fin} 1730 128 0 0 0.16 0.16 {}
T {1 fin} 1730 228 0 0 0.16 0.16 {}
T {1 fin: b1 has half a period, a slow edge widens the hold of the next latch} 2110 -252 0 0 0.16 0.16 {}
T {1 fin} 2110 228 0 0 0.16 0.16 {}
T {2 fins: a1 must settle within half a period at ss} 2650 -252 0 0 0.16 0.16 {}
T {2 fins} 2650 -152 0 0 0.16 0.16 {}
T {2 fins} 2650 128 0 0 0.16 0.16 {}
T {2 fins} 2650 228 0 0 0.16 0.16 {}
T {1 fin: keeper, weakest device} 3030 -252 0 0 0.16 0.16 {}
T {1 fin} 3030 -152 0 0 0.16 0.16 {}
T {1 fin} 3030 128 0 0 0.16 0.16 {}
T {1 fin} 3030 228 0 0 0.16 0.16 {}
T {2 fins: drives a mux leg, a1 must settle before the mux selects it} 3410 -252 0 0 0.16 0.16 {}
T {2 fins} 3410 228 0 0 0.16 0.16 {}
T {3 fins: PMOS mux leg, evens rise and fall at ss} 3950 -252 0 0 0.16 0.16 {}
T {3 fins} 3950 -152 0 0 0.16 0.16 {}
T {2 fins: mux leg sets the 62.5 ps bit edges} 3950 128 0 0 0.16 0.16 {}
T {2 fins} 3950 228 0 0 0.16 0.16 {}
T {3 fins} 4330 -252 0 0 0.16 0.16 {}
T {3 fins} 4330 -152 0 0 0.16 0.16 {}
T {2 fins} 4330 128 0 0 0.16 0.16 {}
T {2 fins} 4330 228 0 0 0.16 0.16 {}
T {4 fins: PMOS larger, evens rise and fall at ss} 4710 -252 0 0 0.16 0.16 {}
T {3 fins: drives the 20 fins of both predriver chains} 4710 228 0 0 0.16 0.16 {}
T {8 fins: the clk pin load that the clock path was balanced for} 50 748 0 0 0.16 0.16 {}
T {5 fins} 50 1228 0 0 0.16 0.16 {}
T {1 fin: delay stage} 430 748 0 0 0.16 0.16 {}
T {1 fin} 430 1228 0 0 0.16 0.16 {}
T {1 fin: delay stage} 810 748 0 0 0.16 0.16 {}
T {1 fin} 810 1228 0 0 0.16 0.16 {}
T {3 fins: drives the 13 clock fins of the stacks} 1190 748 0 0 0.16 0.16 {}
T {3 fins} 1190 1228 0 0 0.16 0.16 {}
T {6 fins: the clkb pin load that the clock path was balanced for} 50 1548 0 0 0.16 0.16 {}
T {7 fins} 50 2028 0 0 0.16 0.16 {}
T {1 fin: delay stage} 430 1548 0 0 0.16 0.16 {}
T {1 fin} 430 2028 0 0 0.16 0.16 {}
T {1 fin: delay stage} 810 1548 0 0 0.16 0.16 {}
T {1 fin} 810 2028 0 0 0.16 0.16 {}
T {3 fins: drives the 13 clock fins of the stacks} 1190 1548 0 0 0.16 0.16 {}
T {3 fins} 1190 2028 0 0 0.16 0.16 {}
N -200 0 -70 0 {lab=d0}
N 20 -300 20 -270 {lab=vdd}
N 20 -240 40 -240 {lab=vdd}
N 40 -300 40 -240 {lab=vdd}
N 20 -140 40 -140 {lab=vdd}
N 40 -240 40 -140 {lab=vdd}
N 20 270 20 300 {lab=vss}
N 20 240 40 240 {lab=vss}
N 40 240 40 300 {lab=vss}
N 20 140 40 140 {lab=vss}
N 40 140 40 240 {lab=vss}
N 20 -210 20 -190 {lab=#net1}
N 20 -190 20 -170 {lab=#net1}
N -10 -190 20 -190 {lab=#net1}
N 20 170 20 190 {lab=#net2}
N 20 190 20 210 {lab=#net2}
N -10 190 20 190 {lab=#net2}
N 20 -110 20 0 {lab=l0_x}
N 20 0 20 110 {lab=l0_x}
N -70 -240 -20 -240 {lab=d0}
N -70 240 -20 240 {lab=d0}
N -70 -240 -70 0 {lab=d0}
N -70 0 -70 240 {lab=d0}
N 400 -300 400 -270 {lab=vdd}
N 400 -240 420 -240 {lab=vdd}
N 420 -300 420 -240 {lab=vdd}
N 400 -140 420 -140 {lab=vdd}
N 420 -240 420 -140 {lab=vdd}
N 400 270 400 300 {lab=vss}
N 400 240 420 240 {lab=vss}
N 420 240 420 300 {lab=vss}
N 400 140 420 140 {lab=vss}
N 420 140 420 240 {lab=vss}
N 400 -210 400 -190 {lab=#net3}
N 400 -190 400 -170 {lab=#net3}
N 370 -190 400 -190 {lab=#net3}
N 400 170 400 190 {lab=#net4}
N 400 190 400 210 {lab=#net4}
N 370 190 400 190 {lab=#net4}
N 400 -110 400 0 {lab=l0_x}
N 400 0 400 110 {lab=l0_x}
N 310 -240 360 -240 {lab=a0}
N 310 240 360 240 {lab=a0}
N 310 -240 310 240 {lab=a0}
N 780 -300 780 -270 {lab=vdd}
N 780 -240 800 -240 {lab=vdd}
N 800 -300 800 -240 {lab=vdd}
N 780 270 780 300 {lab=vss}
N 780 240 800 240 {lab=vss}
N 800 240 800 300 {lab=vss}
N 780 -210 780 0 {lab=a0}
N 780 0 780 210 {lab=a0}
N 690 -240 740 -240 {lab=l0_x}
N 690 240 740 240 {lab=l0_x}
N 690 -240 690 0 {lab=l0_x}
N 690 0 690 240 {lab=l0_x}
N 20 0 150 0 {lab=l0_x}
N 150 0 400 0 {lab=l0_x}
N 400 0 690 0 {lab=l0_x}
N 150 0 150 40 {lab=l0_x}
N 780 0 830 0 {lab=a0}
N 830 0 880 0 {lab=a0}
N 830 0 830 40 {lab=a0}
N 880 -340 880 0 {lab=a0}
N 310 -340 880 -340 {lab=a0}
N 310 -340 310 -240 {lab=a0}
N -200 -500 1230 -500 {lab=d1}
N 1230 -500 1230 -240 {lab=d1}
N 1320 -300 1320 -270 {lab=vdd}
N 1320 -240 1340 -240 {lab=vdd}
N 1340 -300 1340 -240 {lab=vdd}
N 1320 -140 1340 -140 {lab=vdd}
N 1340 -240 1340 -140 {lab=vdd}
N 1320 270 1320 300 {lab=vss}
N 1320 240 1340 240 {lab=vss}
N 1340 240 1340 300 {lab=vss}
N 1320 140 1340 140 {lab=vss}
N 1340 140 1340 240 {lab=vss}
N 1320 -210 1320 -190 {lab=#net5}
N 1320 -190 1320 -170 {lab=#net5}
N 1290 -190 1320 -190 {lab=#net5}
N 1320 170 1320 190 {lab=#net6}
N 1320 190 1320 210 {lab=#net6}
N 1290 190 1320 190 {lab=#net6}
N 1320 -110 1320 0 {lab=l1_x}
N 1320 0 1320 110 {lab=l1_x}
N 1230 -240 1280 -240 {lab=d1}
N 1230 240 1280 240 {lab=d1}
N 1230 -240 1230 240 {lab=d1}
N 1700 -300 1700 -270 {lab=vdd}
N 1700 -240 1720 -240 {lab=vdd}
N 1720 -300 1720 -240 {lab=vdd}
N 1700 -140 1720 -140 {lab=vdd}
N 1720 -240 1720 -140 {lab=vdd}
N 1700 270 1700 300 {lab=vss}
N 1700 240 1720 240 {lab=vss}
N 1720 240 1720 300 {lab=vss}
N 1700 140 1720 140 {lab=vss}
N 1720 140 1720 240 {lab=vss}
N 1700 -210 1700 -190 {lab=#net7}
N 1700 -190 1700 -170 {lab=#net7}
N 1670 -190 1700 -190 {lab=#net7}
N 1700 170 1700 190 {lab=#net8}
N 1700 190 1700 210 {lab=#net8}
N 1670 190 1700 190 {lab=#net8}
N 1700 -110 1700 0 {lab=l1_x}
N 1700 0 1700 110 {lab=l1_x}
N 1610 -240 1660 -240 {lab=b1}
N 1610 240 1660 240 {lab=b1}
N 1610 -240 1610 240 {lab=b1}
N 2080 -300 2080 -270 {lab=vdd}
N 2080 -240 2100 -240 {lab=vdd}
N 2100 -300 2100 -240 {lab=vdd}
N 2080 270 2080 300 {lab=vss}
N 2080 240 2100 240 {lab=vss}
N 2100 240 2100 300 {lab=vss}
N 2080 -210 2080 0 {lab=b1}
N 2080 0 2080 210 {lab=b1}
N 1990 -240 2040 -240 {lab=l1_x}
N 1990 240 2040 240 {lab=l1_x}
N 1990 -240 1990 0 {lab=l1_x}
N 1990 0 1990 240 {lab=l1_x}
N 1320 0 1450 0 {lab=l1_x}
N 1450 0 1700 0 {lab=l1_x}
N 1700 0 1990 0 {lab=l1_x}
N 1450 0 1450 40 {lab=l1_x}
N 2080 0 2130 0 {lab=b1}
N 2130 0 2180 0 {lab=b1}
N 2130 0 2130 40 {lab=b1}
N 2180 -340 2180 0 {lab=b1}
N 1610 -340 2180 -340 {lab=b1}
N 1610 -340 1610 -240 {lab=b1}
N 2180 0 2530 0 {lab=b1}
N 2620 -300 2620 -270 {lab=vdd}
N 2620 -240 2640 -240 {lab=vdd}
N 2640 -300 2640 -240 {lab=vdd}
N 2620 -140 2640 -140 {lab=vdd}
N 2640 -240 2640 -140 {lab=vdd}
N 2620 270 2620 300 {lab=vss}
N 2620 240 2640 240 {lab=vss}
N 2640 240 2640 300 {lab=vss}
N 2620 140 2640 140 {lab=vss}
N 2640 140 2640 240 {lab=vss}
N 2620 -210 2620 -190 {lab=#net9}
N 2620 -190 2620 -170 {lab=#net9}
N 2590 -190 2620 -190 {lab=#net9}
N 2620 170 2620 190 {lab=#net10}
N 2620 190 2620 210 {lab=#net10}
N 2590 190 2620 190 {lab=#net10}
N 2620 -110 2620 0 {lab=l2_x}
N 2620 0 2620 110 {lab=l2_x}
N 2530 -240 2580 -240 {lab=b1}
N 2530 240 2580 240 {lab=b1}
N 2530 -240 2530 0 {lab=b1}
N 2530 0 2530 240 {lab=b1}
N 3000 -300 3000 -270 {lab=vdd}
N 3000 -240 3020 -240 {lab=vdd}
N 3020 -300 3020 -240 {lab=vdd}
N 3000 -140 3020 -140 {lab=vdd}
N 3020 -240 3020 -140 {lab=vdd}
N 3000 270 3000 300 {lab=vss}
N 3000 240 3020 240 {lab=vss}
N 3020 240 3020 300 {lab=vss}
N 3000 140 3020 140 {lab=vss}
N 3020 140 3020 240 {lab=vss}
N 3000 -210 3000 -190 {lab=#net11}
N 3000 -190 3000 -170 {lab=#net11}
N 2970 -190 3000 -190 {lab=#net11}
N 3000 170 3000 190 {lab=#net12}
N 3000 190 3000 210 {lab=#net12}
N 2970 190 3000 190 {lab=#net12}
N 3000 -110 3000 0 {lab=l2_x}
N 3000 0 3000 110 {lab=l2_x}
N 2910 -240 2960 -240 {lab=a1}
N 2910 240 2960 240 {lab=a1}
N 2910 -240 2910 240 {lab=a1}
N 3380 -300 3380 -270 {lab=vdd}
N 3380 -240 3400 -240 {lab=vdd}
N 3400 -300 3400 -240 {lab=vdd}
N 3380 270 3380 300 {lab=vss}
N 3380 240 3400 240 {lab=vss}
N 3400 240 3400 300 {lab=vss}
N 3380 -210 3380 0 {lab=a1}
N 3380 0 3380 210 {lab=a1}
N 3290 -240 3340 -240 {lab=l2_x}
N 3290 240 3340 240 {lab=l2_x}
N 3290 -240 3290 0 {lab=l2_x}
N 3290 0 3290 240 {lab=l2_x}
N 2620 0 2750 0 {lab=l2_x}
N 2750 0 3000 0 {lab=l2_x}
N 3000 0 3290 0 {lab=l2_x}
N 2750 0 2750 40 {lab=l2_x}
N 3380 0 3430 0 {lab=a1}
N 3430 0 3480 0 {lab=a1}
N 3430 0 3430 40 {lab=a1}
N 3480 -340 3480 0 {lab=a1}
N 2910 -340 3480 -340 {lab=a1}
N 2910 -340 2910 -240 {lab=a1}
N 880 0 880 420 {lab=a0}
N 880 420 3830 420 {lab=a0}
N 3830 240 3830 420 {lab=a0}
N 3920 -300 3920 -270 {lab=vdd}
N 3920 -240 3940 -240 {lab=vdd}
N 3940 -300 3940 -240 {lab=vdd}
N 3920 -140 3940 -140 {lab=vdd}
N 3940 -240 3940 -140 {lab=vdd}
N 3920 270 3920 300 {lab=vss}
N 3920 240 3940 240 {lab=vss}
N 3940 240 3940 300 {lab=vss}
N 3920 140 3940 140 {lab=vss}
N 3940 140 3940 240 {lab=vss}
N 3920 -210 3920 -190 {lab=#net13}
N 3920 -190 3920 -170 {lab=#net13}
N 3890 -190 3920 -190 {lab=#net13}
N 3920 170 3920 190 {lab=#net14}
N 3920 190 3920 210 {lab=#net14}
N 3890 190 3920 190 {lab=#net14}
N 3920 -110 3920 0 {lab=m}
N 3920 0 3920 110 {lab=m}
N 3830 -240 3880 -240 {lab=a0}
N 3830 240 3880 240 {lab=a0}
N 3830 -240 3830 240 {lab=a0}
N 3480 -420 3480 -340 {lab=a1}
N 3480 -420 4210 -420 {lab=a1}
N 4210 -420 4210 -240 {lab=a1}
N 4300 -300 4300 -270 {lab=vdd}
N 4300 -240 4320 -240 {lab=vdd}
N 4320 -300 4320 -240 {lab=vdd}
N 4300 -140 4320 -140 {lab=vdd}
N 4320 -240 4320 -140 {lab=vdd}
N 4300 270 4300 300 {lab=vss}
N 4300 240 4320 240 {lab=vss}
N 4320 240 4320 300 {lab=vss}
N 4300 140 4320 140 {lab=vss}
N 4320 140 4320 240 {lab=vss}
N 4300 -210 4300 -190 {lab=#net15}
N 4300 -190 4300 -170 {lab=#net15}
N 4270 -190 4300 -190 {lab=#net15}
N 4300 170 4300 190 {lab=#net16}
N 4300 190 4300 210 {lab=#net16}
N 4270 190 4300 190 {lab=#net16}
N 4300 -110 4300 0 {lab=m}
N 4300 0 4300 110 {lab=m}
N 4210 -240 4260 -240 {lab=a1}
N 4210 240 4260 240 {lab=a1}
N 4210 -240 4210 240 {lab=a1}
N 3920 0 4100 0 {lab=m}
N 4100 0 4300 0 {lab=m}
N 4300 0 4590 0 {lab=m}
N 4100 0 4100 40 {lab=m}
N 4680 -300 4680 -270 {lab=vdd}
N 4680 -240 4700 -240 {lab=vdd}
N 4700 -300 4700 -240 {lab=vdd}
N 4680 270 4680 300 {lab=vss}
N 4680 240 4700 240 {lab=vss}
N 4700 240 4700 300 {lab=vss}
N 4680 -210 4680 0 {lab=out}
N 4680 0 4680 210 {lab=out}
N 4590 -240 4640 -240 {lab=m}
N 4590 240 4640 240 {lab=m}
N 4590 -240 4590 0 {lab=m}
N 4590 0 4590 240 {lab=m}
N 4680 0 4800 0 {lab=out}
N -200 1000 -70 1000 {lab=clk}
N 20 700 20 730 {lab=vdd}
N 20 760 40 760 {lab=vdd}
N 40 700 40 760 {lab=vdd}
N 20 1270 20 1300 {lab=vss}
N 20 1240 40 1240 {lab=vss}
N 40 1240 40 1300 {lab=vss}
N 20 790 20 1000 {lab=#net17}
N 20 1000 20 1210 {lab=#net17}
N -70 760 -20 760 {lab=clk}
N -70 1240 -20 1240 {lab=clk}
N -70 760 -70 1000 {lab=clk}
N -70 1000 -70 1240 {lab=clk}
N 20 1000 150 1000 {lab=#net17}
N 150 1000 310 1000 {lab=#net17}
N 150 1000 150 1040 {lab=#net17}
N 400 700 400 730 {lab=vdd}
N 400 760 420 760 {lab=vdd}
N 420 700 420 760 {lab=vdd}
N 400 1270 400 1300 {lab=vss}
N 400 1240 420 1240 {lab=vss}
N 420 1240 420 1300 {lab=vss}
N 400 790 400 1000 {lab=#net18}
N 400 1000 400 1210 {lab=#net18}
N 310 760 360 760 {lab=#net17}
N 310 1240 360 1240 {lab=#net17}
N 310 760 310 1000 {lab=#net17}
N 310 1000 310 1240 {lab=#net17}
N 400 1000 530 1000 {lab=#net18}
N 530 1000 690 1000 {lab=#net18}
N 530 1000 530 1040 {lab=#net18}
N 780 700 780 730 {lab=vdd}
N 780 760 800 760 {lab=vdd}
N 800 700 800 760 {lab=vdd}
N 780 1270 780 1300 {lab=vss}
N 780 1240 800 1240 {lab=vss}
N 800 1240 800 1300 {lab=vss}
N 780 790 780 1000 {lab=#net19}
N 780 1000 780 1210 {lab=#net19}
N 690 760 740 760 {lab=#net18}
N 690 1240 740 1240 {lab=#net18}
N 690 760 690 1000 {lab=#net18}
N 690 1000 690 1240 {lab=#net18}
N 780 1000 910 1000 {lab=#net19}
N 910 1000 1070 1000 {lab=#net19}
N 910 1000 910 1040 {lab=#net19}
N 1160 700 1160 730 {lab=vdd}
N 1160 760 1180 760 {lab=vdd}
N 1180 700 1180 760 {lab=vdd}
N 1160 1270 1160 1300 {lab=vss}
N 1160 1240 1180 1240 {lab=vss}
N 1180 1240 1180 1300 {lab=vss}
N 1160 790 1160 1000 {lab=clk_late}
N 1160 1000 1160 1210 {lab=clk_late}
N 1070 760 1120 760 {lab=#net19}
N 1070 1240 1120 1240 {lab=#net19}
N 1070 760 1070 1000 {lab=#net19}
N 1070 1000 1070 1240 {lab=#net19}
N 1160 1000 1290 1000 {lab=clk_late}
N 1290 1000 1380 1000 {lab=clk_late}
N 1290 1000 1290 1040 {lab=clk_late}
N -200 1800 -70 1800 {lab=clkb}
N 20 1500 20 1530 {lab=vdd}
N 20 1560 40 1560 {lab=vdd}
N 40 1500 40 1560 {lab=vdd}
N 20 2070 20 2100 {lab=vss}
N 20 2040 40 2040 {lab=vss}
N 40 2040 40 2100 {lab=vss}
N 20 1590 20 1800 {lab=#net20}
N 20 1800 20 2010 {lab=#net20}
N -70 1560 -20 1560 {lab=clkb}
N -70 2040 -20 2040 {lab=clkb}
N -70 1560 -70 1800 {lab=clkb}
N -70 1800 -70 2040 {lab=clkb}
N 20 1800 150 1800 {lab=#net20}
N 150 1800 310 1800 {lab=#net20}
N 150 1800 150 1840 {lab=#net20}
N 400 1500 400 1530 {lab=vdd}
N 400 1560 420 1560 {lab=vdd}
N 420 1500 420 1560 {lab=vdd}
N 400 2070 400 2100 {lab=vss}
N 400 2040 420 2040 {lab=vss}
N 420 2040 420 2100 {lab=vss}
N 400 1590 400 1800 {lab=#net21}
N 400 1800 400 2010 {lab=#net21}
N 310 1560 360 1560 {lab=#net20}
N 310 2040 360 2040 {lab=#net20}
N 310 1560 310 1800 {lab=#net20}
N 310 1800 310 2040 {lab=#net20}
N 400 1800 530 1800 {lab=#net21}
N 530 1800 690 1800 {lab=#net21}
N 530 1800 530 1840 {lab=#net21}
N 780 1500 780 1530 {lab=vdd}
N 780 1560 800 1560 {lab=vdd}
N 800 1500 800 1560 {lab=vdd}
N 780 2070 780 2100 {lab=vss}
N 780 2040 800 2040 {lab=vss}
N 800 2040 800 2100 {lab=vss}
N 780 1590 780 1800 {lab=#net22}
N 780 1800 780 2010 {lab=#net22}
N 690 1560 740 1560 {lab=#net21}
N 690 2040 740 2040 {lab=#net21}
N 690 1560 690 1800 {lab=#net21}
N 690 1800 690 2040 {lab=#net21}
N 780 1800 910 1800 {lab=#net22}
N 910 1800 1070 1800 {lab=#net22}
N 910 1800 910 1840 {lab=#net22}
N 1160 1500 1160 1530 {lab=vdd}
N 1160 1560 1180 1560 {lab=vdd}
N 1180 1500 1180 1560 {lab=vdd}
N 1160 2070 1160 2100 {lab=vss}
N 1160 2040 1180 2040 {lab=vss}
N 1180 2040 1180 2100 {lab=vss}
N 1160 1590 1160 1800 {lab=clkb_late}
N 1160 1800 1160 2010 {lab=clkb_late}
N 1070 1560 1120 1560 {lab=#net22}
N 1070 2040 1120 2040 {lab=#net22}
N 1070 1560 1070 1800 {lab=#net22}
N 1070 1800 1070 2040 {lab=#net22}
N 1160 1800 1290 1800 {lab=clkb_late}
N 1290 1800 1380 1800 {lab=clkb_late}
N 1290 1800 1290 1840 {lab=clkb_late}
N -200 -300 20 -300 {lab=vdd}
N 20 -300 40 -300 {lab=vdd}
N 40 -300 400 -300 {lab=vdd}
N 400 -300 420 -300 {lab=vdd}
N 420 -300 780 -300 {lab=vdd}
N 780 -300 800 -300 {lab=vdd}
N 800 -300 1320 -300 {lab=vdd}
N 1320 -300 1340 -300 {lab=vdd}
N 1340 -300 1700 -300 {lab=vdd}
N 1700 -300 1720 -300 {lab=vdd}
N 1720 -300 2080 -300 {lab=vdd}
N 2080 -300 2100 -300 {lab=vdd}
N 2100 -300 2620 -300 {lab=vdd}
N 2620 -300 2640 -300 {lab=vdd}
N 2640 -300 3000 -300 {lab=vdd}
N 3000 -300 3020 -300 {lab=vdd}
N 3020 -300 3380 -300 {lab=vdd}
N 3380 -300 3400 -300 {lab=vdd}
N 3400 -300 3920 -300 {lab=vdd}
N 3920 -300 3940 -300 {lab=vdd}
N 3940 -300 4300 -300 {lab=vdd}
N 4300 -300 4320 -300 {lab=vdd}
N 4320 -300 4680 -300 {lab=vdd}
N 4680 -300 4700 -300 {lab=vdd}
N -200 300 20 300 {lab=vss}
N 20 300 40 300 {lab=vss}
N 40 300 400 300 {lab=vss}
N 400 300 420 300 {lab=vss}
N 420 300 780 300 {lab=vss}
N 780 300 800 300 {lab=vss}
N 800 300 1320 300 {lab=vss}
N 1320 300 1340 300 {lab=vss}
N 1340 300 1700 300 {lab=vss}
N 1700 300 1720 300 {lab=vss}
N 1720 300 2080 300 {lab=vss}
N 2080 300 2100 300 {lab=vss}
N 2100 300 2620 300 {lab=vss}
N 2620 300 2640 300 {lab=vss}
N 2640 300 3000 300 {lab=vss}
N 3000 300 3020 300 {lab=vss}
N 3020 300 3380 300 {lab=vss}
N 3380 300 3400 300 {lab=vss}
N 3400 300 3920 300 {lab=vss}
N 3920 300 3940 300 {lab=vss}
N 3940 300 4300 300 {lab=vss}
N 4300 300 4320 300 {lab=vss}
N 4320 300 4680 300 {lab=vss}
N 4680 300 4700 300 {lab=vss}
N -100 700 20 700 {lab=vdd}
N 20 700 40 700 {lab=vdd}
N 40 700 400 700 {lab=vdd}
N 400 700 420 700 {lab=vdd}
N 420 700 780 700 {lab=vdd}
N 780 700 800 700 {lab=vdd}
N 800 700 1160 700 {lab=vdd}
N 1160 700 1180 700 {lab=vdd}
N -100 1300 20 1300 {lab=vss}
N 20 1300 40 1300 {lab=vss}
N 40 1300 400 1300 {lab=vss}
N 400 1300 420 1300 {lab=vss}
N 420 1300 780 1300 {lab=vss}
N 780 1300 800 1300 {lab=vss}
N 800 1300 1160 1300 {lab=vss}
N 1160 1300 1180 1300 {lab=vss}
N -100 1500 20 1500 {lab=vdd}
N 20 1500 40 1500 {lab=vdd}
N 40 1500 400 1500 {lab=vdd}
N 400 1500 420 1500 {lab=vdd}
N 420 1500 780 1500 {lab=vdd}
N 780 1500 800 1500 {lab=vdd}
N 800 1500 1160 1500 {lab=vdd}
N 1160 1500 1180 1500 {lab=vdd}
N -100 2100 20 2100 {lab=vss}
N 20 2100 40 2100 {lab=vss}
N 40 2100 400 2100 {lab=vss}
N 400 2100 420 2100 {lab=vss}
N 420 2100 780 2100 {lab=vss}
N 780 2100 800 2100 {lab=vss}
N 800 2100 1160 2100 {lab=vss}
N 1160 2100 1180 2100 {lab=vss}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=d0}
C {devices/ipin.sym} -200 -500 0 0 {name=p2 lab=d1}
C {devices/ipin.sym} -200 1000 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -200 1800 0 0 {name=p4 lab=clkb}
C {devices/opin.sym} 4800 0 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -200 -300 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 300 0 1 {name=p7 lab=vss}
C {devices/pmos4.sym} 0 -240 0 0 {name=M1 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/pmos4.sym} 0 -140 0 0 {name=M2 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 0 140 0 0 {name=M3 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 0 240 0 0 {name=M4 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/parax_cap.sym} -10 -180 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} -10 200 0 0 {name=C2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} -20 -140 0 1 {name=l1 sig_type=std_logic lab=clk_late}
C {devices/lab_pin.sym} -20 140 0 1 {name=l2 sig_type=std_logic lab=clkb_late}
C {devices/pmos4.sym} 380 -240 0 0 {name=M5 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/pmos4.sym} 380 -140 0 0 {name=M6 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 380 140 0 0 {name=M7 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 380 240 0 0 {name=M8 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/parax_cap.sym} 370 -180 0 0 {name=C3 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 370 200 0 0 {name=C4 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 360 -140 0 1 {name=l3 sig_type=std_logic lab=clkb_late}
C {devices/lab_pin.sym} 360 140 0 1 {name=l4 sig_type=std_logic lab=clk_late}
C {devices/pmos4.sym} 760 -240 0 0 {name=M9 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 760 240 0 0 {name=M10 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/parax_cap.sym} 150 50 0 0 {name=C5 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 150 0 0 0 {name=l5 sig_type=std_logic lab=l0_x}
C {devices/parax_cap.sym} 830 50 0 0 {name=C6 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 830 0 0 0 {name=l6 sig_type=std_logic lab=a0}
C {devices/pmos4.sym} 1300 -240 0 0 {name=M11 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/pmos4.sym} 1300 -140 0 0 {name=M12 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 1300 140 0 0 {name=M13 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 1300 240 0 0 {name=M14 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/parax_cap.sym} 1290 -180 0 0 {name=C7 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1290 200 0 0 {name=C8 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1280 -140 0 1 {name=l7 sig_type=std_logic lab=clk_late}
C {devices/lab_pin.sym} 1280 140 0 1 {name=l8 sig_type=std_logic lab=clkb_late}
C {devices/pmos4.sym} 1680 -240 0 0 {name=M15 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/pmos4.sym} 1680 -140 0 0 {name=M16 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 1680 140 0 0 {name=M17 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 1680 240 0 0 {name=M18 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/parax_cap.sym} 1670 -180 0 0 {name=C9 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1670 200 0 0 {name=C10 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1660 -140 0 1 {name=l9 sig_type=std_logic lab=clkb_late}
C {devices/lab_pin.sym} 1660 140 0 1 {name=l10 sig_type=std_logic lab=clk_late}
C {devices/pmos4.sym} 2060 -240 0 0 {name=M19 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 2060 240 0 0 {name=M20 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/parax_cap.sym} 1450 50 0 0 {name=C11 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1450 0 0 0 {name=l11 sig_type=std_logic lab=l1_x}
C {devices/parax_cap.sym} 2130 50 0 0 {name=C12 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2130 0 0 0 {name=l12 sig_type=std_logic lab=b1}
C {devices/pmos4.sym} 2600 -240 0 0 {name=M21 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/pmos4.sym} 2600 -140 0 0 {name=M22 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 2600 140 0 0 {name=M23 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 2600 240 0 0 {name=M24 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/parax_cap.sym} 2590 -180 0 0 {name=C13 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 2590 200 0 0 {name=C14 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2580 -140 0 1 {name=l13 sig_type=std_logic lab=clkb_late}
C {devices/lab_pin.sym} 2580 140 0 1 {name=l14 sig_type=std_logic lab=clk_late}
C {devices/pmos4.sym} 2980 -240 0 0 {name=M25 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/pmos4.sym} 2980 -140 0 0 {name=M26 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 2980 140 0 0 {name=M27 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 2980 240 0 0 {name=M28 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/parax_cap.sym} 2970 -180 0 0 {name=C15 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 2970 200 0 0 {name=C16 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2960 -140 0 1 {name=l15 sig_type=std_logic lab=clk_late}
C {devices/lab_pin.sym} 2960 140 0 1 {name=l16 sig_type=std_logic lab=clkb_late}
C {devices/pmos4.sym} 3360 -240 0 0 {name=M29 model=pmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 3360 240 0 0 {name=M30 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/parax_cap.sym} 2750 50 0 0 {name=C17 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 2750 0 0 0 {name=l17 sig_type=std_logic lab=l2_x}
C {devices/parax_cap.sym} 3430 50 0 0 {name=C18 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3430 0 0 0 {name=l18 sig_type=std_logic lab=a1}
C {devices/pmos4.sym} 3900 -240 0 0 {name=M31 model=pmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/pmos4.sym} 3900 -140 0 0 {name=M32 model=pmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/nmos4.sym} 3900 140 0 0 {name=M33 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 3900 240 0 0 {name=M34 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/parax_cap.sym} 3890 -180 0 0 {name=C19 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 3890 200 0 0 {name=C20 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 3880 -140 0 1 {name=l19 sig_type=std_logic lab=clkb_late}
C {devices/lab_pin.sym} 3880 140 0 1 {name=l20 sig_type=std_logic lab=clk_late}
C {devices/pmos4.sym} 4280 -240 0 0 {name=M35 model=pmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/pmos4.sym} 4280 -140 0 0 {name=M36 model=pmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/nmos4.sym} 4280 140 0 0 {name=M37 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 4280 240 0 0 {name=M38 model=nmos_rvt w=0 l=20n extra="nfin=2" m=1}
C {devices/parax_cap.sym} 4270 -180 0 0 {name=C21 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 4270 200 0 0 {name=C22 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 4260 -140 0 1 {name=l21 sig_type=std_logic lab=clk_late}
C {devices/lab_pin.sym} 4260 140 0 1 {name=l22 sig_type=std_logic lab=clkb_late}
C {devices/parax_cap.sym} 4100 50 0 0 {name=C23 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 4100 0 0 0 {name=l23 sig_type=std_logic lab=m}
C {devices/pmos4.sym} 4660 -240 0 0 {name=M39 model=pmos_rvt w=0 l=20n extra="nfin=4" m=1}
C {devices/nmos4.sym} 4660 240 0 0 {name=M40 model=nmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/pmos4.sym} 0 760 0 0 {name=M41 model=pmos_rvt w=0 l=20n extra="nfin=8" m=1}
C {devices/nmos4.sym} 0 1240 0 0 {name=M42 model=nmos_rvt w=0 l=20n extra="nfin=5" m=1}
C {devices/parax_cap.sym} 150 1050 0 0 {name=C24 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/pmos4.sym} 380 760 0 0 {name=M43 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 380 1240 0 0 {name=M44 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/parax_cap.sym} 530 1050 0 0 {name=C25 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/pmos4.sym} 760 760 0 0 {name=M45 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 760 1240 0 0 {name=M46 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/parax_cap.sym} 910 1050 0 0 {name=C26 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/pmos4.sym} 1140 760 0 0 {name=M47 model=pmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/nmos4.sym} 1140 1240 0 0 {name=M48 model=nmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/parax_cap.sym} 1290 1050 0 0 {name=C27 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l24 sig_type=std_logic lab=clk_late}
C {devices/lab_pin.sym} -100 700 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 1300 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 0 1560 0 0 {name=M49 model=pmos_rvt w=0 l=20n extra="nfin=6" m=1}
C {devices/nmos4.sym} 0 2040 0 0 {name=M50 model=nmos_rvt w=0 l=20n extra="nfin=7" m=1}
C {devices/parax_cap.sym} 150 1850 0 0 {name=C28 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/pmos4.sym} 380 1560 0 0 {name=M51 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 380 2040 0 0 {name=M52 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/parax_cap.sym} 530 1850 0 0 {name=C29 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/pmos4.sym} 760 1560 0 0 {name=M53 model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 760 2040 0 0 {name=M54 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {devices/parax_cap.sym} 910 1850 0 0 {name=C30 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/pmos4.sym} 1140 1560 0 0 {name=M55 model=pmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/nmos4.sym} 1140 2040 0 0 {name=M56 model=nmos_rvt w=0 l=20n extra="nfin=3" m=1}
C {devices/parax_cap.sym} 1290 1850 0 0 {name=C31 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l27 sig_type=std_logic lab=clkb_late}
C {devices/lab_pin.sym} -100 1500 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 2100 0 1 {name=l29 sig_type=std_logic lab=vss}
