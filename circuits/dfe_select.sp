.subckt dfe_select d_high d_low sel force force_value out vdd vss
.param aj=1.24e-15 pj=92e-9

* FORCE
Npf force_b force vdd vdd pmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static control, minimum size
Nnf force_b force vss vss nmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static control, minimum size
Nns choose force_b sel vss nmos_slvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; 4 fins, in series with the loop in data mode
Nps choose force sel vdd pmos_slvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; 4 fins, in series with the loop in data mode
Nnv choose force force_value vss nmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; calibration only, speed does not matter
Npv choose force_b force_value vdd pmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; calibration only, speed does not matter

* DATA DECODE
Nph high_b d_high vdd vdd pmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; drives 16 fins of stack and decode gates in the capture path
Nnh high_b d_high vss vss nmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; drives 16 fins of stack and decode gates in the capture path
Npl low_b d_low vdd vdd pmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; matches Nph
Nnl low_b d_low vss vss nmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; matches Nnh
Npe1 pass_up high_b vdd vdd pmos_lvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 fins for a stack of two in the capture path
Npe2 pass d_low pass_up vdd pmos_lvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 fins for a stack of two in the capture path
Nne1 pass high_b vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; parallel pull-down, 1 fin is enough
Nne2 pass d_low vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; parallel pull-down, 1 fin is enough
Nna1 pass_b d_high pass_down vss nmos_lvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 fins for a stack of two in the capture path
Nna2 pass_down low_b vss vss nmos_lvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 fins for a stack of two in the capture path
Npa1 pass_b d_high vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; parallel pull-up, 1 fin is enough
Npa2 pass_b low_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; parallel pull-up, 1 fin is enough

* SELECT NETWORK
* For d_high = 1 and d_low = 0 the pass gate hands choose straight to out, so that case adds no gate to the loop.
* The other cases need choose in true form only, so the loop never waits for a complement.
Nnt out pass choose vss nmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; 3 fins, carries the loop for d_high = 1 and d_low = 0
Npt out pass_b choose vdd pmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; 3 fins, carries the loop for d_high = 1 and d_low = 0
Nns1 out choose select_down vss nmos_slvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; 4 fins, drives the latch from choose in a stack of two
Nns2 select_down high_b vss vss nmos_slvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; matches Nns1
Nps1 out choose select_up vdd pmos_slvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; 4 fins, drives the latch from choose in a stack of two
Nps2 select_up low_b vdd vdd pmos_slvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; matches Nps1
Nnd1 out high_b data_down vss nmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; 3 fins, both inputs low, capture path only
Nnd2 data_down low_b vss vss nmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; 3 fins, both inputs low, capture path only
Npd1 out high_b data_up vdd pmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; 3 fins, both inputs high, capture path only
Npd2 data_up low_b vdd vdd pmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; 3 fins, both inputs high, capture path only

* WIRE LOADS
Cw_force_b force_b vss {0.15f*cap_scale*wire_scale}
Cw_choose choose vss {0.15f*cap_scale*wire_scale}
Cw_high_b high_b vss {0.15f*cap_scale*wire_scale}
Cw_low_b low_b vss {0.15f*cap_scale*wire_scale}
Cw_pass_up pass_up vss {0.15f*cap_scale*wire_scale}
Cw_pass pass vss {0.15f*cap_scale*wire_scale}
Cw_pass_down pass_down vss {0.15f*cap_scale*wire_scale}
Cw_pass_b pass_b vss {0.15f*cap_scale*wire_scale}
Cw_select_down select_down vss {0.15f*cap_scale*wire_scale}
Cw_select_up select_up vss {0.15f*cap_scale*wire_scale}
Cw_data_down data_down vss {0.15f*cap_scale*wire_scale}
Cw_data_up data_up vss {0.15f*cap_scale*wire_scale}
.ends dfe_select
