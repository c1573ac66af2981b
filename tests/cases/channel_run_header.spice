* tt temp=70.0 vdd=1.9 sample 3
.param MC_MM_SWITCH=1
.option seed=3 gmin=1e-15 gminfactor=4
.temp 70.0
.param vdd=1.9
