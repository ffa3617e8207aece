.subckt sr_latch s r q qb vdd vss
.param aj=1.24e-15 pj=92e-9

* INPUT INVERTERS
Nset_p set_b s vdd vdd pmos_lvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; weak pull-up skews the trip point low, so set_b falls early in the slicer output edge
Nset_n set_b s vss vss nmos_slvt l=20n nfin=2 nf=1 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; fast fall of set_b into the q pull-up
Nreset_p reset_b r vdd vdd pmos_lvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; matches Nset_p, so outp and outn see equal loads
Nreset_n reset_b r vss vss nmos_slvt l=20n nfin=2 nf=1 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; matches Nset_n

* SET AND RESET DRIVERS
Nq_up q set_b vdd vdd pmos_slvt l=20n nfin=3 nf=1 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; drives the select input and wire in under 10 ps at ss
Nq_down q r vss vss nmos_slvt l=20n nfin=2 nf=1 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; pulls q down straight from outn
Nqb_up qb reset_b vdd vdd pmos_slvt l=20n nfin=3 nf=1 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; matches Nq_up
Nqb_down qb s vss vss nmos_slvt l=20n nfin=2 nf=1 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; matches Nq_down

* KEEPER
Nkeep_qp q qb vdd vdd pmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; holds q for 2 UI, weak so the drivers win at once
Nkeep_qn q qb vss vss nmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; holds q for 2 UI, weak so the drivers win at once
Nkeep_bp qb q vdd vdd pmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; holds qb, weak
Nkeep_bn qb q vss vss nmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; holds qb, weak

* WIRE LOADS
Cw_set_b set_b vss {0.15f*cap_scale*wire_scale}
Cw_reset_b reset_b vss {0.15f*cap_scale*wire_scale}
.ends sr_latch
