v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 1790 160 1830 160 {lab=en}
N 1830 80 1830 160 {lab=en}
N -100 -300 20 -300 {lab=vdd}
N 20 -300 120 -300 {lab=vdd}
N 120 -300 220 -300 {lab=vdd}
N 220 -300 820 -300 {lab=vdd}
N 820 -300 920 -300 {lab=vdd}
N 920 -300 1220 -300 {lab=vdd}
N 1220 -300 1320 -300 {lab=vdd}
N 1320 -300 1420 -300 {lab=vdd}
N 1420 -300 1520 -300 {lab=vdd}
N 1520 -300 1620 -300 {lab=vdd}
N 1620 -300 1820 -300 {lab=vdd}
N 1820 -300 1920 -300 {lab=vdd}
N 1920 -300 2020 -300 {lab=vdd}
N 2020 -300 2120 -300 {lab=vdd}
N 2120 -300 2220 -300 {lab=vdd}
N 2220 -300 2500 -300 {lab=vdd}
N -100 100 20 100 {lab=vss}
N 20 100 120 100 {lab=vss}
N 120 100 220 100 {lab=vss}
N 220 100 820 100 {lab=vss}
N 820 100 920 100 {lab=vss}
N 920 100 1220 100 {lab=vss}
N 1220 100 1320 100 {lab=vss}
N 1320 100 1420 100 {lab=vss}
N 1420 100 1520 100 {lab=vss}
N 1520 100 1620 100 {lab=vss}
N 1620 100 1870 100 {lab=vss}
N 1870 100 2120 100 {lab=vss}
N 2120 100 2220 100 {lab=vss}
N 2220 100 2500 100 {lab=vss}
N 20 -120 20 -100 {lab=cal_b}
N 20 -100 20 -80 {lab=cal_b}
N -20 -150 -20 -100 {lab=cal}
N -20 -100 -20 -50 {lab=cal}
N 20 -180 20 -150 {lab=vdd}
N 20 -50 20 -20 {lab=vss}
N 20 -300 20 -180 {lab=vdd}
N 20 -20 20 100 {lab=vss}
N -100 -100 -20 -100 {lab=cal}
N 20 -100 40 -100 {lab=cal_b}
N 120 -120 120 -100 {lab=pcal_b}
N 120 -100 120 -80 {lab=pcal_b}
N 80 -150 80 -100 {lab=ph_cal}
N 80 -100 80 -50 {lab=ph_cal}
N 120 -180 120 -150 {lab=vdd}
N 120 -50 120 -20 {lab=vss}
N 120 -300 120 -180 {lab=vdd}
N 120 -20 120 100 {lab=vss}
N 60 -100 80 -100 {lab=ph_cal}
N 120 -100 240 -100 {lab=pcal_b}
N 360 -150 360 -130 {lab=in}
N 360 -150 440 -150 {lab=in}
N 440 -150 440 -130 {lab=in}
N 360 -70 360 -50 {lab=sel}
N 360 -50 440 -50 {lab=sel}
N 440 -70 440 -50 {lab=sel}
N 360 -100 380 -100 {lab=vss}
N 440 -100 460 -100 {lab=vdd}
N 560 -150 560 -130 {lab=pcal_b}
N 560 -150 640 -150 {lab=pcal_b}
N 640 -150 640 -130 {lab=pcal_b}
N 560 -70 560 -50 {lab=sel}
N 560 -50 640 -50 {lab=sel}
N 640 -70 640 -50 {lab=sel}
N 560 -100 580 -100 {lab=vss}
N 640 -100 660 -100 {lab=vdd}
N 280 -240 360 -240 {lab=in}
N 360 -240 360 -150 {lab=in}
N 240 -200 240 -100 {lab=pcal_b}
N 240 -200 400 -200 {lab=pcal_b}
N 400 -200 560 -200 {lab=pcal_b}
N 560 -200 560 -150 {lab=pcal_b}
N 440 -50 560 -50 {lab=sel}
N 640 -50 640 40 {lab=sel}
N 640 40 700 40 {lab=sel}
N 700 40 780 40 {lab=sel}
N 820 -120 820 -100 {lab=sel_b}
N 820 -100 820 -80 {lab=sel_b}
N 780 -150 780 -100 {lab=sel}
N 780 -100 780 -50 {lab=sel}
N 820 -180 820 -150 {lab=vdd}
N 820 -50 820 -20 {lab=vss}
N 820 -300 820 -180 {lab=vdd}
N 820 -20 820 100 {lab=vss}
N 920 -120 920 -100 {lab=early}
N 920 -100 920 -80 {lab=early}
N 880 -150 880 -100 {lab=sel_b}
N 880 -100 880 -50 {lab=sel_b}
N 920 -180 920 -150 {lab=vdd}
N 920 -50 920 -20 {lab=vss}
N 920 -300 920 -180 {lab=vdd}
N 920 -20 920 100 {lab=vss}
N 780 -100 780 -50 {lab=sel}
N 780 -50 780 40 {lab=sel}
N 820 -100 850 -100 {lab=sel_b}
N 850 -100 880 -100 {lab=sel_b}
N 1020 -150 1020 -130 {lab=sel}
N 1020 -150 1100 -150 {lab=sel}
N 1100 -150 1100 -130 {lab=sel}
N 1020 -70 1020 -50 {lab=sel_pass}
N 1020 -50 1100 -50 {lab=sel_pass}
N 1100 -70 1100 -50 {lab=sel_pass}
N 1020 -100 1040 -100 {lab=vss}
N 1100 -100 1120 -100 {lab=vdd}
N 780 40 990 40 {lab=sel}
N 990 -170 990 40 {lab=sel}
N 990 -170 1020 -170 {lab=sel}
N 1020 -170 1020 -150 {lab=sel}
N 1220 -120 1220 -100 {lab=early_b}
N 1220 -100 1220 -80 {lab=early_b}
N 1180 -150 1180 -100 {lab=sel_pass}
N 1180 -100 1180 -50 {lab=sel_pass}
N 1220 -180 1220 -150 {lab=vdd}
N 1220 -50 1220 -20 {lab=vss}
N 1220 -300 1220 -180 {lab=vdd}
N 1220 -20 1220 100 {lab=vss}
N 1100 -50 1130 -50 {lab=sel_pass}
N 1130 -50 1160 -50 {lab=sel_pass}
N 1160 -100 1160 -50 {lab=sel_pass}
N 1160 -100 1180 -100 {lab=sel_pass}
N 1320 -120 1320 -100 {lab=mid}
N 1320 -100 1320 -80 {lab=mid}
N 1280 -150 1280 -100 {lab=early}
N 1280 -100 1280 -50 {lab=early}
N 1320 -180 1320 -150 {lab=vdd}
N 1320 -50 1320 -20 {lab=vss}
N 1320 -300 1320 -180 {lab=vdd}
N 1320 -20 1320 100 {lab=vss}
N 1420 -120 1420 -100 {lab=mid_b}
N 1420 -100 1420 -80 {lab=mid_b}
N 1380 -150 1380 -100 {lab=early_b}
N 1380 -100 1380 -50 {lab=early_b}
N 1420 -180 1420 -150 {lab=vdd}
N 1420 -50 1420 -20 {lab=vss}
N 1420 -300 1420 -180 {lab=vdd}
N 1420 -20 1420 100 {lab=vss}
N 920 -100 940 -100 {lab=early}
N 940 -240 940 -100 {lab=early}
N 940 -240 1100 -240 {lab=early}
N 1100 -240 1270 -240 {lab=early}
N 1270 -240 1270 -100 {lab=early}
N 1270 -100 1280 -100 {lab=early}
N 1220 -100 1250 -100 {lab=early_b}
N 1250 -100 1250 60 {lab=early_b}
N 1250 60 1300 60 {lab=early_b}
N 1300 60 1370 60 {lab=early_b}
N 1370 -100 1370 60 {lab=early_b}
N 1370 -100 1380 -100 {lab=early_b}
N 1520 -120 1520 -100 {lab=late}
N 1520 -100 1520 -80 {lab=late}
N 1480 -150 1480 -100 {lab=mid}
N 1480 -100 1480 -50 {lab=mid}
N 1520 -180 1520 -150 {lab=vdd}
N 1520 -50 1520 -20 {lab=vss}
N 1520 -300 1520 -180 {lab=vdd}
N 1520 -20 1520 100 {lab=vss}
N 1620 -120 1620 -100 {lab=late_b}
N 1620 -100 1620 -80 {lab=late_b}
N 1580 -150 1580 -100 {lab=mid_b}
N 1580 -100 1580 -50 {lab=mid_b}
N 1620 -180 1620 -150 {lab=vdd}
N 1620 -50 1620 -20 {lab=vss}
N 1620 -300 1620 -180 {lab=vdd}
N 1620 -20 1620 100 {lab=vss}
N 1320 -100 1340 -100 {lab=mid}
N 1340 -260 1340 -100 {lab=mid}
N 1340 -260 1470 -260 {lab=mid}
N 1470 -260 1470 -100 {lab=mid}
N 1470 -100 1480 -100 {lab=mid}
N 1420 -100 1440 -100 {lab=mid_b}
N 1440 -100 1440 40 {lab=mid_b}
N 1440 40 1570 40 {lab=mid_b}
N 1570 -100 1570 40 {lab=mid_b}
N 1570 -100 1580 -100 {lab=mid_b}
N 1280 330 1280 350 {lab=code0_b}
N 1280 350 1280 370 {lab=code0_b}
N 1240 300 1240 350 {lab=det_code0}
N 1240 350 1240 400 {lab=det_code0}
N 1280 270 1280 300 {lab=vdd}
N 1280 400 1280 430 {lab=vss}
N 1200 350 1240 350 {lab=det_code0}
N 1280 350 1320 350 {lab=code0_b}
N 1220 550 1220 570 {lab=mid}
N 1220 550 1260 550 {lab=mid}
N 1260 550 1300 550 {lab=mid}
N 1300 550 1300 570 {lab=mid}
N 1220 630 1220 650 {lab=load0}
N 1220 650 1240 650 {lab=load0}
N 1240 650 1300 650 {lab=load0}
N 1300 630 1300 650 {lab=load0}
N 1220 600 1240 600 {lab=vss}
N 1300 600 1320 600 {lab=vdd}
N 1240 650 1240 690 {lab=load0}
N 1240 720 1240 750 {lab=vss}
N 1420 580 1420 600 {lab=dummy0}
N 1420 600 1420 620 {lab=dummy0}
N 1380 550 1380 650 {lab=load0}
N 1300 650 1340 650 {lab=load0}
N 1340 650 1380 650 {lab=load0}
N 1420 520 1420 550 {lab=vdd}
N 1420 650 1420 680 {lab=vss}
N 1220 850 1220 870 {lab=mid_b}
N 1220 850 1260 850 {lab=mid_b}
N 1260 850 1300 850 {lab=mid_b}
N 1300 850 1300 870 {lab=mid_b}
N 1220 930 1220 950 {lab=load0_b}
N 1220 950 1240 950 {lab=load0_b}
N 1240 950 1300 950 {lab=load0_b}
N 1300 930 1300 950 {lab=load0_b}
N 1220 900 1240 900 {lab=vss}
N 1300 900 1320 900 {lab=vdd}
N 1240 950 1240 990 {lab=load0_b}
N 1240 1020 1240 1050 {lab=vss}
N 1420 880 1420 900 {lab=dummy0_b}
N 1420 900 1420 920 {lab=dummy0_b}
N 1380 850 1380 950 {lab=load0_b}
N 1300 950 1340 950 {lab=load0_b}
N 1340 950 1380 950 {lab=load0_b}
N 1420 820 1420 850 {lab=vdd}
N 1420 950 1420 980 {lab=vss}
N 1600 330 1600 350 {lab=code1_b}
N 1600 350 1600 370 {lab=code1_b}
N 1560 300 1560 350 {lab=det_code1}
N 1560 350 1560 400 {lab=det_code1}
N 1600 270 1600 300 {lab=vdd}
N 1600 400 1600 430 {lab=vss}
N 1520 350 1560 350 {lab=det_code1}
N 1600 350 1640 350 {lab=code1_b}
N 1540 550 1540 570 {lab=mid}
N 1540 550 1580 550 {lab=mid}
N 1580 550 1620 550 {lab=mid}
N 1620 550 1620 570 {lab=mid}
N 1540 630 1540 650 {lab=load1}
N 1540 650 1560 650 {lab=load1}
N 1560 650 1620 650 {lab=load1}
N 1620 630 1620 650 {lab=load1}
N 1540 600 1560 600 {lab=vss}
N 1620 600 1640 600 {lab=vdd}
N 1560 650 1560 690 {lab=load1}
N 1560 720 1560 750 {lab=vss}
N 1740 580 1740 600 {lab=dummy1}
N 1740 600 1740 620 {lab=dummy1}
N 1700 550 1700 650 {lab=load1}
N 1620 650 1660 650 {lab=load1}
N 1660 650 1700 650 {lab=load1}
N 1740 520 1740 550 {lab=vdd}
N 1740 650 1740 680 {lab=vss}
N 1540 850 1540 870 {lab=mid_b}
N 1540 850 1580 850 {lab=mid_b}
N 1580 850 1620 850 {lab=mid_b}
N 1620 850 1620 870 {lab=mid_b}
N 1540 930 1540 950 {lab=load1_b}
N 1540 950 1560 950 {lab=load1_b}
N 1560 950 1620 950 {lab=load1_b}
N 1620 930 1620 950 {lab=load1_b}
N 1540 900 1560 900 {lab=vss}
N 1620 900 1640 900 {lab=vdd}
N 1560 950 1560 990 {lab=load1_b}
N 1560 1020 1560 1050 {lab=vss}
N 1740 880 1740 900 {lab=dummy1_b}
N 1740 900 1740 920 {lab=dummy1_b}
N 1700 850 1700 950 {lab=load1_b}
N 1620 950 1660 950 {lab=load1_b}
N 1660 950 1700 950 {lab=load1_b}
N 1740 820 1740 850 {lab=vdd}
N 1740 950 1740 980 {lab=vss}
N 1920 330 1920 350 {lab=code2_b}
N 1920 350 1920 370 {lab=code2_b}
N 1880 300 1880 350 {lab=det_code2}
N 1880 350 1880 400 {lab=det_code2}
N 1920 270 1920 300 {lab=vdd}
N 1920 400 1920 430 {lab=vss}
N 1840 350 1880 350 {lab=det_code2}
N 1920 350 1960 350 {lab=code2_b}
N 1860 550 1860 570 {lab=mid}
N 1860 550 1900 550 {lab=mid}
N 1900 550 1940 550 {lab=mid}
N 1940 550 1940 570 {lab=mid}
N 1860 630 1860 650 {lab=load2}
N 1860 650 1880 650 {lab=load2}
N 1880 650 1940 650 {lab=load2}
N 1940 630 1940 650 {lab=load2}
N 1860 600 1880 600 {lab=vss}
N 1940 600 1960 600 {lab=vdd}
N 1880 650 1880 690 {lab=load2}
N 1880 720 1880 750 {lab=vss}
N 2060 580 2060 600 {lab=dummy2}
N 2060 600 2060 620 {lab=dummy2}
N 2020 550 2020 650 {lab=load2}
N 1940 650 1980 650 {lab=load2}
N 1980 650 2020 650 {lab=load2}
N 2060 520 2060 550 {lab=vdd}
N 2060 650 2060 680 {lab=vss}
N 1860 850 1860 870 {lab=mid_b}
N 1860 850 1900 850 {lab=mid_b}
N 1900 850 1940 850 {lab=mid_b}
N 1940 850 1940 870 {lab=mid_b}
N 1860 930 1860 950 {lab=load2_b}
N 1860 950 1880 950 {lab=load2_b}
N 1880 950 1940 950 {lab=load2_b}
N 1940 930 1940 950 {lab=load2_b}
N 1860 900 1880 900 {lab=vss}
N 1940 900 1960 900 {lab=vdd}
N 1880 950 1880 990 {lab=load2_b}
N 1880 1020 1880 1050 {lab=vss}
N 2060 880 2060 900 {lab=dummy2_b}
N 2060 900 2060 920 {lab=dummy2_b}
N 2020 850 2020 950 {lab=load2_b}
N 1940 950 1980 950 {lab=load2_b}
N 1980 950 2020 950 {lab=load2_b}
N 2060 820 2060 850 {lab=vdd}
N 2060 950 2060 980 {lab=vss}
N 2240 330 2240 350 {lab=code3_b}
N 2240 350 2240 370 {lab=code3_b}
N 2200 300 2200 350 {lab=det_code3}
N 2200 350 2200 400 {lab=det_code3}
N 2240 270 2240 300 {lab=vdd}
N 2240 400 2240 430 {lab=vss}
N 2160 350 2200 350 {lab=det_code3}
N 2240 350 2280 350 {lab=code3_b}
N 2180 550 2180 570 {lab=mid}
N 2180 550 2220 550 {lab=mid}
N 2220 550 2260 550 {lab=mid}
N 2260 550 2260 570 {lab=mid}
N 2180 630 2180 650 {lab=load3}
N 2180 650 2200 650 {lab=load3}
N 2200 650 2260 650 {lab=load3}
N 2260 630 2260 650 {lab=load3}
N 2180 600 2200 600 {lab=vss}
N 2260 600 2280 600 {lab=vdd}
N 2200 650 2200 690 {lab=load3}
N 2200 720 2200 750 {lab=vss}
N 2380 580 2380 600 {lab=dummy3}
N 2380 600 2380 620 {lab=dummy3}
N 2340 550 2340 650 {lab=load3}
N 2260 650 2300 650 {lab=load3}
N 2300 650 2340 650 {lab=load3}
N 2380 520 2380 550 {lab=vdd}
N 2380 650 2380 680 {lab=vss}
N 2180 850 2180 870 {lab=mid_b}
N 2180 850 2220 850 {lab=mid_b}
N 2220 850 2260 850 {lab=mid_b}
N 2260 850 2260 870 {lab=mid_b}
N 2180 930 2180 950 {lab=load3_b}
N 2180 950 2200 950 {lab=load3_b}
N 2200 950 2260 950 {lab=load3_b}
N 2260 930 2260 950 {lab=load3_b}
N 2180 900 2200 900 {lab=vss}
N 2260 900 2280 900 {lab=vdd}
N 2200 950 2200 990 {lab=load3_b}
N 2200 1020 2200 1050 {lab=vss}
N 2380 880 2380 900 {lab=dummy3_b}
N 2380 900 2380 920 {lab=dummy3_b}
N 2340 850 2340 950 {lab=load3_b}
N 2260 950 2300 950 {lab=load3_b}
N 2300 950 2340 950 {lab=load3_b}
N 2380 820 2380 850 {lab=vdd}
N 2380 950 2380 980 {lab=vss}
N 1820 -240 1840 -240 {lab=vdd}
N 1820 -180 1840 -180 {lab=vdd}
N 1920 -240 1940 -240 {lab=vdd}
N 1920 -180 1940 -180 {lab=vdd}
N 1820 -300 1820 -270 {lab=vdd}
N 1920 -300 1920 -270 {lab=vdd}
N 1820 -150 1820 -100 {lab=xn}
N 1820 -100 1920 -100 {lab=xn}
N 1920 -100 2020 -100 {lab=xn}
N 2020 -100 2050 -100 {lab=xn}
N 2050 -100 2080 -100 {lab=xn}
N 1920 -150 1920 -100 {lab=xn}
N 1820 -40 1840 -40 {lab=vss}
N 1820 20 1840 20 {lab=vss}
N 1920 -40 1940 -40 {lab=vss}
N 1920 20 1940 20 {lab=vss}
N 1820 -100 1820 -70 {lab=xn}
N 1920 -100 1920 -70 {lab=xn}
N 1820 50 1870 50 {lab=foot}
N 1870 50 1920 50 {lab=foot}
N 1870 80 1890 80 {lab=vss}
N 1870 100 1870 110 {lab=vss}
N 2020 -300 2020 -210 {lab=vdd}
N 2020 -210 2020 -180 {lab=vdd}
N 2020 -150 2020 -100 {lab=xn}
N 2120 -120 2120 -100 {lab=xn_b}
N 2120 -100 2120 -80 {lab=xn_b}
N 2080 -150 2080 -100 {lab=xn}
N 2080 -100 2080 -50 {lab=xn}
N 2120 -180 2120 -150 {lab=vdd}
N 2120 -50 2120 -20 {lab=vss}
N 2120 -300 2120 -180 {lab=vdd}
N 2120 -20 2120 100 {lab=vss}
N 2220 -120 2220 -100 {lab=out}
N 2220 -100 2220 -80 {lab=out}
N 2180 -150 2180 -100 {lab=xn_b}
N 2180 -100 2180 -50 {lab=xn_b}
N 2220 -180 2220 -150 {lab=vdd}
N 2220 -50 2220 -20 {lab=vss}
N 2220 -300 2220 -180 {lab=vdd}
N 2220 -20 2220 100 {lab=vss}
N 2120 -100 2150 -100 {lab=xn_b}
N 2150 -100 2180 -100 {lab=xn_b}
N 2220 -100 2520 -100 {lab=out}
N 1520 -100 1540 -100 {lab=late}
N 1620 -100 1660 -100 {lab=late_b}
N 1470 -260 1480 -260 {lab=mid}
N 1570 40 1580 40 {lab=mid_b}
N 1420 600 1460 600 {lab=dummy0}
N 1420 900 1460 900 {lab=dummy0_b}
N 1740 600 1780 600 {lab=dummy1}
N 1740 900 1780 900 {lab=dummy1_b}
N 2060 600 2100 600 {lab=dummy2}
N 2060 900 2100 900 {lab=dummy2_b}
N 2380 600 2420 600 {lab=dummy3}
N 2380 900 2420 900 {lab=dummy3_b}
N 1920 50 1950 50 {lab=foot}
N 1820 -10 1850 -10 {lab=pd1}
N 1920 -10 1950 -10 {lab=pd2}
N 1820 -210 1850 -210 {lab=pu_a}
N 1920 -210 1950 -210 {lab=pu_b}
C {devices/ipin.sym} 280 -240 0 0 {name=p0 lab=in}
C {devices/ipin.sym} -100 -100 0 0 {name=p1 lab=cal}
C {devices/ipin.sym} 60 -100 0 0 {name=p2 lab=ph_cal}
C {devices/ipin.sym} 1200 350 0 0 {name=p3 lab=det_code0}
C {devices/ipin.sym} 1520 350 0 0 {name=p4 lab=det_code1}
C {devices/ipin.sym} 1840 350 0 0 {name=p5 lab=det_code2}
C {devices/ipin.sym} 2160 350 0 0 {name=p6 lab=det_code3}
C {devices/ipin.sym} 1790 160 0 0 {name=p7 lab=en}
C {devices/opin.sym} 2520 -100 0 0 {name=p8 lab=out}
C {devices/iopin.sym} -100 -300 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -100 100 0 0 {name=p10 lab=vss}
C {devices/pmos4.sym} 0 -150 0 0 {name=MS2 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
T {1 fin} 30 -160 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 -50 0 0 {name=MS1 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 40 -100 0 0 {name=l1 sig_type=std_logic lab=cal_b}
C {devices/pmos4.sym} 100 -150 0 0 {name=MA2 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
T {2 fins: one inverter, so that the calibration edge leads a capture sample at ff} 130 -160 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 100 -50 0 0 {name=MA1 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 340 -100 0 0 {name=MT1 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
T {2 fins: select switch} 300 -160 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 420 -100 0 0 {name=MT2 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/nmos4.sym} 540 -100 0 0 {name=MT3 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/pmos4.sym} 620 -100 0 0 {name=MT4 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l6 sig_type=std_logic lab=cal_b}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l7 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l8 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l9 sig_type=std_logic lab=cal_b}
C {devices/pmos4.sym} 800 -150 0 0 {name=MP2 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
T {splitter} 830 -160 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 800 -50 0 0 {name=MP1 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/pmos4.sym} 900 -150 0 0 {name=MP4 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 900 -50 0 0 {name=MP3 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 1000 -100 0 0 {name=MP7 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
T {held on, 1 and 2 fins: matches the true side} 960 -160 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1080 -100 0 0 {name=MP8 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1040 -100 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/pmos4.sym} 1200 -150 0 0 {name=MP6 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 1200 -50 0 0 {name=MP5 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 1300 -150 0 0 {name=MD2 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
T {2 fins: drives the trim node} 1330 -160 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1300 -50 0 0 {name=MD1 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/pmos4.sym} 1400 -150 0 0 {name=MD4 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 1400 -50 0 0 {name=MD3 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/pmos4.sym} 1500 -150 0 0 {name=ML2 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 1500 -50 0 0 {name=ML1 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/pmos4.sym} 1600 -150 0 0 {name=ML4 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 1600 -50 0 0 {name=ML3 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/pmos4.sym} 1260 300 0 0 {name=MC2 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
T {1 fin} 1290 290 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1260 400 0 0 {name=MC1 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1280 270 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 430 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 350 0 0 {name=l16 sig_type=std_logic lab=code0_b}
C {devices/nmos4.sym} 1200 600 0 0 {name=MW1 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
T {1 fin switch} 1120 540 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1280 600 0 0 {name=MW2 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1260 550 0 0 {name=l17 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l20 sig_type=std_logic lab=det_code0}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l21 sig_type=std_logic lab=code0_b}
C {devices/nmos4.sym} 1220 720 0 0 {name=MW3 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1240 750 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 720 0 0 {name=l23 sig_type=std_logic lab=code0_b}
C {devices/pmos4.sym} 1400 550 0 0 {name=MW5 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
T {2 fins: trim load} 1430 530 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1400 650 0 0 {name=MW4 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 680 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/nmos4.sym} 1200 900 0 0 {name=MW6 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/pmos4.sym} 1280 900 0 0 {name=MW7 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1260 850 0 0 {name=l26 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 1240 900 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 900 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l29 sig_type=std_logic lab=det_code0}
C {devices/lab_pin.sym} 1260 900 0 0 {name=l30 sig_type=std_logic lab=code0_b}
C {devices/nmos4.sym} 1220 1020 0 0 {name=MW8 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1240 1050 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 1020 0 0 {name=l32 sig_type=std_logic lab=code0_b}
C {devices/pmos4.sym} 1400 850 0 0 {name=MW10 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/nmos4.sym} 1400 950 0 0 {name=MW9 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1420 820 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 980 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 1580 300 0 0 {name=MC4 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 1580 400 0 0 {name=MC3 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 350 0 0 {name=l37 sig_type=std_logic lab=code1_b}
C {devices/nmos4.sym} 1520 600 0 0 {name=MW11 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
T {2 fin switch} 1440 540 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1600 600 0 0 {name=MW12 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l38 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1560 600 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 600 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 600 0 0 {name=l41 sig_type=std_logic lab=det_code1}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l42 sig_type=std_logic lab=code1_b}
C {devices/nmos4.sym} 1540 720 0 0 {name=MW13 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1560 750 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l44 sig_type=std_logic lab=code1_b}
C {devices/pmos4.sym} 1720 550 0 0 {name=MW15 model=pmos_slvt w=0 l=20n extra="nfin=5" m=1}
T {5 fins: trim load} 1750 530 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1720 650 0 0 {name=MW14 model=nmos_slvt w=0 l=20n extra="nfin=5" m=1}
C {devices/lab_pin.sym} 1740 520 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 680 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/nmos4.sym} 1520 900 0 0 {name=MW16 model=nmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/pmos4.sym} 1600 900 0 0 {name=MW17 model=pmos_slvt w=0 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1580 850 0 0 {name=l47 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 1560 900 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 900 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 900 0 0 {name=l50 sig_type=std_logic lab=det_code1}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l51 sig_type=std_logic lab=code1_b}
C {devices/nmos4.sym} 1540 1020 0 0 {name=MW18 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1560 1050 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1020 0 0 {name=l53 sig_type=std_logic lab=code1_b}
C {devices/pmos4.sym} 1720 850 0 0 {name=MW20 model=pmos_slvt w=0 l=20n extra="nfin=5" m=1}
C {devices/nmos4.sym} 1720 950 0 0 {name=MW19 model=nmos_slvt w=0 l=20n extra="nfin=5" m=1}
C {devices/lab_pin.sym} 1740 820 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 980 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 1900 300 0 0 {name=MC6 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 1900 400 0 0 {name=MC5 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1920 270 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1960 350 0 0 {name=l58 sig_type=std_logic lab=code2_b}
C {devices/nmos4.sym} 1840 600 0 0 {name=MW21 model=nmos_slvt w=0 l=20n extra="nfin=4" m=1}
T {4 fin switch} 1760 540 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1920 600 0 0 {name=MW22 model=pmos_slvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1900 550 0 0 {name=l59 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1960 600 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l62 sig_type=std_logic lab=det_code2}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l63 sig_type=std_logic lab=code2_b}
C {devices/nmos4.sym} 1860 720 0 0 {name=MW23 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1880 750 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 720 0 0 {name=l65 sig_type=std_logic lab=code2_b}
C {devices/pmos4.sym} 2040 550 0 0 {name=MW25 model=pmos_slvt w=0 l=20n extra="nfin=10" m=1}
T {10 fins: trim load} 2070 530 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2040 650 0 0 {name=MW24 model=nmos_slvt w=0 l=20n extra="nfin=10" m=1}
C {devices/lab_pin.sym} 2060 520 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 680 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/nmos4.sym} 1840 900 0 0 {name=MW26 model=nmos_slvt w=0 l=20n extra="nfin=4" m=1}
C {devices/pmos4.sym} 1920 900 0 0 {name=MW27 model=pmos_slvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1900 850 0 0 {name=l68 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 1880 900 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1960 900 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l71 sig_type=std_logic lab=det_code2}
C {devices/lab_pin.sym} 1900 900 0 0 {name=l72 sig_type=std_logic lab=code2_b}
C {devices/nmos4.sym} 1860 1020 0 0 {name=MW28 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 1880 1050 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 1020 0 0 {name=l74 sig_type=std_logic lab=code2_b}
C {devices/pmos4.sym} 2040 850 0 0 {name=MW30 model=pmos_slvt w=0 l=20n extra="nfin=10" m=1}
C {devices/nmos4.sym} 2040 950 0 0 {name=MW29 model=nmos_slvt w=0 l=20n extra="nfin=10" m=1}
C {devices/lab_pin.sym} 2060 820 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 980 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 2220 300 0 0 {name=MC8 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/nmos4.sym} 2220 400 0 0 {name=MC7 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2240 270 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2240 430 0 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 350 0 0 {name=l79 sig_type=std_logic lab=code3_b}
C {devices/nmos4.sym} 2160 600 0 0 {name=MW31 model=nmos_slvt w=0 l=20n extra="nfin=8" m=1}
T {8 fin switch} 2080 540 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2240 600 0 0 {name=MW32 model=pmos_slvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 2220 550 0 0 {name=l80 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 2200 600 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2140 600 0 0 {name=l83 sig_type=std_logic lab=det_code3}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l84 sig_type=std_logic lab=code3_b}
C {devices/nmos4.sym} 2180 720 0 0 {name=MW33 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2200 750 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2160 720 0 0 {name=l86 sig_type=std_logic lab=code3_b}
C {devices/pmos4.sym} 2360 550 0 0 {name=MW35 model=pmos_slvt w=0 l=20n extra="nfin=20" m=1}
T {20 fins: trim load} 2390 530 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2360 650 0 0 {name=MW34 model=nmos_slvt w=0 l=20n extra="nfin=20" m=1}
C {devices/lab_pin.sym} 2380 520 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 680 0 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/nmos4.sym} 2160 900 0 0 {name=MW36 model=nmos_slvt w=0 l=20n extra="nfin=8" m=1}
C {devices/pmos4.sym} 2240 900 0 0 {name=MW37 model=pmos_slvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 2220 850 0 0 {name=l89 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 2200 900 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 900 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2140 900 0 0 {name=l92 sig_type=std_logic lab=det_code3}
C {devices/lab_pin.sym} 2220 900 0 0 {name=l93 sig_type=std_logic lab=code3_b}
C {devices/nmos4.sym} 2180 1020 0 0 {name=MW38 model=nmos_slvt w=0 l=20n extra="nfin=1" m=1}
C {devices/lab_pin.sym} 2200 1050 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2160 1020 0 0 {name=l95 sig_type=std_logic lab=code3_b}
C {devices/pmos4.sym} 2360 850 0 0 {name=MW40 model=pmos_slvt w=0 l=20n extra="nfin=20" m=1}
C {devices/nmos4.sym} 2360 950 0 0 {name=MW39 model=nmos_slvt w=0 l=20n extra="nfin=20" m=1}
C {devices/lab_pin.sym} 2380 820 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 980 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/pmos4.sym} 1800 -240 0 0 {name=MX6 model=pmos_slvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1840 -240 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -240 0 0 {name=l99 sig_type=std_logic lab=early}
C {devices/pmos4.sym} 1800 -180 0 0 {name=MX9 model=pmos_slvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1840 -180 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -180 0 0 {name=l101 sig_type=std_logic lab=late}
C {devices/pmos4.sym} 1900 -240 0 0 {name=MX7 model=pmos_slvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1940 -240 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 -240 0 0 {name=l103 sig_type=std_logic lab=early_b}
C {devices/pmos4.sym} 1900 -180 0 0 {name=MX8 model=pmos_slvt w=0 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1940 -180 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 -180 0 0 {name=l105 sig_type=std_logic lab=late_b}
T {4 fins: two stacks, the late device next to xn} 1760 -330 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1800 -40 0 0 {name=MX1 model=nmos_slvt w=0 l=20n extra="nfin=3" m=1}
T {3 fins: XNOR pull-down} 1680 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 -40 0 0 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 -40 0 0 {name=l107 sig_type=std_logic lab=early}
C {devices/nmos4.sym} 1800 20 0 0 {name=MX2 model=nmos_slvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 1840 20 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 20 0 0 {name=l109 sig_type=std_logic lab=late_b}
C {devices/nmos4.sym} 1900 -40 0 0 {name=MX3 model=nmos_slvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 1940 -40 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 -40 0 0 {name=l111 sig_type=std_logic lab=early_b}
C {devices/nmos4.sym} 1900 20 0 0 {name=MX4 model=nmos_slvt w=0 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 1940 20 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 20 0 0 {name=l113 sig_type=std_logic lab=late}
C {devices/nmos4.sym} 1850 80 0 0 {name=MX5 model=nmos_slvt w=0 l=20n extra="nfin=6" m=1}
C {devices/lab_pin.sym} 1890 80 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1830 80 0 0 {name=l115 sig_type=std_logic lab=en}
C {devices/pmos4.sym} 2000 -180 0 0 {name=MX10 model=pmos_slvt w=0 l=20n extra="nfin=1" m=1}
T {holds xn high when off} 2030 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1980 -180 0 0 {name=l116 sig_type=std_logic lab=en}
C {devices/pmos4.sym} 2100 -150 0 0 {name=MO2 model=pmos_slvt w=0 l=20n extra="nfin=3" m=1}
T {3 fins} 2130 -160 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2100 -50 0 0 {name=MO1 model=nmos_slvt w=0 l=20n extra="nfin=3" m=1}
C {devices/pmos4.sym} 2200 -150 0 0 {name=MO4 model=pmos_slvt w=0 l=20n extra="nfin=8" m=1}
T {8 fins: drives eight flops} 2230 -160 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2200 -50 0 0 {name=MO3 model=nmos_slvt w=0 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 1100 -240 0 0 {name=l117 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1300 60 0 0 {name=l118 sig_type=std_logic lab=early_b}
C {devices/lab_pin.sym} 1540 -100 0 0 {name=l119 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1660 -100 0 0 {name=l120 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 1480 -260 0 0 {name=l121 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1580 40 0 0 {name=l122 sig_type=std_logic lab=mid_b}
C {devices/parax_cap.sym} 40 -90 0 0 {name=C1 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1320 360 0 0 {name=C2 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1640 360 0 0 {name=C3 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1960 360 0 0 {name=C4 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 2280 360 0 0 {name=C5 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1460 610 0 0 {name=C6 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1460 910 0 0 {name=C7 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1780 610 0 0 {name=C8 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1780 910 0 0 {name=C9 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 2100 610 0 0 {name=C10 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 2100 910 0 0 {name=C11 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 2420 610 0 0 {name=C12 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 2420 910 0 0 {name=C13 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1100 -230 0 0 {name=C14 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1300 70 0 0 {name=C15 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1950 60 0 0 {name=C16 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1540 -90 0 0 {name=C17 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1660 -90 0 0 {name=C18 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1340 660 0 0 {name=C19 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1340 960 0 0 {name=C20 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1660 660 0 0 {name=C21 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1660 960 0 0 {name=C22 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1980 660 0 0 {name=C23 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1980 960 0 0 {name=C24 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 2300 660 0 0 {name=C25 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 2300 960 0 0 {name=C26 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1480 -250 0 0 {name=C27 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1580 50 0 0 {name=C28 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 400 -190 0 0 {name=C29 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 150 -90 0 0 {name=C30 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1850 0 0 0 {name=C31 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1950 0 0 0 {name=C32 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1850 -200 0 0 {name=C33 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1950 -200 0 0 {name=C34 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 700 50 0 0 {name=C35 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 850 -90 0 0 {name=C36 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 1130 -40 0 0 {name=C37 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 2050 -90 0 0 {name=C38 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
C {devices/parax_cap.sym} 2150 -90 0 0 {name=C39 gnd=vss value="'0.15f*wire_scale*cap_scale'" m=1}
