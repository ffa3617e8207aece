.subckt lane_clock_load clk clkb vdd vss
.param aj=1.24e-15 pj=92e-9

* EVEN PHASE
Nclk_n vss clk vss vss nmos_rvt l=20n nfin=30 adej={30*aj} asej={30*aj} pdej={30*pj} psej={30*pj} ; half of the lane's 60 clocked fins on this phase
Nclk_p vdd clk vdd vdd pmos_rvt l=20n nfin=30 adej={30*aj} asej={30*aj} pdej={30*pj} psej={30*pj} ; other half

* ODD PHASE
Nclkb_n vss clkb vss vss nmos_rvt l=20n nfin=30 adej={30*aj} asej={30*aj} pdej={30*pj} psej={30*pj} ; half of the lane's 60 clocked fins on this phase
Nclkb_p vdd clkb vdd vdd pmos_rvt l=20n nfin=30 adej={30*aj} asej={30*aj} pdej={30*pj} psej={30*pj} ; other half
.ends lane_clock_load
