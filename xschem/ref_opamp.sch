v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -70 20 -50 {lab=swapb}
N 20 -50 20 -30 {lab=swapb}
N 20 -50 80 -50 {lab=swapb}
N -40 -100 -40 -50 {lab=swap}
N -40 -50 -40 0 {lab=swap}
N -20 -100 -40 -100 {lab=swap}
N -20 0 -40 0 {lab=swap}
N -110 -50 -40 -50 {lab=swap}
N 20 -130 20 -160 {lab=vdd}
N 20 30 20 60 {lab=vss}
N 20 -100 50 -100 {lab=vdd}
N 20 0 50 0 {lab=vss}
N 120 -400 220 -400 {lab=bias}
N 260 -430 260 -500 {lab=vdd}
N 260 -400 290 -400 {lab=vdd}
N 290 -400 290 -500 {lab=vdd}
N 260 -370 260 120 {lab=nbias}
N 260 120 260 170 {lab=nbias}
N 260 120 350 120 {lab=nbias}
N 350 120 350 200 {lab=nbias}
N 300 200 350 200 {lab=nbias}
N 350 200 500 200 {lab=nbias}
N 260 200 230 200 {lab=vss}
N 540 200 570 200 {lab=vss}
N 260 230 260 260 {lab=nbs}
N 540 230 540 260 {lab=nbs2}
N 260 320 260 380 {lab=vss}
N 240 290 240 380 {lab=vss}
N 540 320 540 380 {lab=vss}
N 520 290 520 380 {lab=vss}
N 540 -370 540 -340 {lab=tbias}
N 540 -340 540 170 {lab=tbias}
N 540 -430 540 -500 {lab=vdd}
N 540 -400 510 -400 {lab=vdd}
N 510 -400 510 -500 {lab=vdd}
N 620 -400 620 -340 {lab=tbias}
N 620 -340 540 -340 {lab=tbias}
N 580 -400 620 -400 {lab=tbias}
N 620 -400 1240 -400 {lab=tbias}
N 1280 -430 1280 -500 {lab=vdd}
N 1280 -400 1310 -400 {lab=vdd}
N 1310 -400 1310 -500 {lab=vdd}
N 1000 -320 1280 -320 {lab=tail}
N 1280 -320 1560 -320 {lab=tail}
N 1280 -370 1280 -320 {lab=tail}
N 1280 -320 1280 -160 {lab=tail}
N 1000 -290 1000 -320 {lab=tail}
N 1560 -290 1560 -320 {lab=tail}
N 980 -260 950 -260 {lab=vss}
N 1580 -260 1610 -260 {lab=vss}
N 1000 -230 1000 -210 {lab=s1}
N 1000 -210 1000 -190 {lab=s1}
N 1560 -230 1560 -210 {lab=s2}
N 1560 -210 1560 -190 {lab=s2}
N 1000 -210 940 -210 {lab=s1}
N 1560 -210 1620 -210 {lab=s2}
N 1000 -160 1280 -160 {lab=tail}
N 1280 -160 1560 -160 {lab=tail}
N 1600 -160 1630 -160 {lab=g2}
N 820 -200 820 -220 {lab=swapb}
N 820 -160 820 -140 {lab=vss}
N 820 -60 820 -80 {lab=swap}
N 820 -20 820 0 {lab=vss}
N 820 80 820 60 {lab=swapb}
N 820 120 820 140 {lab=vss}
N 820 220 820 200 {lab=swap}
N 820 260 820 280 {lab=vss}
N 850 -160 960 -160 {lab=g1}
N 850 -160 850 -20 {lab=g1}
N 850 120 850 190 {lab=g2}
N 850 190 850 260 {lab=g2}
N 850 190 890 190 {lab=g2}
N 790 -20 790 50 {lab=inp}
N 790 50 790 120 {lab=inp}
N 700 50 790 50 {lab=inp}
N 700 -160 750 -160 {lab=inn}
N 750 -160 790 -160 {lab=inn}
N 750 -160 750 260 {lab=inn}
N 750 260 790 260 {lab=inn}
N 1000 230 1000 260 {lab=n1}
N 1560 230 1560 260 {lab=n2}
N 1000 320 1000 380 {lab=vss}
N 1560 320 1560 380 {lab=vss}
N 980 290 980 380 {lab=vss}
N 1580 290 1580 380 {lab=vss}
N 1000 200 970 200 {lab=vss}
N 1560 200 1590 200 {lab=vss}
N 1000 -130 1000 60 {lab=d1}
N 1000 60 1000 170 {lab=d1}
N 1560 -130 1560 -40 {lab=d2}
N 1560 -40 1560 60 {lab=d2}
N 1560 60 1560 170 {lab=d2}
N 1000 60 1030 60 {lab=d1}
N 1560 60 1530 60 {lab=d2}
N 1090 60 1090 200 {lab=ng}
N 1470 60 1470 200 {lab=ng}
N 1060 20 1060 0 {lab=swapb}
N 1060 60 1060 80 {lab=vss}
N 1500 20 1500 0 {lab=swap}
N 1500 60 1500 80 {lab=vss}
N 1190 150 1190 200 {lab=ng}
N 1190 90 1190 60 {lab=vdd}
N 1250 150 1250 200 {lab=ng}
N 1250 90 1250 60 {lab=vdd}
N 1310 150 1310 200 {lab=ng}
N 1310 90 1310 60 {lab=vdd}
N 1280 60 1280 -40 {lab=cxt}
N 1280 -40 1220 -40 {lab=cxt}
N 1220 -40 1220 -100 {lab=cxt}
N 1250 -80 1490 -80 {lab=vss}
N 1490 -80 1490 -60 {lab=vss}
N 1370 150 1370 200 {lab=ng}
N 1370 90 1370 60 {lab=vdd}
N 1040 200 1090 200 {lab=ng}
N 1090 200 1190 200 {lab=ng}
N 1190 200 1250 200 {lab=ng}
N 1250 200 1310 200 {lab=ng}
N 1310 200 1370 200 {lab=ng}
N 1370 200 1470 200 {lab=ng}
N 1470 200 1520 200 {lab=ng}
N 1190 60 1250 60 {lab=vdd}
N 1250 60 1280 60 {lab=vdd}
N 1280 60 1310 60 {lab=vdd}
N 1310 60 1370 60 {lab=vdd}
N 1560 -40 1690 -40 {lab=d2}
N 1660 140 1690 140 {lab=d1}
N 1720 -80 1720 -100 {lab=swapb}
N 1720 -40 1720 -10 {lab=vss}
N 1720 100 1720 80 {lab=swap}
N 1720 140 1720 170 {lab=vss}
N 1750 -40 1750 140 {lab=x}
N 1750 140 1750 200 {lab=x}
N 2740 230 2740 260 {lab=n3}
N 2740 320 2740 380 {lab=vss}
N 2720 290 2720 380 {lab=vss}
N 2740 200 2770 200 {lab=vss}
N 1750 200 2700 200 {lab=x}
N 1770 -20 1770 0 {lab=vss}
N 2460 -70 2460 -40 {lab=cz}
N 2460 -130 2460 -160 {lab=out}
N 2520 -70 2520 -40 {lab=cz}
N 2520 -130 2520 -160 {lab=out}
N 2580 -70 2580 -40 {lab=cz}
N 2580 -130 2580 -160 {lab=out}
N 2640 -70 2640 -40 {lab=cz}
N 2640 -130 2640 -160 {lab=out}
N 2460 -40 2520 -40 {lab=cz}
N 2520 -40 2580 -40 {lab=cz}
N 2580 -40 2640 -40 {lab=cz}
N 2460 -160 2520 -160 {lab=out}
N 2520 -160 2580 -160 {lab=out}
N 2580 -160 2640 -160 {lab=out}
N 2640 -160 2740 -160 {lab=out}
N 2740 -160 2820 -160 {lab=out}
N 2740 -160 2740 170 {lab=out}
N 100 -500 260 -500 {lab=vdd}
N 260 -500 290 -500 {lab=vdd}
N 290 -500 510 -500 {lab=vdd}
N 510 -500 540 -500 {lab=vdd}
N 540 -500 1280 -500 {lab=vdd}
N 1280 -500 1310 -500 {lab=vdd}
N 100 380 240 380 {lab=vss}
N 240 380 260 380 {lab=vss}
N 260 380 520 380 {lab=vss}
N 520 380 540 380 {lab=vss}
N 540 380 980 380 {lab=vss}
N 980 380 1000 380 {lab=vss}
N 1000 380 1560 380 {lab=vss}
N 1560 380 1580 380 {lab=vss}
N 1580 380 2720 380 {lab=vss}
N 2720 380 2740 380 {lab=vss}
C {iopin.sym} 100 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} 100 380 0 1 {name=p2 lab=vss}
C {iopin.sym} 700 50 0 1 {name=p7 lab=inp}
C {iopin.sym} 700 -160 0 1 {name=p8 lab=inn}
C {iopin.sym} 2820 -160 0 0 {name=p9 lab=out}
C {iopin.sym} 120 -400 0 1 {name=p4 lab=bias}
C {iopin.sym} -110 -50 0 1 {name=p3 lab=swap}
C {iopin.sym} 940 -210 0 1 {name=p5 lab=s1}
C {iopin.sym} 1620 -210 0 0 {name=p6 lab=s2}
T {Reference op-amp} -120 -700 0 0 0.6 0.6 {}
T {Two stages with a swapped input pair and load. swap low is state 0.} -120 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MIS1 model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MIS2 model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=0.15}
C {lab_pin.sym} 80 -50 0 1 {name=l1 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 20 -160 1 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 60 3 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 50 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 50 0 0 1 {name=l5 sig_type=std_logic lab=vss}
T {MIS1, MIS2: inverter on vdd,
slow edges do no harm here} -120 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -400 0 0 {name=MB1 model=pfet_01v8_lvt spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=7.2 L=20}
T {MB1: 2 uA copy of the master,
gate on the gate line. Long,
so the tail current ignores vdd.} 280 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 200 0 1 {name=MB2 model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=2 L=8}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MB3 model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=2 L=8}
C {lab_pin.sym} 230 200 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 200 0 1 {name=l7 sig_type=std_logic lab=vss}
T {MB2: diode
for the tail bias} 110 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 290 0 0 {name=RB2 model=res_high_po spiceprefix=X mult=1 W=0.69 L=34.5}
C {sky130_fd_pr/res_high_po.sym} 540 290 0 0 {name=RB3 model=res_high_po spiceprefix=X mult=1 W=0.69 L=34.5}
T {RB2, RB3: degenerated
like the load, 30 mV} 300 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -400 0 1 {name=MB4 model=pfet_01v8_lvt spiceprefix=X mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=120 L=12 nf=6}
T {MB4: as the tail,
at 2 uA} 640 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -400 0 0 {name=MT model=pfet_01v8_lvt spiceprefix=X mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=300 L=12 nf=20}
T {MT: 5 uA. Wide and long, so its current
ignores vdd with little headroom
at 1.62 V and -40 C.} 1400 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -260 0 0 {name=RS1 model=res_high_po spiceprefix=X mult=1 W=1.41 L=12.5}
C {sky130_fd_pr/res_high_po.sym} 1560 -260 0 1 {name=RS2 model=res_high_po spiceprefix=X mult=1 W=1.41 L=12.5}
C {lab_pin.sym} 950 -260 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1610 -260 0 1 {name=l9 sig_type=std_logic lab=vss}
T {RS1, RS2: trim current times
Rs, 0.24 mV a code} 1650 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -160 0 0 {name=MP1 model=pfet_01v8_lvt spiceprefix=X mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=96 L=6 nf=16}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -160 0 1 {name=MP2 model=pfet_01v8_lvt spiceprefix=X mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=96 L=6 nf=16}
C {lab_pin.sym} 1630 -160 0 1 {name=l10 sig_type=std_logic lab=g2}
T {MP1, MP2: own well on the tail,
deep weak inversion, so the tail
source keeps its headroom at -40 C} 1130 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -180 1 0 {name=MSI1 model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 820 -40 1 0 {name=MSI2 model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 1 0 {name=MSI3 model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 820 240 1 0 {name=MSI4 model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {lab_pin.sym} 820 -220 1 0 {name=l11 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 820 -140 3 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -80 1 0 {name=l13 sig_type=std_logic lab=swap}
C {lab_pin.sym} 820 0 3 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 60 1 0 {name=l15 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 820 140 3 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 1 0 {name=l17 sig_type=std_logic lab=swap}
C {lab_pin.sym} 820 280 3 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 890 190 0 1 {name=l19 sig_type=std_logic lab=g2}
T {state 0: MSI1 gives inn to P1,
MSI3 gives inp to P2} 700 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 200 0 1 {name=MN1 model=nfet_01v8_lvt spiceprefix=X mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=48 L=12 nf=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 200 0 0 {name=MN2 model=nfet_01v8_lvt spiceprefix=X mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=48 L=12 nf=8}
C {sky130_fd_pr/res_high_po.sym} 1000 290 0 0 {name=RN1 model=res_high_po spiceprefix=X mult=1 W=1.41 L=70.5}
C {sky130_fd_pr/res_high_po.sym} 1560 290 0 1 {name=RN2 model=res_high_po spiceprefix=X mult=1 W=1.41 L=70.5}
C {lab_pin.sym} 970 200 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1590 200 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 40 1 0 {name=MSL1 model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 1500 40 3 1 {name=MSL2 model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {lab_pin.sym} 1060 0 1 0 {name=l22 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 1060 80 3 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 0 1 0 {name=l24 sig_type=std_logic lab=swap}
C {lab_pin.sym} 1500 80 3 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1190 120 0 0 {name=CX_1 model=cap_mim_m3_1 spiceprefix=X MF=1 W=24.88 L=24.88}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 120 0 0 {name=CX_2 model=cap_mim_m3_1 spiceprefix=X MF=1 W=24.88 L=24.88}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1310 120 0 0 {name=CX_3 model=cap_mim_m3_1 spiceprefix=X MF=1 W=24.88 L=24.88}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1370 120 0 0 {name=CX_4 model=cap_mim_m3_1 spiceprefix=X MF=1 W=24.88 L=24.88}
C {sky130_fd_pr/res_high_po.sym} 1250 -100 3 0 {name=RX_1 model=res_high_po spiceprefix=X mult=1 W=0.69 L=30}
C {sky130_fd_pr/res_high_po.sym} 1310 -100 3 0 {name=RX_2 model=res_high_po spiceprefix=X mult=1 W=0.69 L=30}
C {sky130_fd_pr/res_high_po.sym} 1370 -100 3 0 {name=RX_3 model=res_high_po spiceprefix=X mult=1 W=0.69 L=30}
C {sky130_fd_pr/res_high_po.sym} 1430 -100 3 0 {name=RX_4 model=res_high_po spiceprefix=X mult=1 W=0.69 L=30}
C {sky130_fd_pr/res_high_po.sym} 1490 -100 3 0 {name=RX_5 model=res_high_po spiceprefix=X mult=1 W=0.69 L=30}
C {lab_pin.sym} 1520 -100 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1490 -60 3 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1250 -40 0 0 {name=w22 sig_type=std_logic lab=cxt}
C {lab_wire.sym} 1280 -100 0 0 {name=w23 sig_type=std_logic lab=rx_1}
C {lab_wire.sym} 1340 -100 0 0 {name=w24 sig_type=std_logic lab=rx_2}
C {lab_wire.sym} 1400 -100 0 0 {name=w25 sig_type=std_logic lab=rx_3}
C {lab_wire.sym} 1460 -100 0 0 {name=w26 sig_type=std_logic lab=rx_4}
T {RX: 5 units of 30 um, about 71 kOhm.
It keeps supply edges off ng, where the
load mirror rectified them, and keeps CX
from loading ng near the crossover, which
lifts the mirror pole.} 1300 -45 0 0 0.2 0.2 {}
T {MN1, MN2: 2.1 uA. Long for a small offset share.
Wide lvt and light degeneration keep
the pair out of triode at 100 C.} 670 420 0 0 0.2 0.2 {}
T {RN1, RN2: 16 kOhm, 35 mV} 1610 300 0 0 0.2 0.2 {}
T {state 0: MSL1 makes side 1 the diode} 1020 -40 0 0 0.2 0.2 {}
T {CX: 4 units beside CC. They cancel the
Miller cap supply current through the mirror,
7.5 % over CC for the pair output conductance
and RX's lag, balanced at 10 kHz over the crossings.} 1190 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -60 1 0 {name=MSO1 model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 1720 120 1 0 {name=MSO2 model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {lab_pin.sym} 1660 140 0 0 {name=l27 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1720 -100 1 0 {name=l28 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 1720 -10 3 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 80 1 0 {name=l30 sig_type=std_logic lab=swap}
C {lab_pin.sym} 1720 170 3 0 {name=l31 sig_type=std_logic lab=vss}
T {state 0: MSO1 takes
the output from side 2} 1770 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 200 0 0 {name=M2 model=nfet_01v8_lvt spiceprefix=X mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=82 L=12 nf=16}
C {sky130_fd_pr/res_high_po.sym} 2740 290 0 0 {name=R2D model=res_high_po spiceprefix=X mult=1 W=1.41 L=40.9}
C {lab_pin.sym} 2770 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {M2: same density as the load
at 3.6 uA against 2.1 uA,
so no systematic offset} 2390 230 0 0 0.2 0.2 {}
T {R2D: 9.4 kOhm,
RN scaled by the current} 2780 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1770 0 3 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 -100 0 0 {name=CC_1 model=cap_mim_m3_1 spiceprefix=X MF=1 W=24 L=24}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 -100 0 0 {name=CC_2 model=cap_mim_m3_1 spiceprefix=X MF=1 W=24 L=24}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 -100 0 0 {name=CC_3 model=cap_mim_m3_1 spiceprefix=X MF=1 W=24 L=24}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 -100 0 0 {name=CC_4 model=cap_mim_m3_1 spiceprefix=X MF=1 W=24 L=24}
T {RZ: 10 units of 48 um, about 230 kOhm.
Its zero sits below the mirror pole
of the long load and damps the loop
for the steps of calibration.} 1910 20 0 0 0.2 0.2 {}
T {CC: Miller cap, 4 units of 24 um
(the kit cell stops at 30 um), unity gain
71 to 205 kHz over corners and crossings} 2420 -300 0 0 0.2 0.2 {}
C {lab_wire.sym} 260 -330 0 0 {name=w8 sig_type=std_logic lab=nbias}
C {lab_wire.sym} 540 -200 0 0 {name=w9 sig_type=std_logic lab=tbias}
C {lab_wire.sym} 260 250 0 0 {name=w10 sig_type=std_logic lab=nbs}
C {lab_wire.sym} 540 250 0 0 {name=w11 sig_type=std_logic lab=nbs2}
C {lab_wire.sym} 1100 -320 0 0 {name=w12 sig_type=std_logic lab=tail}
C {lab_wire.sym} 920 -160 0 0 {name=w13 sig_type=std_logic lab=g1}
C {lab_wire.sym} 1000 110 0 0 {name=w14 sig_type=std_logic lab=d1}
C {lab_wire.sym} 1560 110 0 0 {name=w15 sig_type=std_logic lab=d2}
C {lab_wire.sym} 1340 200 0 0 {name=w16 sig_type=std_logic lab=ng}
C {lab_wire.sym} 1750 60 0 0 {name=w17 sig_type=std_logic lab=x}
C {lab_wire.sym} 1000 250 0 0 {name=w18 sig_type=std_logic lab=n1}
C {lab_wire.sym} 1560 250 0 0 {name=w19 sig_type=std_logic lab=n2}
C {lab_wire.sym} 2740 250 0 0 {name=w20 sig_type=std_logic lab=n3}
N 1750 -40 1760 -40 {lab=x}
N 2450 -40 2460 -40 {lab=cz}
N 1770 -20 1790 -20 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1790 -40 3 0 {name=RZ_10 model=res_high_po spiceprefix=X mult=1 W=0.69 L=48}
N 1820 -40 1830 -40 {lab=rz_9}
C {lab_wire.sym} 1825 -40 0 0 {name=w30 sig_type=std_logic lab=rz_9}
N 1790 -20 1860 -20 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1860 -40 3 0 {name=RZ_9 model=res_high_po spiceprefix=X mult=1 W=0.69 L=48}
N 1890 -40 1900 -40 {lab=rz_8}
C {lab_wire.sym} 1895 -40 0 0 {name=w31 sig_type=std_logic lab=rz_8}
N 1860 -20 1930 -20 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1930 -40 3 0 {name=RZ_8 model=res_high_po spiceprefix=X mult=1 W=0.69 L=48}
N 1960 -40 1970 -40 {lab=rz_7}
C {lab_wire.sym} 1965 -40 0 0 {name=w32 sig_type=std_logic lab=rz_7}
N 1930 -20 2000 -20 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 -40 3 0 {name=RZ_7 model=res_high_po spiceprefix=X mult=1 W=0.69 L=48}
N 2030 -40 2040 -40 {lab=rz_6}
C {lab_wire.sym} 2035 -40 0 0 {name=w33 sig_type=std_logic lab=rz_6}
N 2000 -20 2070 -20 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2070 -40 3 0 {name=RZ_6 model=res_high_po spiceprefix=X mult=1 W=0.69 L=48}
N 2100 -40 2110 -40 {lab=rz_5}
C {lab_wire.sym} 2105 -40 0 0 {name=w34 sig_type=std_logic lab=rz_5}
N 2070 -20 2140 -20 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2140 -40 3 0 {name=RZ_5 model=res_high_po spiceprefix=X mult=1 W=0.69 L=48}
N 2170 -40 2180 -40 {lab=rz_4}
C {lab_wire.sym} 2175 -40 0 0 {name=w35 sig_type=std_logic lab=rz_4}
N 2140 -20 2210 -20 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2210 -40 3 0 {name=RZ_4 model=res_high_po spiceprefix=X mult=1 W=0.69 L=48}
N 2240 -40 2250 -40 {lab=rz_3}
C {lab_wire.sym} 2245 -40 0 0 {name=w36 sig_type=std_logic lab=rz_3}
N 2210 -20 2280 -20 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2280 -40 3 0 {name=RZ_3 model=res_high_po spiceprefix=X mult=1 W=0.69 L=48}
N 2310 -40 2320 -40 {lab=rz_2}
C {lab_wire.sym} 2315 -40 0 0 {name=w37 sig_type=std_logic lab=rz_2}
N 2280 -20 2350 -20 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2350 -40 3 0 {name=RZ_2 model=res_high_po spiceprefix=X mult=1 W=0.69 L=48}
N 2380 -40 2390 -40 {lab=rz_1}
C {lab_wire.sym} 2385 -40 0 0 {name=w38 sig_type=std_logic lab=rz_1}
N 2350 -20 2420 -20 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2420 -40 3 0 {name=RZ_1 model=res_high_po spiceprefix=X mult=1 W=0.69 L=48}
C {lab_wire.sym} 2460 -55 0 0 {name=w21 sig_type=std_logic lab=cz}
