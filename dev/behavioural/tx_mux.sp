.subckt tx_mux d_even d_odd clk clkb out vdd vss
.model to_digital adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1e-13 fall_delay=1e-13)
.model to_analog dac_bridge(out_low=0 out_high=0.7 t_rise=8e-12 t_fall=8e-12)
.model flop d_dff(clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model latch d_dlatch(data_delay=1e-12 enable_delay=1e-12 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model gate_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model gate_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model gate_nor d_nor(rise_delay=1e-12 fall_delay=1e-12)
.model gate_not d_inverter(rise_delay=1e-12 fall_delay=1e-12)
Ain [d_even d_odd clk] [de do ck] to_digital
Anot ck ckn gate_not
Aeven [de ck] pe gate_and
Aodd [do ckn] po gate_and
Amux [pe po] m gate_or
Aout [m] [out] to_analog
.ends
