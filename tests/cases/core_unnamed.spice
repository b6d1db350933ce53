* core as extracted, with only the labelled nets named
.subckt bandgap_core vdd vss gate tap_a tap_b bias sense s0 s1 s2 s3 s4 s5 out_1v0 out_0v6
X0 net_109_145_121_9 vdd vss sky130_fd_pr__res_high_po_5p73 l=112.4
X1 ca gate net_109_145_121_9 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20
X2 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40
X3 s0 b vss sky130_fd_pr__res_high_po_5p73 l=112.4
.ends
