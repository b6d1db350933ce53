* drawn array: two Q1, four Q2 and two dummies, one dummy joined to s5
.subckt bandgap_core vss a s5
X0 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40
X1 vss vss s5 sky130_fd_pr__pnp_05v5_W3p40L3p40
X2 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
X3 vss vss s5
+ sky130_fd_pr__pnp_05v5_W3p40L3p40
X4 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40
X5 vss vss s5 sky130_fd_pr__pnp_05v5_W3p40L3p40
X6 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
X7 vss vss s5 sky130_fd_pr__pnp_05v5_W3p40L3p40
X8 vss vss s5 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
