decision loop, both halves clocked at full rate

* BENCH CELLS
.subckt clock_driver in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=6
Nn out in vss vss nmos_lvt l=20n nfin=6
.ends clock_driver

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCKS
Xdrive_phi_even phi_even_src phi_even vdd vss clock_driver
Xdrive_phi_odd phi_odd_src phi_odd vdd vss clock_driver
Rword clk_word_src clk_word {200*res_scale}
Cw_phi_even phi_even vss {2f*cap_scale*wire_scale}
Cw_phi_odd phi_odd vss {2f*cap_scale*wire_scale}
Cw_clk_word clk_word vss {2f*cap_scale*wire_scale}

* SLICER OUTPUTS
* The ramps behind 1 kohm stand for the slicer output stages.
Rseh_p seh_p_src seh_p {1k*res_scale}
Rseh_n seh_n_src seh_n {1k*res_scale}
Rsel_p sel_p_src sel_p {1k*res_scale}
Rsel_n sel_n_src sel_n {1k*res_scale}
Rsoh_p soh_p_src soh_p {1k*res_scale}
Rsoh_n soh_n_src soh_n {1k*res_scale}
Rsol_p sol_p_src sol_p {1k*res_scale}
Rsol_n sol_n_src sol_n {1k*res_scale}

* EVEN HALF
Xsr_eh seh_p seh_n deh deh_b vdd vss sr_latch
Xsr_el sel_p sel_n del del_b vdd vss sr_latch
Xselect_e deh del decision_odd vss vss chosen_even vdd vss dfe_select
Xlatch_e chosen_even phi_even decision_even decision_even_b vdd vss decision_latch
Xdemux_e decision_even phi_even clk_word qe3 qe2 qe1 qe0 vdd vss demux

* ODD HALF
Xsr_oh soh_p soh_n doh doh_b vdd vss sr_latch
Xsr_ol sol_p sol_n dol dol_b vdd vss sr_latch
Xselect_o doh dol decision_even vss vss chosen_odd vdd vss dfe_select
Xlatch_o chosen_odd phi_odd decision_odd decision_odd_b vdd vss decision_latch
Xdemux_o decision_odd phi_odd clk_word qo3 qo2 qo1 qo0 vdd vss demux

* LOGIC LOADS
* One logic flip-flop D input (about 4 fins of gate) and 1 fF of route on every word output.
Cqe3 qe3 vss {1.25f*cap_scale}
Cqe2 qe2 vss {1.25f*cap_scale}
Cqe1 qe1 vss {1.25f*cap_scale}
Cqe0 qe0 vss {1.25f*cap_scale}
Cqo3 qo3 vss {1.25f*cap_scale}
Cqo2 qo2 vss {1.25f*cap_scale}
Cqo1 qo1 vss {1.25f*cap_scale}
Cqo0 qo0 vss {1.25f*cap_scale}

* WIRE LOADS
Cw_seh_p seh_p vss {0.15f*cap_scale*wire_scale}
Cw_seh_n seh_n vss {0.15f*cap_scale*wire_scale}
Cw_sel_p sel_p vss {0.15f*cap_scale*wire_scale}
Cw_sel_n sel_n vss {0.15f*cap_scale*wire_scale}
Cw_soh_p soh_p vss {0.15f*cap_scale*wire_scale}
Cw_soh_n soh_n vss {0.15f*cap_scale*wire_scale}
Cw_sol_p sol_p vss {0.15f*cap_scale*wire_scale}
Cw_sol_n sol_n vss {0.15f*cap_scale*wire_scale}
Cw_deh deh vss {0.15f*cap_scale*wire_scale}
Cw_del del vss {0.15f*cap_scale*wire_scale}
Cw_doh doh vss {0.15f*cap_scale*wire_scale}
Cw_dol dol vss {0.15f*cap_scale*wire_scale}
Cw_chosen_even chosen_even vss {0.15f*cap_scale*wire_scale}
Cw_chosen_odd chosen_odd vss {0.15f*cap_scale*wire_scale}
Cw_decision_even decision_even vss {0.15f*cap_scale*wire_scale}
Cw_decision_odd decision_odd vss {0.15f*cap_scale*wire_scale}

