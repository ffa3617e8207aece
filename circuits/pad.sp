.subckt pad pad vss
Cpad pad vss {70f*cap_scale} ; pad, bump landing and redistribution to the ground plane
Cesd pad vss {50f*cap_scale} ; junctions of the two ESD diodes at zero bias, 120 fF in all
.ends
