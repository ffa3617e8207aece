.subckt slicer in ref clk t5 t4 t3 t2 t1 t0 outp outn vdd vss
Cgate in vss 1f
.ends
