* drawn array: two Q1, four Q2 and three dummies
.subckt bandgap_core vss a s5
X3 vss vss s5
.ends
