* tt, with no mismatch switch
.param MC_PR_SWITCH=0
.temp 27
.param vdd=1.8
