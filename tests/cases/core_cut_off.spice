* core netlist that stops before its end
.subckt bandgap_core vdd vss gate tap_a tap_b bias sense s0 s1 s2 s3 s4 s5 out_1v0 out_0v6
XQ1[0] vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
