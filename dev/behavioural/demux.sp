.subckt demux d clk clk_word q3 q2 q1 q0 vdd vss
.model to_digital adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1e-13 fall_delay=1e-13)
.model to_analog dac_bridge(out_low=0 out_high=0.7 t_rise=8e-12 t_fall=8e-12)
.model flop d_dff(clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model latch d_dlatch(data_delay=1e-12 enable_delay=1e-12 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model gate_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model gate_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model gate_nor d_nor(rise_delay=1e-12 fall_delay=1e-12)
.model gate_not d_inverter(rise_delay=1e-12 fall_delay=1e-12)
Ain [d clk clk_word] [dd ck word] to_digital
Anot ck ckn gate_not
Aword word wordn gate_not
As0 dd ckn NULL NULL s0 NULL flop
As1 s0 ckn NULL NULL s1 NULL flop
As2 s1 ckn NULL NULL s2 NULL flop
As3 s2 ckn NULL NULL s3 NULL flop
Aq0 s3 wordn NULL NULL r0 NULL flop
Aq1 s2 wordn NULL NULL r1 NULL flop
Aq2 s1 wordn NULL NULL r2 NULL flop
Aq3 s0 wordn NULL NULL r3 NULL flop
Aout [r3 r2 r1 r0] [q3 q2 q1 q0] to_analog
.ends
