v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -560 -300 -380 -300 {lab=vdd}
N -560 300 -380 300 {lab=vss}
N -380 300 -280 300 {lab=vss}
N -280 300 460 300 {lab=vss}
N 460 300 620 300 {lab=vss}
N -380 -130 -380 -300 {lab=vdd}
N -380 130 -380 300 {lab=vss}
N -380 -70 -380 0 {lab=sampleb}
N -380 0 -380 70 {lab=sampleb}
N -420 -100 -440 -100 {lab=sample}
N -440 -100 -440 0 {lab=sample}
N -440 0 -440 100 {lab=sample}
N -440 100 -420 100 {lab=sample}
N -560 0 -440 0 {lab=sample}
N -380 0 -280 0 {lab=sampleb}
N -280 0 -220 0 {lab=sampleb}
N -380 -100 -360 -100 {lab=vdd}
N -380 100 -360 100 {lab=vss}
N -280 70 -280 0 {lab=sampleb}
N -280 130 -280 300 {lab=vss}
N 70 -100 70 0 {lab=vref}
N 70 0 70 100 {lab=vref}
N 130 -100 130 0 {lab=held}
N 130 0 130 100 {lab=held}
N 100 -140 100 -160 {lab=sampleb}
N 100 140 100 160 {lab=sample}
N 100 -100 100 -70 {lab=vdd}
N 100 100 100 70 {lab=vss}
N 290 -100 290 0 {lab=held}
N 290 0 290 100 {lab=held}
N 350 -100 350 0 {lab=held}
N 350 0 350 100 {lab=held}
N 320 -140 320 -160 {lab=sample}
N 320 140 320 160 {lab=sampleb}
N 320 -100 320 -70 {lab=vdd}
N 320 100 320 70 {lab=vss}
N 130 0 220 0 {lab=held}
N 220 0 290 0 {lab=held}
N 350 0 460 0 {lab=held}
N 460 0 620 0 {lab=held}
N 620 0 700 0 {lab=held}
N 460 130 460 0 {lab=held}
N 620 130 620 0 {lab=held}
N 460 190 460 300 {lab=vss}
N 620 190 620 300 {lab=vss}
N -560 500 -380 500 {lab=vdd}
N -560 1100 -380 1100 {lab=vss}
N -380 1100 -280 1100 {lab=vss}
N -280 1100 460 1100 {lab=vss}
N 460 1100 620 1100 {lab=vss}
N -380 670 -380 500 {lab=vdd}
N -380 930 -380 1100 {lab=vss}
N -380 730 -380 800 {lab=trackb}
N -380 800 -380 870 {lab=trackb}
N -420 700 -440 700 {lab=track}
N -440 700 -440 800 {lab=track}
N -440 800 -440 900 {lab=track}
N -440 900 -420 900 {lab=track}
N -560 800 -440 800 {lab=track}
N -380 800 -280 800 {lab=trackb}
N -280 800 -220 800 {lab=trackb}
N -380 700 -360 700 {lab=vdd}
N -380 900 -360 900 {lab=vss}
N -280 870 -280 800 {lab=trackb}
N -280 930 -280 1100 {lab=vss}
N 70 700 70 800 {lab=vref}
N 70 800 70 900 {lab=vref}
N 130 700 130 800 {lab=tracked}
N 130 800 130 900 {lab=tracked}
N 100 660 100 640 {lab=trackb}
N 100 940 100 960 {lab=track}
N 100 700 100 730 {lab=vdd}
N 100 900 100 870 {lab=vss}
N 290 700 290 800 {lab=tracked}
N 290 800 290 900 {lab=tracked}
N 350 700 350 800 {lab=tracked}
N 350 800 350 900 {lab=tracked}
N 320 660 320 640 {lab=track}
N 320 940 320 960 {lab=trackb}
N 320 700 320 730 {lab=vdd}
N 320 900 320 870 {lab=vss}
N 130 800 220 800 {lab=tracked}
N 220 800 290 800 {lab=tracked}
N 350 800 460 800 {lab=tracked}
N 460 800 620 800 {lab=tracked}
N 620 800 700 800 {lab=tracked}
N 460 930 460 800 {lab=tracked}
N 620 930 620 800 {lab=tracked}
N 460 990 460 1100 {lab=vss}
N 620 990 620 1100 {lab=vss}
N 70 0 0 0 {lab=vref}
N 70 800 0 800 {lab=vref}
N 0 0 0 400 {lab=vref}
N 0 400 0 800 {lab=vref}
N -560 400 0 400 {lab=vref}
N -640 -300 -560 -300 {lab=vdd}
N -640 1100 -560 1100 {lab=vss}
T {VREF sample and track} -640 -520 0 0 0.6 0.6 {}
T {Sample switch and its dummies} 20 -440 0 0 0.4 0.4 {}
T {local complement of sample} -500 -230 0 0 0.25 0.25 {}
T {MNS, MPS: Ron about 1 kOhm at 0.6 V,} -200 200 0 0 0.25 0.25 {}
T {2 ns with CH. The PMOS equals the} -200 220 0 0 0.25 0.25 {}
T {NMOS, so overlap feedthrough cancels.} -200 240 0 0 0.25 0.25 {}
T {MNSD, MPSD: half size, each takes} 380 -200 0 0 0.25 0.25 {}
T {the channel charge of its switch} 380 -180 0 0 0.25 0.25 {}
T {CH: 2.00 pF at tt} 720 120 0 0 0.25 0.25 {}
T {CWH: wire estimate,} 380 220 0 0 0.25 0.25 {}
T {equal on both sides} 380 240 0 0 0.25 0.25 {}
T {CWS: wire estimate} -250 120 0 0 0.25 0.25 {}
T {Track switch, a copy of the sample switch} 20 360 0 0 0.4 0.4 {}
T {local complement of track} -500 570 0 0 0.25 0.25 {}
T {MNT, MPT: copy of the sample switch,} -200 1000 0 0 0.25 0.25 {}
T {so both injections match near balance} -200 1020 0 0 0.25 0.25 {}
T {MNTD, MPTD: half-size dummies,} 380 600 0 0 0.25 0.25 {}
T {as on the held side} 380 620 0 0 0.25 0.25 {}
T {CT: same W and L as CH, drawn} 720 920 0 0 0.25 0.25 {}
T {beside it, so the kick stays} 720 940 0 0 0.25 0.25 {}
T {common-mode} 720 960 0 0 0.25 0.25 {}
T {CWT: wire estimate,} 380 1020 0 0 0.25 0.25 {}
T {equal on both sides} 380 1040 0 0 0.25 0.25 {}
T {CWR: wire estimate} -250 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -100 0 0 {name=MPSI model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=MNSI model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} -400 700 0 0 {name=MPTI model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} -400 900 0 0 {name=MNTI model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 3 0 {name=MNS model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 100 -120 1 0 {name=MPS model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 320 120 3 0 {name=MNSD model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 320 -120 1 0 {name=MPSD model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 100 920 3 0 {name=MNT model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 100 680 1 0 {name=MPT model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=1 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 320 920 3 0 {name=MNTD model=nfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 320 680 1 0 {name=MPTD model=pfet_01v8 spiceprefix=X mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 W=0.5 L=0.15}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 160 0 0 {name=CH model=cap_mim_m3_1 spiceprefix=X MF=1 W=31 L=32}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 960 0 0 {name=CT model=cap_mim_m3_1 spiceprefix=X MF=1 W=31 L=32}
C {capa.sym} 460 160 0 0 {name=CWH m=1 value=3f}
C {capa.sym} 460 960 0 0 {name=CWT m=1 value=3f}
C {capa.sym} -280 100 0 0 {name=CWS m=1 value=2f}
C {capa.sym} -280 900 0 0 {name=CWR m=1 value=2f}
C {iopin.sym} -640 -300 0 1 {name=p0 lab=vdd}
C {iopin.sym} -640 1100 0 1 {name=p1 lab=vss}
C {iopin.sym} -560 400 0 1 {name=p2 lab=vref}
C {iopin.sym} -560 0 0 1 {name=p3 lab=sample}
C {iopin.sym} -560 800 0 1 {name=p4 lab=track}
C {iopin.sym} 700 0 0 0 {name=p5 lab=held}
C {iopin.sym} 700 800 0 0 {name=p6 lab=tracked}
C {lab_pin.sym} -560 -300 0 0 {name=l0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -560 300 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 0 0 1 {name=l2 sig_type=std_logic lab=sampleb}
C {lab_pin.sym} -360 -100 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -160 1 0 {name=l5 sig_type=std_logic lab=sampleb}
C {lab_pin.sym} 100 160 3 0 {name=l6 sig_type=std_logic lab=sample}
C {lab_pin.sym} 100 -70 3 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 70 1 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -160 1 0 {name=l9 sig_type=std_logic lab=sample}
C {lab_pin.sym} 320 160 3 0 {name=l10 sig_type=std_logic lab=sampleb}
C {lab_pin.sym} 320 -70 3 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 70 1 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_wire.sym} 220 0 0 0 {name=l13 sig_type=std_logic lab=held}
C {lab_pin.sym} -560 500 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -560 1100 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 800 0 1 {name=l16 sig_type=std_logic lab=trackb}
C {lab_pin.sym} -360 700 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 900 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 640 1 0 {name=l19 sig_type=std_logic lab=trackb}
C {lab_pin.sym} 100 960 3 0 {name=l20 sig_type=std_logic lab=track}
C {lab_pin.sym} 100 730 3 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 870 1 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 640 1 0 {name=l23 sig_type=std_logic lab=track}
C {lab_pin.sym} 320 960 3 0 {name=l24 sig_type=std_logic lab=trackb}
C {lab_pin.sym} 320 730 3 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 870 1 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_wire.sym} 220 800 0 0 {name=l27 sig_type=std_logic lab=tracked}
