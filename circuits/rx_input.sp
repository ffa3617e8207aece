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

* The calibration switch is a T. While cal is low its middle node is grounded, so a line driven
* below ground draws from ground and not from vref_mid, and the rvt half that faces vref_mid leaks
* about a fortieth as much per fin as slvt with its gate and source at 0 V. A single slvt switch
* drained vref_mid by 6 mV with the line at 0 V and 16 mV at 30 mV below ground (ff_hot).
Ncal_in in cal tee vss nmos_slvt l=20n nfin=4 nf=40 adej={160*aj} asej={160*aj} pdej={160*pj} psej={160*pj} ; same load on in as the single switch it replaces
Ncal_ref tee cal vref_mid vss nmos_rvt l=20n nfin=4 nf=240 adej={960*aj} asej={960*aj} pdej={960*pj} psej={960*pj} ; 47 ohm for the T at tt, so a kickback in calibration still sees about what it sees in operation
Ntee tee cal_b vss vss nmos_lvt l=20n nfin=4 nf=4 adej={16*aj} asej={16*aj} pdej={16*pj} psej={16*pj} ; holds the middle within a few mV against Ncal_in's leakage, lvt so it draws little while cal is high

* LOCAL REFERENCE DECOUPLING
* vref_mid is stiffened here at the switch so that kickback during calibration sees about the
* same impedance as in operation. Without it the slicers calibrate against a false offset.
Cmid vref_mid vss {2p*cap_scale} ; 10 ohm at 8 GHz

* WIRE LOAD
Cw_in in vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_cal_b cal_b vss {0.15f*cap_scale*wire_scale} ; local wire
.ends
