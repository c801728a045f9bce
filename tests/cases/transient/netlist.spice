* leaves of the analog top, the core flat as the extraction gives it
.subckt ref_core vdd vss gate drive s1 s2 swap vref
X0 net_4 vss vss sky130_fd_pr__res_high_po_5p73 l=145
X1 va gate vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=6 l=20
X2 s1 xa_g1 xa_d1 xa_tail sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=6 l=6
X3 xa_n3 xa_x drive vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=5.12 l=12
X4 xa_d1 xa_g1 xa_s1 xa_tail sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=6 l=6
X5 xa_s2 xa_g2 xa_d2 xa_tail sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=6 l=6
.ends ref_core
.subckt ref_trimdac vdd vss gate code4 code3 code2 code1 code0 half s1 s2
XMCOPY1 copy1 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=10 W=0.8 nf=1
XMSINK0 s1 bias vss vss sky130_fd_pr__nfet_01v8 L=16 W=0.5 nf=1
.ends
.subckt ref_startup vdd vss gate ready
XMS sense gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=10 W=0.8 nf=1
XRS1 sense mid vss sky130_fd_pr__res_high_po W=0.35 L=1100 mult=1 m=1
.ends
.subckt ref_hold vdd vss vref sample track held tracked
XMNS vref sample held vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XCH held vss sky130_fd_pr__cap_mim_m3_1 W=31 L=32 MF=1 m=1
XMPT vref trackb tracked vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
.ends
.subckt ref_comparator vdd vss inp inn strobe cmp
XM1 xa inp tail tail sky130_fd_pr__pfet_01v8_lvt L=3 W=16 nf=2
XMNR2 nr cmp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends
