.subckt tx_driver in pad vdd vss
Bdrive x vss V = 0.35*(1 + tanh(40*(v(in) - 0.35)))
Ron x y 10
Rseries y pad 50
.ends
