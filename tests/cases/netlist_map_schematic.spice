* small core and op-amp as the schematic netlister writes them
.subckt ref_core vdd vss gate drive s1 s2 swap vref
XMA va gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=18 nf=3 ad='int((nf+1)/2) * W/nf * 0.29' as='0'
+ mult=1 m=1
XMB vb gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=18 nf=3 mult=1 m=1
XR2AA_1 va r2aa_1 vss sky130_fd_pr__res_high_po W=5.73 L=145 mult=1 m=1
XR2AA_2 r2aa_1 tapa vss sky130_fd_pr__res_high_po W=5.73 L=145 mult=1 m=1
XQ1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ2_1 vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ2_2 vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XA vdd vss tapb tapa drive gate swap s1 s2 ref_opamp
.ends

.subckt ref_opamp vdd vss inp inn out bias swap s1 s2
XMP1 d1 g1 s1 tail sky130_fd_pr__pfet_01v8_lvt L=6 W=12 nf=2 mult=1 m=1
XRS1 s1 tail vss sky130_fd_pr__res_high_po W=1.41 L=12.5 mult=1 m=1
XMB1 nbias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=7.2 nf=1 mult=1 m=1
.ends
