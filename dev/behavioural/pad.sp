.subckt pad pad vss
Cpad pad vss 120f
.ends
