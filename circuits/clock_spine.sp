.subckt clock_spine clk clkb lane_clk0 lane_clk1 lane_clk2 lane_clk3 lane_clk4 lane_clk5 lane_clk6 lane_clk7 lane_clk8 lane_clk9 lane_clk10 lane_clk11 lane_clk12 lane_clk13 lane_clk14 lane_clk15 lane_clkb0 lane_clkb1 lane_clkb2 lane_clkb3 lane_clkb4 lane_clkb5 lane_clkb6 lane_clkb7 lane_clkb8 lane_clkb9 lane_clkb10 lane_clkb11 lane_clkb12 lane_clkb13 lane_clkb14 lane_clkb15 clk_word clk_core vdd vss
.param aj=1.24e-15 pj=92e-9

* STRETCHED COPIES
* Each phase stays low until the other phase rises plus this stretch, so the low phase is half a period plus the stretch.
* A resistor into MOS caps sets a large part of the stretch, because that delay moves less over the corners than a gate delay; the inverters around it set the rest.
Nclk_in_p clk_n clk vdd vdd pmos_rvt l=20n nfin=8 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; one fast gate from the input to the shaper keeps the sampling edge sharp
Nclk_in_n clk_n clk vss vss nmos_rvt l=20n nfin=8 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; one fast gate from the input to the shaper keeps the sampling edge sharp
Cw_clk_n clk_n vss {0.15f*cap_scale*wire_scale} ; local wire
Nclk_stretch1_p clk_stretch_drive clk vdd vdd pmos_rvt l=20n nfin=8 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; stiff next to the resistor, so the resistor sets the stretch
Nclk_stretch1_n clk_stretch_drive clk vss vss nmos_rvt l=20n nfin=8 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; stiff next to the resistor, so the resistor sets the stretch
Rclk_stretch clk_stretch_drive clk_stretch {3.7k*res_scale} ; with the caps sets the stretch; 3.7 kohm balances the ff_hot evaluation phase (77 ps) against the reset phase at ss_hot with doubled wire
Nclk_stretch_cap_n vss clk_stretch vss vss nmos_slvt l=20n nfin=4 nf=4 adej={16*aj} asej={16*aj} pdej={16*pj} psej={16*pj} ; stretch load, about 1 fF
Nclk_stretch_cap_p vdd clk_stretch vdd vdd pmos_slvt l=20n nfin=4 nf=4 adej={16*aj} asej={16*aj} pdej={16*pj} psej={16*pj} ; stretch load, about 1 fF
Cw_clk_stretch_drive clk_stretch_drive vss {0.15f*cap_scale*wire_scale} ; local wire
Nclk_stretch2_p clk_late clk_stretch vdd vdd pmos_rvt l=20n nfin=8 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; matches the sampling-edge inverter
Nclk_stretch2_n clk_late clk_stretch vss vss nmos_rvt l=20n nfin=8 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; matches the sampling-edge inverter
Cw_clk_stretch clk_stretch vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_clk_late clk_late vss {0.15f*cap_scale*wire_scale} ; local wire
Nclkb_in_p clkb_n clkb vdd vdd pmos_rvt l=20n nfin=8 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; one fast gate from the input to the shaper keeps the sampling edge sharp
Nclkb_in_n clkb_n clkb vss vss nmos_rvt l=20n nfin=8 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; one fast gate from the input to the shaper keeps the sampling edge sharp
Cw_clkb_n clkb_n vss {0.15f*cap_scale*wire_scale} ; local wire
Nclkb_stretch1_p clkb_stretch_drive clkb vdd vdd pmos_rvt l=20n nfin=8 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; stiff next to the resistor, so the resistor sets the stretch
Nclkb_stretch1_n clkb_stretch_drive clkb vss vss nmos_rvt l=20n nfin=8 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; stiff next to the resistor, so the resistor sets the stretch
Rclkb_stretch clkb_stretch_drive clkb_stretch {3.7k*res_scale} ; with the caps sets the stretch; 3.7 kohm balances the ff_hot evaluation phase (77 ps) against the reset phase at ss_hot with doubled wire
Nclkb_stretch_cap_n vss clkb_stretch vss vss nmos_slvt l=20n nfin=4 nf=4 adej={16*aj} asej={16*aj} pdej={16*pj} psej={16*pj} ; stretch load, about 1 fF
Nclkb_stretch_cap_p vdd clkb_stretch vdd vdd pmos_slvt l=20n nfin=4 nf=4 adej={16*aj} asej={16*aj} pdej={16*pj} psej={16*pj} ; stretch load, about 1 fF
Cw_clkb_stretch_drive clkb_stretch_drive vss {0.15f*cap_scale*wire_scale} ; local wire
Nclkb_stretch2_p clkb_late clkb_stretch vdd vdd pmos_rvt l=20n nfin=8 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; matches the sampling-edge inverter
Nclkb_stretch2_n clkb_late clkb_stretch vss vss nmos_rvt l=20n nfin=8 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; matches the sampling-edge inverter
Cw_clkb_stretch clkb_stretch vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_clkb_late clkb_late vss {0.15f*cap_scale*wire_scale} ; local wire

* PHASE SHAPERS
* root_even is high from the rising edge of clk to the stretched rising edge of clkb, and root_odd the same with the phases swapped.
Nshape_even_pa root_even clk_n vdd vdd pmos_rvt l=20n nfin=14 adej={14*aj} asej={14*aj} pdej={14*pj} psej={14*pj} ; 14 fins for the 112-fin trunk input, because the root edge sets the slew of the whole tree; a larger root loads the stretch path and lengthens the stretch
Nshape_even_pb root_even clkb_late vdd vdd pmos_rvt l=20n nfin=14 adej={14*aj} asej={14*aj} pdej={14*pj} psej={14*pj} ; 14 fins for the 112-fin trunk input, because the root edge sets the slew of the whole tree; a larger root loads the stretch path and lengthens the stretch
Nshape_even_na root_even clk_n shape_even_m vss nmos_rvt l=20n nfin=28 adej={28*aj} asej={28*aj} pdej={28*pj} psej={28*pj} ; doubled for the two-high stack
Nshape_even_nb shape_even_m clkb_late vss vss nmos_rvt l=20n nfin=28 adej={28*aj} asej={28*aj} pdej={28*pj} psej={28*pj} ; doubled for the two-high stack
Nshape_odd_pa root_odd clkb_n vdd vdd pmos_rvt l=20n nfin=14 adej={14*aj} asej={14*aj} pdej={14*pj} psej={14*pj} ; 14 fins for the 112-fin trunk input, because the root edge sets the slew of the whole tree; a larger root loads the stretch path and lengthens the stretch
Nshape_odd_pb root_odd clk_late vdd vdd pmos_rvt l=20n nfin=14 adej={14*aj} asej={14*aj} pdej={14*pj} psej={14*pj} ; 14 fins for the 112-fin trunk input, because the root edge sets the slew of the whole tree; a larger root loads the stretch path and lengthens the stretch
Nshape_odd_na root_odd clkb_n shape_odd_m vss nmos_rvt l=20n nfin=28 adej={28*aj} asej={28*aj} pdej={28*pj} psej={28*pj} ; doubled for the two-high stack
Nshape_odd_nb shape_odd_m clk_late vss vss nmos_rvt l=20n nfin=28 adej={28*aj} asej={28*aj} pdej={28*pj} psej={28*pj} ; doubled for the two-high stack
Cw_root_even root_even vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_root_odd root_odd vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_shape_even_m shape_even_m vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_shape_odd_m shape_odd_m vss {0.15f*cap_scale*wire_scale} ; local wire

* EVEN TREE
Ntrunk_even_p trunk_even root_even vdd vdd pmos_rvt l=20n nfin=56 adej={56*aj} asej={56*aj} pdej={56*pj} psej={56*pj} ; four branch inputs (320 fins) and 2 fF. At 24 fins the reset pulse lost 3 ps here at ss_hot with doubled wire
Ntrunk_even_n trunk_even root_even vss vss nmos_rvt l=20n nfin=56 adej={56*aj} asej={56*aj} pdej={56*pj} psej={56*pj} ; four branch inputs (320 fins) and 2 fF. At 24 fins the reset pulse lost 3 ps here at ss_hot with doubled wire
Cw_trunk_even trunk_even vss {2f*cap_scale*wire_scale} ; clock wire
Nbranch_even0_p branch_even0 trunk_even vdd vdd pmos_rvt l=20n nfin=40 adej={40*aj} asej={40*aj} pdej={40*pj} psej={40*pj} ; four lane inverters (192 fins) and 2 fF
Nbranch_even0_n branch_even0 trunk_even vss vss nmos_rvt l=20n nfin=40 adej={40*aj} asej={40*aj} pdej={40*pj} psej={40*pj} ; four lane inverters (192 fins) and 2 fF
Cw_branch_even0 branch_even0 vss {2f*cap_scale*wire_scale} ; clock wire
Nbranch_even1_p branch_even1 trunk_even vdd vdd pmos_rvt l=20n nfin=40 adej={40*aj} asej={40*aj} pdej={40*pj} psej={40*pj} ; four lane inverters (192 fins) and 2 fF
Nbranch_even1_n branch_even1 trunk_even vss vss nmos_rvt l=20n nfin=40 adej={40*aj} asej={40*aj} pdej={40*pj} psej={40*pj} ; four lane inverters (192 fins) and 2 fF
Cw_branch_even1 branch_even1 vss {2f*cap_scale*wire_scale} ; clock wire
Nbranch_even2_p branch_even2 trunk_even vdd vdd pmos_rvt l=20n nfin=40 adej={40*aj} asej={40*aj} pdej={40*pj} psej={40*pj} ; four lane inverters (192 fins) and 2 fF
Nbranch_even2_n branch_even2 trunk_even vss vss nmos_rvt l=20n nfin=40 adej={40*aj} asej={40*aj} pdej={40*pj} psej={40*pj} ; four lane inverters (192 fins) and 2 fF
Cw_branch_even2 branch_even2 vss {2f*cap_scale*wire_scale} ; clock wire
Nbranch_even3_p branch_even3 trunk_even vdd vdd pmos_rvt l=20n nfin=40 adej={40*aj} asej={40*aj} pdej={40*pj} psej={40*pj} ; four lane inverters (192 fins) and 2 fF
Nbranch_even3_n branch_even3 trunk_even vss vss nmos_rvt l=20n nfin=40 adej={40*aj} asej={40*aj} pdej={40*pj} psej={40*pj} ; four lane inverters (192 fins) and 2 fF
Cw_branch_even3 branch_even3 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_even0_p lane_clk0 branch_even0 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_even0_n lane_clk0 branch_even0 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clk0 lane_clk0 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_even1_p lane_clk1 branch_even0 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_even1_n lane_clk1 branch_even0 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clk1 lane_clk1 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_even2_p lane_clk2 branch_even0 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_even2_n lane_clk2 branch_even0 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clk2 lane_clk2 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_even3_p lane_clk3 branch_even0 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_even3_n lane_clk3 branch_even0 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clk3 lane_clk3 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_even4_p lane_clk4 branch_even1 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_even4_n lane_clk4 branch_even1 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clk4 lane_clk4 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_even5_p lane_clk5 branch_even1 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_even5_n lane_clk5 branch_even1 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clk5 lane_clk5 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_even6_p lane_clk6 branch_even1 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_even6_n lane_clk6 branch_even1 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clk6 lane_clk6 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_even7_p lane_clk7 branch_even1 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_even7_n lane_clk7 branch_even1 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clk7 lane_clk7 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_even8_p lane_clk8 branch_even2 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_even8_n lane_clk8 branch_even2 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clk8 lane_clk8 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_even9_p lane_clk9 branch_even2 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_even9_n lane_clk9 branch_even2 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clk9 lane_clk9 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_even10_p lane_clk10 branch_even2 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_even10_n lane_clk10 branch_even2 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clk10 lane_clk10 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_even11_p lane_clk11 branch_even2 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_even11_n lane_clk11 branch_even2 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clk11 lane_clk11 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_even12_p lane_clk12 branch_even3 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_even12_n lane_clk12 branch_even3 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clk12 lane_clk12 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_even13_p lane_clk13 branch_even3 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_even13_n lane_clk13 branch_even3 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clk13 lane_clk13 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_even14_p lane_clk14 branch_even3 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_even14_n lane_clk14 branch_even3 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clk14 lane_clk14 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_even15_p lane_clk15 branch_even3 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_even15_n lane_clk15 branch_even3 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clk15 lane_clk15 vss {2f*cap_scale*wire_scale} ; clock wire

* ODD TREE
Ntrunk_odd_p trunk_odd root_odd vdd vdd pmos_rvt l=20n nfin=56 adej={56*aj} asej={56*aj} pdej={56*pj} psej={56*pj} ; four branch inputs (320 fins) and 2 fF. At 24 fins the reset pulse lost 3 ps here at ss_hot with doubled wire
Ntrunk_odd_n trunk_odd root_odd vss vss nmos_rvt l=20n nfin=56 adej={56*aj} asej={56*aj} pdej={56*pj} psej={56*pj} ; four branch inputs (320 fins) and 2 fF. At 24 fins the reset pulse lost 3 ps here at ss_hot with doubled wire
Cw_trunk_odd trunk_odd vss {2f*cap_scale*wire_scale} ; clock wire
Nbranch_odd0_p branch_odd0 trunk_odd vdd vdd pmos_rvt l=20n nfin=40 adej={40*aj} asej={40*aj} pdej={40*pj} psej={40*pj} ; four lane inverters (192 fins) and 2 fF
Nbranch_odd0_n branch_odd0 trunk_odd vss vss nmos_rvt l=20n nfin=40 adej={40*aj} asej={40*aj} pdej={40*pj} psej={40*pj} ; four lane inverters (192 fins) and 2 fF
Cw_branch_odd0 branch_odd0 vss {2f*cap_scale*wire_scale} ; clock wire
Nbranch_odd1_p branch_odd1 trunk_odd vdd vdd pmos_rvt l=20n nfin=40 adej={40*aj} asej={40*aj} pdej={40*pj} psej={40*pj} ; four lane inverters (192 fins) and 2 fF
Nbranch_odd1_n branch_odd1 trunk_odd vss vss nmos_rvt l=20n nfin=40 adej={40*aj} asej={40*aj} pdej={40*pj} psej={40*pj} ; four lane inverters (192 fins) and 2 fF
Cw_branch_odd1 branch_odd1 vss {2f*cap_scale*wire_scale} ; clock wire
Nbranch_odd2_p branch_odd2 trunk_odd vdd vdd pmos_rvt l=20n nfin=40 adej={40*aj} asej={40*aj} pdej={40*pj} psej={40*pj} ; four lane inverters (192 fins) and 2 fF
Nbranch_odd2_n branch_odd2 trunk_odd vss vss nmos_rvt l=20n nfin=40 adej={40*aj} asej={40*aj} pdej={40*pj} psej={40*pj} ; four lane inverters (192 fins) and 2 fF
Cw_branch_odd2 branch_odd2 vss {2f*cap_scale*wire_scale} ; clock wire
Nbranch_odd3_p branch_odd3 trunk_odd vdd vdd pmos_rvt l=20n nfin=40 adej={40*aj} asej={40*aj} pdej={40*pj} psej={40*pj} ; four lane inverters (192 fins) and 2 fF
Nbranch_odd3_n branch_odd3 trunk_odd vss vss nmos_rvt l=20n nfin=40 adej={40*aj} asej={40*aj} pdej={40*pj} psej={40*pj} ; four lane inverters (192 fins) and 2 fF
Cw_branch_odd3 branch_odd3 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_odd0_p lane_clkb0 branch_odd0 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_odd0_n lane_clkb0 branch_odd0 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clkb0 lane_clkb0 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_odd1_p lane_clkb1 branch_odd0 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_odd1_n lane_clkb1 branch_odd0 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clkb1 lane_clkb1 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_odd2_p lane_clkb2 branch_odd0 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_odd2_n lane_clkb2 branch_odd0 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clkb2 lane_clkb2 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_odd3_p lane_clkb3 branch_odd0 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_odd3_n lane_clkb3 branch_odd0 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clkb3 lane_clkb3 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_odd4_p lane_clkb4 branch_odd1 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_odd4_n lane_clkb4 branch_odd1 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clkb4 lane_clkb4 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_odd5_p lane_clkb5 branch_odd1 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_odd5_n lane_clkb5 branch_odd1 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clkb5 lane_clkb5 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_odd6_p lane_clkb6 branch_odd1 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_odd6_n lane_clkb6 branch_odd1 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clkb6 lane_clkb6 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_odd7_p lane_clkb7 branch_odd1 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_odd7_n lane_clkb7 branch_odd1 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clkb7 lane_clkb7 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_odd8_p lane_clkb8 branch_odd2 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_odd8_n lane_clkb8 branch_odd2 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clkb8 lane_clkb8 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_odd9_p lane_clkb9 branch_odd2 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_odd9_n lane_clkb9 branch_odd2 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clkb9 lane_clkb9 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_odd10_p lane_clkb10 branch_odd2 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_odd10_n lane_clkb10 branch_odd2 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clkb10 lane_clkb10 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_odd11_p lane_clkb11 branch_odd2 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_odd11_n lane_clkb11 branch_odd2 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clkb11 lane_clkb11 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_odd12_p lane_clkb12 branch_odd3 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_odd12_n lane_clkb12 branch_odd3 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clkb12 lane_clkb12 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_odd13_p lane_clkb13 branch_odd3 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_odd13_n lane_clkb13 branch_odd3 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clkb13 lane_clkb13 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_odd14_p lane_clkb14 branch_odd3 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_odd14_n lane_clkb14 branch_odd3 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clkb14 lane_clkb14 vss {2f*cap_scale*wire_scale} ; clock wire
Nlane_odd15_p lane_clkb15 branch_odd3 vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Nlane_odd15_n lane_clkb15 branch_odd3 vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; a lane's 130 clocked fins and 2 fF. At 18 fins the reset phase fell to 34.7 ps at ss_hot with doubled wire
Cw_lane_clkb15 lane_clkb15 vss {2f*cap_scale*wire_scale} ; clock wire

* DIVIDER CLOCK
Ndiv_clk1_p div_clk clk_n vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; 4 fins give the word ring's eight clock gates sharp edges, which its setup needs at ss_hot with doubled wire
Ndiv_clk1_n div_clk clk_n vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; 4 fins give the word ring's eight clock gates sharp edges, which its setup needs at ss_hot with doubled wire
Cw_div_clk div_clk vss {0.15f*cap_scale*wire_scale} ; local wire
* clkb_n carries a copy of the divider clock inverter, so both sampling edges see the same load.
Ndiv_match_p div_match clkb_n vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; matches Ndiv_clk1_p on the other phase
Ndiv_match_n div_match clkb_n vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; matches Ndiv_clk1_n on the other phase
Cw_div_match div_match vss {0.15f*cap_scale*wire_scale} ; local wire

* DIVIDE BY 4 (clk_word)
* Two static flip-flops and an inverter form a Johnson ring. All four states lie on the cycle, so it divides correctly from any start.
Nword_ckn_p word_ckn div_clk vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; inverted clock for eight gates, sized as div_clk so the two overlap little
Nword_ckn_n word_ckn div_clk vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; inverted clock for eight gates, sized as div_clk so the two overlap little
Cw_word_ckn word_ckn vss {0.15f*cap_scale*wire_scale} ; local wire
Nword_ffa_tm_n word_ffa_m1 word_ckn word_d vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; master input, open while the clock is low, 2 fins
Nword_ffa_tm_p word_ffa_m1 div_clk word_d vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; master input, open while the clock is low, 2 fins
Nword_ffa_im_p word_ffa_m2 word_ffa_m1 vdd vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 fins divide at 8 GHz at every corner
Nword_ffa_im_n word_ffa_m2 word_ffa_m1 vss vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 fins divide at 8 GHz at every corner
Nword_ffa_km_p word_ffa_m3 word_ffa_m2 vdd vdd pmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper, one fin so the input gate wins
Nword_ffa_km_n word_ffa_m3 word_ffa_m2 vss vss nmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper, one fin so the input gate wins
Nword_ffa_tk_n word_ffa_m1 div_clk word_ffa_m3 vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; master feedback, closed while the clock is high, 2 fins
Nword_ffa_tk_p word_ffa_m1 word_ckn word_ffa_m3 vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; master feedback, closed while the clock is high, 2 fins
Nword_ffa_ts_n word_ffa_s1 div_clk word_ffa_m2 vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; slave input, open while the clock is high, 2 fins
Nword_ffa_ts_p word_ffa_s1 word_ckn word_ffa_m2 vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; slave input, open while the clock is high, 2 fins
Nword_ffa_is_p word_a word_ffa_s1 vdd vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 fins divide at 8 GHz at every corner
Nword_ffa_is_n word_a word_ffa_s1 vss vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 fins divide at 8 GHz at every corner
Nword_ffa_ks_p word_ffa_s3 word_a vdd vdd pmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper, one fin so the input gate wins
Nword_ffa_ks_n word_ffa_s3 word_a vss vss nmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper, one fin so the input gate wins
Nword_ffa_tl_n word_ffa_s1 word_ckn word_ffa_s3 vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; slave feedback, closed while the clock is low, 2 fins
Nword_ffa_tl_p word_ffa_s1 div_clk word_ffa_s3 vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; slave feedback, closed while the clock is low, 2 fins
Cw_word_ffa_m1 word_ffa_m1 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_word_ffa_m2 word_ffa_m2 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_word_ffa_m3 word_ffa_m3 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_word_ffa_s1 word_ffa_s1 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_word_ffa_s3 word_ffa_s3 vss {0.15f*cap_scale*wire_scale} ; local wire
Nword_ffb_tm_n word_ffb_m1 word_ckn word_a vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; master input, open while the clock is low, 2 fins
Nword_ffb_tm_p word_ffb_m1 div_clk word_a vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; master input, open while the clock is low, 2 fins
Nword_ffb_im_p word_ffb_m2 word_ffb_m1 vdd vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 fins divide at 8 GHz at every corner
Nword_ffb_im_n word_ffb_m2 word_ffb_m1 vss vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 fins divide at 8 GHz at every corner
Nword_ffb_km_p word_ffb_m3 word_ffb_m2 vdd vdd pmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper, one fin so the input gate wins
Nword_ffb_km_n word_ffb_m3 word_ffb_m2 vss vss nmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper, one fin so the input gate wins
Nword_ffb_tk_n word_ffb_m1 div_clk word_ffb_m3 vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; master feedback, closed while the clock is high, 2 fins
Nword_ffb_tk_p word_ffb_m1 word_ckn word_ffb_m3 vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; master feedback, closed while the clock is high, 2 fins
Nword_ffb_ts_n word_ffb_s1 div_clk word_ffb_m2 vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; slave input, open while the clock is high, 2 fins
Nword_ffb_ts_p word_ffb_s1 word_ckn word_ffb_m2 vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; slave input, open while the clock is high, 2 fins
Nword_ffb_is_p word_b word_ffb_s1 vdd vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 fins divide at 8 GHz at every corner
Nword_ffb_is_n word_b word_ffb_s1 vss vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 fins divide at 8 GHz at every corner
Nword_ffb_ks_p word_ffb_s3 word_b vdd vdd pmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper, one fin so the input gate wins
Nword_ffb_ks_n word_ffb_s3 word_b vss vss nmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper, one fin so the input gate wins
Nword_ffb_tl_n word_ffb_s1 word_ckn word_ffb_s3 vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; slave feedback, closed while the clock is low, 2 fins
Nword_ffb_tl_p word_ffb_s1 div_clk word_ffb_s3 vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; slave feedback, closed while the clock is low, 2 fins
Cw_word_ffb_m1 word_ffb_m1 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_word_ffb_m2 word_ffb_m2 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_word_ffb_m3 word_ffb_m3 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_word_ffb_s1 word_ffb_s1 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_word_ffb_s3 word_ffb_s3 vss {0.15f*cap_scale*wire_scale} ; local wire
Nword_loop_p word_d word_b vdd vdd pmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; closes the ring, one flop input of load
Nword_loop_n word_d word_b vss vss nmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; closes the ring, one flop input of load
Cw_word_a word_a vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_word_b word_b vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_word_d word_d vss {0.15f*cap_scale*wire_scale} ; local wire
Nword_buf1_p word_an word_a vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; the ring's only load besides the next flop, drives clk_word's buffer and the core ring's clock
Nword_buf1_n word_an word_a vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; the ring's only load besides the next flop, drives clk_word's buffer and the core ring's clock
Nword_buf2_p clk_word word_an vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; 2 fF of wire and the lanes' word clock gates
Nword_buf2_n clk_word word_an vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; 2 fF of wire and the lanes' word clock gates
Cw_word_an word_an vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_clk_word clk_word vss {2f*cap_scale*wire_scale} ; clock wire

* DIVIDE BY 4 (clk_core)
* Two static flip-flops and an inverter form a Johnson ring. All four states lie on the cycle, so it divides correctly from any start.
* The ring is clocked from word_an through its own inverter, not from word_a, to keep its sixteen clock gate fins off the word ring.
Ncore_ck_p core_ck word_an vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; clock for eight gates and core_ckn, in step with clk_word
Ncore_ck_n core_ck word_an vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; clock for eight gates and core_ckn, in step with clk_word
Cw_core_ck core_ck vss {0.15f*cap_scale*wire_scale} ; local wire
Ncore_ckn_p core_ckn core_ck vdd vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; inverted clock for eight gates
Ncore_ckn_n core_ckn core_ck vss vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; inverted clock for eight gates
Cw_core_ckn core_ckn vss {0.15f*cap_scale*wire_scale} ; local wire
Ncore_ffa_tm_n core_ffa_m1 core_ckn core_d vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; master input, open while the clock is low, 2 fins
Ncore_ffa_tm_p core_ffa_m1 core_ck core_d vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; master input, open while the clock is low, 2 fins
Ncore_ffa_im_p core_ffa_m2 core_ffa_m1 vdd vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 fins divide at 8 GHz at every corner
Ncore_ffa_im_n core_ffa_m2 core_ffa_m1 vss vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 fins divide at 8 GHz at every corner
Ncore_ffa_km_p core_ffa_m3 core_ffa_m2 vdd vdd pmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper, one fin so the input gate wins
Ncore_ffa_km_n core_ffa_m3 core_ffa_m2 vss vss nmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper, one fin so the input gate wins
Ncore_ffa_tk_n core_ffa_m1 core_ck core_ffa_m3 vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; master feedback, closed while the clock is high, 2 fins
Ncore_ffa_tk_p core_ffa_m1 core_ckn core_ffa_m3 vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; master feedback, closed while the clock is high, 2 fins
Ncore_ffa_ts_n core_ffa_s1 core_ck core_ffa_m2 vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; slave input, open while the clock is high, 2 fins
Ncore_ffa_ts_p core_ffa_s1 core_ckn core_ffa_m2 vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; slave input, open while the clock is high, 2 fins
Ncore_ffa_is_p core_a core_ffa_s1 vdd vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 fins divide at 8 GHz at every corner
Ncore_ffa_is_n core_a core_ffa_s1 vss vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 fins divide at 8 GHz at every corner
Ncore_ffa_ks_p core_ffa_s3 core_a vdd vdd pmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper, one fin so the input gate wins
Ncore_ffa_ks_n core_ffa_s3 core_a vss vss nmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper, one fin so the input gate wins
Ncore_ffa_tl_n core_ffa_s1 core_ckn core_ffa_s3 vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; slave feedback, closed while the clock is low, 2 fins
Ncore_ffa_tl_p core_ffa_s1 core_ck core_ffa_s3 vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; slave feedback, closed while the clock is low, 2 fins
Cw_core_ffa_m1 core_ffa_m1 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_core_ffa_m2 core_ffa_m2 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_core_ffa_m3 core_ffa_m3 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_core_ffa_s1 core_ffa_s1 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_core_ffa_s3 core_ffa_s3 vss {0.15f*cap_scale*wire_scale} ; local wire
Ncore_ffb_tm_n core_ffb_m1 core_ckn core_a vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; master input, open while the clock is low, 2 fins
Ncore_ffb_tm_p core_ffb_m1 core_ck core_a vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; master input, open while the clock is low, 2 fins
Ncore_ffb_im_p core_ffb_m2 core_ffb_m1 vdd vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 fins divide at 8 GHz at every corner
Ncore_ffb_im_n core_ffb_m2 core_ffb_m1 vss vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 fins divide at 8 GHz at every corner
Ncore_ffb_km_p core_ffb_m3 core_ffb_m2 vdd vdd pmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper, one fin so the input gate wins
Ncore_ffb_km_n core_ffb_m3 core_ffb_m2 vss vss nmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper, one fin so the input gate wins
Ncore_ffb_tk_n core_ffb_m1 core_ck core_ffb_m3 vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; master feedback, closed while the clock is high, 2 fins
Ncore_ffb_tk_p core_ffb_m1 core_ckn core_ffb_m3 vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; master feedback, closed while the clock is high, 2 fins
Ncore_ffb_ts_n core_ffb_s1 core_ck core_ffb_m2 vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; slave input, open while the clock is high, 2 fins
Ncore_ffb_ts_p core_ffb_s1 core_ckn core_ffb_m2 vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; slave input, open while the clock is high, 2 fins
Ncore_ffb_is_p core_b core_ffb_s1 vdd vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 fins divide at 8 GHz at every corner
Ncore_ffb_is_n core_b core_ffb_s1 vss vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 fins divide at 8 GHz at every corner
Ncore_ffb_ks_p core_ffb_s3 core_b vdd vdd pmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper, one fin so the input gate wins
Ncore_ffb_ks_n core_ffb_s3 core_b vss vss nmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; keeper, one fin so the input gate wins
Ncore_ffb_tl_n core_ffb_s1 core_ckn core_ffb_s3 vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; slave feedback, closed while the clock is low, 2 fins
Ncore_ffb_tl_p core_ffb_s1 core_ck core_ffb_s3 vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; slave feedback, closed while the clock is low, 2 fins
Cw_core_ffb_m1 core_ffb_m1 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_core_ffb_m2 core_ffb_m2 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_core_ffb_m3 core_ffb_m3 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_core_ffb_s1 core_ffb_s1 vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_core_ffb_s3 core_ffb_s3 vss {0.15f*cap_scale*wire_scale} ; local wire
Ncore_loop_p core_d core_b vdd vdd pmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; closes the ring, one flop input of load
Ncore_loop_n core_d core_b vss vss nmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; closes the ring, one flop input of load
Cw_core_a core_a vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_core_b core_b vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_core_d core_d vss {0.15f*cap_scale*wire_scale} ; local wire
Ncore_buf1_p core_an core_a vdd vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; keeps the output load off the ring
Ncore_buf1_n core_an core_a vss vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; keeps the output load off the ring
Ncore_buf2_p clk_core core_an vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; 2 fF of wire and the logic's clock input
Ncore_buf2_n clk_core core_an vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; 2 fF of wire and the logic's clock input
Cw_core_an core_an vss {0.15f*cap_scale*wire_scale} ; local wire
Cw_clk_core clk_core vss {2f*cap_scale*wire_scale} ; clock wire

.ends clock_spine
