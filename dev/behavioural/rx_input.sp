.subckt rx_input pad cal vref_mid in vdd vss
Rterm pad vss 50
Rseries pad in 20
.ends
