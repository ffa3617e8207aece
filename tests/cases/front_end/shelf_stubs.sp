.subckt pad pad vss
C1 pad vss 100f
.ends

* In calibration in follows vref_mid plus a tenth of the pad's distance from it, a stand-in for
* switch leakage that differs between the line low and high.
.subckt rx_input pad cal vref_mid in vdd vss
Rterm pad vss 50
Bsel in vss V = v(cal) > 0.35 ? v(vref_mid) + 0.1*(v(pad) - v(vref_mid)) : v(pad)
.ends

.subckt vref_ladder vdd vss vref_mid vref_hi
Rtop vdd vref_hi 8k
Rhi vref_hi vref_mid 3k
Rlow vref_mid vss 3k
.ends

.subckt threshold_dac vref_hi c6 c5 c4 c3 c2 c1 c0 ref vdd vss
Rtop vdd ref {dac_top}
Rbottom ref vss {dac_bottom}
.ends

.subckt rx_shelf in out vdd vss
Rseries in out 1k
Cbypass in out 100f
Rup out vdd {shelf_up*2k}
Rdown out vss 6k
.ends
