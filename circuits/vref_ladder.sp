.subckt vref_ladder vdd vss vref_mid vref_hi

* DIVIDER
Rtop vdd vref_hi {12k*res_scale} ; 8 units of 1.5 kohm, 41 uA at ff_cold
Rhi vref_hi vref_mid {4.5k*res_scale} ; 3 units, vref_hi at 3/7 of vdd
Rlow vref_mid vss {4.5k*res_scale} ; 3 units, vref_mid at half of vref_hi

* DECOUPLING
Chi vref_hi vss {1p*cap_scale} ; filters supply noise above 30 MHz
Cmid vref_mid vss {1p*cap_scale} ; filters supply noise above 45 MHz
.ends
