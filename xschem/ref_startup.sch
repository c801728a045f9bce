v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 0 220 0 {lab=vdd}
N 220 0 620 0 {lab=vdd}
N 620 0 1180 0 {lab=vdd}
N 0 600 220 600 {lab=vss}
N 220 600 440 600 {lab=vss}
N 440 600 620 600 {lab=vss}
N 620 600 700 600 {lab=vss}
N 700 600 980 600 {lab=vss}
N 980 600 1180 600 {lab=vss}
N 60 100 180 100 {lab=gate}
N 220 70 220 0 {lab=vdd}
N 220 100 240 100 {lab=vdd}
N 220 130 220 160 {lab=sense}
N 220 160 220 200 {lab=sense}
N 220 260 220 275 {lab=mid}
N 220 275 220 290 {lab=mid}
N 220 350 220 600 {lab=vss}
N 200 230 180 230 {lab=vss}
N 200 320 180 320 {lab=vss}
N 220 160 260 160 {lab=sense}
N 260 160 400 160 {lab=sense}
N 400 160 440 160 {lab=sense}
N 400 160 400 450 {lab=sense}
N 440 200 440 160 {lab=sense}
N 440 260 440 600 {lab=vss}
N 400 450 580 450 {lab=sense}
N 620 220 620 0 {lab=vdd}
N 620 480 620 600 {lab=vss}
N 620 280 620 350 {lab=kick}
N 620 350 620 420 {lab=kick}
N 580 250 540 250 {lab=vss}
N 620 250 640 250 {lab=vdd}
N 620 450 640 450 {lab=vss}
N 620 350 700 350 {lab=kick}
N 700 350 740 350 {lab=kick}
N 740 350 900 350 {lab=kick}
N 900 350 1120 350 {lab=kick}
N 700 390 700 350 {lab=kick}
N 700 450 700 600 {lab=vss}
N 900 350 900 450 {lab=kick}
N 900 450 940 450 {lab=kick}
N 980 480 980 600 {lab=vss}
N 980 420 980 380 {lab=gate}
N 980 450 1000 450 {lab=vss}
N 1140 250 1120 250 {lab=kick}
N 1120 250 1120 350 {lab=kick}
N 1120 350 1120 450 {lab=kick}
N 1120 450 1140 450 {lab=kick}
N 1180 220 1180 0 {lab=vdd}
N 1180 480 1180 600 {lab=vss}
N 1180 280 1180 350 {lab=ready}
N 1180 350 1180 420 {lab=ready}
N 1180 350 1320 350 {lab=ready}
N 1180 250 1200 250 {lab=vdd}
N 1180 450 1200 450 {lab=vss}
T {Core start-up} 0 -220 0 0 0.6 0.6 {}
T {core current copy} 40 -70 0 0 0.3 0.3 {}
T {MS: 0.5 uA, a tenth of branch A} 240 30 0 0 0.25 0.25 {}
T {RS1, RS2: 2 MOhm in two runs,} 240 400 0 0 0.25 0.25 {}
T {sense near 0.95 V once started} 240 420 0 0 0.25 0.25 {}
T {CW1, CW2: wire estimates} 240 470 0 0 0.25 0.25 {}
T {release detector} 520 -70 0 0 0.3 0.3 {}
T {MP: weak pull-up, LVT so it} 640 90 0 0 0.25 0.25 {}
T {conducts from 0.5 V of vdd} 640 110 0 0 0.25 0.25 {}
T {MT: trips near Vth, about 0.7 of} 640 150 0 0 0.25 0.25 {}
T {the final current at ss_cold} 640 170 0 0 0.25 0.25 {}
T {gate line pull-down} 900 -70 0 0 0.3 0.3 {}
T {MK: weak, a few uA, so the} 900 90 0 0 0.25 0.25 {}
T {op-amp keeps control at release} 900 110 0 0 0.25 0.25 {}
T {ready} 1160 -70 0 0 0.3 0.3 {}
T {MRP, MRN: ready inverter,} 1200 90 0 0 0.25 0.25 {}
T {drives only a logic input} 1200 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=MS model=pfet_01v8_lvt spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.8 L=10}
C {sky130_fd_pr/res_high_po.sym} 220 230 2 1 {name=RS1 model=res_high_po spiceprefix=X mult=1 W=0.35 L=1100}
C {sky130_fd_pr/res_high_po.sym} 220 320 2 1 {name=RS2 model=res_high_po spiceprefix=X mult=1 W=0.35 L=1100}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 250 0 0 {name=MP model=pfet_01v8_lvt spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MT model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=1}
C {sky130_fd_pr/nfet_01v8.sym} 960 450 0 0 {name=MK model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=8}
C {sky130_fd_pr/pfet_01v8.sym} 1160 250 0 0 {name=MRP model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.5}
C {sky130_fd_pr/nfet_01v8.sym} 1160 450 0 0 {name=MRN model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=0.5}
C {capa.sym} 440 230 0 0 {name=CW1 m=1 value=10f}
C {capa.sym} 700 420 0 0 {name=CW2 m=1 value=5f}
C {iopin.sym} 0 0 0 1 {name=p0 lab=vdd}
C {iopin.sym} 0 600 0 1 {name=p1 lab=vss}
C {iopin.sym} 60 100 0 1 {name=p2 lab=gate}
C {iopin.sym} 1320 350 0 0 {name=p3 lab=ready}
C {lab_pin.sym} 240 100 0 1 {name=l0 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 220 275 1 0 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} 180 230 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 320 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_wire.sym} 260 160 0 0 {name=l4 sig_type=std_logic lab=sense}
C {lab_pin.sym} 540 250 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 250 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 450 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_wire.sym} 740 350 0 0 {name=l8 sig_type=std_logic lab=kick}
C {lab_pin.sym} 980 380 1 0 {name=l9 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1000 450 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 250 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 450 0 1 {name=l12 sig_type=std_logic lab=vss}
