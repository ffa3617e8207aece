.subckt lane_clock_load clk clkb vdd vss
.param aj=1.24e-15 pj=92e-9

* EVEN PHASE
Nclk_n vss clk vss vss nmos_slvt l=20n nfin=61 adej={61*aj} asej={61*aj} pdej={61*pj} psej={61*pj} ; slicer reset devices 2 x 28 fins, latch and demux 5
Nclk_p vdd clk vdd vdd pmos_slvt l=20n nfin=69 adej={69*aj} asej={69*aj} pdej={69*pj} psej={69*pj} ; slicer tails 2 x 32 fins, latch and demux 5

* ODD PHASE
Nclkb_n vss clkb vss vss nmos_slvt l=20n nfin=61 adej={61*aj} asej={61*aj} pdej={61*pj} psej={61*pj} ; as the even phase
Nclkb_p vdd clkb vdd vdd pmos_slvt l=20n nfin=69 adej={69*aj} asej={69*aj} pdej={69*pj} psej={69*pj} ; as the even phase
.ends lane_clock_load
