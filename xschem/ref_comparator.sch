v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 0 1000 0 {lab=vdd}
N 1000 0 1720 0 {lab=vdd}
N 1720 0 2000 0 {lab=vdd}
N 2000 0 2220 0 {lab=vdd}
N 2220 0 2420 0 {lab=vdd}
N 2420 0 2620 0 {lab=vdd}
N 2620 0 2820 0 {lab=vdd}
N 0 900 320 900 {lab=vss}
N 320 900 860 900 {lab=vss}
N 860 900 1140 900 {lab=vss}
N 1140 900 1720 900 {lab=vss}
N 1720 900 2000 900 {lab=vss}
N 2000 900 2220 900 {lab=vss}
N 2220 900 2620 900 {lab=vss}
N 2620 900 2900 900 {lab=vss}
N 0 400 100 400 {lab=inn}
N 100 400 200 400 {lab=inn}
N 100 320 100 340 {lab=vss}
N 100 460 100 480 {lab=vss}
N 0 660 260 660 {lab=strobe}
N 280 560 260 560 {lab=strobe}
N 260 560 260 660 {lab=strobe}
N 260 660 260 760 {lab=strobe}
N 260 760 280 760 {lab=strobe}
N 320 590 320 660 {lab=strobeb}
N 320 660 320 730 {lab=strobeb}
N 320 660 400 660 {lab=strobeb}
N 320 530 320 510 {lab=vdd}
N 320 790 320 900 {lab=vss}
N 320 560 340 560 {lab=vdd}
N 320 760 340 760 {lab=vss}
N 1000 70 1000 0 {lab=vdd}
N 1000 130 1000 180 {lab=tail}
N 960 100 940 100 {lab=strobeb}
N 1000 100 1020 100 {lab=vdd}
N 860 180 920 180 {lab=tail}
N 920 180 1000 180 {lab=tail}
N 1000 180 1140 180 {lab=tail}
N 1140 180 1420 180 {lab=tail}
N 1420 180 1560 180 {lab=tail}
N 1420 240 1420 260 {lab=vss}
N 1380 210 1360 210 {lab=strobeb}
N 1420 210 1440 210 {lab=vss}
N 1560 240 1560 260 {lab=vss}
N 860 230 860 180 {lab=tail}
N 1140 230 1140 180 {lab=tail}
N 0 260 100 260 {lab=inp}
N 100 260 820 260 {lab=inp}
N 1180 260 1200 260 {lab=inn}
N 860 260 880 260 {lab=tail}
N 1140 260 1120 260 {lab=tail}
N 860 290 860 340 {lab=xa}
N 860 340 860 410 {lab=xa}
N 1140 290 1140 340 {lab=xb}
N 1140 340 1140 410 {lab=xb}
N 860 470 860 510 {lab=outa}
N 860 510 860 540 {lab=outa}
N 860 540 860 590 {lab=outa}
N 1140 470 1140 540 {lab=outb}
N 1140 540 1140 560 {lab=outb}
N 1140 560 1140 590 {lab=outb}
N 900 440 900 560 {lab=outb}
N 900 560 900 620 {lab=outb}
N 1100 440 1100 510 {lab=outa}
N 1100 510 1100 620 {lab=outa}
N 860 510 1100 510 {lab=outa}
N 1140 560 900 560 {lab=outb}
N 860 650 860 900 {lab=vss}
N 1140 650 1140 900 {lab=vss}
N 860 440 840 440 {lab=vdd}
N 1140 440 1160 440 {lab=vdd}
N 860 620 840 620 {lab=vss}
N 1140 620 1160 620 {lab=vss}
N 860 340 800 340 {lab=xa}
N 800 340 700 340 {lab=xa}
N 700 340 480 340 {lab=xa}
N 700 400 700 420 {lab=vss}
N 660 370 640 370 {lab=strobeb}
N 700 370 720 370 {lab=vss}
N 480 400 480 420 {lab=vss}
N 860 540 700 540 {lab=outa}
N 700 540 480 540 {lab=outa}
N 480 540 440 540 {lab=outa}
N 700 600 700 620 {lab=vss}
N 660 570 640 570 {lab=strobeb}
N 700 570 720 570 {lab=vss}
N 480 600 480 620 {lab=vss}
N 1140 340 1220 340 {lab=xb}
N 1220 340 1300 340 {lab=xb}
N 1300 340 1520 340 {lab=xb}
N 1300 400 1300 420 {lab=vss}
N 1340 370 1360 370 {lab=strobeb}
N 1300 370 1280 370 {lab=vss}
N 1520 400 1520 420 {lab=vss}
N 1140 540 1220 540 {lab=outb}
N 1220 540 1300 540 {lab=outb}
N 1300 540 1520 540 {lab=outb}
N 1520 540 1660 540 {lab=outb}
N 1300 600 1300 620 {lab=vss}
N 1340 570 1360 570 {lab=strobeb}
N 1300 570 1280 570 {lab=vss}
N 1520 600 1520 620 {lab=vss}
N 1720 410 1720 0 {lab=vdd}
N 1720 670 1720 900 {lab=vss}
N 1720 470 1720 540 {lab=setb}
N 1720 540 1720 610 {lab=setb}
N 1680 440 1660 440 {lab=outb}
N 1660 440 1660 540 {lab=outb}
N 1660 540 1660 640 {lab=outb}
N 1660 640 1680 640 {lab=outb}
N 1720 440 1740 440 {lab=vdd}
N 1720 640 1740 640 {lab=vss}
N 1720 540 1780 540 {lab=setb}
N 2000 410 2000 0 {lab=vdd}
N 2000 670 2000 900 {lab=vss}
N 2000 470 2000 540 {lab=resetb}
N 2000 540 2000 610 {lab=resetb}
N 1960 440 1940 440 {lab=outa}
N 1940 440 1940 540 {lab=outa}
N 1940 540 1940 640 {lab=outa}
N 1940 640 1960 640 {lab=outa}
N 1880 540 1940 540 {lab=outa}
N 2000 440 2020 440 {lab=vdd}
N 2000 640 2020 640 {lab=vss}
N 2220 270 2220 0 {lab=vdd}
N 2420 270 2420 0 {lab=vdd}
N 2220 330 2220 360 {lab=cmpb}
N 2220 360 2320 360 {lab=cmpb}
N 2320 360 2420 360 {lab=cmpb}
N 2420 360 2420 330 {lab=cmpb}
N 2220 360 2220 420 {lab=cmpb}
N 2220 480 2220 505 {lab=nr}
N 2220 505 2220 530 {lab=nr}
N 2220 590 2220 900 {lab=vss}
N 2180 300 2160 300 {lab=resetb}
N 2160 300 2160 380 {lab=resetb}
N 2160 380 2160 450 {lab=resetb}
N 2160 450 2180 450 {lab=resetb}
N 2460 300 2480 300 {lab=cmp}
N 2180 560 2160 560 {lab=cmp}
N 2220 300 2240 300 {lab=vdd}
N 2420 300 2400 300 {lab=vdd}
N 2220 450 2240 450 {lab=vss}
N 2220 560 2240 560 {lab=vss}
N 2000 540 2060 540 {lab=resetb}
N 2060 540 2100 540 {lab=resetb}
N 2100 540 2100 380 {lab=resetb}
N 2100 380 2160 380 {lab=resetb}
N 2620 270 2620 0 {lab=vdd}
N 2820 270 2820 0 {lab=vdd}
N 2620 330 2620 360 {lab=cmp}
N 2620 360 2820 360 {lab=cmp}
N 2820 360 2820 330 {lab=cmp}
N 2620 360 2620 420 {lab=cmp}
N 2620 480 2620 505 {lab=ns}
N 2620 505 2620 530 {lab=ns}
N 2620 590 2620 900 {lab=vss}
N 2580 300 2560 300 {lab=setb}
N 2560 300 2560 380 {lab=setb}
N 2560 380 2560 450 {lab=setb}
N 2560 450 2580 450 {lab=setb}
N 2860 300 2880 300 {lab=cmpb}
N 2580 560 2560 560 {lab=cmpb}
N 2620 300 2640 300 {lab=vdd}
N 2820 300 2800 300 {lab=vdd}
N 2620 450 2640 450 {lab=vss}
N 2620 560 2640 560 {lab=vss}
N 2820 360 2900 360 {lab=cmp}
N 2900 360 2920 360 {lab=cmp}
N 2900 420 2900 900 {lab=vss}
T {PMOS StrongARM comparator} 0 -180 0 0 0.6 0.6 {}
T {local complement of strobe} 20 840 0 0 0.25 0.25 {}
T {M1, M2: LVT for VSG at 1.62 V and -40 C,} 340 60 0 0 0.25 0.25 {}
T {108 um2 for 1.0 mV sigma. The wells sit} 340 80 0 0 0.25 0.25 {}
T {on the tail and are parked at vss with it} 340 100 0 0 0.25 0.25 {}
T {between strobes.} 340 120 0 0 0.25 0.25 {}
T {MT: tail, on only while strobe is high} 1100 60 0 0 0.25 0.25 {}
T {MRT: parks the tail and the pair's wells at vss} 1300 110 0 0 0.25 0.25 {}
T {between strobes, so every decision starts} 1300 130 0 0 0.25 0.25 {}
T {from the same charge} 1300 150 0 0 0.25 0.25 {}
T {CWIP, CWIN: wire estimates, equal on both sides} 20 200 0 0 0.25 0.25 {}
T {latch, 4 x 1 and 2 x 1 um for a
third of the old threshold share} 960 700 0 0 0.3 0.3 {}
T {MRXA, MRXB: 1 x 1 um, because their
release at the strobe set the threshold
when they were minimum size (44 mV sigma)} 540 640 0 0 0.25 0.25 {}
T {MROA, MROB: reset} 540 700 0 0 0.25 0.25 {}
T {CWXA, CWOA, CWXB, CWOB: wire} 540 740 0 0 0.25 0.25 {}
T {estimates, equal on both sides} 540 760 0 0 0.25 0.25 {}
T {CWT, CWC: wire estimates} 540 800 0 0 0.25 0.25 {}
T {MPA, MNA, MPB, MNB: output buffers,} 1640 740 0 0 0.25 0.25 {}
T {equal load on both sides} 1640 760 0 0 0.25 0.25 {}
T {NAND latch, reset side} 2160 700 0 0 0.25 0.25 {}
T {NAND latch, set side} 2560 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 560 0 0 {name=MPI model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=2 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 300 760 0 0 {name=MNI model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 100 0 0 {name=MT model=pfet_01v8_lvt spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=0.5}
C {sky130_fd_pr/nfet_01v8.sym} 1400 210 0 0 {name=MRT model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 260 0 0 {name=M1 model=pfet_01v8_lvt spiceprefix=X mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=24 L=4.5 nf=2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 260 0 1 {name=M2 model=pfet_01v8_lvt spiceprefix=X mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=24 L=4.5 nf=2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 440 0 1 {name=M3 model=pfet_01v8_lvt spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 440 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=4 L=1}
C {sky130_fd_pr/nfet_01v8.sym} 880 620 0 1 {name=M5 model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=2 L=1}
C {sky130_fd_pr/nfet_01v8.sym} 1120 620 0 0 {name=M6 model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=2 L=1}
C {sky130_fd_pr/nfet_01v8.sym} 680 370 0 0 {name=MRXA model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=1}
C {sky130_fd_pr/nfet_01v8.sym} 1320 370 0 1 {name=MRXB model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=1}
C {sky130_fd_pr/nfet_01v8.sym} 680 570 0 0 {name=MROA model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 1320 570 0 1 {name=MROB model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 1980 440 0 0 {name=MPA model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 1980 640 0 0 {name=MNA model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 1700 440 0 0 {name=MPB model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 1700 640 0 0 {name=MNB model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 2600 300 0 0 {name=MPS1 model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 2840 300 0 1 {name=MPS2 model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 2600 450 0 0 {name=MNS1 model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 2600 560 0 0 {name=MNS2 model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 2200 300 0 0 {name=MPR1 model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 2440 300 0 1 {name=MPR2 model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 2200 450 0 0 {name=MNR1 model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 2200 560 0 0 {name=MNR2 model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {capa.sym} 1560 210 0 0 {name=CWT m=1 value=3f}
C {capa.sym} 480 370 0 0 {name=CWXA m=1 value=2f}
C {capa.sym} 1520 370 0 0 {name=CWXB m=1 value=2f}
C {capa.sym} 480 570 0 0 {name=CWOA m=1 value=2f}
C {capa.sym} 1520 570 0 0 {name=CWOB m=1 value=2f}
C {capa.sym} 100 290 0 0 {name=CWIP m=1 value=5f}
C {capa.sym} 100 430 0 0 {name=CWIN m=1 value=5f}
C {capa.sym} 2900 390 0 0 {name=CWC m=1 value=2f}
C {iopin.sym} 0 0 0 1 {name=p0 lab=vdd}
C {iopin.sym} 0 900 0 1 {name=p1 lab=vss}
C {iopin.sym} 0 260 0 1 {name=p2 lab=inp}
C {iopin.sym} 0 400 0 1 {name=p3 lab=inn}
C {iopin.sym} 0 660 0 1 {name=p4 lab=strobe}
C {iopin.sym} 2920 360 0 0 {name=p5 lab=cmp}
C {lab_pin.sym} 200 400 0 1 {name=l0 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 340 3 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 480 3 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 660 0 1 {name=l3 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 320 510 1 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 560 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 760 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 100 0 0 {name=l7 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 1020 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 260 3 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 210 0 0 {name=l10 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 1440 210 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 260 3 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 260 0 1 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 880 260 0 1 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1120 260 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 840 440 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 440 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 620 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 620 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_wire.sym} 800 340 0 0 {name=l20 sig_type=std_logic lab=xa}
C {lab_pin.sym} 700 420 3 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 370 0 0 {name=l22 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 720 370 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 420 3 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 540 0 0 {name=l25 sig_type=std_logic lab=outa}
C {lab_pin.sym} 700 620 3 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 570 0 0 {name=l27 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 720 570 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 620 3 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1220 340 0 0 {name=l30 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1300 420 3 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 370 0 1 {name=l32 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 1280 370 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 420 3 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1220 540 0 0 {name=l35 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1300 620 3 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 570 0 1 {name=l37 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 1280 570 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 620 3 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_wire.sym} 920 180 0 0 {name=l40 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1740 440 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 640 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 540 0 1 {name=l43 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1880 540 0 0 {name=l44 sig_type=std_logic lab=outa}
C {lab_pin.sym} 2020 440 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 640 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2220 505 1 0 {name=l47 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2480 300 0 1 {name=l48 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2160 560 0 0 {name=l49 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2240 300 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 300 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 450 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2240 560 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2320 360 0 0 {name=l54 sig_type=std_logic lab=cmpb}
C {lab_wire.sym} 2060 540 0 0 {name=l55 sig_type=std_logic lab=resetb}
C {lab_wire.sym} 2620 505 1 0 {name=l56 sig_type=std_logic lab=ns}
C {lab_pin.sym} 2880 300 0 1 {name=l57 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 2560 560 0 0 {name=l58 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 2640 300 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2800 300 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2640 450 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2640 560 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 380 0 0 {name=l63 sig_type=std_logic lab=setb}
