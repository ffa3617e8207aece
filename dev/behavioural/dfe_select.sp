.subckt dfe_select d_high d_low sel force force_value out vdd vss
.model to_digital adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1e-13 fall_delay=1e-13)
.model to_analog dac_bridge(out_low=0 out_high=0.7 t_rise=8e-12 t_fall=8e-12)
.model flop d_dff(clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model latch d_dlatch(data_delay=1e-12 enable_delay=1e-12 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model gate_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model gate_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model gate_nor d_nor(rise_delay=1e-12 fall_delay=1e-12)
.model gate_not d_inverter(rise_delay=1e-12 fall_delay=1e-12)
Ain [d_high d_low sel force force_value] [h l s f v] to_digital
Anf f fn gate_not
Aforced [f v] a gate_and
Afree [fn s] b gate_and
Achoice [a b] c gate_or
Anc c cn gate_not
Ahigh [c h] x gate_and
Alow [cn l] y gate_and
Aout [x y] o gate_or
Abridge [o] [out] to_analog
.ends
