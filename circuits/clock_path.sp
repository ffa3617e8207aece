.subckt clock_path inp inn code6 code5 code4 code3 code2 code1 code0 skew3 skew2 skew1 skew0
+ lane_clk0 lane_clk1 lane_clk2 lane_clk3 lane_clk4 lane_clk5 lane_clk6 lane_clk7
+ lane_clk8 lane_clk9 lane_clk10 lane_clk11 lane_clk12 lane_clk13 lane_clk14 lane_clk15
+ lane_clkb0 lane_clkb1 lane_clkb2 lane_clkb3 lane_clkb4 lane_clkb5 lane_clkb6 lane_clkb7
+ lane_clkb8 lane_clkb9 lane_clkb10 lane_clkb11 lane_clkb12 lane_clkb13 lane_clkb14 lane_clkb15
+ clk_word clk_core vdd vss
Xreceiver inp inn rx_clk rx_clkb vdd vss clock_receiver
Xdelay rx_clk rx_clkb code6 code5 code4 code3 code2 code1 code0 skew3 skew2 skew1 skew0
+ line_clk line_clkb vdd vss delay_line
Xspine line_clk line_clkb
+ lane_clk0 lane_clk1 lane_clk2 lane_clk3 lane_clk4 lane_clk5 lane_clk6 lane_clk7
+ lane_clk8 lane_clk9 lane_clk10 lane_clk11 lane_clk12 lane_clk13 lane_clk14 lane_clk15
+ lane_clkb0 lane_clkb1 lane_clkb2 lane_clkb3 lane_clkb4 lane_clkb5 lane_clkb6 lane_clkb7
+ lane_clkb8 lane_clkb9 lane_clkb10 lane_clkb11 lane_clkb12 lane_clkb13 lane_clkb14 lane_clkb15
+ clk_word clk_core vdd vss clock_spine
* rx_clk, rx_clkb, line_clk and line_clkb carry no wire here: clock_receiver and delay_line each
* hold their output's 2 fF of clock wire, as in the clock_path testbench.
.ends clock_path
