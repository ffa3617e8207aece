front end, kickback of four real slicers in operation and in calibration
.include front_end_header.sp
.include front_end_netlist.sp
.include front_end_slicer.sp

* INPUT AND LADDER OF THE PLAN
.subckt plan_input pad cal vref_mid in vdd vss
.param aj=1.24e-15 pj=92e-9
Rterm pad vss {50*res_scale}
Npc cal_b cal vdd vdd pmos_slvt l=20n nfin=4 nf=2
Nnc cal_b cal vss vss nmos_slvt l=20n nfin=3 nf=2
Nsig in cal_b pad vss nmos_slvt l=20n nfin=4 nf=60 adej={240*aj} asej={240*aj} pdej={240*pj} psej={240*pj}
Ncal in cal vref_mid vss nmos_slvt l=20n nfin=4 nf=40 adej={160*aj} asej={160*aj} pdej={160*pj} psej={160*pj}
Cw1 in vss {0.15f*cap_scale*wire_scale}
.ends
.subckt plan_ladder vdd vss vref_mid vref_hi
Rtop vdd vref_hi {9.88k*res_scale}
Rhi vref_hi vref_mid {3.705k*res_scale}
Rlow vref_mid vss {3.705k*res_scale}
.ends

* PHASE CLOCKS
* Phi is shaped by two inverters. Its low phase is about 75 ps.
.subckt bench_clock_driver a y vdd vss
Np1 m a vdd vdd pmos_lvt l=20n nfin=3
Nn1 m a vss vss nmos_lvt l=20n nfin=2
Np2 y m vdd vdd pmos_lvt l=20n nfin=3 nf=2
Nn2 y m vss vss nmos_lvt l=20n nfin=2 nf=2
.ends
vdd vdd 0 {vdd}
Vcke cke 0 PULSE({vdd} 0 100p 12p 12p 63.5p 125p)
Vcko cko 0 PULSE({vdd} 0 162.5p 12p 12p 63.5p 125p)
Rcke cke cke_r {100*res_scale}
Rcko cko cko_r {100*res_scale}
Xphi_even cke_r phi_even vdd 0 bench_clock_driver
Xphi_odd cko_r phi_odd vdd 0 bench_clock_driver
Xplan_phi_even cke_r plan_phi_even vdd 0 bench_clock_driver
Xplan_phi_odd cko_r plan_phi_odd vdd 0 bench_clock_driver
Xlow_phi_even cke_r low_phi_even vdd 0 bench_clock_driver
Xlow_phi_odd cko_r low_phi_odd vdd 0 bench_clock_driver
Xhigh_phi_even cke_r high_phi_even vdd 0 bench_clock_driver
Xhigh_phi_odd cko_r high_phi_odd vdd 0 bench_clock_driver
vcal cal 0 0

* LANE WITH THIS DESIGN
vline line 0 0.3
Rline line pad {50*res_scale}
Xpad pad 0 pad
Xladder vdd 0 vref_mid vref_hi vref_ladder
Xinput pad cal vref_mid in_raw vdd 0 rx_input
Xshelf in_raw in vdd 0 rx_shelf
Cw_in_raw in_raw 0 {0.15f*cap_scale*wire_scale}
Cw_in in 0 {0.15f*cap_scale*wire_scale}
Xdac_eh vref_hi vdd 0 0 0 0 0 0 ref_eh vdd 0 threshold_dac
Xdac_el vref_hi vdd 0 0 0 0 0 0 ref_el vdd 0 threshold_dac
Xdac_oh vref_hi vdd 0 0 0 0 0 0 ref_oh vdd 0 threshold_dac
Xdac_ol vref_hi vdd 0 0 0 0 0 0 ref_ol vdd 0 threshold_dac
Xs_eh in ref_eh phi_even 0 0 0 0 0 0 eh_p eh_n vdd 0 slicer
Xs_el in ref_el phi_even 0 0 0 0 0 0 el_p el_n vdd 0 slicer
Xs_oh in ref_oh phi_odd 0 0 0 0 0 0 oh_p oh_n vdd 0 slicer
Xs_ol in ref_ol phi_odd 0 0 0 0 0 0 ol_p ol_n vdd 0 slicer

* LANES THAT DECIDE ALL ONES AND ALL ZEROS
* All four thresholds sit at code 20 in one copy and at code 108 in the other, so every slicer
* decides the same way each cycle and the kickback on the shelf differs only by the decision.
.subckt decision_lane line cal phi_even phi_odd c6 c5 c4 c3 c2 c1 c0 in vdd vss
Rline line pad {50*res_scale}
Xpad pad vss pad
Xladder vdd vss vref_mid vref_hi vref_ladder
Xinput pad cal vref_mid in_raw vdd vss rx_input
Xshelf in_raw in vdd vss rx_shelf
Cw_in_raw in_raw vss {0.15f*cap_scale*wire_scale}
Cw_in in vss {0.15f*cap_scale*wire_scale}
Xdac_eh vref_hi c6 c5 c4 c3 c2 c1 c0 ref_eh vdd vss threshold_dac
Xdac_el vref_hi c6 c5 c4 c3 c2 c1 c0 ref_el vdd vss threshold_dac
Xdac_oh vref_hi c6 c5 c4 c3 c2 c1 c0 ref_oh vdd vss threshold_dac
Xdac_ol vref_hi c6 c5 c4 c3 c2 c1 c0 ref_ol vdd vss threshold_dac
Xs_eh in ref_eh phi_even 0 0 0 0 0 0 eh_p eh_n vdd vss slicer
Xs_el in ref_el phi_even 0 0 0 0 0 0 el_p el_n vdd vss slicer
Xs_oh in ref_oh phi_odd 0 0 0 0 0 0 oh_p oh_n vdd vss slicer
Xs_ol in ref_ol phi_odd 0 0 0 0 0 0 ol_p ol_n vdd vss slicer
.ends
vquiet quiet 0 0
Xlow line quiet low_phi_even low_phi_odd 0 0 vdd 0 vdd 0 0 low_in vdd 0 decision_lane
Xhigh line quiet high_phi_even high_phi_odd vdd vdd 0 vdd vdd 0 0 high_in vdd 0 decision_lane

* LANE WITH THE PLAN INPUT AND LADDER
vplan_line plan_line 0 0.3
Rplan_line plan_line plan_pad {50*res_scale}
Xplan_pad plan_pad 0 pad
Xplan_ladder vdd 0 plan_mid plan_hi plan_ladder
Xplan_input plan_pad cal plan_mid plan_in vdd 0 plan_input
Xplan_dac_eh plan_hi vdd 0 0 0 0 0 0 plan_ref_eh vdd 0 threshold_dac
Xplan_dac_el plan_hi vdd 0 0 0 0 0 0 plan_ref_el vdd 0 threshold_dac
Xplan_dac_oh plan_hi vdd 0 0 0 0 0 0 plan_ref_oh vdd 0 threshold_dac
Xplan_dac_ol plan_hi vdd 0 0 0 0 0 0 plan_ref_ol vdd 0 threshold_dac
Xplan_s_eh plan_in plan_ref_eh plan_phi_even 0 0 0 0 0 0 peh_p peh_n vdd 0 slicer
Xplan_s_el plan_in plan_ref_el plan_phi_even 0 0 0 0 0 0 pel_p pel_n vdd 0 slicer
Xplan_s_oh plan_in plan_ref_oh plan_phi_odd 0 0 0 0 0 0 poh_p poh_n vdd 0 slicer
Xplan_s_ol plan_in plan_ref_ol plan_phi_odd 0 0 0 0 0 0 pol_p pol_n vdd 0 slicer

.options method=gear
.csparam supply = {vdd}

.control
* The input-referred disturbance is the mean of in - ref over the first 15 ps of evaluation,
* against its value 2 ps before the sixth falling edge of phi_even. By then the shelf, whose time
* constant is about 180 ps, carries its steady kickback residue.
let half = supply/2
let before = 0
let after = 0
let shift = 0
let plan_shift = 0
let kick_decision_mv = 0

tran 0.2p 800p
let difference = v(in) - v(ref_eh)
let plan_difference = v(plan_in) - v(plan_ref_eh)
let decision_difference = v(high_in) - v(low_in)
meas tran edge when v(phi_even)=$&half fall=6
let before = edge - 2p
let after = edge + 15p
meas tran start find difference at=$&before
meas tran mean avg difference from=$&edge to=$&after
meas tran plan_start find plan_difference at=$&before
meas tran plan_mean avg plan_difference from=$&edge to=$&after
let shift = 1000*(mean - start)
let plan_shift = 1000*(plan_mean - plan_start)
echo "slicer_op_shift_mv = $&shift"
echo "plan_slicer_op_shift_mv = $&plan_shift"

* kickback residue on the slicer input at a sampling edge, all ones less all zeros
meas tran decision_quiet find decision_difference at=90p
meas tran decision_edge find decision_difference at=$&edge
let kick_decision_mv = 1000*(decision_edge - decision_quiet)
echo "kick_decision_mv = $&kick_decision_mv"

alter vcal dc = $&supply
tran 0.2p 800p
let difference = v(in) - v(ref_eh)
let plan_difference = v(plan_in) - v(plan_ref_eh)
meas tran edge when v(phi_even)=$&half fall=6
let before = edge - 2p
let after = edge + 15p
meas tran start find difference at=$&before
meas tran mean avg difference from=$&edge to=$&after
meas tran plan_start find plan_difference at=$&before
meas tran plan_mean avg plan_difference from=$&edge to=$&after
let shift = 1000*(mean - start)
let plan_shift = 1000*(plan_mean - plan_start)
echo "slicer_cal_shift_mv = $&shift"
echo "plan_slicer_cal_shift_mv = $&plan_shift"
echo front_end_kickback_complete
.endc
.end
