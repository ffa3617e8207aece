.subckt threshold_dac vref_hi code6 code5 code4 code3 code2 code1 code0 ref vdd vss
.param aj=1.24e-15 pj=92e-9

* The legs switch between vdd and vss, and Rload scales the output to 3/7 of vdd, so ref is
* vref_hi x code / 128 while no current is taken from the ladder. vref_hi is left unconnected,
* because a code-dependent load on it would move the thresholds of the other three slicers.

* BIT DRIVERS
Npi6 bar6 code6 vdd vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; static, small
Nni6 bar6 code6 vss vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; static, small
Npl6 leg6 bar6 vdd vdd pmos_rvt l=20n nfin=4 nf=12 adej={48*aj} asej={48*aj} pdej={48*pj} psej={48*pj} ; 175 ohm at tt, keeps the major carry within 0.1 LSB
Nnl6 leg6 bar6 vss vss nmos_rvt l=20n nfin=4 nf=9 adej={36*aj} asej={36*aj} pdej={36*pj} psej={36*pj} ; 175 ohm at tt, equal to the pmos
Npi5 bar5 code5 vdd vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; static, small
Nni5 bar5 code5 vss vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; static, small
Npl5 leg5 bar5 vdd vdd pmos_rvt l=20n nfin=4 nf=6 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; 350 ohm, half the weight of bit 6
Nnl5 leg5 bar5 vss vss nmos_rvt l=20n nfin=3 nf=6 adej={18*aj} asej={18*aj} pdej={18*pj} psej={18*pj} ; 350 ohm, equal to the pmos
Npi4 bar4 code4 vdd vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; static, small
Nni4 bar4 code4 vss vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; static, small
Npl4 leg4 bar4 vdd vdd pmos_rvt l=20n nfin=4 nf=3 adej={12*aj} asej={12*aj} pdej={12*pj} psej={12*pj} ; 700 ohm, a quarter of the weight of bit 6
Nnl4 leg4 bar4 vss vss nmos_rvt l=20n nfin=3 nf=3 adej={9*aj} asej={9*aj} pdej={9*pj} psej={9*pj} ; 700 ohm, equal to the pmos
Npi3 bar3 code3 vdd vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; static, small
Nni3 bar3 code3 vss vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; static, small
Npl3 leg3 bar3 vdd vdd pmos_rvt l=20n nfin=6 adej={6*aj} asej={6*aj} pdej={6*pj} psej={6*pj} ; 1.4 kohm, enough for the lower bits
Nnl3 leg3 bar3 vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; 1.4 kohm, equal to the pmos
Npi2 bar2 code2 vdd vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; static, small
Nni2 bar2 code2 vss vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; static, small
Npl2 leg2 bar2 vdd vdd pmos_rvt l=20n nfin=6 adej={6*aj} asej={6*aj} pdej={6*pj} psej={6*pj} ; 1.4 kohm, enough for the lower bits
Nnl2 leg2 bar2 vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; 1.4 kohm, equal to the pmos
Npi1 bar1 code1 vdd vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; static, small
Nni1 bar1 code1 vss vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; static, small
Npl1 leg1 bar1 vdd vdd pmos_rvt l=20n nfin=6 adej={6*aj} asej={6*aj} pdej={6*pj} psej={6*pj} ; 1.4 kohm, enough for the lower bits
Nnl1 leg1 bar1 vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; 1.4 kohm, equal to the pmos
Npi0 bar0 code0 vdd vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; static, small
Nni0 bar0 code0 vss vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; static, small
Npl0 leg0 bar0 vdd vdd pmos_rvt l=20n nfin=6 adej={6*aj} asej={6*aj} pdej={6*pj} psej={6*pj} ; 1.4 kohm, enough for the lower bits
Nnl0 leg0 bar0 vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; 1.4 kohm, equal to the pmos

* R-2R LADDER
Rleg6 leg6 ref {100k*res_scale} ; 2R, R sets the output resistance for 45 ns settling
Rser5 ref tap5 {50k*res_scale} ; R
Rleg5 leg5 tap5 {100k*res_scale} ; 2R
Rser4 tap5 tap4 {50k*res_scale} ; R
Rleg4 leg4 tap4 {100k*res_scale} ; 2R
Rser3 tap4 tap3 {50k*res_scale} ; R
Rleg3 leg3 tap3 {100k*res_scale} ; 2R
Rser2 tap3 tap2 {50k*res_scale} ; R
Rleg2 leg2 tap2 {100k*res_scale} ; 2R
Rser1 tap2 tap1 {50k*res_scale} ; R
Rleg1 leg1 tap1 {100k*res_scale} ; 2R
Rser0 tap1 tap0 {50k*res_scale} ; R
Rleg0 leg0 tap0 {100k*res_scale} ; 2R
Rterm tap0 vss {100k*res_scale} ; 2R termination

* OUTPUT ATTENUATOR AND DECOUPLING
Rload ref vss {37.5k*res_scale} ; 3/4 of R, scales the output to 3/7 of vdd
Cref ref vss {200f*cap_scale} ; holds the slicer kickback of 0.5 fC to 2.5 mV, tau 4.3 ns at tt

* WIRE LOAD
Cw_bar6 bar6 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_bar5 bar5 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_bar4 bar4 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_bar3 bar3 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_bar2 bar2 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_bar1 bar1 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_bar0 bar0 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_leg6 leg6 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_leg5 leg5 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_leg4 leg4 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_leg3 leg3 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_leg2 leg2 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_leg1 leg1 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_leg0 leg0 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_tap5 tap5 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_tap4 tap4 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_tap3 tap3 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_tap2 tap2 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_tap1 tap1 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_tap0 tap0 vss {0.15f*cap_scale*wire_scale} ; local wire
.ends
