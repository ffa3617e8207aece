.subckt rx_input pad cal vref_mid in vdd vss
.param aj=1.24e-15 pj=92e-9

* TERMINATION
Rterm pad vss {50*res_scale} ; far-end termination of the 50 ohm line

* MODE CONTROL
Npc cal_b cal vdd vdd pmos_slvt l=20n nfin=4 nf=2 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; holds the 240-fin gate against coupling from the pad
Nnc cal_b cal vss vss nmos_slvt l=20n nfin=3 nf=2 adej={6*aj} asej={6*aj} pdej={6*pj} psej={6*pj} ; holds the 240-fin gate against coupling from the pad

* SIGNAL AND CALIBRATION SWITCHES
Nsig in cal_b pad vss nmos_slvt l=20n nfin=4 nf=60 adej={240*aj} asej={240*aj} pdej={240*pj} psej={240*pj} ; 23 ohm at tt with the input at Vref
Ncal in cal vref_mid vss nmos_slvt l=20n nfin=4 nf=40 adej={160*aj} asej={160*aj} pdej={160*pj} psej={160*pj} ; 38 ohm at tt, equal to the signal switch plus its pad side for a kickback

* LOCAL REFERENCE DECOUPLING
* vref_mid is stiffened here at the switch so that kickback during calibration sees about the
* same impedance as in operation. Without it the slicers calibrate against a false offset.
Cmid vref_mid vss {2p*cap_scale} ; 10 ohm at 8 GHz

* WIRE LOAD
Cw_in in vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_cal_b cal_b vss {0.15f*cap_scale*wire_scale} ; local wire
.ends
