v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 0 220 0 {lab=vdd}
N 220 0 620 0 {lab=vdd}
N 620 0 1200 0 {lab=vdd}
N 1200 0 1340 0 {lab=vdd}
N 1340 0 1580 0 {lab=vdd}
N 1580 0 1740 0 {lab=vdd}
N 1740 0 2120 0 {lab=vdd}
N 2120 0 2340 0 {lab=vdd}
N 2340 0 2400 0 {lab=vdd}
N 0 900 220 900 {lab=vss}
N 220 900 340 900 {lab=vss}
N 340 900 440 900 {lab=vss}
N 440 900 620 900 {lab=vss}
N 620 900 700 900 {lab=vss}
N 700 900 960 900 {lab=vss}
N 960 900 1200 900 {lab=vss}
N 1200 900 1340 900 {lab=vss}
N 1340 900 1580 900 {lab=vss}
N 1580 900 1820 900 {lab=vss}
N 1820 900 1900 900 {lab=vss}
N 1900 900 2120 900 {lab=vss}
N 2120 900 2340 900 {lab=vss}
N 2340 900 2400 900 {lab=vss}
N 220 100 240 100 {lab=vdd}
N 60 100 180 100 {lab=gate}
N 220 70 220 0 {lab=vdd}
N 220 130 220 160 {lab=sense}
N 220 160 220 200 {lab=sense}
N 220 260 220 290 {lab=mid}
N 220 290 220 320 {lab=mid}
N 220 380 220 410 {lab=low}
N 220 410 220 440 {lab=low}
N 220 500 220 900 {lab=vss}
N 180 230 200 230 {lab=vss}
N 180 350 200 350 {lab=vss}
N 180 470 200 470 {lab=vss}
N 340 470 360 470 {lab=vss}
N 220 410 280 410 {lab=low}
N 280 410 340 410 {lab=low}
N 340 410 340 440 {lab=low}
N 340 500 340 900 {lab=vss}
N 220 160 300 160 {lab=sense}
N 300 160 440 160 {lab=sense}
N 440 160 440 200 {lab=sense}
N 440 260 440 900 {lab=vss}
N 620 250 640 250 {lab=vdd}
N 620 450 640 450 {lab=vss}
N 620 220 620 0 {lab=vdd}
N 620 280 620 350 {lab=kick}
N 620 350 620 420 {lab=kick}
N 620 480 620 900 {lab=vss}
N 440 160 520 160 {lab=sense}
N 520 160 520 450 {lab=sense}
N 520 450 580 450 {lab=sense}
N 620 350 660 350 {lab=kick}
N 660 350 700 350 {lab=kick}
N 700 350 700 390 {lab=kick}
N 700 450 700 900 {lab=vss}
N 960 450 980 450 {lab=vss}
N 700 350 880 350 {lab=kick}
N 880 350 880 450 {lab=kick}
N 880 450 920 450 {lab=kick}
N 960 480 960 900 {lab=vss}
N 1200 100 1220 100 {lab=vdd}
N 1200 220 1220 220 {lab=vdd}
N 1200 450 1220 450 {lab=vss}
N 1340 450 1360 450 {lab=vss}
N 1340 100 1360 100 {lab=vdd}
N 1200 70 1200 0 {lab=vdd}
N 1200 130 1200 160 {lab=pair}
N 1200 160 1200 190 {lab=pair}
N 1200 250 1200 300 {lab=tap}
N 1200 300 1200 380 {lab=tap}
N 1200 380 1200 420 {lab=tap}
N 1200 300 1140 300 {lab=tap}
N 1140 300 1140 220 {lab=tap}
N 1140 220 1160 220 {lab=tap}
N 1200 380 1140 380 {lab=tap}
N 1140 380 1140 450 {lab=tap}
N 1140 450 1160 450 {lab=tap}
N 1200 480 1200 900 {lab=vss}
N 1140 450 1140 520 {lab=tap}
N 1140 520 1220 520 {lab=tap}
N 1220 520 1300 520 {lab=tap}
N 1300 520 1300 450 {lab=tap}
N 1300 450 1320 450 {lab=tap}
N 1340 480 1340 900 {lab=vss}
N 1340 70 1340 0 {lab=vdd}
N 1340 130 1340 300 {lab=starved}
N 1340 300 1340 420 {lab=starved}
N 1340 300 1380 300 {lab=starved}
N 1380 300 1420 300 {lab=starved}
N 1580 100 1600 100 {lab=vdd}
N 1580 220 1600 220 {lab=vdd}
N 1580 450 1600 450 {lab=vss}
N 1740 220 1760 220 {lab=vdd}
N 1420 300 1420 100 {lab=starved}
N 1420 100 1540 100 {lab=starved}
N 1580 70 1580 0 {lab=vdd}
N 1580 130 1580 160 {lab=feed}
N 1580 160 1580 190 {lab=feed}
N 1580 250 1580 340 {lab=timer}
N 1580 340 1580 420 {lab=timer}
N 1580 480 1580 900 {lab=vss}
N 1580 340 1740 340 {lab=timer}
N 1740 250 1740 340 {lab=timer}
N 1740 190 1740 0 {lab=vdd}
N 1740 340 1780 340 {lab=timer}
N 1780 340 1820 340 {lab=timer}
N 1820 340 1900 340 {lab=timer}
N 1820 340 1820 390 {lab=timer}
N 1900 340 1900 390 {lab=timer}
N 1820 450 1820 900 {lab=vss}
N 1900 450 1900 900 {lab=vss}
N 2120 250 2140 250 {lab=vdd}
N 2120 450 2140 450 {lab=vss}
N 2340 250 2360 250 {lab=vdd}
N 2340 450 2360 450 {lab=vss}
N 1900 340 2040 340 {lab=timer}
N 2040 250 2040 340 {lab=timer}
N 2040 340 2040 450 {lab=timer}
N 2040 250 2080 250 {lab=timer}
N 2040 450 2080 450 {lab=timer}
N 2120 220 2120 0 {lab=vdd}
N 2120 480 2120 900 {lab=vss}
N 2120 280 2120 350 {lab=timer_n}
N 2120 350 2120 420 {lab=timer_n}
N 2120 350 2190 350 {lab=timer_n}
N 2190 350 2260 350 {lab=timer_n}
N 2260 250 2260 350 {lab=timer_n}
N 2260 350 2260 450 {lab=timer_n}
N 2260 250 2300 250 {lab=timer_n}
N 2260 450 2300 450 {lab=timer_n}
N 2340 220 2340 0 {lab=vdd}
N 2340 480 2340 900 {lab=vss}
N 2340 280 2340 350 {lab=ready}
N 2340 350 2340 420 {lab=ready}
N 2340 350 2500 350 {lab=ready}
N 2500 350 2500 450 {lab=ready}
N 2500 450 2560 450 {lab=ready}
T {Core start-up} 0 -220 0 0 0.6 0.6 {}
T {core current copy} 40 -70 0 0 0.3 0.3 {}
T {MS: 0.5 uA, a tenth of branch A} 240 20 0 0 0.25 0.25 {}
T {RS1, RS2, RS3: 2.5 MOhm in three runs,} 250 560 0 0 0.25 0.25 {}
T {sense 1.2 to 1.45 V once started} 250 580 0 0 0.25 0.25 {}
T {MSW: shorts RS3 until release, so the} 250 620 0 0 0.25 0.25 {}
T {core current may fall to 0.8 of the} 250 640 0 0 0.25 0.25 {}
T {trip level before kick rises again} 250 660 0 0 0.25 0.25 {}
T {CW1, CW2: wire estimates} 250 700 0 0 0.25 0.25 {}
T {release detector} 520 -70 0 0 0.3 0.3 {}
T {MP: weak pull-up, LVT so it} 640 90 0 0 0.25 0.25 {}
T {conducts from 0.5 V of vdd} 640 110 0 0 0.25 0.25 {}
T {MT: trips near Vth, about 0.7 of} 640 150 0 0 0.25 0.25 {}
T {the final current at ss_cold} 640 170 0 0 0.25 0.25 {}
T {gate line pull-down} 860 -70 0 0 0.3 0.3 {}
T {MK: weak, a few uA, so the} 860 90 0 0 0.25 0.25 {}
T {op-amp keeps control at release} 860 110 0 0 0.25 0.25 {}
T {headroom replica} 1120 -70 0 0 0.3 0.3 {}
T {MHT: copy of the core current, starved like} 1120 600 0 0 0.25 0.25 {}
T {the op-amp tail once vdd is too low} 1120 620 0 0 0.25 0.25 {}
T {MHP, MHN: the op-amp pair and the tap it} 1120 660 0 0 0.25 0.25 {}
T {sits on, so MHT needs about 1.46 V at ss_cold,} 1120 680 0 0 0.25 0.25 {}
T {1.27 V at tt and 1.08 V at ff_hot. Below that} 1120 700 0 0 0.25 0.25 {}
T {supply the core still rings after release} 1120 720 0 0 0.25 0.25 {}
T {on a slow ramp, so ready waits for it.} 1120 740 0 0 0.25 0.25 {}
T {MHM: 1.25 times MHN, so starved falls once} 1120 780 0 0 0.25 0.25 {}
T {MHT carries 0.8 of MHR} 1120 800 0 0 0.25 0.25 {}
T {ready timer} 1480 -70 0 0 0.3 0.3 {}
T {MG: lets MC charge the timer only} 1480 560 0 0 0.25 0.25 {}
T {while starved is low} 1480 580 0 0 0.25 0.25 {}
T {MC: 0.3 uA, W and L of the core mirrors'} 1480 620 0 0 0.25 0.25 {}
T {fingers so the copy follows the corners} 1480 640 0 0 0.25 0.25 {}
T {CT1, CT2: 2.8 pF, 5.5 to 8.5 us from release} 1480 680 0 0 0.25 0.25 {}
T {to ready, longer than the core's settling} 1480 700 0 0 0.25 0.25 {}
T {MX: holds the timer empty while kick is high} 1480 740 0 0 0.25 0.25 {}
T {MF: holds the timer full once it crosses,} 1480 780 0 0 0.25 0.25 {}
T {so ready stays set until kick rises} 1480 800 0 0 0.25 0.25 {}
T {ready} 2040 -70 0 0 0.3 0.3 {}
T {MIP, MIN: L = 1 um to limit the current} 2160 90 0 0 0.25 0.25 {}
T {while the timer ramps through them} 2160 110 0 0 0.25 0.25 {}
T {MOP, MON: drive only} 2380 150 0 0 0.25 0.25 {}
T {a logic input} 2380 170 0 0 0.25 0.25 {}
C {iopin.sym} 0 0 0 1 {name=p0 lab=vdd}
C {iopin.sym} 0 900 0 1 {name=p1 lab=vss}
C {iopin.sym} 60 100 0 1 {name=p2 lab=gate}
C {iopin.sym} 2560 450 0 0 {name=p3 lab=ready}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=MS model=pfet_01v8_lvt spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.8 L=10}
C {lab_pin.sym} 240 100 0 1 {name=l0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 220 230 2 1 {name=RS1 model=res_high_po spiceprefix=X mult=1 W=0.35 L=1100}
C {sky130_fd_pr/res_high_po.sym} 220 350 2 1 {name=RS2 model=res_high_po spiceprefix=X mult=1 W=0.35 L=1100}
C {sky130_fd_pr/res_high_po.sym} 220 470 2 1 {name=RS3 model=res_high_po spiceprefix=X mult=1 W=0.35 L=550}
C {lab_pin.sym} 180 230 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 350 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 470 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 470 0 0 {name=MSW model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=0.5}
C {lab_pin.sym} 360 470 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 280 410 0 0 {name=l5 sig_type=std_logic lab=low}
C {lab_pin.sym} 300 470 0 0 {name=l6 sig_type=std_logic lab=kick}
C {capa.sym} 440 230 0 0 {name=CW1 m=1 value=10f}
C {lab_wire.sym} 300 160 0 0 {name=l7 sig_type=std_logic lab=sense}
C {lab_wire.sym} 220 290 0 0 {name=l8 sig_type=std_logic lab=mid}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 250 0 0 {name=MP model=pfet_01v8_lvt spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20}
C {lab_pin.sym} 640 250 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MT model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=1}
C {lab_pin.sym} 640 450 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 250 0 0 {name=l11 sig_type=std_logic lab=vss}
C {capa.sym} 700 420 0 0 {name=CW2 m=1 value=5f}
C {lab_wire.sym} 660 350 0 0 {name=l12 sig_type=std_logic lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} 940 450 0 0 {name=MK model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=8}
C {lab_pin.sym} 980 450 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 420 0 1 {name=l14 sig_type=std_logic lab=gate}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 100 0 0 {name=MHT model=pfet_01v8_lvt spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20}
C {lab_pin.sym} 1220 100 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 220 0 0 {name=MHP model=pfet_01v8_lvt spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=9.6 L=6}
C {lab_pin.sym} 1220 220 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1180 450 0 0 {name=MHN model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=8}
C {lab_pin.sym} 1220 450 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 450 0 0 {name=MHM model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=5 L=8}
C {lab_pin.sym} 1360 450 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 100 0 0 {name=MHR model=pfet_01v8_lvt spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=20}
C {lab_pin.sym} 1360 100 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 100 0 0 {name=l20 sig_type=std_logic lab=gate}
C {lab_wire.sym} 1200 160 0 0 {name=l21 sig_type=std_logic lab=pair}
C {lab_wire.sym} 1220 520 0 0 {name=l22 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1300 100 0 0 {name=l23 sig_type=std_logic lab=gate}
C {lab_wire.sym} 1380 300 0 0 {name=l24 sig_type=std_logic lab=starved}
C {sky130_fd_pr/pfet_01v8.sym} 1560 100 0 0 {name=MG model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1}
C {lab_pin.sym} 1600 100 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 220 0 0 {name=MC model=pfet_01v8_lvt spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=20}
C {lab_pin.sym} 1600 220 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 450 0 0 {name=MX model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1}
C {lab_pin.sym} 1600 450 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1720 220 0 0 {name=MF model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1}
C {lab_pin.sym} 1760 220 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1580 160 0 0 {name=l29 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1540 220 0 0 {name=l30 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1540 450 0 0 {name=l31 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1700 220 0 0 {name=l32 sig_type=std_logic lab=timer_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 420 0 0 {name=CT1 model=cap_mim_m3_1 spiceprefix=X MF=1 W=26.5 L=26.5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 420 0 0 {name=CT2 model=cap_mim_m3_1 spiceprefix=X MF=1 W=26.5 L=26.5}
C {lab_wire.sym} 1780 340 0 0 {name=l33 sig_type=std_logic lab=timer}
C {sky130_fd_pr/pfet_01v8.sym} 2100 250 0 0 {name=MIP model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1}
C {lab_pin.sym} 2140 250 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 450 0 0 {name=MIN model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.42 L=1}
C {lab_pin.sym} 2140 450 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2320 250 0 0 {name=MOP model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.5}
C {lab_pin.sym} 2360 250 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2320 450 0 0 {name=MON model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=0.5}
C {lab_pin.sym} 2360 450 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2190 350 0 0 {name=l38 sig_type=std_logic lab=timer_n}
