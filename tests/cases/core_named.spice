* core with its degeneration nets named, as from the schematic
.subckt bandgap_core vdd vss gate tap_a tap_b bias sense s0 s1 s2 s3 s4 s5 out_1v0 out_0v6
XMMA[1] ca gate da1 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=20
XMMA[2] ca gate da2 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=20
XMMA[3] ca gate da3 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=20
XMMA[4] ca gate da4 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=20
XMMO[1] co gate do1 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=20
XMMO[2] co gate do2 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=20
XMMO[3] co gate do3 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=20
XMMO[4] co gate do4 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=20
XQ1[0] vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XR0[1] s0 b vss sky130_fd_pr__res_high_po W=5.73 L=88.04
.ends
