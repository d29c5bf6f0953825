v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=vddq}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=vss}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=mid}
C {devices/opin.sym} -200 60 0 0 {name=p3 lab=tap0}
C {devices/opin.sym} -200 80 0 0 {name=p4 lab=tap1}
C {devices/opin.sym} -200 100 0 0 {name=p5 lab=tap2}
C {devices/opin.sym} -200 120 0 0 {name=p6 lab=tap3}
C {devices/opin.sym} -200 140 0 0 {name=p7 lab=tap4}
C {devices/opin.sym} -200 160 0 0 {name=p8 lab=tap5}
C {devices/opin.sym} -200 180 0 0 {name=p9 lab=tap6}
C {devices/opin.sym} -200 200 0 0 {name=p10 lab=tap7}
C {devices/opin.sym} -200 220 0 0 {name=p11 lab=tap8}
C {devices/opin.sym} -200 240 0 0 {name=p12 lab=tap9}
C {devices/opin.sym} -200 260 0 0 {name=p13 lab=tap10}
C {devices/opin.sym} -200 280 0 0 {name=p14 lab=tap11}
C {devices/opin.sym} -200 300 0 0 {name=p15 lab=tap12}
C {devices/opin.sym} -200 320 0 0 {name=p16 lab=tap13}
C {devices/opin.sym} -200 340 0 0 {name=p17 lab=tap14}
C {devices/opin.sym} -200 360 0 0 {name=p18 lab=tap15}
C {devices/opin.sym} -200 380 0 0 {name=p19 lab=tap16}
C {devices/opin.sym} -200 400 0 0 {name=p20 lab=tap17}
C {devices/opin.sym} -200 420 0 0 {name=p21 lab=tap18}
C {devices/opin.sym} -200 440 0 0 {name=p22 lab=tap19}
C {devices/opin.sym} -200 460 0 0 {name=p23 lab=tap20}
C {devices/opin.sym} -200 480 0 0 {name=p24 lab=tap21}
C {devices/opin.sym} -200 500 0 0 {name=p25 lab=tap22}
C {devices/opin.sym} -200 520 0 0 {name=p26 lab=tap23}
C {devices/opin.sym} -200 540 0 0 {name=p27 lab=tap24}
C {devices/opin.sym} -200 560 0 0 {name=p28 lab=tap25}
C {devices/opin.sym} -200 580 0 0 {name=p29 lab=tap26}
C {devices/opin.sym} -200 600 0 0 {name=p30 lab=tap27}
C {devices/opin.sym} -200 620 0 0 {name=p31 lab=tap28}
C {devices/opin.sym} -200 640 0 0 {name=p32 lab=tap29}
C {devices/opin.sym} -200 660 0 0 {name=p33 lab=tap30}
C {devices/opin.sym} -200 680 0 0 {name=p34 lab=tap31}
C {devices/opin.sym} -200 700 0 0 {name=p35 lab=tap32}
C {devices/opin.sym} -200 720 0 0 {name=p36 lab=tap33}
C {devices/opin.sym} -200 740 0 0 {name=p37 lab=tap34}
C {devices/opin.sym} -200 760 0 0 {name=p38 lab=tap35}
C {devices/opin.sym} -200 780 0 0 {name=p39 lab=tap36}
C {devices/opin.sym} -200 800 0 0 {name=p40 lab=tap37}
C {devices/opin.sym} -200 820 0 0 {name=p41 lab=tap38}
C {devices/opin.sym} -200 840 0 0 {name=p42 lab=tap39}
C {devices/opin.sym} -200 860 0 0 {name=p43 lab=tap40}
C {devices/opin.sym} -200 880 0 0 {name=p44 lab=tap41}
C {devices/opin.sym} -200 900 0 0 {name=p45 lab=tap42}
C {devices/opin.sym} -200 920 0 0 {name=p46 lab=tap43}
C {devices/opin.sym} -200 940 0 0 {name=p47 lab=tap44}
C {devices/opin.sym} -200 960 0 0 {name=p48 lab=tap45}
C {devices/opin.sym} -200 980 0 0 {name=p49 lab=tap46}
C {devices/opin.sym} -200 1000 0 0 {name=p50 lab=tap47}
C {devices/opin.sym} -200 1020 0 0 {name=p51 lab=tap48}
C {devices/opin.sym} -200 1040 0 0 {name=p52 lab=tap49}
C {devices/opin.sym} -200 1060 0 0 {name=p53 lab=tap50}
C {devices/opin.sym} -200 1080 0 0 {name=p54 lab=tap51}
C {devices/opin.sym} -200 1100 0 0 {name=p55 lab=tap52}
C {devices/opin.sym} -200 1120 0 0 {name=p56 lab=tap53}
C {devices/opin.sym} -200 1140 0 0 {name=p57 lab=tap54}
C {devices/opin.sym} -200 1160 0 0 {name=p58 lab=tap55}
C {devices/opin.sym} -200 1180 0 0 {name=p59 lab=tap56}
C {devices/opin.sym} -200 1200 0 0 {name=p60 lab=tap57}
C {devices/opin.sym} -200 1220 0 0 {name=p61 lab=tap58}
C {devices/opin.sym} -200 1240 0 0 {name=p62 lab=tap59}
C {devices/opin.sym} -200 1260 0 0 {name=p63 lab=tap60}
C {devices/opin.sym} -200 1280 0 0 {name=p64 lab=tap61}
C {devices/opin.sym} -200 1300 0 0 {name=p65 lab=tap62}
C {devices/opin.sym} -200 1320 0 0 {name=p66 lab=tap63}
C {devices/res.sym} 0 300 0 0 {name=R0 value="'12800*res_scale'" m=1}
T {12.8k: lower half, puts mid at VDDQ/2} -40 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 270 0 0 {name=l1 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 0 330 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/res.sym} 260 300 0 0 {name=R1 value="'100*res_scale'" m=1}
T {100: half step, centres tap0 in its step} 220 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 270 0 0 {name=l3 sig_type=std_logic lab=tap0}
C {devices/lab_pin.sym} 260 330 0 0 {name=l4 sig_type=std_logic lab=mid}
C {devices/res.sym} 520 300 0 0 {name=R2 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 480 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 270 0 0 {name=l5 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 520 330 0 0 {name=l6 sig_type=std_logic lab=tap0}
C {devices/res.sym} 780 300 0 0 {name=R3 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 740 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 270 0 0 {name=l7 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 780 330 0 0 {name=l8 sig_type=std_logic lab=tap1}
C {devices/res.sym} 1040 300 0 0 {name=R4 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 1000 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1040 270 0 0 {name=l9 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 1040 330 0 0 {name=l10 sig_type=std_logic lab=tap2}
C {devices/res.sym} 1300 300 0 0 {name=R5 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 1260 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l11 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l12 sig_type=std_logic lab=tap3}
C {devices/res.sym} 1560 300 0 0 {name=R6 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 1520 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 270 0 0 {name=l13 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 1560 330 0 0 {name=l14 sig_type=std_logic lab=tap4}
C {devices/res.sym} 1820 300 0 0 {name=R7 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 1780 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l15 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l16 sig_type=std_logic lab=tap5}
C {devices/res.sym} 2080 300 0 0 {name=R8 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 2040 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2080 270 0 0 {name=l17 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 2080 330 0 0 {name=l18 sig_type=std_logic lab=tap6}
C {devices/res.sym} 2340 300 0 0 {name=R9 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 2300 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2340 270 0 0 {name=l19 sig_type=std_logic lab=tap8}
C {devices/lab_pin.sym} 2340 330 0 0 {name=l20 sig_type=std_logic lab=tap7}
C {devices/res.sym} 2600 300 0 0 {name=R10 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 2560 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 270 0 0 {name=l21 sig_type=std_logic lab=tap9}
C {devices/lab_pin.sym} 2600 330 0 0 {name=l22 sig_type=std_logic lab=tap8}
C {devices/res.sym} 0 520 0 0 {name=R11 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} -40 565 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 490 0 0 {name=l23 sig_type=std_logic lab=tap10}
C {devices/lab_pin.sym} 0 550 0 0 {name=l24 sig_type=std_logic lab=tap9}
C {devices/res.sym} 260 520 0 0 {name=R12 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 220 565 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 490 0 0 {name=l25 sig_type=std_logic lab=tap11}
C {devices/lab_pin.sym} 260 550 0 0 {name=l26 sig_type=std_logic lab=tap10}
C {devices/res.sym} 520 520 0 0 {name=R13 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 480 565 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 490 0 0 {name=l27 sig_type=std_logic lab=tap12}
C {devices/lab_pin.sym} 520 550 0 0 {name=l28 sig_type=std_logic lab=tap11}
C {devices/res.sym} 780 520 0 0 {name=R14 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 740 565 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 490 0 0 {name=l29 sig_type=std_logic lab=tap13}
C {devices/lab_pin.sym} 780 550 0 0 {name=l30 sig_type=std_logic lab=tap12}
C {devices/res.sym} 1040 520 0 0 {name=R15 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 1000 565 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1040 490 0 0 {name=l31 sig_type=std_logic lab=tap14}
C {devices/lab_pin.sym} 1040 550 0 0 {name=l32 sig_type=std_logic lab=tap13}
C {devices/res.sym} 1300 520 0 0 {name=R16 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 1260 565 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 490 0 0 {name=l33 sig_type=std_logic lab=tap15}
C {devices/lab_pin.sym} 1300 550 0 0 {name=l34 sig_type=std_logic lab=tap14}
C {devices/res.sym} 1560 520 0 0 {name=R17 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 1520 565 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 490 0 0 {name=l35 sig_type=std_logic lab=tap16}
C {devices/lab_pin.sym} 1560 550 0 0 {name=l36 sig_type=std_logic lab=tap15}
C {devices/res.sym} 1820 520 0 0 {name=R18 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 1780 565 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 490 0 0 {name=l37 sig_type=std_logic lab=tap17}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l38 sig_type=std_logic lab=tap16}
C {devices/res.sym} 2080 520 0 0 {name=R19 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 2040 565 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2080 490 0 0 {name=l39 sig_type=std_logic lab=tap18}
C {devices/lab_pin.sym} 2080 550 0 0 {name=l40 sig_type=std_logic lab=tap17}
C {devices/res.sym} 2340 520 0 0 {name=R20 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 2300 565 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2340 490 0 0 {name=l41 sig_type=std_logic lab=tap19}
C {devices/lab_pin.sym} 2340 550 0 0 {name=l42 sig_type=std_logic lab=tap18}
C {devices/res.sym} 2600 520 0 0 {name=R21 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 2560 565 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 490 0 0 {name=l43 sig_type=std_logic lab=tap20}
C {devices/lab_pin.sym} 2600 550 0 0 {name=l44 sig_type=std_logic lab=tap19}
C {devices/res.sym} 0 740 0 0 {name=R22 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} -40 785 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 710 0 0 {name=l45 sig_type=std_logic lab=tap21}
C {devices/lab_pin.sym} 0 770 0 0 {name=l46 sig_type=std_logic lab=tap20}
C {devices/res.sym} 260 740 0 0 {name=R23 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 220 785 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 710 0 0 {name=l47 sig_type=std_logic lab=tap22}
C {devices/lab_pin.sym} 260 770 0 0 {name=l48 sig_type=std_logic lab=tap21}
C {devices/res.sym} 520 740 0 0 {name=R24 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 480 785 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 710 0 0 {name=l49 sig_type=std_logic lab=tap23}
C {devices/lab_pin.sym} 520 770 0 0 {name=l50 sig_type=std_logic lab=tap22}
C {devices/res.sym} 780 740 0 0 {name=R25 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 740 785 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 710 0 0 {name=l51 sig_type=std_logic lab=tap24}
C {devices/lab_pin.sym} 780 770 0 0 {name=l52 sig_type=std_logic lab=tap23}
C {devices/res.sym} 1040 740 0 0 {name=R26 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 1000 785 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1040 710 0 0 {name=l53 sig_type=std_logic lab=tap25}
C {devices/lab_pin.sym} 1040 770 0 0 {name=l54 sig_type=std_logic lab=tap24}
C {devices/res.sym} 1300 740 0 0 {name=R27 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 1260 785 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 710 0 0 {name=l55 sig_type=std_logic lab=tap26}
C {devices/lab_pin.sym} 1300 770 0 0 {name=l56 sig_type=std_logic lab=tap25}
C {devices/res.sym} 1560 740 0 0 {name=R28 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 1520 785 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 710 0 0 {name=l57 sig_type=std_logic lab=tap27}
C {devices/lab_pin.sym} 1560 770 0 0 {name=l58 sig_type=std_logic lab=tap26}
C {devices/res.sym} 1820 740 0 0 {name=R29 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 1780 785 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 710 0 0 {name=l59 sig_type=std_logic lab=tap28}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l60 sig_type=std_logic lab=tap27}
C {devices/res.sym} 2080 740 0 0 {name=R30 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 2040 785 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2080 710 0 0 {name=l61 sig_type=std_logic lab=tap29}
C {devices/lab_pin.sym} 2080 770 0 0 {name=l62 sig_type=std_logic lab=tap28}
C {devices/res.sym} 2340 740 0 0 {name=R31 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 2300 785 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2340 710 0 0 {name=l63 sig_type=std_logic lab=tap30}
C {devices/lab_pin.sym} 2340 770 0 0 {name=l64 sig_type=std_logic lab=tap29}
C {devices/res.sym} 2600 740 0 0 {name=R32 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 2560 785 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 710 0 0 {name=l65 sig_type=std_logic lab=tap31}
C {devices/lab_pin.sym} 2600 770 0 0 {name=l66 sig_type=std_logic lab=tap30}
C {devices/res.sym} 0 960 0 0 {name=R33 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} -40 1005 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 930 0 0 {name=l67 sig_type=std_logic lab=tap32}
C {devices/lab_pin.sym} 0 990 0 0 {name=l68 sig_type=std_logic lab=tap31}
C {devices/res.sym} 260 960 0 0 {name=R34 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 220 1005 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 930 0 0 {name=l69 sig_type=std_logic lab=tap33}
C {devices/lab_pin.sym} 260 990 0 0 {name=l70 sig_type=std_logic lab=tap32}
C {devices/res.sym} 520 960 0 0 {name=R35 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 480 1005 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 930 0 0 {name=l71 sig_type=std_logic lab=tap34}
C {devices/lab_pin.sym} 520 990 0 0 {name=l72 sig_type=std_logic lab=tap33}
C {devices/res.sym} 780 960 0 0 {name=R36 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 740 1005 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 930 0 0 {name=l73 sig_type=std_logic lab=tap35}
C {devices/lab_pin.sym} 780 990 0 0 {name=l74 sig_type=std_logic lab=tap34}
C {devices/res.sym} 1040 960 0 0 {name=R37 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 1000 1005 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1040 930 0 0 {name=l75 sig_type=std_logic lab=tap36}
C {devices/lab_pin.sym} 1040 990 0 0 {name=l76 sig_type=std_logic lab=tap35}
C {devices/res.sym} 1300 960 0 0 {name=R38 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 1260 1005 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l77 sig_type=std_logic lab=tap37}
C {devices/lab_pin.sym} 1300 990 0 0 {name=l78 sig_type=std_logic lab=tap36}
C {devices/res.sym} 1560 960 0 0 {name=R39 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 1520 1005 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 930 0 0 {name=l79 sig_type=std_logic lab=tap38}
C {devices/lab_pin.sym} 1560 990 0 0 {name=l80 sig_type=std_logic lab=tap37}
C {devices/res.sym} 1820 960 0 0 {name=R40 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 1780 1005 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l81 sig_type=std_logic lab=tap39}
C {devices/lab_pin.sym} 1820 990 0 0 {name=l82 sig_type=std_logic lab=tap38}
C {devices/res.sym} 2080 960 0 0 {name=R41 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 2040 1005 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2080 930 0 0 {name=l83 sig_type=std_logic lab=tap40}
C {devices/lab_pin.sym} 2080 990 0 0 {name=l84 sig_type=std_logic lab=tap39}
C {devices/res.sym} 2340 960 0 0 {name=R42 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 2300 1005 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2340 930 0 0 {name=l85 sig_type=std_logic lab=tap41}
C {devices/lab_pin.sym} 2340 990 0 0 {name=l86 sig_type=std_logic lab=tap40}
C {devices/res.sym} 2600 960 0 0 {name=R43 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 2560 1005 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 930 0 0 {name=l87 sig_type=std_logic lab=tap42}
C {devices/lab_pin.sym} 2600 990 0 0 {name=l88 sig_type=std_logic lab=tap41}
C {devices/res.sym} 0 1180 0 0 {name=R44 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} -40 1225 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l89 sig_type=std_logic lab=tap43}
C {devices/lab_pin.sym} 0 1210 0 0 {name=l90 sig_type=std_logic lab=tap42}
C {devices/res.sym} 260 1180 0 0 {name=R45 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 220 1225 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 1150 0 0 {name=l91 sig_type=std_logic lab=tap44}
C {devices/lab_pin.sym} 260 1210 0 0 {name=l92 sig_type=std_logic lab=tap43}
C {devices/res.sym} 520 1180 0 0 {name=R46 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 480 1225 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 1150 0 0 {name=l93 sig_type=std_logic lab=tap45}
C {devices/lab_pin.sym} 520 1210 0 0 {name=l94 sig_type=std_logic lab=tap44}
C {devices/res.sym} 780 1180 0 0 {name=R47 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 740 1225 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 1150 0 0 {name=l95 sig_type=std_logic lab=tap46}
C {devices/lab_pin.sym} 780 1210 0 0 {name=l96 sig_type=std_logic lab=tap45}
C {devices/res.sym} 1040 1180 0 0 {name=R48 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 1000 1225 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1040 1150 0 0 {name=l97 sig_type=std_logic lab=tap47}
C {devices/lab_pin.sym} 1040 1210 0 0 {name=l98 sig_type=std_logic lab=tap46}
C {devices/res.sym} 1300 1180 0 0 {name=R49 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 1260 1225 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 1150 0 0 {name=l99 sig_type=std_logic lab=tap48}
C {devices/lab_pin.sym} 1300 1210 0 0 {name=l100 sig_type=std_logic lab=tap47}
C {devices/res.sym} 1560 1180 0 0 {name=R50 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 1520 1225 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 1150 0 0 {name=l101 sig_type=std_logic lab=tap49}
C {devices/lab_pin.sym} 1560 1210 0 0 {name=l102 sig_type=std_logic lab=tap48}
C {devices/res.sym} 1820 1180 0 0 {name=R51 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 1780 1225 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1150 0 0 {name=l103 sig_type=std_logic lab=tap50}
C {devices/lab_pin.sym} 1820 1210 0 0 {name=l104 sig_type=std_logic lab=tap49}
C {devices/res.sym} 2080 1180 0 0 {name=R52 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 2040 1225 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2080 1150 0 0 {name=l105 sig_type=std_logic lab=tap51}
C {devices/lab_pin.sym} 2080 1210 0 0 {name=l106 sig_type=std_logic lab=tap50}
C {devices/res.sym} 2340 1180 0 0 {name=R53 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 2300 1225 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2340 1150 0 0 {name=l107 sig_type=std_logic lab=tap52}
C {devices/lab_pin.sym} 2340 1210 0 0 {name=l108 sig_type=std_logic lab=tap51}
C {devices/res.sym} 2600 1180 0 0 {name=R54 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 2560 1225 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 1150 0 0 {name=l109 sig_type=std_logic lab=tap53}
C {devices/lab_pin.sym} 2600 1210 0 0 {name=l110 sig_type=std_logic lab=tap52}
C {devices/res.sym} 0 1400 0 0 {name=R55 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} -40 1445 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l111 sig_type=std_logic lab=tap54}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l112 sig_type=std_logic lab=tap53}
C {devices/res.sym} 260 1400 0 0 {name=R56 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 220 1445 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 1370 0 0 {name=l113 sig_type=std_logic lab=tap55}
C {devices/lab_pin.sym} 260 1430 0 0 {name=l114 sig_type=std_logic lab=tap54}
C {devices/res.sym} 520 1400 0 0 {name=R57 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 480 1445 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 1370 0 0 {name=l115 sig_type=std_logic lab=tap56}
C {devices/lab_pin.sym} 520 1430 0 0 {name=l116 sig_type=std_logic lab=tap55}
C {devices/res.sym} 780 1400 0 0 {name=R58 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 740 1445 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 1370 0 0 {name=l117 sig_type=std_logic lab=tap57}
C {devices/lab_pin.sym} 780 1430 0 0 {name=l118 sig_type=std_logic lab=tap56}
C {devices/res.sym} 1040 1400 0 0 {name=R59 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 1000 1445 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1040 1370 0 0 {name=l119 sig_type=std_logic lab=tap58}
C {devices/lab_pin.sym} 1040 1430 0 0 {name=l120 sig_type=std_logic lab=tap57}
C {devices/res.sym} 1300 1400 0 0 {name=R60 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 1260 1445 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 1370 0 0 {name=l121 sig_type=std_logic lab=tap59}
C {devices/lab_pin.sym} 1300 1430 0 0 {name=l122 sig_type=std_logic lab=tap58}
C {devices/res.sym} 1560 1400 0 0 {name=R61 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 1520 1445 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 1370 0 0 {name=l123 sig_type=std_logic lab=tap60}
C {devices/lab_pin.sym} 1560 1430 0 0 {name=l124 sig_type=std_logic lab=tap59}
C {devices/res.sym} 1820 1400 0 0 {name=R62 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 1780 1445 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1370 0 0 {name=l125 sig_type=std_logic lab=tap61}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=l126 sig_type=std_logic lab=tap60}
C {devices/res.sym} 2080 1400 0 0 {name=R63 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 2040 1445 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2080 1370 0 0 {name=l127 sig_type=std_logic lab=tap62}
C {devices/lab_pin.sym} 2080 1430 0 0 {name=l128 sig_type=std_logic lab=tap61}
C {devices/res.sym} 2340 1400 0 0 {name=R64 value="'200*res_scale'" m=1}
T {200: one step of VDDQ/128, 27 uA string} 2300 1445 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2340 1370 0 0 {name=l129 sig_type=std_logic lab=tap63}
C {devices/lab_pin.sym} 2340 1430 0 0 {name=l130 sig_type=std_logic lab=tap62}
C {devices/res.sym} 2600 1400 0 0 {name=R65 value="'100*res_scale'" m=1}
T {100: half step above tap63} 2560 1445 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 1370 0 0 {name=l131 sig_type=std_logic lab=vddq}
C {devices/lab_pin.sym} 2600 1430 0 0 {name=l132 sig_type=std_logic lab=tap63}
