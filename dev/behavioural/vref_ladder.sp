.subckt vref_ladder vdd vss vref_mid vref_hi
Rtop vdd vref_hi 8k
Rmid vref_hi vref_mid 3k
Rbottom vref_mid vss 3k
Chi vref_hi vss 1p
Cmid vref_mid vss 1p
.ends
