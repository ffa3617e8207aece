.subckt clock_receiver inp inn clk clkb vdd vss
.param aj=1.24e-15 pj=92e-9

* TERMINATION
Rtp inp vss {50*res_scale} ; line match
Rtn inn vss {50*res_scale} ; line match

* INPUT PAIR
Ntail tail vss vdd vdd pmos_rvt l=20n nfin=4 nf=3 adej={12*aj} asej={12*aj} pdej={12*pj} psej={12*pj} ; gate at vss, about 190 uA at tt. The lvt stages carry the gain, so the pair gives up a quarter of its current for their bias
Npp pre_n inp tail vdd pmos_lvt l=20n nfin=4 nf=4 adej={16*aj} asej={16*aj} pdej={16*pj} psej={16*pj} ; lvt keeps it on at 0.08 V common mode, gain near 2 at 8 GHz
Npn pre_p inn tail vdd pmos_lvt l=20n nfin=4 nf=4 adej={16*aj} asej={16*aj} pdej={16*pj} psej={16*pj} ; matches Npp
Rlp pre_p vss {1.5k*res_scale} ; gain near 2 with about 3 ps of output pole
Rln pre_n vss {1.5k*res_scale} ; matches Rlp
Cw_tail tail vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_pre_p pre_p vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_pre_n pre_n vss {0.15f*cap_scale*wire_scale} ; local wire

* AC COUPLING
* The pair drives self-biased inverters through series caps, so the gain stages slice at their own trip point whatever the input common mode and the pair's offset.
* With no input clock every output sits at mid supply, so a testbench sets clk and clkb to opposite rails for its operating point.
Ccp pre_p bias_p {10f*cap_scale} ; 10 times the inverter gate, so little swing is lost
Ccn pre_n bias_n {10f*cap_scale} ; matches Ccp
Rfp gain_n bias_p {20k*res_scale} ; self-bias, low enough that the coupling settles within about 0.5 ns at ss
Rfn gain_p bias_n {20k*res_scale} ; matches Rfp
Cw_bias_p bias_p vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_bias_n bias_n vss {0.15f*cap_scale*wire_scale} ; local wire

* GAIN STAGES
Ngp1 gain_n bias_p vdd vdd pmos_lvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; lvt, so at mid supply it sits well above threshold on slow devices at 0.665 V and keeps a gain near 3 at 8 GHz (rvt fell to 1)
Ngn1 gain_n bias_p vss vss nmos_lvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; lvt as Ngp1, 4 fins drive the second stage at 8 GHz
Ngp2 gain_p bias_n vdd vdd pmos_lvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; matches Ngp1
Ngn2 gain_p bias_n vss vss nmos_lvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; matches Ngn1
Nsp1 sq_p gain_n vdd vdd pmos_lvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; same type and size as the first stage, so it slices at the first stage's bias
Nsn1 sq_p gain_n vss vss nmos_lvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; same type and size as the first stage, so it slices at the first stage's bias
Nsp2 sq_n gain_p vdd vdd pmos_lvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; matches Nsp1
Nsn2 sq_n gain_p vss vss nmos_lvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; matches Nsn1
Cw_gain_p gain_p vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_gain_n gain_n vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_sq_p sq_p vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_sq_n sq_n vss {0.15f*cap_scale*wire_scale} ; local wire

* OUTPUT DRIVERS
Nop1 clk sq_n vdd vdd pmos_lvt l=20n nfin=4 nf=2 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; delay line input and 2 fF. lvt squares what the second stage leaves at slow corners and sharpens the edges, whose duty the delay line amplifies at ss
Non1 clk sq_n vss vss nmos_lvt l=20n nfin=4 nf=2 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; matches Nop1
Nop2 clkb sq_p vdd vdd pmos_lvt l=20n nfin=4 nf=2 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; matches Nop1
Non2 clkb sq_p vss vss nmos_lvt l=20n nfin=4 nf=2 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; matches Non1
Cw_clk clk vss {2f*cap_scale*wire_scale} ; clock wire
Cw_clkb clkb vss {2f*cap_scale*wire_scale} ; clock wire
.ends clock_receiver
