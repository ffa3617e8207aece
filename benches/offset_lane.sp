* PHASE CLOCK DRIVER
* A lane buffer of clock_spine (24 rvt fins) behind one lvt inverter, so phi has the edges that
* the slicers see in the lane.
.subckt offset_clock_driver a y vdd vss
.param aj=1.24e-15 pj=92e-9
Np1 m a vdd vdd pmos_lvt l=20n nfin=4 nf=2
Nn1 m a vss vss nmos_lvt l=20n nfin=3 nf=2
Np2 y m vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj}
Nn2 y m vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; as Nlane_even0 of clock_spine
Cw_a a vss {0.15f*cap_scale*wire_scale}
Cw_m m vss {0.15f*cap_scale*wire_scale}
.ends offset_clock_driver

* LANE FRONT END
* The thresholds sit at code 64. Each select is forced while cal is high, as the logic does during
* calibration, and its sel input is held low because no decision latch follows it here.
.subckt offset_lane pad cal phi_even phi_odd
+ teh5 teh4 teh3 teh2 teh1 teh0 tel5 tel4 tel3 tel2 tel1 tel0
+ toh5 toh4 toh3 toh2 toh1 toh0 tol5 tol4 tol3 tol2 tol1 tol0 vdd vss

* INPUT, SHELF AND REFERENCES
Xinput pad cal vref_mid in_raw vdd vss rx_input
Xshelf in_raw in vdd vss rx_shelf
Xladder vdd vss vref_mid vref_hi vref_ladder
Xdac_eh vref_hi vdd vss vss vss vss vss vss ref_eh vdd vss threshold_dac
Xdac_el vref_hi vdd vss vss vss vss vss vss ref_el vdd vss threshold_dac
Xdac_oh vref_hi vdd vss vss vss vss vss vss ref_oh vdd vss threshold_dac
Xdac_ol vref_hi vdd vss vss vss vss vss vss ref_ol vdd vss threshold_dac

* EVEN HALF
Xslicer_eh in ref_eh phi_even teh5 teh4 teh3 teh2 teh1 teh0 seh_p seh_n vdd vss slicer
Xslicer_el in ref_el phi_even tel5 tel4 tel3 tel2 tel1 tel0 sel_p sel_n vdd vss slicer
Xsr_eh seh_p seh_n deh deh_b vdd vss sr_latch
Xsr_el sel_p sel_n del del_b vdd vss sr_latch
Xselect_e deh del vss cal vss chosen_even vdd vss dfe_select

* ODD HALF
Xslicer_oh in ref_oh phi_odd toh5 toh4 toh3 toh2 toh1 toh0 soh_p soh_n vdd vss slicer
Xslicer_ol in ref_ol phi_odd tol5 tol4 tol3 tol2 tol1 tol0 sol_p sol_n vdd vss slicer
Xsr_oh soh_p soh_n doh doh_b vdd vss sr_latch
Xsr_ol sol_p sol_n dol dol_b vdd vss sr_latch
Xselect_o doh dol vss cal vss chosen_odd vdd vss dfe_select

* CLOCK GATES OF THE DECISION LATCH AND DEMUX
* Plain gate capacitance on each phase, as lane_clock_load carries them, because neither block
* is in this deck.
Nclock_even_n vss phi_even vss vss nmos_slvt l=20n nfin=5
Nclock_even_p vdd phi_even vdd vdd pmos_slvt l=20n nfin=5
Nclock_odd_n vss phi_odd vss vss nmos_slvt l=20n nfin=5
Nclock_odd_p vdd phi_odd vdd vdd pmos_slvt l=20n nfin=5 ; lane_clock_load less the two slicers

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
Cw_phi_even phi_even vss {2f*cap_scale*wire_scale}
Cw_phi_odd phi_odd vss {2f*cap_scale*wire_scale}
.ends offset_lane
