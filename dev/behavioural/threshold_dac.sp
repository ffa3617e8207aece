.subckt threshold_dac vref_hi code6 code5 code4 code3 code2 code1 code0 ref vdd vss
Bdac x vss V = v(vref_hi)*(64*(v(code6) > 0.35) + 32*(v(code5) > 0.35) + 16*(v(code4) > 0.35) + 8*(v(code3) > 0.35) + 4*(v(code2) > 0.35) + 2*(v(code1) > 0.35) + (v(code0) > 0.35))/128
Rout x ref 1k
Cout ref vss 100f
.ends
