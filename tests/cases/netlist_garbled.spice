* a cell with an element that the reader does not take
.subckt bandgap_core vdd vss a
X0 a vss vss sky130_fd_pr__res_high_po_5p73 l=88.04
R1 a vss 1k
.ends bandgap_core
