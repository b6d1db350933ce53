* two cells in one file, as signoff hands a command bench
* bandgap_core, extracted by Magic
.subckt bandgap_core vdd vss a s5
X0 net_1_2_3 a vss sky130_fd_pr__res_high_po_5p73 l=88.04
X1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40
X2 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
X3 net_1_2_3 s5 sky130_fd_pr__res_generic_po w=1.46 l=1.0506k
X4 a vdd net_1_2_3 vdd sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=20
Cw0 a s5 3.95025e-15
.ends bandgap_core

* bandgap_trim
.subckt bandgap_trim vss s0 s1 trim0
XM0 s1 trim0 s0 vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
.ends
