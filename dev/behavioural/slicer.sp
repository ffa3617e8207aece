.subckt slicer in ref clk trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss
.model to_digital adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1e-13 fall_delay=1e-13)
.model to_analog dac_bridge(out_low=0 out_high=0.7 t_rise=8e-12 t_fall=8e-12)
.model flop d_dff(clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model latch d_dlatch(data_delay=1e-12 enable_delay=1e-12 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model gate_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model gate_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model gate_nor d_nor(rise_delay=1e-12 fall_delay=1e-12)
.model gate_not d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model resolve_and d_and(rise_delay=30e-12 fall_delay=5e-12)
Bcompare c vss V = 0.35*(1 + tanh(2000*(v(in) - v(ref))))
Ain [c clk] [cd ck] to_digital
Anot ck ckn gate_not
Asample cd ckn NULL NULL q qb flop
Asettle ckn ckw settle
.model settle d_buffer(rise_delay=3e-12 fall_delay=1e-12)
Apos [q ckw] p resolve_and
Aneg [qb ckw] n resolve_and
Aout [p n] [outp outn] to_analog
Cin in vss 1f
Cref ref vss 1f
.ends
