.subckt clock_spine clk clkb lane_clk0 lane_clk1 lane_clk2 lane_clk3 lane_clk4 lane_clk5 lane_clk6 lane_clk7 lane_clk8 lane_clk9 lane_clk10 lane_clk11 lane_clk12 lane_clk13 lane_clk14 lane_clk15 lane_clkb0 lane_clkb1 lane_clkb2 lane_clkb3 lane_clkb4 lane_clkb5 lane_clkb6 lane_clkb7 lane_clkb8 lane_clkb9 lane_clkb10 lane_clkb11 lane_clkb12 lane_clkb13 lane_clkb14 lane_clkb15 clk_word clk_core vdd vss
.model to_digital adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1e-13 fall_delay=1e-13)
.model to_analog dac_bridge(out_low=0 out_high=0.7 t_rise=8e-12 t_fall=8e-12)
.model shape d_buffer(rise_delay=12.5e-12 fall_delay=12.5e-12)
.model merge d_nor(rise_delay=1e-12 fall_delay=1e-12)
.model toggle d_tff(clk_delay=1e-12 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model digital_one d_pullup(load=1e-15)
Ain [clk clkb] [ck ckb] to_digital
Ad ck ckd shape
Adb ckb ckbd shape
Aphi [ck ckd] phi merge
Aphib [ckb ckbd] phib merge
Aphase [phi phib] [phi_a phib_a] to_analog
Rlane0 phi_a lane_clk0 1
Rlaneb0 phib_a lane_clkb0 1
Rlane1 phi_a lane_clk1 1
Rlaneb1 phib_a lane_clkb1 1
Rlane2 phi_a lane_clk2 1
Rlaneb2 phib_a lane_clkb2 1
Rlane3 phi_a lane_clk3 1
Rlaneb3 phib_a lane_clkb3 1
Rlane4 phi_a lane_clk4 1
Rlaneb4 phib_a lane_clkb4 1
Rlane5 phi_a lane_clk5 1
Rlaneb5 phib_a lane_clkb5 1
Rlane6 phi_a lane_clk6 1
Rlaneb6 phib_a lane_clkb6 1
Rlane7 phi_a lane_clk7 1
Rlaneb7 phib_a lane_clkb7 1
Rlane8 phi_a lane_clk8 1
Rlaneb8 phib_a lane_clkb8 1
Rlane9 phi_a lane_clk9 1
Rlaneb9 phib_a lane_clkb9 1
Rlane10 phi_a lane_clk10 1
Rlaneb10 phib_a lane_clkb10 1
Rlane11 phi_a lane_clk11 1
Rlaneb11 phib_a lane_clkb11 1
Rlane12 phi_a lane_clk12 1
Rlaneb12 phib_a lane_clkb12 1
Rlane13 phi_a lane_clk13 1
Rlaneb13 phib_a lane_clkb13 1
Rlane14 phi_a lane_clk14 1
Rlaneb14 phib_a lane_clkb14 1
Rlane15 phi_a lane_clk15 1
Rlaneb15 phib_a lane_clkb15 1
Aone one digital_one
Adiv2 one ck NULL NULL d2 NULL toggle
Adiv4 one d2 NULL NULL d4 NULL toggle
Adiv8 one d4 NULL NULL d8 NULL toggle
Adiv16 one d8 NULL NULL d16 NULL toggle
Aout [d4 d16] [clk_word clk_core] to_analog
.ends
