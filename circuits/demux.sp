.subckt demux d clk clk_word q3 q2 q1 q0 vdd vss
.param aj=1.24e-15 pj=92e-9

* LOCAL CLOCK
* Three gates delay the shift edge after phi falls, so d may settle just after the decision latch closes.
Npclk clk_b clk vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, the only load on phi
Nnclk clk_b clk vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, the only load on phi
Npdelay late clk_b vdd vdd pmos_lvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; drives the sampler and the shift clock inverter
Nndelay late clk_b vss vss nmos_lvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; drives the sampler and the shift clock inverter
Npshift late_b late vdd vdd pmos_lvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; drives 16 fins of shift register and sampler clock
Nnshift late_b late vss vss nmos_lvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; drives 16 fins of shift register and sampler clock

* SHIFT REGISTER
Npshift1a shift1_up d vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin keeps the load on the data net small
Npshift1b shift1_x late_b shift1_up vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a shift stage has 125 ps
Nnshift1a shift1_x d vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a shift stage has 125 ps
Npshift1c shift1_y late_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin precharges within the 50 ps low phase
Nnshift1b shift1_y shift1_x shift1_mid vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a shift stage has 125 ps
Nnshift1c shift1_mid late_b vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a shift stage has 125 ps
Npshift1d shift1_b shift1_y vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin drives one flip-flop input
Nnshift1d shift1_b late_b shift1_low vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin drives one flip-flop input
Nnshift1e shift1_low shift1_y vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin drives one flip-flop input
Npshift2a shift2_up shift1_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin keeps the load on the data net small
Npshift2b shift2_x late_b shift2_up vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a shift stage has 125 ps
Nnshift2a shift2_x shift1_b vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a shift stage has 125 ps
Npshift2c shift2_y late_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin precharges within the 50 ps low phase
Nnshift2b shift2_y shift2_x shift2_mid vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a shift stage has 125 ps
Nnshift2c shift2_mid late_b vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a shift stage has 125 ps
Npshift2d shift2 shift2_y vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin drives one flip-flop input
Nnshift2d shift2 late_b shift2_low vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin drives one flip-flop input
Nnshift2e shift2_low shift2_y vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin drives one flip-flop input
Npshift3a shift3_up shift2 vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin keeps the load on the data net small
Npshift3b shift3_x late_b shift3_up vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a shift stage has 125 ps
Nnshift3a shift3_x shift2 vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a shift stage has 125 ps
Npshift3c shift3_y late_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin precharges within the 50 ps low phase
Nnshift3b shift3_y shift3_x shift3_mid vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a shift stage has 125 ps
Nnshift3c shift3_mid late_b vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a shift stage has 125 ps
Npshift3d shift3_b shift3_y vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin drives one flip-flop input
Nnshift3d shift3_b late_b shift3_low vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin drives one flip-flop input
Nnshift3e shift3_low shift3_y vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin drives one flip-flop input
Npshift4a shift4_up shift3_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin keeps the load on the data net small
Npshift4b shift4_x late_b shift4_up vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a shift stage has 125 ps
Nnshift4a shift4_x shift3_b vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a shift stage has 125 ps
Npshift4c shift4_y late_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin precharges within the 50 ps low phase
Nnshift4b shift4_y shift4_x shift4_mid vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a shift stage has 125 ps
Nnshift4c shift4_mid late_b vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a shift stage has 125 ps
Npshift4d shift4 shift4_y vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin drives one flip-flop input
Nnshift4d shift4 late_b shift4_low vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin drives one flip-flop input
Nnshift4e shift4_low shift4_y vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin drives one flip-flop input

* WORD CLOCK SAMPLER
* The sampler runs on the delayed clock, which cancels its own setup, so clk_word is sampled within 3 ps
* of phi's rising edge at every corner, away from the shift edge. load rises when the sampled clk_word falls.
Npma master_up clk_word vdd vdd pmos_slvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; master input, 2 fins slvt keep the sampling instant within 3 ps of phi rising
Npmb master late master_up vdd pmos_slvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; stack of two, matches Npma
Nnmb master late_b master_down vss nmos_slvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; stack of two, matches Nnma
Nnma master_down clk_word vss vss nmos_slvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; master input, 2 fins slvt keep the sampling instant within 3 ps of phi rising
Npsa slave_up master vdd vdd pmos_slvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; slave, 2 fins slvt for a fast load edge
Npsb slave late_b slave_up vdd pmos_slvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; stack of two, matches Npsa
Nnsb slave late slave_down vss nmos_slvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; stack of two, matches Nnsa
Nnsa slave_down master vss vss nmos_slvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; slave, 2 fins slvt for a fast load edge
Npload load slave vdd vdd pmos_lvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; drives 12 fins of output register clock
Nnload load slave vss vss nmos_lvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; drives 12 fins of output register clock

* OUTPUT REGISTER
Npword3a word3_up shift1_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin keeps the load on the data net small
Npword3b word3_x load word3_up vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a word lasts 500 ps
Nnword3a word3_x shift1_b vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a word lasts 500 ps
Npword3c word3_y load vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin precharges within the 50 ps low phase
Nnword3b word3_y word3_x word3_mid vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a word lasts 500 ps
Nnword3c word3_mid load vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a word lasts 500 ps
Npword3d word3_b word3_y vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin drives one flip-flop input
Nnword3d word3_b load word3_low vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin drives one flip-flop input
Nnword3e word3_low word3_y vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin drives one flip-flop input
Npword2a word2_up shift2 vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin keeps the load on the data net small
Npword2b word2_x load word2_up vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a word lasts 500 ps
Nnword2a word2_x shift2 vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a word lasts 500 ps
Npword2c word2_y load vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin precharges within the 50 ps low phase
Nnword2b word2_y word2_x word2_mid vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a word lasts 500 ps
Nnword2c word2_mid load vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a word lasts 500 ps
Npword2d word2_b word2_y vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin drives one flip-flop input
Nnword2d word2_b load word2_low vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin drives one flip-flop input
Nnword2e word2_low word2_y vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin drives one flip-flop input
Npword1a word1_up shift3_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin keeps the load on the data net small
Npword1b word1_x load word1_up vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a word lasts 500 ps
Nnword1a word1_x shift3_b vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a word lasts 500 ps
Npword1c word1_y load vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin precharges within the 50 ps low phase
Nnword1b word1_y word1_x word1_mid vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a word lasts 500 ps
Nnword1c word1_mid load vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a word lasts 500 ps
Npword1d word1_b word1_y vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin drives one flip-flop input
Nnword1d word1_b load word1_low vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin drives one flip-flop input
Nnword1e word1_low word1_y vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin drives one flip-flop input
Npword0a word0_up shift4 vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin keeps the load on the data net small
Npword0b word0_x load word0_up vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a word lasts 500 ps
Nnword0a word0_x shift4 vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a word lasts 500 ps
Npword0c word0_y load vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin precharges within the 50 ps low phase
Nnword0b word0_y word0_x word0_mid vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a word lasts 500 ps
Nnword0c word0_mid load vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, a word lasts 500 ps
Npword0d word0_b word0_y vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin drives one flip-flop input
Nnword0d word0_b load word0_low vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin drives one flip-flop input
Nnword0e word0_low word0_y vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin drives one flip-flop input

* OUTPUTS
* Bits 3 and 1 are stored inverted (shift1_b and shift3_b) and turned back here, after the load edge,
* so that every bit reaches the output register from its shift stage with no gate between.
Npq3_n q3_n word3_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; polarity of bit 3, 1 fin into the output driver
Nnq3_n q3_n word3_b vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; polarity of bit 3, 1 fin into the output driver
Npq1_n q1_n word1_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; polarity of bit 1, as Npq3_n
Nnq1_n q1_n word1_b vss vss nmos_lvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; polarity of bit 1, as Nnq3_n
Npq3 q3 q3_n vdd vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; drives a logic flip-flop input and its route
Nnq3 q3 q3_n vss vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; drives a logic flip-flop input and its route
Npq2 q2 word2_b vdd vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; drives a logic flip-flop input and its route
Nnq2 q2 word2_b vss vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; drives a logic flip-flop input and its route
Npq1 q1 q1_n vdd vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; drives a logic flip-flop input and its route
Nnq1 q1 q1_n vss vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; drives a logic flip-flop input and its route
Npq0 q0 word0_b vdd vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; drives a logic flip-flop input and its route
Nnq0 q0 word0_b vss vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; drives a logic flip-flop input and its route

* WIRE LOADS
Cw_clk_b clk_b vss {0.15f*cap_scale*wire_scale}
Cw_late late vss {0.15f*cap_scale*wire_scale}
Cw_late_b late_b vss {0.15f*cap_scale*wire_scale}
Cw_shift1_up shift1_up vss {0.15f*cap_scale*wire_scale}
Cw_shift1_x shift1_x vss {0.15f*cap_scale*wire_scale}
Cw_shift1_y shift1_y vss {0.15f*cap_scale*wire_scale}
Cw_shift1_mid shift1_mid vss {0.15f*cap_scale*wire_scale}
Cw_shift1_low shift1_low vss {0.15f*cap_scale*wire_scale}
Cw_shift1_b shift1_b vss {0.15f*cap_scale*wire_scale}
Cw_shift2_up shift2_up vss {0.15f*cap_scale*wire_scale}
Cw_shift2_x shift2_x vss {0.15f*cap_scale*wire_scale}
Cw_shift2_y shift2_y vss {0.15f*cap_scale*wire_scale}
Cw_shift2_mid shift2_mid vss {0.15f*cap_scale*wire_scale}
Cw_shift2_low shift2_low vss {0.15f*cap_scale*wire_scale}
Cw_shift2 shift2 vss {0.15f*cap_scale*wire_scale}
Cw_shift3_up shift3_up vss {0.15f*cap_scale*wire_scale}
Cw_shift3_x shift3_x vss {0.15f*cap_scale*wire_scale}
Cw_shift3_y shift3_y vss {0.15f*cap_scale*wire_scale}
Cw_shift3_mid shift3_mid vss {0.15f*cap_scale*wire_scale}
Cw_shift3_low shift3_low vss {0.15f*cap_scale*wire_scale}
Cw_shift3_b shift3_b vss {0.15f*cap_scale*wire_scale}
Cw_shift4_up shift4_up vss {0.15f*cap_scale*wire_scale}
Cw_shift4_x shift4_x vss {0.15f*cap_scale*wire_scale}
Cw_shift4_y shift4_y vss {0.15f*cap_scale*wire_scale}
Cw_shift4_mid shift4_mid vss {0.15f*cap_scale*wire_scale}
Cw_shift4_low shift4_low vss {0.15f*cap_scale*wire_scale}
Cw_shift4 shift4 vss {0.15f*cap_scale*wire_scale}
Cw_q3_n q3_n vss {0.15f*cap_scale*wire_scale}
Cw_q1_n q1_n vss {0.15f*cap_scale*wire_scale}
Cw_master_up master_up vss {0.15f*cap_scale*wire_scale}
Cw_master master vss {0.15f*cap_scale*wire_scale}
Cw_master_down master_down vss {0.15f*cap_scale*wire_scale}
Cw_slave_up slave_up vss {0.15f*cap_scale*wire_scale}
Cw_slave slave vss {0.15f*cap_scale*wire_scale}
Cw_slave_down slave_down vss {0.15f*cap_scale*wire_scale}
Cw_load load vss {0.15f*cap_scale*wire_scale}
Cw_word3_up word3_up vss {0.15f*cap_scale*wire_scale}
Cw_word3_x word3_x vss {0.15f*cap_scale*wire_scale}
Cw_word3_y word3_y vss {0.15f*cap_scale*wire_scale}
Cw_word3_mid word3_mid vss {0.15f*cap_scale*wire_scale}
Cw_word3_low word3_low vss {0.15f*cap_scale*wire_scale}
Cw_word3_b word3_b vss {0.15f*cap_scale*wire_scale}
Cw_word2_up word2_up vss {0.15f*cap_scale*wire_scale}
Cw_word2_x word2_x vss {0.15f*cap_scale*wire_scale}
Cw_word2_y word2_y vss {0.15f*cap_scale*wire_scale}
Cw_word2_mid word2_mid vss {0.15f*cap_scale*wire_scale}
Cw_word2_low word2_low vss {0.15f*cap_scale*wire_scale}
Cw_word2_b word2_b vss {0.15f*cap_scale*wire_scale}
Cw_word1_up word1_up vss {0.15f*cap_scale*wire_scale}
Cw_word1_x word1_x vss {0.15f*cap_scale*wire_scale}
Cw_word1_y word1_y vss {0.15f*cap_scale*wire_scale}
Cw_word1_mid word1_mid vss {0.15f*cap_scale*wire_scale}
Cw_word1_low word1_low vss {0.15f*cap_scale*wire_scale}
Cw_word1_b word1_b vss {0.15f*cap_scale*wire_scale}
Cw_word0_up word0_up vss {0.15f*cap_scale*wire_scale}
Cw_word0_x word0_x vss {0.15f*cap_scale*wire_scale}
Cw_word0_y word0_y vss {0.15f*cap_scale*wire_scale}
Cw_word0_mid word0_mid vss {0.15f*cap_scale*wire_scale}
Cw_word0_low word0_low vss {0.15f*cap_scale*wire_scale}
Cw_word0_b word0_b vss {0.15f*cap_scale*wire_scale}
.ends demux
