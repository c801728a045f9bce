* two-level core as xschem writes it
.subckt ref_core vdd vss gate drive s1 s2 swap vref
XR2AB_1 vb r2ab_1 vss sky130_fd_pr__res_high_po W=5.73 L=145 mult=1 m=1
XR2AB_2 r2ab_1 tapb vss sky130_fd_pr__res_high_po W=5.73 L=145 mult=1 m=1
XR2BB_2 r2bb_1 vss vss sky130_fd_pr__res_high_po W=5.73 L=145 mult=1 m=1
XR2BB_1 tapb r2bb_1 vss sky130_fd_pr__res_high_po W=5.73 L=145 mult=1 m=1
XA vdd vss tapb tapa drive gate swap s1 s2 ref_opamp
.ends
.subckt ref_opamp vdd vss inp inn out bias swap s1 s2
XMP1 d1 g1 s1 tail sky130_fd_pr__pfet_01v8_lvt L=6 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' m=1
.ends
