v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 100 200 0 {lab=vdd}
N 200 130 230 130 {lab=vdd}
N 230 130 230 100 {lab=vdd}
N 230 100 200 100 {lab=vdd}
N 160 130 160 60 {lab=gate}
N 200 160 200 190 {lab=gate}
N 200 190 160 190 {lab=gate}
N 160 190 160 130 {lab=gate}
N 1000 100 1000 0 {lab=vdd}
N 1000 130 1030 130 {lab=vdd}
N 1030 130 1030 100 {lab=vdd}
N 1030 100 1000 100 {lab=vdd}
N 960 130 960 60 {lab=gate}
N 1600 100 1600 0 {lab=vdd}
N 1600 130 1630 130 {lab=vdd}
N 1630 130 1630 100 {lab=vdd}
N 1630 100 1600 100 {lab=vdd}
N 1560 130 1560 60 {lab=gate}
N 2200 100 2200 0 {lab=vdd}
N 2200 130 2170 130 {lab=vdd}
N 2170 130 2170 100 {lab=vdd}
N 2170 100 2200 100 {lab=vdd}
N 2240 130 2240 60 {lab=gate}
N 1000 160 1000 250 {lab=va}
N 1000 250 1000 1420 {lab=va}
N 1600 160 1600 250 {lab=vc}
N 1600 250 1600 1420 {lab=vc}
N 2200 160 2200 250 {lab=vb}
N 2200 250 2200 300 {lab=vb}
N 900 250 920 250 {lab=r2aa_1}
N 820 250 840 250 {lab=r2aa_2}
N 740 250 760 250 {lab=r2aa_3}
N 660 250 680 250 {lab=r2aa_4}
N 980 250 1000 250 {lab=va}
N 600 250 580 250 {lab=tapa}
N 580 250 580 340 {lab=tapa}
N 600 270 630 270 {lab=vss}
N 630 270 710 270 {lab=vss}
N 710 270 790 270 {lab=vss}
N 790 270 870 270 {lab=vss}
N 870 270 950 270 {lab=vss}
N 600 270 600 370 {lab=vss}
N 580 400 580 420 {lab=r2ba_1}
N 580 480 580 500 {lab=r2ba_2}
N 580 560 580 580 {lab=r2ba_3}
N 580 640 580 660 {lab=r2ba_4}
N 580 720 580 740 {lab=r2ba_5}
N 580 800 580 820 {lab=r2ba_6}
N 580 880 580 900 {lab=r2ba_7}
N 600 370 600 450 {lab=vss}
N 600 450 600 530 {lab=vss}
N 600 530 600 610 {lab=vss}
N 600 610 600 690 {lab=vss}
N 600 690 600 770 {lab=vss}
N 600 770 600 850 {lab=vss}
N 600 850 600 930 {lab=vss}
N 600 930 600 1000 {lab=vss}
N 700 880 700 900 {lab=r2ba_9}
N 700 800 700 820 {lab=r2ba_10}
N 700 720 700 740 {lab=r2ba_11}
N 700 640 700 660 {lab=r2ba_12}
N 700 560 700 580 {lab=r2ba_13}
N 700 480 700 500 {lab=r2ba_14}
N 700 400 700 420 {lab=r2ba_15}
N 720 370 720 450 {lab=vss}
N 720 450 720 530 {lab=vss}
N 720 530 720 610 {lab=vss}
N 720 610 720 690 {lab=vss}
N 720 690 720 770 {lab=vss}
N 720 770 720 850 {lab=vss}
N 720 850 720 930 {lab=vss}
N 720 930 720 1000 {lab=vss}
N 820 400 820 420 {lab=r2ba_17}
N 820 480 820 500 {lab=r2ba_18}
N 820 560 820 580 {lab=r2ba_19}
N 820 640 820 660 {lab=r2ba_20}
N 820 720 820 740 {lab=r2ba_21}
N 820 800 820 820 {lab=r2ba_22}
N 840 370 840 450 {lab=vss}
N 840 450 840 530 {lab=vss}
N 840 530 840 610 {lab=vss}
N 840 610 840 690 {lab=vss}
N 840 690 840 770 {lab=vss}
N 840 770 840 850 {lab=vss}
N 840 850 840 1000 {lab=vss}
N 580 960 580 980 {lab=r2ba_8}
N 580 980 700 980 {lab=r2ba_8}
N 700 980 700 960 {lab=r2ba_8}
N 700 340 700 320 {lab=r2ba_16}
N 700 320 820 320 {lab=r2ba_16}
N 820 320 820 340 {lab=r2ba_16}
N 820 880 820 1000 {lab=vss}
N 600 1000 720 1000 {lab=vss}
N 720 1000 820 1000 {lab=vss}
N 820 1000 840 1000 {lab=vss}
N 840 1000 880 1000 {lab=vss}
N 2300 250 2280 250 {lab=r2ab_1}
N 2380 250 2360 250 {lab=r2ab_2}
N 2460 250 2440 250 {lab=r2ab_3}
N 2540 250 2520 250 {lab=r2ab_4}
N 2220 250 2200 250 {lab=vb}
N 2600 250 2620 250 {lab=tapb}
N 2620 250 2620 340 {lab=tapb}
N 2250 270 2330 270 {lab=vss}
N 2330 270 2410 270 {lab=vss}
N 2410 270 2490 270 {lab=vss}
N 2490 270 2570 270 {lab=vss}
N 2570 270 2600 270 {lab=vss}
N 2600 270 2600 370 {lab=vss}
N 2620 400 2620 420 {lab=r2bb_1}
N 2620 480 2620 500 {lab=r2bb_2}
N 2620 560 2620 580 {lab=r2bb_3}
N 2620 640 2620 660 {lab=r2bb_4}
N 2620 720 2620 740 {lab=r2bb_5}
N 2620 800 2620 820 {lab=r2bb_6}
N 2620 880 2620 900 {lab=r2bb_7}
N 2600 370 2600 450 {lab=vss}
N 2600 450 2600 530 {lab=vss}
N 2600 530 2600 610 {lab=vss}
N 2600 610 2600 690 {lab=vss}
N 2600 690 2600 770 {lab=vss}
N 2600 770 2600 850 {lab=vss}
N 2600 850 2600 930 {lab=vss}
N 2600 930 2600 1000 {lab=vss}
N 2500 880 2500 900 {lab=r2bb_9}
N 2500 800 2500 820 {lab=r2bb_10}
N 2500 720 2500 740 {lab=r2bb_11}
N 2500 640 2500 660 {lab=r2bb_12}
N 2500 560 2500 580 {lab=r2bb_13}
N 2500 480 2500 500 {lab=r2bb_14}
N 2500 400 2500 420 {lab=r2bb_15}
N 2480 370 2480 450 {lab=vss}
N 2480 450 2480 530 {lab=vss}
N 2480 530 2480 610 {lab=vss}
N 2480 610 2480 690 {lab=vss}
N 2480 690 2480 770 {lab=vss}
N 2480 770 2480 850 {lab=vss}
N 2480 850 2480 930 {lab=vss}
N 2480 930 2480 1000 {lab=vss}
N 2380 400 2380 420 {lab=r2bb_17}
N 2380 480 2380 500 {lab=r2bb_18}
N 2380 560 2380 580 {lab=r2bb_19}
N 2380 640 2380 660 {lab=r2bb_20}
N 2380 720 2380 740 {lab=r2bb_21}
N 2380 800 2380 820 {lab=r2bb_22}
N 2360 370 2360 450 {lab=vss}
N 2360 450 2360 530 {lab=vss}
N 2360 530 2360 610 {lab=vss}
N 2360 610 2360 690 {lab=vss}
N 2360 690 2360 770 {lab=vss}
N 2360 770 2360 850 {lab=vss}
N 2360 850 2360 1000 {lab=vss}
N 2620 960 2620 980 {lab=r2bb_8}
N 2620 980 2500 980 {lab=r2bb_8}
N 2500 980 2500 960 {lab=r2bb_8}
N 2500 340 2500 320 {lab=r2bb_16}
N 2500 320 2380 320 {lab=r2bb_16}
N 2380 320 2380 340 {lab=r2bb_16}
N 2380 880 2380 1000 {lab=vss}
N 2320 1000 2360 1000 {lab=vss}
N 2360 1000 2380 1000 {lab=vss}
N 2380 1000 2480 1000 {lab=vss}
N 2480 1000 2600 1000 {lab=vss}
N 580 250 540 250 {lab=tapa}
N 1080 250 1100 250 {lab=r4a_1}
N 1160 250 1180 250 {lab=r4a_2}
N 1240 250 1260 250 {lab=r4a_3}
N 1320 250 1340 250 {lab=r4a_4}
N 1000 250 1020 250 {lab=va}
N 1400 250 1600 250 {lab=vc}
N 1050 270 1130 270 {lab=vss}
N 1130 270 1210 270 {lab=vss}
N 1210 270 1290 270 {lab=vss}
N 1290 270 1370 270 {lab=vss}
N 1370 270 1370 300 {lab=vss}
N 2120 250 2100 250 {lab=r4b_1}
N 2040 250 2020 250 {lab=r4b_2}
N 1960 250 1940 250 {lab=r4b_3}
N 1880 250 1860 250 {lab=r4b_4}
N 2200 250 2180 250 {lab=vb}
N 1800 250 1600 250 {lab=vc}
N 1830 270 1910 270 {lab=vss}
N 1910 270 1990 270 {lab=vss}
N 1990 270 2070 270 {lab=vss}
N 2070 270 2150 270 {lab=vss}
N 1830 270 1830 300 {lab=vss}
N 2200 360 2200 380 {lab=r1_4}
N 2200 440 2200 460 {lab=r1_3}
N 2200 520 2200 540 {lab=r1_2}
N 2200 600 2200 620 {lab=r1_1}
N 2180 330 2180 410 {lab=vss}
N 2180 410 2180 490 {lab=vss}
N 2180 490 2180 570 {lab=vss}
N 2180 570 2180 650 {lab=vss}
N 2180 650 2150 650 {lab=vss}
N 960 1450 960 1500 {lab=vss}
N 1000 1480 1000 1500 {lab=vss}
N 1560 1450 1560 1500 {lab=vss}
N 1600 1480 1600 1500 {lab=vss}
N 1870 1100 1870 1070 {lab=ve2}
N 1830 1130 1830 1180 {lab=vss}
N 1870 1160 1870 1180 {lab=vss}
N 1970 1100 1970 1070 {lab=ve2}
N 1930 1130 1930 1180 {lab=vss}
N 1970 1160 1970 1180 {lab=vss}
N 2070 1100 2070 1070 {lab=ve2}
N 2030 1130 2030 1180 {lab=vss}
N 2070 1160 2070 1180 {lab=vss}
N 2170 1100 2170 1070 {lab=ve2}
N 2130 1130 2130 1180 {lab=vss}
N 2170 1160 2170 1180 {lab=vss}
N 2270 1100 2270 1070 {lab=ve2}
N 2230 1130 2230 1180 {lab=vss}
N 2270 1160 2270 1180 {lab=vss}
N 2370 1100 2370 1070 {lab=ve2}
N 2330 1130 2330 1180 {lab=vss}
N 2370 1160 2370 1180 {lab=vss}
N 2470 1100 2470 1070 {lab=ve2}
N 2430 1130 2430 1180 {lab=vss}
N 2470 1160 2470 1180 {lab=vss}
N 2570 1100 2570 1070 {lab=ve2}
N 2530 1130 2530 1180 {lab=vss}
N 2570 1160 2570 1180 {lab=vss}
N 1870 1070 1970 1070 {lab=ve2}
N 1970 1070 2070 1070 {lab=ve2}
N 2070 1070 2170 1070 {lab=ve2}
N 2170 1070 2200 1070 {lab=ve2}
N 2200 1070 2270 1070 {lab=ve2}
N 2270 1070 2370 1070 {lab=ve2}
N 2370 1070 2470 1070 {lab=ve2}
N 2470 1070 2570 1070 {lab=ve2}
N 2570 1070 2620 1070 {lab=ve2}
N 1800 1180 1830 1180 {lab=vss}
N 1830 1180 1870 1180 {lab=vss}
N 1870 1180 1930 1180 {lab=vss}
N 1930 1180 1970 1180 {lab=vss}
N 1970 1180 2030 1180 {lab=vss}
N 2030 1180 2070 1180 {lab=vss}
N 2070 1180 2130 1180 {lab=vss}
N 2130 1180 2170 1180 {lab=vss}
N 2170 1180 2230 1180 {lab=vss}
N 2230 1180 2270 1180 {lab=vss}
N 2270 1180 2330 1180 {lab=vss}
N 2330 1180 2370 1180 {lab=vss}
N 2370 1180 2430 1180 {lab=vss}
N 2430 1180 2470 1180 {lab=vss}
N 2470 1180 2530 1180 {lab=vss}
N 2530 1180 2570 1180 {lab=vss}
N 1870 1260 1870 1230 {lab=ve2}
N 1830 1290 1830 1340 {lab=vss}
N 1870 1320 1870 1340 {lab=vss}
N 1970 1260 1970 1230 {lab=ve2}
N 1930 1290 1930 1340 {lab=vss}
N 1970 1320 1970 1340 {lab=vss}
N 2070 1260 2070 1230 {lab=ve2}
N 2030 1290 2030 1340 {lab=vss}
N 2070 1320 2070 1340 {lab=vss}
N 2170 1260 2170 1230 {lab=ve2}
N 2130 1290 2130 1340 {lab=vss}
N 2170 1320 2170 1340 {lab=vss}
N 2270 1260 2270 1230 {lab=ve2}
N 2230 1290 2230 1340 {lab=vss}
N 2270 1320 2270 1340 {lab=vss}
N 2370 1260 2370 1230 {lab=ve2}
N 2330 1290 2330 1340 {lab=vss}
N 2370 1320 2370 1340 {lab=vss}
N 2470 1260 2470 1230 {lab=ve2}
N 2430 1290 2430 1340 {lab=vss}
N 2470 1320 2470 1340 {lab=vss}
N 2570 1260 2570 1230 {lab=ve2}
N 2530 1290 2530 1340 {lab=vss}
N 2570 1320 2570 1340 {lab=vss}
N 1870 1230 1970 1230 {lab=ve2}
N 1970 1230 2070 1230 {lab=ve2}
N 2070 1230 2170 1230 {lab=ve2}
N 2170 1230 2270 1230 {lab=ve2}
N 2270 1230 2370 1230 {lab=ve2}
N 2370 1230 2470 1230 {lab=ve2}
N 2470 1230 2570 1230 {lab=ve2}
N 2570 1230 2620 1230 {lab=ve2}
N 1800 1340 1830 1340 {lab=vss}
N 1830 1340 1870 1340 {lab=vss}
N 1870 1340 1930 1340 {lab=vss}
N 1930 1340 1970 1340 {lab=vss}
N 1970 1340 2030 1340 {lab=vss}
N 2030 1340 2070 1340 {lab=vss}
N 2070 1340 2130 1340 {lab=vss}
N 2130 1340 2170 1340 {lab=vss}
N 2170 1340 2230 1340 {lab=vss}
N 2230 1340 2270 1340 {lab=vss}
N 2270 1340 2330 1340 {lab=vss}
N 2330 1340 2370 1340 {lab=vss}
N 2370 1340 2430 1340 {lab=vss}
N 2430 1340 2470 1340 {lab=vss}
N 2470 1340 2530 1340 {lab=vss}
N 2530 1340 2570 1340 {lab=vss}
N 1870 1420 1870 1390 {lab=ve2}
N 1830 1450 1830 1500 {lab=vss}
N 1870 1480 1870 1500 {lab=vss}
N 1970 1420 1970 1390 {lab=ve2}
N 1930 1450 1930 1500 {lab=vss}
N 1970 1480 1970 1500 {lab=vss}
N 2070 1420 2070 1390 {lab=ve2}
N 2030 1450 2030 1500 {lab=vss}
N 2070 1480 2070 1500 {lab=vss}
N 2170 1420 2170 1390 {lab=ve2}
N 2130 1450 2130 1500 {lab=vss}
N 2170 1480 2170 1500 {lab=vss}
N 2270 1420 2270 1390 {lab=ve2}
N 2230 1450 2230 1500 {lab=vss}
N 2270 1480 2270 1500 {lab=vss}
N 2370 1420 2370 1390 {lab=ve2}
N 2330 1450 2330 1500 {lab=vss}
N 2370 1480 2370 1500 {lab=vss}
N 2470 1420 2470 1390 {lab=ve2}
N 2430 1450 2430 1500 {lab=vss}
N 2470 1480 2470 1500 {lab=vss}
N 2570 1420 2570 1390 {lab=ve2}
N 2530 1450 2530 1500 {lab=vss}
N 2570 1480 2570 1500 {lab=vss}
N 1870 1390 1970 1390 {lab=ve2}
N 1970 1390 2070 1390 {lab=ve2}
N 2070 1390 2170 1390 {lab=ve2}
N 2170 1390 2270 1390 {lab=ve2}
N 2270 1390 2370 1390 {lab=ve2}
N 2370 1390 2470 1390 {lab=ve2}
N 2470 1390 2570 1390 {lab=ve2}
N 2570 1390 2620 1390 {lab=ve2}
N 2620 1070 2620 1230 {lab=ve2}
N 2620 1230 2620 1390 {lab=ve2}
N 1800 1180 1800 1340 {lab=vss}
N 1800 1340 1800 1500 {lab=vss}
N 2200 680 2200 1070 {lab=ve2}
N 2850 210 2810 210 {lab=vdd}
N 2850 230 2810 230 {lab=vss}
N 2620 250 2850 250 {lab=tapb}
N 2850 270 2810 270 {lab=tapa}
N 2850 290 2770 290 {lab=drive}
N 2850 310 2810 310 {lab=gate}
N 2850 330 2770 330 {lab=swap}
N 2850 350 2770 350 {lab=s1}
N 2850 370 2770 370 {lab=s2}
N 3180 60 3200 60 {lab=ro_3}
N 3260 60 3280 60 {lab=ro_2}
N 3340 60 3360 60 {lab=ro_1}
N 3150 80 3230 80 {lab=vss}
N 3230 80 3310 80 {lab=vss}
N 3310 80 3390 80 {lab=vss}
N 3150 80 3150 110 {lab=vss}
N 3420 60 3450 60 {lab=og}
N 3450 60 3450 130 {lab=og}
N 3450 130 3450 200 {lab=og}
N 3450 130 3550 130 {lab=og}
N 3590 100 3590 0 {lab=vdd}
N 3590 130 3620 130 {lab=vdd}
N 3620 130 3620 100 {lab=vdd}
N 3620 100 3590 100 {lab=vdd}
N 3420 240 3420 270 {lab=vdd}
N 3450 240 3450 270 {lab=vdd}
N 3480 240 3480 270 {lab=vdd}
N 3420 270 3450 270 {lab=vdd}
N 3450 270 3480 270 {lab=vdd}
N 3420 270 3390 270 {lab=vdd}
N 3590 160 3590 230 {lab=vref}
N 3590 230 3590 300 {lab=vref}
N 3590 230 3730 230 {lab=vref}
N 3590 360 3590 380 {lab=r3_1}
N 3590 440 3590 460 {lab=r3_2}
N 3590 520 3590 540 {lab=r3_3}
N 3590 600 3590 620 {lab=r3_4}
N 3590 680 3590 700 {lab=r3_5}
N 3590 760 3590 780 {lab=r3_6}
N 3590 840 3590 860 {lab=r3_7}
N 3590 920 3590 940 {lab=r3_8}
N 3590 1000 3590 1020 {lab=r3_9}
N 3590 1080 3590 1100 {lab=r3_10}
N 3590 1160 3590 1180 {lab=r3_11}
N 3590 1240 3590 1260 {lab=r3_12}
N 3590 1320 3590 1340 {lab=r3_13}
N 3590 1400 3590 1420 {lab=r3_14}
N 3590 1480 3590 1500 {lab=vss}
N 3570 330 3570 410 {lab=vss}
N 3570 410 3570 490 {lab=vss}
N 3570 490 3570 570 {lab=vss}
N 3570 570 3570 650 {lab=vss}
N 3570 650 3570 730 {lab=vss}
N 3570 730 3570 810 {lab=vss}
N 3570 810 3570 890 {lab=vss}
N 3570 890 3570 970 {lab=vss}
N 3570 970 3570 1050 {lab=vss}
N 3570 1050 3570 1130 {lab=vss}
N 3570 1130 3570 1210 {lab=vss}
N 3570 1210 3570 1290 {lab=vss}
N 3570 1290 3570 1370 {lab=vss}
N 3570 1370 3570 1450 {lab=vss}
N 3570 1450 3570 1500 {lab=vss}
N 100 0 200 0 {lab=vdd}
N 200 0 1000 0 {lab=vdd}
N 1000 0 1600 0 {lab=vdd}
N 1600 0 2200 0 {lab=vdd}
N 2200 0 3590 0 {lab=vdd}
N 100 1500 960 1500 {lab=vss}
N 960 1500 1000 1500 {lab=vss}
N 1000 1500 1560 1500 {lab=vss}
N 1560 1500 1600 1500 {lab=vss}
N 1600 1500 1800 1500 {lab=vss}
N 1800 1500 1830 1500 {lab=vss}
N 1830 1500 1870 1500 {lab=vss}
N 1870 1500 1930 1500 {lab=vss}
N 1930 1500 1970 1500 {lab=vss}
N 1970 1500 2030 1500 {lab=vss}
N 2030 1500 2070 1500 {lab=vss}
N 2070 1500 2130 1500 {lab=vss}
N 2130 1500 2170 1500 {lab=vss}
N 2170 1500 2230 1500 {lab=vss}
N 2230 1500 2270 1500 {lab=vss}
N 2270 1500 2330 1500 {lab=vss}
N 2330 1500 2370 1500 {lab=vss}
N 2370 1500 2430 1500 {lab=vss}
N 2430 1500 2470 1500 {lab=vss}
N 2470 1500 2530 1500 {lab=vss}
N 2530 1500 2570 1500 {lab=vss}
N 2570 1500 3570 1500 {lab=vss}
N 3570 1500 3590 1500 {lab=vss}
N 100 60 160 60 {lab=gate}
N 160 60 960 60 {lab=gate}
N 960 60 1560 60 {lab=gate}
N 1560 60 2240 60 {lab=gate}
N 2240 60 3120 60 {lab=gate}
C {iopin.sym} 100 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 100 1500 0 1 {name=p2 lab=vss}
C {iopin.sym} 100 60 0 1 {name=p3 lab=gate}
C {iopin.sym} 2770 290 0 1 {name=p4 lab=drive}
C {iopin.sym} 2770 350 0 1 {name=p6 lab=s1}
C {iopin.sym} 2770 370 0 1 {name=p7 lab=s2}
C {iopin.sym} 2770 330 0 1 {name=p5 lab=swap}
C {iopin.sym} 3730 230 0 0 {name=p8 lab=vref}
T {Reference core} 100 -260 0 0 0.6 0.6 {}
T {0.6 V curvature-compensated bandgap. The op-amp holds tapa and tapb equal,
MO copies the branch current into R3. Resistor units are equal, 8.16 kOhm each
(W 5.73 um, L 145 um).} 100 -190 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 130 0 0 {name=MM model=pfet_01v8_lvt spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=6 L=10}
T {MM: 3.6 uA master, small
because VREF barely
depends on it} 120 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 130 0 0 {name=MA model=pfet_01v8_lvt spiceprefix=X mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=18 L=20 nf=3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 130 0 0 {name=MC model=pfet_01v8_lvt spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=5.75 L=10}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 130 0 1 {name=MB model=pfet_01v8_lvt spiceprefix=X mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=18 L=20 nf=3}
T {MA, MB: 4.8 uA, 360 um2 at gm/Id 4.6
for 0.26 % matching} 1120 90 0 0 0.2 0.2 {}
T {MC: Q3 branch near 3.1 uA, set with
R1 and R4 for the flattest bow} 1720 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 950 250 3 0 {name=R2AA_1 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {sky130_fd_pr/res_high_po.sym} 870 250 3 0 {name=R2AA_2 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 910 250 0 0 {name=w1 sig_type=std_logic lab=r2aa_1}
C {sky130_fd_pr/res_high_po.sym} 790 250 3 0 {name=R2AA_3 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 830 250 0 0 {name=w2 sig_type=std_logic lab=r2aa_2}
C {sky130_fd_pr/res_high_po.sym} 710 250 3 0 {name=R2AA_4 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 750 250 0 0 {name=w3 sig_type=std_logic lab=r2aa_3}
C {sky130_fd_pr/res_high_po.sym} 630 250 3 0 {name=R2AA_5 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 670 250 0 0 {name=w4 sig_type=std_logic lab=r2aa_4}
C {sky130_fd_pr/res_high_po.sym} 580 370 2 0 {name=R2BA_1 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {sky130_fd_pr/res_high_po.sym} 580 450 2 0 {name=R2BA_2 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 580 410 0 0 {name=w5 sig_type=std_logic lab=r2ba_1}
C {sky130_fd_pr/res_high_po.sym} 580 530 2 0 {name=R2BA_3 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 580 490 0 0 {name=w6 sig_type=std_logic lab=r2ba_2}
C {sky130_fd_pr/res_high_po.sym} 580 610 2 0 {name=R2BA_4 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 580 570 0 0 {name=w7 sig_type=std_logic lab=r2ba_3}
C {sky130_fd_pr/res_high_po.sym} 580 690 2 0 {name=R2BA_5 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 580 650 0 0 {name=w8 sig_type=std_logic lab=r2ba_4}
C {sky130_fd_pr/res_high_po.sym} 580 770 2 0 {name=R2BA_6 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 580 730 0 0 {name=w9 sig_type=std_logic lab=r2ba_5}
C {sky130_fd_pr/res_high_po.sym} 580 850 2 0 {name=R2BA_7 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 580 810 0 0 {name=w10 sig_type=std_logic lab=r2ba_6}
C {sky130_fd_pr/res_high_po.sym} 580 930 2 0 {name=R2BA_8 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 580 890 0 0 {name=w11 sig_type=std_logic lab=r2ba_7}
C {sky130_fd_pr/res_high_po.sym} 700 930 0 1 {name=R2BA_9 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {sky130_fd_pr/res_high_po.sym} 700 850 0 1 {name=R2BA_10 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 700 890 0 0 {name=w12 sig_type=std_logic lab=r2ba_9}
C {sky130_fd_pr/res_high_po.sym} 700 770 0 1 {name=R2BA_11 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 700 810 0 0 {name=w13 sig_type=std_logic lab=r2ba_10}
C {sky130_fd_pr/res_high_po.sym} 700 690 0 1 {name=R2BA_12 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 700 730 0 0 {name=w14 sig_type=std_logic lab=r2ba_11}
C {sky130_fd_pr/res_high_po.sym} 700 610 0 1 {name=R2BA_13 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 700 650 0 0 {name=w15 sig_type=std_logic lab=r2ba_12}
C {sky130_fd_pr/res_high_po.sym} 700 530 0 1 {name=R2BA_14 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 700 570 0 0 {name=w16 sig_type=std_logic lab=r2ba_13}
C {sky130_fd_pr/res_high_po.sym} 700 450 0 1 {name=R2BA_15 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 700 490 0 0 {name=w17 sig_type=std_logic lab=r2ba_14}
C {sky130_fd_pr/res_high_po.sym} 700 370 0 1 {name=R2BA_16 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 700 410 0 0 {name=w18 sig_type=std_logic lab=r2ba_15}
C {sky130_fd_pr/res_high_po.sym} 820 370 2 0 {name=R2BA_17 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {sky130_fd_pr/res_high_po.sym} 820 450 2 0 {name=R2BA_18 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 820 410 0 0 {name=w19 sig_type=std_logic lab=r2ba_17}
C {sky130_fd_pr/res_high_po.sym} 820 530 2 0 {name=R2BA_19 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 820 490 0 0 {name=w20 sig_type=std_logic lab=r2ba_18}
C {sky130_fd_pr/res_high_po.sym} 820 610 2 0 {name=R2BA_20 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 820 570 0 0 {name=w21 sig_type=std_logic lab=r2ba_19}
C {sky130_fd_pr/res_high_po.sym} 820 690 2 0 {name=R2BA_21 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 820 650 0 0 {name=w22 sig_type=std_logic lab=r2ba_20}
C {sky130_fd_pr/res_high_po.sym} 820 770 2 0 {name=R2BA_22 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 820 730 0 0 {name=w23 sig_type=std_logic lab=r2ba_21}
C {sky130_fd_pr/res_high_po.sym} 820 850 2 0 {name=R2BA_23 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 820 810 0 0 {name=w24 sig_type=std_logic lab=r2ba_22}
C {lab_wire.sym} 640 980 0 0 {name=w25 sig_type=std_logic lab=r2ba_8}
C {lab_wire.sym} 760 320 0 0 {name=w26 sig_type=std_logic lab=r2ba_16}
C {lab_pin.sym} 880 1000 0 1 {name=l1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2250 250 1 1 {name=R2AB_1 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {sky130_fd_pr/res_high_po.sym} 2330 250 1 1 {name=R2AB_2 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2290 250 0 0 {name=w27 sig_type=std_logic lab=r2ab_1}
C {sky130_fd_pr/res_high_po.sym} 2410 250 1 1 {name=R2AB_3 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2370 250 0 0 {name=w28 sig_type=std_logic lab=r2ab_2}
C {sky130_fd_pr/res_high_po.sym} 2490 250 1 1 {name=R2AB_4 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2450 250 0 0 {name=w29 sig_type=std_logic lab=r2ab_3}
C {sky130_fd_pr/res_high_po.sym} 2570 250 1 1 {name=R2AB_5 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2530 250 0 0 {name=w30 sig_type=std_logic lab=r2ab_4}
C {sky130_fd_pr/res_high_po.sym} 2620 370 2 1 {name=R2BB_1 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {sky130_fd_pr/res_high_po.sym} 2620 450 2 1 {name=R2BB_2 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2620 410 0 0 {name=w31 sig_type=std_logic lab=r2bb_1}
C {sky130_fd_pr/res_high_po.sym} 2620 530 2 1 {name=R2BB_3 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2620 490 0 0 {name=w32 sig_type=std_logic lab=r2bb_2}
C {sky130_fd_pr/res_high_po.sym} 2620 610 2 1 {name=R2BB_4 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2620 570 0 0 {name=w33 sig_type=std_logic lab=r2bb_3}
C {sky130_fd_pr/res_high_po.sym} 2620 690 2 1 {name=R2BB_5 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2620 650 0 0 {name=w34 sig_type=std_logic lab=r2bb_4}
C {sky130_fd_pr/res_high_po.sym} 2620 770 2 1 {name=R2BB_6 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2620 730 0 0 {name=w35 sig_type=std_logic lab=r2bb_5}
C {sky130_fd_pr/res_high_po.sym} 2620 850 2 1 {name=R2BB_7 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2620 810 0 0 {name=w36 sig_type=std_logic lab=r2bb_6}
C {sky130_fd_pr/res_high_po.sym} 2620 930 2 1 {name=R2BB_8 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2620 890 0 0 {name=w37 sig_type=std_logic lab=r2bb_7}
C {sky130_fd_pr/res_high_po.sym} 2500 930 0 0 {name=R2BB_9 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {sky130_fd_pr/res_high_po.sym} 2500 850 0 0 {name=R2BB_10 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2500 890 0 0 {name=w38 sig_type=std_logic lab=r2bb_9}
C {sky130_fd_pr/res_high_po.sym} 2500 770 0 0 {name=R2BB_11 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2500 810 0 0 {name=w39 sig_type=std_logic lab=r2bb_10}
C {sky130_fd_pr/res_high_po.sym} 2500 690 0 0 {name=R2BB_12 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2500 730 0 0 {name=w40 sig_type=std_logic lab=r2bb_11}
C {sky130_fd_pr/res_high_po.sym} 2500 610 0 0 {name=R2BB_13 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2500 650 0 0 {name=w41 sig_type=std_logic lab=r2bb_12}
C {sky130_fd_pr/res_high_po.sym} 2500 530 0 0 {name=R2BB_14 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2500 570 0 0 {name=w42 sig_type=std_logic lab=r2bb_13}
C {sky130_fd_pr/res_high_po.sym} 2500 450 0 0 {name=R2BB_15 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2500 490 0 0 {name=w43 sig_type=std_logic lab=r2bb_14}
C {sky130_fd_pr/res_high_po.sym} 2500 370 0 0 {name=R2BB_16 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2500 410 0 0 {name=w44 sig_type=std_logic lab=r2bb_15}
C {sky130_fd_pr/res_high_po.sym} 2380 370 2 1 {name=R2BB_17 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {sky130_fd_pr/res_high_po.sym} 2380 450 2 1 {name=R2BB_18 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2380 410 0 0 {name=w45 sig_type=std_logic lab=r2bb_17}
C {sky130_fd_pr/res_high_po.sym} 2380 530 2 1 {name=R2BB_19 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2380 490 0 0 {name=w46 sig_type=std_logic lab=r2bb_18}
C {sky130_fd_pr/res_high_po.sym} 2380 610 2 1 {name=R2BB_20 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2380 570 0 0 {name=w47 sig_type=std_logic lab=r2bb_19}
C {sky130_fd_pr/res_high_po.sym} 2380 690 2 1 {name=R2BB_21 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2380 650 0 0 {name=w48 sig_type=std_logic lab=r2bb_20}
C {sky130_fd_pr/res_high_po.sym} 2380 770 2 1 {name=R2BB_22 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2380 730 0 0 {name=w49 sig_type=std_logic lab=r2bb_21}
C {sky130_fd_pr/res_high_po.sym} 2380 850 2 1 {name=R2BB_23 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2380 810 0 0 {name=w50 sig_type=std_logic lab=r2bb_22}
C {lab_wire.sym} 2560 980 0 0 {name=w51 sig_type=std_logic lab=r2bb_8}
C {lab_wire.sym} 2440 320 0 0 {name=w52 sig_type=std_logic lab=r2bb_16}
C {lab_pin.sym} 2320 1000 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 250 0 0 {name=l3 sig_type=std_logic lab=tapa}
T {R2: 5 units above the tap and 23 below,
k = 23/28, 4,200 um2 above the tap
for the tap ratio} 400 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1050 250 1 1 {name=R4A_1 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {sky130_fd_pr/res_high_po.sym} 1130 250 1 1 {name=R4A_2 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 1090 250 0 0 {name=w53 sig_type=std_logic lab=r4a_1}
C {sky130_fd_pr/res_high_po.sym} 1210 250 1 1 {name=R4A_3 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 1170 250 0 0 {name=w54 sig_type=std_logic lab=r4a_2}
C {sky130_fd_pr/res_high_po.sym} 1290 250 1 1 {name=R4A_4 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 1250 250 0 0 {name=w55 sig_type=std_logic lab=r4a_3}
C {sky130_fd_pr/res_high_po.sym} 1370 250 1 1 {name=R4A_5 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 1330 250 0 0 {name=w56 sig_type=std_logic lab=r4a_4}
C {lab_pin.sym} 1370 300 3 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2150 250 3 0 {name=R4B_1 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {sky130_fd_pr/res_high_po.sym} 2070 250 3 0 {name=R4B_2 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2110 250 0 0 {name=w57 sig_type=std_logic lab=r4b_1}
C {sky130_fd_pr/res_high_po.sym} 1990 250 3 0 {name=R4B_3 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2030 250 0 0 {name=w58 sig_type=std_logic lab=r4b_2}
C {sky130_fd_pr/res_high_po.sym} 1910 250 3 0 {name=R4B_4 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 1950 250 0 0 {name=w59 sig_type=std_logic lab=r4b_3}
C {sky130_fd_pr/res_high_po.sym} 1830 250 3 0 {name=R4B_5 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 1870 250 0 0 {name=w60 sig_type=std_logic lab=r4b_4}
C {lab_pin.sym} 1830 300 1 1 {name=l5 sig_type=std_logic lab=vss}
T {R4A, R4B: 5 units each, R2 / 5.6 with
R1 of 5 units for the flattest bow} 1400 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 330 0 0 {name=R1_5 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {sky130_fd_pr/res_high_po.sym} 2200 410 0 0 {name=R1_4 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2200 370 0 0 {name=w61 sig_type=std_logic lab=r1_4}
C {sky130_fd_pr/res_high_po.sym} 2200 490 0 0 {name=R1_3 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2200 450 0 0 {name=w62 sig_type=std_logic lab=r1_3}
C {sky130_fd_pr/res_high_po.sym} 2200 570 0 0 {name=R1_2 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2200 530 0 0 {name=w63 sig_type=std_logic lab=r1_2}
C {sky130_fd_pr/res_high_po.sym} 2200 650 0 0 {name=R1_1 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 2200 610 0 0 {name=w64 sig_type=std_logic lab=r1_1}
C {lab_pin.sym} 2150 650 0 0 {name=l6 sig_type=std_logic lab=vss}
T {R1: 5 units, 41 kOhm,
VT ln 24 sets the PTAT part} 1920 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 980 1450 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
T {Q1: PTAT branch} 1030 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1580 1450 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
T {Q3: at the mirror's current,
for VT ln(T/T0)} 1630 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1850 1130 0 0 {name=Q2_1 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {sky130_fd_pr/pnp_05v5.sym} 1950 1130 0 0 {name=Q2_2 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {sky130_fd_pr/pnp_05v5.sym} 2050 1130 0 0 {name=Q2_3 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {sky130_fd_pr/pnp_05v5.sym} 2150 1130 0 0 {name=Q2_4 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {sky130_fd_pr/pnp_05v5.sym} 2250 1130 0 0 {name=Q2_5 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {sky130_fd_pr/pnp_05v5.sym} 2350 1130 0 0 {name=Q2_6 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {sky130_fd_pr/pnp_05v5.sym} 2450 1130 0 0 {name=Q2_7 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {sky130_fd_pr/pnp_05v5.sym} 2550 1130 0 0 {name=Q2_8 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {sky130_fd_pr/pnp_05v5.sym} 1850 1290 0 0 {name=Q2_9 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {sky130_fd_pr/pnp_05v5.sym} 1950 1290 0 0 {name=Q2_10 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {sky130_fd_pr/pnp_05v5.sym} 2050 1290 0 0 {name=Q2_11 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {sky130_fd_pr/pnp_05v5.sym} 2150 1290 0 0 {name=Q2_12 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {sky130_fd_pr/pnp_05v5.sym} 2250 1290 0 0 {name=Q2_13 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {sky130_fd_pr/pnp_05v5.sym} 2350 1290 0 0 {name=Q2_14 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {sky130_fd_pr/pnp_05v5.sym} 2450 1290 0 0 {name=Q2_15 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {sky130_fd_pr/pnp_05v5.sym} 2550 1290 0 0 {name=Q2_16 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {sky130_fd_pr/pnp_05v5.sym} 1850 1450 0 0 {name=Q2_17 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {sky130_fd_pr/pnp_05v5.sym} 1950 1450 0 0 {name=Q2_18 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {sky130_fd_pr/pnp_05v5.sym} 2050 1450 0 0 {name=Q2_19 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {sky130_fd_pr/pnp_05v5.sym} 2150 1450 0 0 {name=Q2_20 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {sky130_fd_pr/pnp_05v5.sym} 2250 1450 0 0 {name=Q2_21 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {sky130_fd_pr/pnp_05v5.sym} 2350 1450 0 0 {name=Q2_22 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {sky130_fd_pr/pnp_05v5.sym} 2450 1450 0 0 {name=Q2_23 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {sky130_fd_pr/pnp_05v5.sym} 2550 1450 0 0 {name=Q2_24 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {lab_wire.sym} 2200 1030 0 0 {name=w65 sig_type=std_logic lab=ve2}
T {Q2: 24 units to 1,
5 x 5 centroid with Q1} 2650 1090 0 0 0.2 0.2 {}
C {lab_wire.sym} 1000 200 0 0 {name=w66 sig_type=std_logic lab=va}
C {lab_wire.sym} 1600 200 0 0 {name=w67 sig_type=std_logic lab=vc}
C {lab_wire.sym} 2200 200 0 0 {name=w68 sig_type=std_logic lab=vb}
C {ref_opamp.sym} 2950 210 0 0 {name=XA}
C {lab_pin.sym} 2810 210 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2810 230 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2680 250 0 0 {name=w69 sig_type=std_logic lab=tapb}
C {lab_pin.sym} 2810 270 0 0 {name=l9 sig_type=std_logic lab=tapa}
C {lab_pin.sym} 2810 310 0 0 {name=l10 sig_type=std_logic lab=gate}
T {drive joins gate one level up,
where the loop can be broken} 2830 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3150 60 3 0 {name=RO_4 model=res_high_po spiceprefix=X mult=1 W=0.69 L=53.125}
C {sky130_fd_pr/res_high_po.sym} 3230 60 3 0 {name=RO_3 model=res_high_po spiceprefix=X mult=1 W=0.69 L=53.125}
C {lab_wire.sym} 3190 60 0 0 {name=w70 sig_type=std_logic lab=ro_3}
C {sky130_fd_pr/res_high_po.sym} 3310 60 3 0 {name=RO_2 model=res_high_po spiceprefix=X mult=1 W=0.69 L=53.125}
C {lab_wire.sym} 3270 60 0 0 {name=w71 sig_type=std_logic lab=ro_2}
C {sky130_fd_pr/res_high_po.sym} 3390 60 3 0 {name=RO_1 model=res_high_po spiceprefix=X mult=1 W=0.69 L=53.125}
C {lab_wire.sym} 3350 60 0 0 {name=w72 sig_type=std_logic lab=ro_1}
C {lab_pin.sym} 3150 110 3 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3500 130 0 0 {name=w73 sig_type=std_logic lab=og}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3570 130 0 0 {name=MO model=pfet_01v8_lvt spiceprefix=X mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=18 L=20 nf=3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3450 220 1 0 {name=CO model=pfet_01v8_lvt spiceprefix=X mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=40 L=20 nf=8}
C {lab_pin.sym} 3390 270 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {RO: 4 units, 100 kOhm,
0.2 uV at VREF} 3110 -80 0 0 0.2 0.2 {}
T {CO: gate cap to vdd, pole near
200 kHz, keeps supply edges
off OUT} 3190 330 0 0 0.2 0.2 {}
T {MO: OUT, same
size as A and B} 3690 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3590 330 2 1 {name=R3_1 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {sky130_fd_pr/res_high_po.sym} 3590 410 2 1 {name=R3_2 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 3590 370 0 0 {name=w74 sig_type=std_logic lab=r3_1}
C {sky130_fd_pr/res_high_po.sym} 3590 490 2 1 {name=R3_3 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 3590 450 0 0 {name=w75 sig_type=std_logic lab=r3_2}
C {sky130_fd_pr/res_high_po.sym} 3590 570 2 1 {name=R3_4 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 3590 530 0 0 {name=w76 sig_type=std_logic lab=r3_3}
C {sky130_fd_pr/res_high_po.sym} 3590 650 2 1 {name=R3_5 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 3590 610 0 0 {name=w77 sig_type=std_logic lab=r3_4}
C {sky130_fd_pr/res_high_po.sym} 3590 730 2 1 {name=R3_6 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 3590 690 0 0 {name=w78 sig_type=std_logic lab=r3_5}
C {sky130_fd_pr/res_high_po.sym} 3590 810 2 1 {name=R3_7 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 3590 770 0 0 {name=w79 sig_type=std_logic lab=r3_6}
C {sky130_fd_pr/res_high_po.sym} 3590 890 2 1 {name=R3_8 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 3590 850 0 0 {name=w80 sig_type=std_logic lab=r3_7}
C {sky130_fd_pr/res_high_po.sym} 3590 970 2 1 {name=R3_9 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 3590 930 0 0 {name=w81 sig_type=std_logic lab=r3_8}
C {sky130_fd_pr/res_high_po.sym} 3590 1050 2 1 {name=R3_10 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 3590 1010 0 0 {name=w82 sig_type=std_logic lab=r3_9}
C {sky130_fd_pr/res_high_po.sym} 3590 1130 2 1 {name=R3_11 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 3590 1090 0 0 {name=w83 sig_type=std_logic lab=r3_10}
C {sky130_fd_pr/res_high_po.sym} 3590 1210 2 1 {name=R3_12 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 3590 1170 0 0 {name=w84 sig_type=std_logic lab=r3_11}
C {sky130_fd_pr/res_high_po.sym} 3590 1290 2 1 {name=R3_13 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 3590 1250 0 0 {name=w85 sig_type=std_logic lab=r3_12}
C {sky130_fd_pr/res_high_po.sym} 3590 1370 2 1 {name=R3_14 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 3590 1330 0 0 {name=w86 sig_type=std_logic lab=r3_13}
C {sky130_fd_pr/res_high_po.sym} 3590 1450 2 1 {name=R3_15 model=res_high_po spiceprefix=X mult=1 W=5.73 L=145}
C {lab_wire.sym} 3590 1410 0 0 {name=w87 sig_type=std_logic lab=r3_14}
T {R3: 15 units,
0.600 V at the
balanced code} 3740 700 0 0 0.2 0.2 {}
