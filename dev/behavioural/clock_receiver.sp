.subckt clock_receiver inp inn clk clkb vdd vss
.model to_digital adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1e-13 fall_delay=1e-13)
.model to_analog dac_bridge(out_low=0 out_high=0.7 t_rise=8e-12 t_fall=8e-12)
.model compare adc_bridge(in_low=-0.005 in_high=0.005 rise_delay=1e-13 fall_delay=1e-13)
Rtp inp vss 50
Rtn inn vss 50
Bdiff x vss V = v(inp) - v(inn)
Rdiff x y 10
Cdiff y vss 1f
Ain [y] [yd] compare
Anot yd ydn invert
.model invert d_inverter(rise_delay=1e-13 fall_delay=1e-13)
Aout [yd ydn] [clk clkb] to_analog
.ends
