* the same core flat, as the extraction names it, with a dummy finger
.subckt ref_core vdd vss gate drive s1 s2 swap vref
X0 va gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20
X1 vdd gate vb vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20
X2 vdd gate va vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20
X3 vb gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20
X4 va gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20
X5 vb gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20
X6 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20
X7 net_3 va vss sky130_fd_pr__res_high_po_5p73 l=145
X8 net_3 tapa vss sky130_fd_pr__res_high_po_5p73 l=145
X9 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40
X10 vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X11 vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X12 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
X13 xa_d1 xa_g1 s1 xa_tail sky130_fd_pr__pfet_01v8_lvt w=6 l=6
X14 xa_s1 xa_g1 xa_d1 xa_tail sky130_fd_pr__pfet_01v8_lvt w=6 l=6
X15 s1 xa_tail vss sky130_fd_pr__res_high_po_1p41 l=12.5
X16 xa_nbias gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=20
.ends ref_core
