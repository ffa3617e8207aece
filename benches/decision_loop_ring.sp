decision loop, transparent ring and forced selects

* Same gate area as the demux data input.
.subckt demux_input in vdd vss
Np sink in vdd vdd pmos_lvt l=20n nfin=1
Nn sink in vss vss nmos_lvt l=20n nfin=1
.ends demux_input

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* RING START
* Force holds both selects until 100 ps, then the transparent loop runs free with one inversion.
Vforce force 0 pwl(0 {vdd} 100p {vdd} 110p 0)

* RING A, EVEN FOLLOWS, ODD INVERTS
Xselect_ae vdd vss ring_a_odd force vss ring_a_chosen_even vdd vss dfe_select
Xlatch_ae ring_a_chosen_even vdd ring_a_even ring_a_even_b vdd vss decision_latch
Xselect_ao vss vdd ring_a_even force vss ring_a_chosen_odd vdd vss dfe_select
Xlatch_ao ring_a_chosen_odd vdd ring_a_odd ring_a_odd_b vdd vss decision_latch
Xload_ae ring_a_even vdd vss demux_input
Xload_ao ring_a_odd vdd vss demux_input
Cw_ring_a_chosen_even ring_a_chosen_even vss {0.15f*cap_scale*wire_scale}
Cw_ring_a_chosen_odd ring_a_chosen_odd vss {0.15f*cap_scale*wire_scale}
Cw_ring_a_even ring_a_even vss {0.15f*cap_scale*wire_scale}
Cw_ring_a_odd ring_a_odd vss {0.15f*cap_scale*wire_scale}

* RING B, EVEN INVERTS, ODD FOLLOWS
Xselect_be vss vdd ring_b_odd force vss ring_b_chosen_even vdd vss dfe_select
Xlatch_be ring_b_chosen_even vdd ring_b_even ring_b_even_b vdd vss decision_latch
Xselect_bo vdd vss ring_b_even force vss ring_b_chosen_odd vdd vss dfe_select
Xlatch_bo ring_b_chosen_odd vdd ring_b_odd ring_b_odd_b vdd vss decision_latch
Xload_be ring_b_even vdd vss demux_input
Xload_bo ring_b_odd vdd vss demux_input
Cw_ring_b_chosen_even ring_b_chosen_even vss {0.15f*cap_scale*wire_scale}
Cw_ring_b_chosen_odd ring_b_chosen_odd vss {0.15f*cap_scale*wire_scale}
Cw_ring_b_even ring_b_even vss {0.15f*cap_scale*wire_scale}
Cw_ring_b_odd ring_b_odd vss {0.15f*cap_scale*wire_scale}

* FORCE HIGH
Xforce_high vdd vss vss vdd vdd forced_high vdd vss dfe_select
Xforce_low vss vdd vss vdd vdd forced_low vdd vss dfe_select
Cw_forced_high forced_high vss {0.15f*cap_scale*wire_scale}
Cw_forced_low forced_low vss {0.15f*cap_scale*wire_scale}
