* flat core with both curvature chains and R1, as the extraction names them
.subckt ref_core vdd vss gate drive s1 s2 swap vref
X0 xa_d1 xa_g1 s1 xa_tail sky130_fd_pr__pfet_01v8_lvt w=6 l=6
X1 va net_1 vss sky130_fd_pr__res_high_po_5p73 l=145
X2 net_1 tapa vss sky130_fd_pr__res_high_po_5p73 l=145
X3 tapa vss vss sky130_fd_pr__res_high_po_5p73 l=145
X4 vb tapb vss sky130_fd_pr__res_high_po_5p73 l=145
X5 tapb vss vss sky130_fd_pr__res_high_po_5p73 l=145
X6 net_14 va vss sky130_fd_pr__res_high_po_5p73 l=145
X7 net_14 net_13 vss sky130_fd_pr__res_high_po_5p73 l=145
X8 net_12 net_13 vss sky130_fd_pr__res_high_po_5p73 l=145
X9 net_12 net_11 vss sky130_fd_pr__res_high_po_5p73 l=145
X10 vc net_11 vss sky130_fd_pr__res_high_po_5p73 l=145
X11 vb net_21 vss sky130_fd_pr__res_high_po_5p73 l=145
X12 net_21 net_22 vss sky130_fd_pr__res_high_po_5p73 l=145
X13 net_22 net_23 vss sky130_fd_pr__res_high_po_5p73 l=145
X14 net_23 net_24 vss sky130_fd_pr__res_high_po_5p73 l=145
X15 net_24 vc vss sky130_fd_pr__res_high_po_5p73 l=145
X16 vss vss vc sky130_fd_pr__pnp_05v5_W3p40L3p40
X17 vref vss vss sky130_fd_pr__res_high_po_5p73 l=145
X18 net_30 net_31 vss sky130_fd_pr__res_high_po_0p69 l=50
X19 ve2 net_41 vss sky130_fd_pr__res_high_po_5p73 l=145
X20 net_42 net_41 vss sky130_fd_pr__res_high_po_5p73 l=145
X21 net_42 net_43 vss sky130_fd_pr__res_high_po_5p73 l=145
X22 net_43 net_44 vss sky130_fd_pr__res_high_po_5p73 l=145
X23 net_44 vb vss sky130_fd_pr__res_high_po_5p73 l=145
.ends ref_core
