.subckt rx_lane pad cal force_even value_even force_odd value_odd phi_even phi_odd clk_word
+ ceh6 ceh5 ceh4 ceh3 ceh2 ceh1 ceh0 cel6 cel5 cel4 cel3 cel2 cel1 cel0
+ coh6 coh5 coh4 coh3 coh2 coh1 coh0 col6 col5 col4 col3 col2 col1 col0
+ teh5 teh4 teh3 teh2 teh1 teh0 tel5 tel4 tel3 tel2 tel1 tel0
+ toh5 toh4 toh3 toh2 toh1 toh0 tol5 tol4 tol3 tol2 tol1 tol0
+ qe3 qe2 qe1 qe0 qo3 qo2 qo1 qo0 vdd vss

* INPUT, SHELF AND REFERENCES
Xinput pad cal vref_mid in_raw vdd vss rx_input
Xshelf in_raw in vdd vss rx_shelf
Xladder vdd vss vref_mid vref_hi vref_ladder
Xdac_eh vref_hi ceh6 ceh5 ceh4 ceh3 ceh2 ceh1 ceh0 ref_eh vdd vss threshold_dac
Xdac_el vref_hi cel6 cel5 cel4 cel3 cel2 cel1 cel0 ref_el vdd vss threshold_dac
Xdac_oh vref_hi coh6 coh5 coh4 coh3 coh2 coh1 coh0 ref_oh vdd vss threshold_dac
Xdac_ol vref_hi col6 col5 col4 col3 col2 col1 col0 ref_ol vdd vss threshold_dac

* EVEN HALF
Xslicer_eh in ref_eh phi_even teh5 teh4 teh3 teh2 teh1 teh0 seh_p seh_n vdd vss slicer
Xslicer_el in ref_el phi_even tel5 tel4 tel3 tel2 tel1 tel0 sel_p sel_n vdd vss slicer
Xsr_eh seh_p seh_n deh deh_b vdd vss sr_latch
Xsr_el sel_p sel_n del del_b vdd vss sr_latch
Xselect_e deh del decision_odd force_even value_even chosen_even vdd vss dfe_select
Xlatch_e chosen_even phi_even decision_even decision_even_b vdd vss decision_latch
Xdemux_e decision_even phi_even clk_word qe3 qe2 qe1 qe0 vdd vss demux

* ODD HALF
Xslicer_oh in ref_oh phi_odd toh5 toh4 toh3 toh2 toh1 toh0 soh_p soh_n vdd vss slicer
Xslicer_ol in ref_ol phi_odd tol5 tol4 tol3 tol2 tol1 tol0 sol_p sol_n vdd vss slicer
Xsr_oh soh_p soh_n doh doh_b vdd vss sr_latch
Xsr_ol sol_p sol_n dol dol_b vdd vss sr_latch
Xselect_o doh dol decision_even force_odd value_odd chosen_odd vdd vss dfe_select
Xlatch_o chosen_odd phi_odd decision_odd decision_odd_b vdd vss decision_latch
Xdemux_o decision_odd phi_odd clk_word qo3 qo2 qo1 qo0 vdd vss demux

* WIRE LOADS BETWEEN BLOCKS
Cw_in_raw in_raw vss {0.15f*cap_scale*wire_scale}
Cw_in in vss {0.15f*cap_scale*wire_scale}
Cw_vref_mid vref_mid vss {0.15f*cap_scale*wire_scale}
Cw_vref_hi vref_hi vss {0.15f*cap_scale*wire_scale}
Cw_ref_eh ref_eh vss {0.15f*cap_scale*wire_scale}
Cw_ref_el ref_el vss {0.15f*cap_scale*wire_scale}
Cw_ref_oh ref_oh vss {0.15f*cap_scale*wire_scale}
Cw_ref_ol ref_ol vss {0.15f*cap_scale*wire_scale}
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
* phi_even and phi_odd carry no wire here: each is a lane clock of clock_spine, which holds its 2 fF of
* clock wire, as the lane_clock_load lanes and the clock_path testbench have it.
.ends rx_lane
