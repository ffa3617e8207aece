.subckt tx_mux d_even d_odd clk clkb out vdd vss
.param aj=1.24e-15 pj=92e-9

* EVEN RETIMING LATCH
Npe1 even_p d_even vdd vdd pmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; stacked pair, settles even_b within 20 ps at ss
Npe2 even_b clk even_p vdd pmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; transparent while clk is low
Nne2 even_b clkb even_n vss nmos_slvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; edges balanced with the pmos stack
Nne1 even_n d_even vss vss nmos_slvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; edges balanced with the pmos stack
Npe3 even_q even_b vdd vdd pmos_slvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper, smallest size
Nne3 even_q even_b vss vss nmos_slvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper, smallest size
Npe4 even_kp even_q vdd vdd pmos_slvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper, smallest size
Npe5 even_b clkb even_kp vdd pmos_slvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper holds while clk is high
Nne5 even_b clk even_kn vss nmos_slvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper holds while clk is high
Nne4 even_kn even_q vss vss nmos_slvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper, smallest size

* ODD RETIMING LATCH
Npo1 odd_p d_odd vdd vdd pmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; same as the even latch
Npo2 odd_b clkb odd_p vdd pmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; transparent while clkb is low
Nno2 odd_b clk odd_n vss nmos_slvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; same as the even latch
Nno1 odd_n d_odd vss vss nmos_slvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; same as the even latch
Npo3 odd_q odd_b vdd vdd pmos_slvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper, smallest size
Nno3 odd_q odd_b vss vss nmos_slvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper, smallest size
Npo4 odd_kp odd_q vdd vdd pmos_slvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper, smallest size
Npo5 odd_b clk odd_kp vdd pmos_slvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper holds while clkb is high
Nno5 odd_b clkb odd_kn vss nmos_slvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper holds while clkb is high
Nno4 odd_kn odd_q vss vss nmos_slvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper, smallest size

* SELECT
Nps1 sel_ep even_b vdd vdd pmos_slvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; drives mid and the buffer within 15 ps at ss
Nps2 mid clkb sel_ep vdd pmos_slvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; passes even while clk is high
Nns2 mid clk sel_en vss nmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; edges balanced with the pmos stack
Nns1 sel_en even_b vss vss nmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; edges balanced with the pmos stack
Npt1 sel_op odd_b vdd vdd pmos_slvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; same as the even side
Npt2 mid clk sel_op vdd pmos_slvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; passes odd while clkb is high
Nnt2 mid clkb sel_on vss nmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; same as the even side
Nnt1 sel_on odd_b vss vss nmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; same as the even side

* OUTPUT BUFFER
Npb1 mid_b mid vdd vdd pmos_slvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; fanout 2 from mid
Nnb1 mid_b mid vss vss nmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; balanced edges
Npb2 out mid_b vdd vdd pmos_slvt l=20n nfin=4 nf=2 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; drives the 21 input fins of tx_driver
Nnb2 out mid_b vss vss nmos_slvt l=20n nfin=3 nf=2 adej={6*aj} asej={6*aj} pdej={6*pj} psej={6*pj} ; balanced edges

* WIRE LOAD
Cw_even_p even_p vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_even_n even_n vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_even_b even_b vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_even_q even_q vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_even_kp even_kp vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_even_kn even_kn vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_odd_p odd_p vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_odd_n odd_n vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_odd_b odd_b vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_odd_q odd_q vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_odd_kp odd_kp vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_odd_kn odd_kn vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_sel_ep sel_ep vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_sel_en sel_en vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_sel_op sel_op vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_sel_on sel_on vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_mid mid vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_mid_b mid_b vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_out out vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_clk clk vss {2f*cap_scale*wire_scale} ; clock wire
Cw_clkb clkb vss {2f*cap_scale*wire_scale} ; clock wire
.ends
