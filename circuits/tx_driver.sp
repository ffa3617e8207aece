.subckt tx_driver in pad vdd vss
.param aj=1.24e-15 pj=92e-9

* TAPERED CHAIN
Np1 n1 in vdd vdd pmos_slvt l=20n nfin=4 nf=3 adej={12*aj} asej={12*aj} pdej={12*pj} psej={12*pj} ; 21 input fins, a light load for the mux
Nn1 n1 in vss vss nmos_slvt l=20n nfin=3 nf=3 adej={9*aj} asej={9*aj} pdej={9*pj} psej={9*pj} ; balanced edges
Np2 n2 n1 vdd vdd pmos_slvt l=20n nfin=4 nf=14 adej={56*aj} asej={56*aj} pdej={56*pj} psej={56*pj} ; taper of 4.6
Nn2 n2 n1 vss vss nmos_slvt l=20n nfin=4 nf=10 adej={40*aj} asej={40*aj} pdej={40*pj} psej={40*pj} ; taper of 4.6
Np3 n3 n2 vdd vdd pmos_slvt l=20n nfin=4 nf=65 adej={260*aj} asej={260*aj} pdej={260*pj} psej={260*pj} ; taper of 4.6
Nn3 n3 n2 vss vss nmos_slvt l=20n nfin=4 nf=45 adej={180*aj} asej={180*aj} pdej={180*pj} psej={180*pj} ; taper of 4.6

* OUTPUT STAGE
Np4 drive n3 vdd vdd pmos_slvt l=20n nfin=4 nf=300 adej={1200*aj} asej={1200*aj} pdej={1200*pj} psej={1200*pj} ; 8.3 ohm pulling up at ss_hot
Nn4 drive n3 vss vss nmos_slvt l=20n nfin=4 nf=210 adej={840*aj} asej={840*aj} pdej={840*pj} psej={840*pj} ; 8.1 ohm pulling down at ss_hot
Rseries drive pad {50*res_scale} ; source termination of the 50 ohm line

* WIRE LOAD
Cw_n1 n1 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_n2 n2 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_n3 n3 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_drive drive vss {0.15f*cap_scale*wire_scale} ; local wire
.ends
