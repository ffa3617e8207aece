* Stand-ins for the threshold testbench's DAC sweep: an ideal 7-bit DAC of 3/7 of vdd, a resistive
* ladder, and input and shelf parts that carry no leakage.
.subckt pad pad vss
Cpad pad vss 100f
.ends

.subckt rx_input pad cal vref_mid in vdd vss
Rterm pad vss 50
Rsig pad in 20
Cmid vref_mid vss 2p
.ends

.subckt rx_shelf in out vdd vss
Rseries in out 3k
Rup out vdd 44k
Rdown out vss 12k
.ends

.subckt vref_ladder vdd vss vref_mid vref_hi
Rtop vdd vref_hi 12k
Rhi vref_hi vref_mid 4.5k
Rlow vref_mid vss 4.5k
Chi vref_hi vss 1p
Cmid vref_mid vss 1p
.ends

.subckt threshold_dac vref_hi code6 code5 code4 code3 code2 code1 code0 ref vdd vss
Bdac level vss V = v(vdd)*3/7/128*(64*(v(code6) > v(vdd)/2 ? 1 : 0) + 32*(v(code5) > v(vdd)/2 ? 1 : 0)
+ + 16*(v(code4) > v(vdd)/2 ? 1 : 0) + 8*(v(code3) > v(vdd)/2 ? 1 : 0) + 4*(v(code2) > v(vdd)/2 ? 1 : 0)
+ + 2*(v(code1) > v(vdd)/2 ? 1 : 0) + (v(code0) > v(vdd)/2 ? 1 : 0))
Rout level ref 21k
Cref ref vss 200f
.ends
