v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 320 160 320 {lab=gate}
N 180 260 160 260 {lab=gate}
N 160 260 160 320 {lab=gate}
N 160 320 160 380 {lab=gate}
N 160 380 180 380 {lab=gate}
N 220 230 220 0 {lab=vdd}
N 220 290 220 320 {lab=copy1}
N 220 320 220 350 {lab=copy1}
N 220 260 240 260 {lab=vdd}
N 220 380 240 380 {lab=vdd}
N 220 410 220 700 {lab=bias}
N 220 700 220 740 {lab=bias}
N 220 740 220 850 {lab=bias}
N 380 780 380 850 {lab=bias}
N 420 780 420 810 {lab=vss}
N 420 810 420 900 {lab=vss}
N 420 750 420 700 {lab=bias}
N 500 780 500 850 {lab=bias}
N 540 780 540 810 {lab=vss}
N 540 810 540 900 {lab=vss}
N 540 750 540 700 {lab=bias}
N 620 780 620 850 {lab=bias}
N 660 780 660 810 {lab=vss}
N 660 810 660 900 {lab=vss}
N 660 750 660 700 {lab=bias}
N 740 780 740 850 {lab=bias}
N 780 780 780 810 {lab=vss}
N 780 810 780 900 {lab=vss}
N 780 750 780 700 {lab=bias}
N 860 780 860 850 {lab=bias}
N 900 780 900 810 {lab=vss}
N 900 810 900 900 {lab=vss}
N 900 750 900 700 {lab=bias}
N 980 780 980 850 {lab=bias}
N 1020 780 1020 810 {lab=vss}
N 1020 810 1020 900 {lab=vss}
N 1020 750 1020 700 {lab=bias}
N 220 700 300 700 {lab=bias}
N 300 700 420 700 {lab=bias}
N 420 700 540 700 {lab=bias}
N 540 700 660 700 {lab=bias}
N 660 700 780 700 {lab=bias}
N 780 700 900 700 {lab=bias}
N 900 700 1020 700 {lab=bias}
N 120 760 120 740 {lab=bias}
N 120 740 220 740 {lab=bias}
N 120 820 120 900 {lab=vss}
N 1260 360 1260 400 {lab=half_bar}
N 1260 400 1260 440 {lab=half_bar}
N 1220 330 1200 330 {lab=half}
N 1200 330 1200 400 {lab=half}
N 1200 400 1200 470 {lab=half}
N 1200 470 1220 470 {lab=half}
N 1160 400 1200 400 {lab=half}
N 1260 300 1260 280 {lab=vdd}
N 1260 500 1260 520 {lab=vss}
N 1260 330 1280 330 {lab=vdd}
N 1260 470 1280 470 {lab=vss}
N 1260 400 1320 400 {lab=half_bar}
N 1320 400 1380 400 {lab=half_bar}
N 1660 400 1680 400 {lab=half}
N 1420 370 1420 160 {lab=s1}
N 1620 370 1620 100 {lab=s2}
N 1420 430 1420 480 {lab=sinkh}
N 1420 480 1620 480 {lab=sinkh}
N 1620 480 1620 430 {lab=sinkh}
N 1420 400 1440 400 {lab=vdd}
N 1620 400 1600 400 {lab=vdd}
N 1380 780 1380 850 {lab=bias}
N 1420 780 1420 810 {lab=vss}
N 1420 810 1420 900 {lab=vss}
N 1420 480 1420 560 {lab=sinkh}
N 1420 560 1420 610 {lab=sinkh}
N 1420 670 1420 720 {lab=sinkhalf}
N 1420 720 1420 750 {lab=sinkhalf}
N 1380 640 1380 780 {lab=bias}
N 1420 640 1440 640 {lab=vss}
N 1920 360 1920 400 {lab=code0_bar}
N 1920 400 1920 440 {lab=code0_bar}
N 1880 330 1860 330 {lab=code0}
N 1860 330 1860 400 {lab=code0}
N 1860 400 1860 470 {lab=code0}
N 1860 470 1880 470 {lab=code0}
N 1820 400 1860 400 {lab=code0}
N 1920 300 1920 280 {lab=vdd}
N 1920 500 1920 520 {lab=vss}
N 1920 330 1940 330 {lab=vdd}
N 1920 470 1940 470 {lab=vss}
N 1920 400 1980 400 {lab=code0_bar}
N 1980 400 2040 400 {lab=code0_bar}
N 2320 400 2340 400 {lab=code0}
N 2080 370 2080 160 {lab=s1}
N 2280 370 2280 100 {lab=s2}
N 2080 430 2080 480 {lab=sink0}
N 2080 480 2280 480 {lab=sink0}
N 2280 480 2280 430 {lab=sink0}
N 2080 400 2100 400 {lab=vdd}
N 2280 400 2260 400 {lab=vdd}
N 2080 480 2080 600 {lab=sink0}
N 2080 600 2080 700 {lab=sink0}
N 2040 780 2040 850 {lab=bias}
N 2080 780 2080 810 {lab=vss}
N 2080 810 2080 900 {lab=vss}
N 2080 750 2080 700 {lab=sink0}
N 2580 360 2580 400 {lab=code1_bar}
N 2580 400 2580 440 {lab=code1_bar}
N 2540 330 2520 330 {lab=code1}
N 2520 330 2520 400 {lab=code1}
N 2520 400 2520 470 {lab=code1}
N 2520 470 2540 470 {lab=code1}
N 2480 400 2520 400 {lab=code1}
N 2580 300 2580 280 {lab=vdd}
N 2580 500 2580 520 {lab=vss}
N 2580 330 2600 330 {lab=vdd}
N 2580 470 2600 470 {lab=vss}
N 2580 400 2640 400 {lab=code1_bar}
N 2640 400 2700 400 {lab=code1_bar}
N 2980 400 3000 400 {lab=code1}
N 2740 370 2740 160 {lab=s1}
N 2940 370 2940 100 {lab=s2}
N 2740 430 2740 480 {lab=sink1}
N 2740 480 2940 480 {lab=sink1}
N 2940 480 2940 430 {lab=sink1}
N 2740 400 2760 400 {lab=vdd}
N 2940 400 2920 400 {lab=vdd}
N 2740 480 2740 600 {lab=sink1}
N 2740 600 2740 700 {lab=sink1}
N 2700 780 2700 850 {lab=bias}
N 2740 780 2740 810 {lab=vss}
N 2740 810 2740 900 {lab=vss}
N 2740 750 2740 700 {lab=sink1}
N 2820 780 2820 850 {lab=bias}
N 2860 780 2860 810 {lab=vss}
N 2860 810 2860 900 {lab=vss}
N 2860 750 2860 700 {lab=sink1}
N 2740 700 2860 700 {lab=sink1}
N 3240 360 3240 400 {lab=code2_bar}
N 3240 400 3240 440 {lab=code2_bar}
N 3200 330 3180 330 {lab=code2}
N 3180 330 3180 400 {lab=code2}
N 3180 400 3180 470 {lab=code2}
N 3180 470 3200 470 {lab=code2}
N 3140 400 3180 400 {lab=code2}
N 3240 300 3240 280 {lab=vdd}
N 3240 500 3240 520 {lab=vss}
N 3240 330 3260 330 {lab=vdd}
N 3240 470 3260 470 {lab=vss}
N 3240 400 3300 400 {lab=code2_bar}
N 3300 400 3360 400 {lab=code2_bar}
N 3640 400 3660 400 {lab=code2}
N 3400 370 3400 160 {lab=s1}
N 3600 370 3600 100 {lab=s2}
N 3400 430 3400 480 {lab=sink2}
N 3400 480 3600 480 {lab=sink2}
N 3600 480 3600 430 {lab=sink2}
N 3400 400 3420 400 {lab=vdd}
N 3600 400 3580 400 {lab=vdd}
N 3400 480 3400 600 {lab=sink2}
N 3400 600 3400 700 {lab=sink2}
N 3360 780 3360 850 {lab=bias}
N 3400 780 3400 810 {lab=vss}
N 3400 810 3400 900 {lab=vss}
N 3400 750 3400 700 {lab=sink2}
N 3480 780 3480 850 {lab=bias}
N 3520 780 3520 810 {lab=vss}
N 3520 810 3520 900 {lab=vss}
N 3520 750 3520 700 {lab=sink2}
N 3600 780 3600 850 {lab=bias}
N 3640 780 3640 810 {lab=vss}
N 3640 810 3640 900 {lab=vss}
N 3640 750 3640 700 {lab=sink2}
N 3720 780 3720 850 {lab=bias}
N 3760 780 3760 810 {lab=vss}
N 3760 810 3760 900 {lab=vss}
N 3760 750 3760 700 {lab=sink2}
N 3400 700 3520 700 {lab=sink2}
N 3520 700 3640 700 {lab=sink2}
N 3640 700 3760 700 {lab=sink2}
N 4110 360 4110 400 {lab=code3_bar}
N 4110 400 4110 440 {lab=code3_bar}
N 4070 330 4050 330 {lab=code3}
N 4050 330 4050 400 {lab=code3}
N 4050 400 4050 470 {lab=code3}
N 4050 470 4070 470 {lab=code3}
N 4010 400 4050 400 {lab=code3}
N 4110 300 4110 280 {lab=vdd}
N 4110 500 4110 520 {lab=vss}
N 4110 330 4130 330 {lab=vdd}
N 4110 470 4130 470 {lab=vss}
N 4110 400 4170 400 {lab=code3_bar}
N 4170 400 4230 400 {lab=code3_bar}
N 4510 400 4530 400 {lab=code3}
N 4270 370 4270 160 {lab=s1}
N 4470 370 4470 100 {lab=s2}
N 4270 430 4270 480 {lab=sink3}
N 4270 480 4470 480 {lab=sink3}
N 4470 480 4470 430 {lab=sink3}
N 4270 400 4290 400 {lab=vdd}
N 4470 400 4450 400 {lab=vdd}
N 4270 480 4270 600 {lab=sink3}
N 4270 600 4270 700 {lab=sink3}
N 4230 780 4230 850 {lab=bias}
N 4270 780 4270 810 {lab=vss}
N 4270 810 4270 900 {lab=vss}
N 4270 750 4270 700 {lab=sink3}
N 4350 780 4350 850 {lab=bias}
N 4390 780 4390 810 {lab=vss}
N 4390 810 4390 900 {lab=vss}
N 4390 750 4390 700 {lab=sink3}
N 4470 780 4470 850 {lab=bias}
N 4510 780 4510 810 {lab=vss}
N 4510 810 4510 900 {lab=vss}
N 4510 750 4510 700 {lab=sink3}
N 4590 780 4590 850 {lab=bias}
N 4630 780 4630 810 {lab=vss}
N 4630 810 4630 900 {lab=vss}
N 4630 750 4630 700 {lab=sink3}
N 4710 780 4710 850 {lab=bias}
N 4750 780 4750 810 {lab=vss}
N 4750 810 4750 900 {lab=vss}
N 4750 750 4750 700 {lab=sink3}
N 4830 780 4830 850 {lab=bias}
N 4870 780 4870 810 {lab=vss}
N 4870 810 4870 900 {lab=vss}
N 4870 750 4870 700 {lab=sink3}
N 4950 780 4950 850 {lab=bias}
N 4990 780 4990 810 {lab=vss}
N 4990 810 4990 900 {lab=vss}
N 4990 750 4990 700 {lab=sink3}
N 5070 780 5070 850 {lab=bias}
N 5110 780 5110 810 {lab=vss}
N 5110 810 5110 900 {lab=vss}
N 5110 750 5110 700 {lab=sink3}
N 4270 700 4390 700 {lab=sink3}
N 4390 700 4510 700 {lab=sink3}
N 4510 700 4630 700 {lab=sink3}
N 4630 700 4750 700 {lab=sink3}
N 4750 700 4870 700 {lab=sink3}
N 4870 700 4990 700 {lab=sink3}
N 4990 700 5110 700 {lab=sink3}
N 5460 360 5460 400 {lab=code4_bar}
N 5460 400 5460 440 {lab=code4_bar}
N 5420 330 5400 330 {lab=code4}
N 5400 330 5400 400 {lab=code4}
N 5400 400 5400 470 {lab=code4}
N 5400 470 5420 470 {lab=code4}
N 5360 400 5400 400 {lab=code4}
N 5460 300 5460 280 {lab=vdd}
N 5460 500 5460 520 {lab=vss}
N 5460 330 5480 330 {lab=vdd}
N 5460 470 5480 470 {lab=vss}
N 5460 400 5520 400 {lab=code4_bar}
N 5520 400 5580 400 {lab=code4_bar}
N 5860 400 5880 400 {lab=code4}
N 5620 370 5620 160 {lab=s1}
N 5820 370 5820 100 {lab=s2}
N 5620 430 5620 480 {lab=sink4}
N 5620 480 5820 480 {lab=sink4}
N 5820 480 5820 430 {lab=sink4}
N 5620 400 5640 400 {lab=vdd}
N 5820 400 5800 400 {lab=vdd}
N 5620 480 5620 600 {lab=sink4}
N 5620 600 5620 700 {lab=sink4}
N 5580 780 5580 850 {lab=bias}
N 5620 780 5620 810 {lab=vss}
N 5620 810 5620 900 {lab=vss}
N 5620 750 5620 700 {lab=sink4}
N 5700 780 5700 850 {lab=bias}
N 5740 780 5740 810 {lab=vss}
N 5740 810 5740 900 {lab=vss}
N 5740 750 5740 700 {lab=sink4}
N 5820 780 5820 850 {lab=bias}
N 5860 780 5860 810 {lab=vss}
N 5860 810 5860 900 {lab=vss}
N 5860 750 5860 700 {lab=sink4}
N 5940 780 5940 850 {lab=bias}
N 5980 780 5980 810 {lab=vss}
N 5980 810 5980 900 {lab=vss}
N 5980 750 5980 700 {lab=sink4}
N 6060 780 6060 850 {lab=bias}
N 6100 780 6100 810 {lab=vss}
N 6100 810 6100 900 {lab=vss}
N 6100 750 6100 700 {lab=sink4}
N 6180 780 6180 850 {lab=bias}
N 6220 780 6220 810 {lab=vss}
N 6220 810 6220 900 {lab=vss}
N 6220 750 6220 700 {lab=sink4}
N 6300 780 6300 850 {lab=bias}
N 6340 780 6340 810 {lab=vss}
N 6340 810 6340 900 {lab=vss}
N 6340 750 6340 700 {lab=sink4}
N 6420 780 6420 850 {lab=bias}
N 6460 780 6460 810 {lab=vss}
N 6460 810 6460 900 {lab=vss}
N 6460 750 6460 700 {lab=sink4}
N 6540 780 6540 850 {lab=bias}
N 6580 780 6580 810 {lab=vss}
N 6580 810 6580 900 {lab=vss}
N 6580 750 6580 700 {lab=sink4}
N 6660 780 6660 850 {lab=bias}
N 6700 780 6700 810 {lab=vss}
N 6700 810 6700 900 {lab=vss}
N 6700 750 6700 700 {lab=sink4}
N 6780 780 6780 850 {lab=bias}
N 6820 780 6820 810 {lab=vss}
N 6820 810 6820 900 {lab=vss}
N 6820 750 6820 700 {lab=sink4}
N 6900 780 6900 850 {lab=bias}
N 6940 780 6940 810 {lab=vss}
N 6940 810 6940 900 {lab=vss}
N 6940 750 6940 700 {lab=sink4}
N 7020 780 7020 850 {lab=bias}
N 7060 780 7060 810 {lab=vss}
N 7060 810 7060 900 {lab=vss}
N 7060 750 7060 700 {lab=sink4}
N 7140 780 7140 850 {lab=bias}
N 7180 780 7180 810 {lab=vss}
N 7180 810 7180 900 {lab=vss}
N 7180 750 7180 700 {lab=sink4}
N 7260 780 7260 850 {lab=bias}
N 7300 780 7300 810 {lab=vss}
N 7300 810 7300 900 {lab=vss}
N 7300 750 7300 700 {lab=sink4}
N 7380 780 7380 850 {lab=bias}
N 7420 780 7420 810 {lab=vss}
N 7420 810 7420 900 {lab=vss}
N 7420 750 7420 700 {lab=sink4}
N 5620 700 5740 700 {lab=sink4}
N 5740 700 5860 700 {lab=sink4}
N 5860 700 5980 700 {lab=sink4}
N 5980 700 6100 700 {lab=sink4}
N 6100 700 6220 700 {lab=sink4}
N 6220 700 6340 700 {lab=sink4}
N 6340 700 6460 700 {lab=sink4}
N 6460 700 6580 700 {lab=sink4}
N 6580 700 6700 700 {lab=sink4}
N 6700 700 6820 700 {lab=sink4}
N 6820 700 6940 700 {lab=sink4}
N 6940 700 7060 700 {lab=sink4}
N 7060 700 7180 700 {lab=sink4}
N 7180 700 7300 700 {lab=sink4}
N 7300 700 7420 700 {lab=sink4}
N 1420 160 2080 160 {lab=s1}
N 2080 160 2740 160 {lab=s1}
N 2740 160 3400 160 {lab=s1}
N 3400 160 4270 160 {lab=s1}
N 4270 160 5620 160 {lab=s1}
N 5620 160 7750 160 {lab=s1}
N 7750 160 7950 160 {lab=s1}
N 1620 100 2280 100 {lab=s2}
N 2280 100 2940 100 {lab=s2}
N 2940 100 3600 100 {lab=s2}
N 3600 100 4470 100 {lab=s2}
N 4470 100 5820 100 {lab=s2}
N 5820 100 7850 100 {lab=s2}
N 7850 100 7950 100 {lab=s2}
N 7750 230 7750 160 {lab=s1}
N 7850 230 7850 100 {lab=s2}
N 7750 290 7750 900 {lab=vss}
N 7850 290 7850 900 {lab=vss}
N 0 0 220 0 {lab=vdd}
N 0 900 120 900 {lab=vss}
N 120 900 420 900 {lab=vss}
N 420 900 540 900 {lab=vss}
N 540 900 660 900 {lab=vss}
N 660 900 780 900 {lab=vss}
N 780 900 900 900 {lab=vss}
N 900 900 1020 900 {lab=vss}
N 1020 900 1420 900 {lab=vss}
N 1420 900 2080 900 {lab=vss}
N 2080 900 2740 900 {lab=vss}
N 2740 900 2860 900 {lab=vss}
N 2860 900 3400 900 {lab=vss}
N 3400 900 3520 900 {lab=vss}
N 3520 900 3640 900 {lab=vss}
N 3640 900 3760 900 {lab=vss}
N 3760 900 4270 900 {lab=vss}
N 4270 900 4390 900 {lab=vss}
N 4390 900 4510 900 {lab=vss}
N 4510 900 4630 900 {lab=vss}
N 4630 900 4750 900 {lab=vss}
N 4750 900 4870 900 {lab=vss}
N 4870 900 4990 900 {lab=vss}
N 4990 900 5110 900 {lab=vss}
N 5110 900 5620 900 {lab=vss}
N 5620 900 5740 900 {lab=vss}
N 5740 900 5860 900 {lab=vss}
N 5860 900 5980 900 {lab=vss}
N 5980 900 6100 900 {lab=vss}
N 6100 900 6220 900 {lab=vss}
N 6220 900 6340 900 {lab=vss}
N 6340 900 6460 900 {lab=vss}
N 6460 900 6580 900 {lab=vss}
N 6580 900 6700 900 {lab=vss}
N 6700 900 6820 900 {lab=vss}
N 6820 900 6940 900 {lab=vss}
N 6940 900 7060 900 {lab=vss}
N 7060 900 7180 900 {lab=vss}
N 7180 900 7300 900 {lab=vss}
N 7300 900 7420 900 {lab=vss}
N 7420 900 7750 900 {lab=vss}
N 7750 900 7850 900 {lab=vss}
N 220 850 380 850 {lab=bias}
N 380 850 500 850 {lab=bias}
N 500 850 620 850 {lab=bias}
N 620 850 740 850 {lab=bias}
N 740 850 860 850 {lab=bias}
N 860 850 980 850 {lab=bias}
N 980 850 1380 850 {lab=bias}
N 1380 850 2040 850 {lab=bias}
N 2040 850 2700 850 {lab=bias}
N 2700 850 2820 850 {lab=bias}
N 2820 850 3360 850 {lab=bias}
N 3360 850 3480 850 {lab=bias}
N 3480 850 3600 850 {lab=bias}
N 3600 850 3720 850 {lab=bias}
N 3720 850 4230 850 {lab=bias}
N 4230 850 4350 850 {lab=bias}
N 4350 850 4470 850 {lab=bias}
N 4470 850 4590 850 {lab=bias}
N 4590 850 4710 850 {lab=bias}
N 4710 850 4830 850 {lab=bias}
N 4830 850 4950 850 {lab=bias}
N 4950 850 5070 850 {lab=bias}
N 5070 850 5580 850 {lab=bias}
N 5580 850 5700 850 {lab=bias}
N 5700 850 5820 850 {lab=bias}
N 5820 850 5940 850 {lab=bias}
N 5940 850 6060 850 {lab=bias}
N 6060 850 6180 850 {lab=bias}
N 6180 850 6300 850 {lab=bias}
N 6300 850 6420 850 {lab=bias}
N 6420 850 6540 850 {lab=bias}
N 6540 850 6660 850 {lab=bias}
N 6660 850 6780 850 {lab=bias}
N 6780 850 6900 850 {lab=bias}
N 6900 850 7020 850 {lab=bias}
N 7020 850 7140 850 {lab=bias}
N 7140 850 7260 850 {lab=bias}
N 7260 850 7380 850 {lab=bias}
T {Trim current DAC} 0 -200 0 0 0.6 0.6 {}
T {half weight: two units in series} 1120 30 0 0 0.3 0.3 {}
T {bit 0: one unit} 1780 30 0 0 0.3 0.3 {}
T {bit 1: two units} 2440 30 0 0 0.3 0.3 {}
T {bit 2: four units} 3100 30 0 0 0.3 0.3 {}
T {bit 3: eight units} 3970 30 0 0 0.3 0.3 {}
T {bit 4: sixteen units} 5320 30 0 0 0.3 0.3 {}
T {MCOPY1, MCOPY2: copies of the LVT master,} 280 440 0 0 0.25 0.25 {}
T {L as in the master, two in series give} 280 460 0 0 0.25 0.25 {}
T {about 250 nA} 280 480 0 0 0.25 0.25 {}
T {CBIAS: wire estimate, gate line to 41 sinks} 40 940 0 0 0.25 0.25 {}
T {MDIODE1 to MDIODE6: diode of six units} 380 980 0 0 0.25 0.25 {}
T {MSINK*: unit sink, about 41 nA, long L for matching.} 1120 940 0 0 0.25 0.25 {}
T {MSINKHA, MSINKHB: half unit, two units in series} 1120 980 0 0 0.25 0.25 {}
T {MINV*: bit complement, static} 1120 -60 0 0 0.25 0.25 {}
T {MSTEER*: short L keeps the switch on at s = 0.9 V, 100 C} 1120 -30 0 0 0.25 0.25 {}
T {CS1, CS2: wire estimates to the op-amp} 7890 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 260 0 0 {name=MCOPY1 model=pfet_01v8_lvt spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.8 L=10}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 380 0 0 {name=MCOPY2 model=pfet_01v8_lvt spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.8 L=10}
C {sky130_fd_pr/nfet_01v8.sym} 400 780 0 0 {name=MDIODE1 model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 520 780 0 0 {name=MDIODE2 model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 640 780 0 0 {name=MDIODE3 model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 760 780 0 0 {name=MDIODE4 model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 880 780 0 0 {name=MDIODE5 model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 1000 780 0 0 {name=MDIODE6 model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 2060 780 0 0 {name=MSINK0 model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 2720 780 0 0 {name=MSINK1A model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 2840 780 0 0 {name=MSINK1B model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 3380 780 0 0 {name=MSINK2A model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 3500 780 0 0 {name=MSINK2B model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 3620 780 0 0 {name=MSINK2C model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 3740 780 0 0 {name=MSINK2D model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 4250 780 0 0 {name=MSINK3A model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 4370 780 0 0 {name=MSINK3B model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 4490 780 0 0 {name=MSINK3C model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 4610 780 0 0 {name=MSINK3D model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 4730 780 0 0 {name=MSINK3E model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 4850 780 0 0 {name=MSINK3F model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 4970 780 0 0 {name=MSINK3G model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 5090 780 0 0 {name=MSINK3H model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 5600 780 0 0 {name=MSINK4A model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 5720 780 0 0 {name=MSINK4B model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 5840 780 0 0 {name=MSINK4C model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 5960 780 0 0 {name=MSINK4D model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 6080 780 0 0 {name=MSINK4E model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 6200 780 0 0 {name=MSINK4F model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 6320 780 0 0 {name=MSINK4G model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 6440 780 0 0 {name=MSINK4H model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 6560 780 0 0 {name=MSINK4I model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 6680 780 0 0 {name=MSINK4J model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 6800 780 0 0 {name=MSINK4K model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 6920 780 0 0 {name=MSINK4L model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 7040 780 0 0 {name=MSINK4M model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 7160 780 0 0 {name=MSINK4N model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 7280 780 0 0 {name=MSINK4O model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 7400 780 0 0 {name=MSINK4P model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 1400 640 0 0 {name=MSINKHA model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 1400 780 0 0 {name=MSINKHB model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=16}
C {sky130_fd_pr/pfet_01v8.sym} 2060 400 0 0 {name=MSTEER0A model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 2300 400 0 1 {name=MSTEER0B model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 2720 400 0 0 {name=MSTEER1A model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 2960 400 0 1 {name=MSTEER1B model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 3380 400 0 0 {name=MSTEER2A model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 3620 400 0 1 {name=MSTEER2B model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 4250 400 0 0 {name=MSTEER3A model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 4490 400 0 1 {name=MSTEER3B model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 5600 400 0 0 {name=MSTEER4A model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 5840 400 0 1 {name=MSTEER4B model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MSTEERHA model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 1640 400 0 1 {name=MSTEERHB model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 1900 330 0 0 {name=MINV0P model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 1900 470 0 0 {name=MINV0N model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 2560 330 0 0 {name=MINV1P model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 2560 470 0 0 {name=MINV1N model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 3220 330 0 0 {name=MINV2P model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 3220 470 0 0 {name=MINV2N model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 4090 330 0 0 {name=MINV3P model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 4090 470 0 0 {name=MINV3N model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 5440 330 0 0 {name=MINV4P model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 5440 470 0 0 {name=MINV4N model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 1240 330 0 0 {name=MINVHP model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 1240 470 0 0 {name=MINVHN model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.15}
C {capa.sym} 120 790 0 0 {name=CBIAS m=1 value=10f}
C {capa.sym} 7750 260 0 0 {name=CS1 m=1 value=5f}
C {capa.sym} 7850 260 0 0 {name=CS2 m=1 value=5f}
C {iopin.sym} 0 0 0 1 {name=p0 lab=vdd}
C {iopin.sym} 0 900 0 1 {name=p1 lab=vss}
C {iopin.sym} 0 320 0 1 {name=p2 lab=gate}
C {iopin.sym} 5360 400 0 1 {name=p3 lab=code4}
C {iopin.sym} 4010 400 0 1 {name=p4 lab=code3}
C {iopin.sym} 3140 400 0 1 {name=p5 lab=code2}
C {iopin.sym} 2480 400 0 1 {name=p6 lab=code1}
C {iopin.sym} 1820 400 0 1 {name=p7 lab=code0}
C {iopin.sym} 1160 400 0 1 {name=p8 lab=half}
C {iopin.sym} 7950 160 0 0 {name=p9 lab=s1}
C {iopin.sym} 7950 100 0 0 {name=p10 lab=s2}
C {lab_wire.sym} 220 320 1 0 {name=l0 sig_type=std_logic lab=copy1}
C {lab_pin.sym} 240 260 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 380 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 300 700 0 0 {name=l3 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1260 280 1 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 520 3 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 330 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 470 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1320 400 0 0 {name=l8 sig_type=std_logic lab=half_bar}
C {lab_pin.sym} 1680 400 0 1 {name=l9 sig_type=std_logic lab=half}
C {lab_pin.sym} 1440 400 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 400 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1420 720 1 0 {name=l12 sig_type=std_logic lab=sinkhalf}
C {lab_pin.sym} 1440 640 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1420 560 1 0 {name=l14 sig_type=std_logic lab=sinkh}
C {lab_pin.sym} 1920 280 1 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 520 3 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 330 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 470 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1980 400 0 0 {name=l19 sig_type=std_logic lab=code0_bar}
C {lab_pin.sym} 2340 400 0 1 {name=l20 sig_type=std_logic lab=code0}
C {lab_pin.sym} 2100 400 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 400 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2080 600 1 0 {name=l23 sig_type=std_logic lab=sink0}
C {lab_pin.sym} 2580 280 1 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 520 3 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 330 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600 470 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2640 400 0 0 {name=l28 sig_type=std_logic lab=code1_bar}
C {lab_pin.sym} 3000 400 0 1 {name=l29 sig_type=std_logic lab=code1}
C {lab_pin.sym} 2760 400 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 400 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2740 600 1 0 {name=l32 sig_type=std_logic lab=sink1}
C {lab_pin.sym} 3240 280 1 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3240 520 3 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3260 330 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3260 470 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3300 400 0 0 {name=l37 sig_type=std_logic lab=code2_bar}
C {lab_pin.sym} 3660 400 0 1 {name=l38 sig_type=std_logic lab=code2}
C {lab_pin.sym} 3420 400 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 400 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 3400 600 1 0 {name=l41 sig_type=std_logic lab=sink2}
C {lab_pin.sym} 4110 280 1 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4110 520 3 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4130 330 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4130 470 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_wire.sym} 4170 400 0 0 {name=l46 sig_type=std_logic lab=code3_bar}
C {lab_pin.sym} 4530 400 0 1 {name=l47 sig_type=std_logic lab=code3}
C {lab_pin.sym} 4290 400 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4450 400 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 4270 600 1 0 {name=l50 sig_type=std_logic lab=sink3}
C {lab_pin.sym} 5460 280 1 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5460 520 3 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5480 330 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5480 470 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_wire.sym} 5520 400 0 0 {name=l55 sig_type=std_logic lab=code4_bar}
C {lab_pin.sym} 5880 400 0 1 {name=l56 sig_type=std_logic lab=code4}
C {lab_pin.sym} 5640 400 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5800 400 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 5620 600 1 0 {name=l59 sig_type=std_logic lab=sink4}
