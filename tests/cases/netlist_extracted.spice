* flat core as the extraction gives it
.subckt ref_core vdd vss gate drive s1 s2 swap vref
X0 xa_d1 xa_g1 xa_s1 xa_tail sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=6 l=6
X1 xa_s2 xa_g2 xa_d2 xa_tail sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=6 l=6
X2 s1 xa_g1 xa_d1 xa_tail sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=6 l=6
X3 net_4 vss vss sky130_fd_pr__res_high_po_5p73 l=145
X4 vb net_7 vss sky130_fd_pr__res_high_po_5p73 l=145
X5 tapb net_7 vss sky130_fd_pr__res_high_po_5p73 l=145
X6 net_4 tapb vss sky130_fd_pr__res_high_po_5p73 l=145
X7 vb net_9 vss sky130_fd_pr__res_high_po_5p73 l=145
C0 vss xa_g1 1.5e-15
.ends ref_core
