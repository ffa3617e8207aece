.subckt lane_clock_load clk clkb vdd vss
Ceven clk vss 30f
Codd clkb vss 30f
.ends
