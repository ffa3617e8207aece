.subckt rx_input pad cal vref_mid in vdd vss
.param aj=1.24e-15 pj=92e-9

* TERMINATION
Rterm pad vss {50*res_scale} ; far-end termination of the 50 ohm line

* MODE CONTROL
Npc cal_b cal vdd vdd pmos_slvt l=20n nfin=4 nf=2 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; holds the 264-fin gate against coupling from the pad
Nnc cal_b cal vss vss nmos_slvt l=20n nfin=3 nf=2 adej={6*aj} asej={6*aj} pdej={6*pj} psej={6*pj} ; holds the 264-fin gate against coupling from the pad

* SIGNAL AND CALIBRATION SWITCHES
* Nsig is lvt because the open switch leaks from vref_mid into a line held low during calibration,
* and 240 slvt fins left the slicer input 5.7 mV below code 64 at ff_hot. The lvt switch leaks a
* sixth as much per fin. At 264 fins it adds 2 fF at the pad, and its worst on-resistance over the
* corners rises from 55 to 82 ohm at the top of the swing, which costs 0.01 dB at 8 GHz.
Nsig in cal_b pad vss nmos_lvt l=20n nfin=4 nf=66 adej={264*aj} asej={264*aj} pdej={264*pj} psej={264*pj} ; 40 ohm at tt, worst over the swing
Ncal in cal vref_mid vss nmos_slvt l=20n nfin=4 nf=40 adej={160*aj} asej={160*aj} pdej={160*pj} psej={160*pj} ; 38 ohm at tt, equal to the signal switch plus its pad side for a kickback

* LOCAL REFERENCE DECOUPLING
* vref_mid is stiffened here at the switch so that kickback during calibration sees about the
* same impedance as in operation. Without it the slicers calibrate against a false offset.
Cmid vref_mid vss {2p*cap_scale} ; 10 ohm at 8 GHz

* WIRE LOAD
Cw_in in vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_cal_b cal_b vss {0.15f*cap_scale*wire_scale} ; local wire
.ends
