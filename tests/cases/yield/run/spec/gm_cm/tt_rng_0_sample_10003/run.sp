* run at tt, 3.3 V, 27 C
.param MC_MM_SWITCH=1
.option seed=10003 
.temp 27
.param vdd=3.3
.param rng=0
