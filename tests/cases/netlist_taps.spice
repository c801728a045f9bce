* flat core with short tap chains, as the extraction names them
.subckt ref_core vdd vss gate drive s1 s2 swap vref
X0 xa_d1 xa_g1 s1 xa_tail sky130_fd_pr__pfet_01v8_lvt w=6 l=6
X1 xa_d2 xa_g2 s2 xa_tail sky130_fd_pr__pfet_01v8_lvt w=6 l=6
X2 va net_1 vss sky130_fd_pr__res_high_po_5p73 l=145
X3 net_1 tapa vss sky130_fd_pr__res_high_po_5p73 l=145
X4 tapa net_2 vss sky130_fd_pr__res_high_po_5p73 l=145
X5 net_2 vss vss sky130_fd_pr__res_high_po_5p73 l=145
X6 vb tapb vss sky130_fd_pr__res_high_po_5p73 l=145
X7 tapb vss vss sky130_fd_pr__res_high_po_5p73 l=145
X8 va vc vss sky130_fd_pr__res_high_po_5p73 l=145
.ends ref_core
