.subckt delay_line clk clkb code6 code5 code4 code3 code2 code1 code0 skew3 skew2 skew1 skew0 clk_out clkb_out vdd vss
.param aj=1.24e-15 pj=92e-9

* CODE INVERTERS
* A set bit puts vss on the source and drain of its NMOS caps and vdd on its PMOS caps, which turns both on.
* The PMOS caps hang on the code pins directly, so the pins must be driven from logic, not through a resistor.
Ncode_n6_p code_n6 code6 vdd vdd pmos_rvt l=20n nfin=4 nf=6 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; settles the caps within a clock period of a code change
Ncode_n6_n code_n6 code6 vss vss nmos_rvt l=20n nfin=4 nf=6 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; settles the caps within a clock period of a code change
Ncode_n5_p code_n5 code5 vdd vdd pmos_rvt l=20n nfin=4 nf=3 adej={12*aj} asej={12*aj} pdej={12*pj} psej={12*pj} ; settles the caps within a clock period of a code change
Ncode_n5_n code_n5 code5 vss vss nmos_rvt l=20n nfin=4 nf=3 adej={12*aj} asej={12*aj} pdej={12*pj} psej={12*pj} ; settles the caps within a clock period of a code change
Ncode_n4_p code_n4 code4 vdd vdd pmos_rvt l=20n nfin=3 nf=2 adej={6*aj} asej={6*aj} pdej={6*pj} psej={6*pj} ; settles the caps within a clock period of a code change
Ncode_n4_n code_n4 code4 vss vss nmos_rvt l=20n nfin=3 nf=2 adej={6*aj} asej={6*aj} pdej={6*pj} psej={6*pj} ; settles the caps within a clock period of a code change
Ncode_n3_p code_n3 code3 vdd vdd pmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; settles the caps within a clock period of a code change
Ncode_n3_n code_n3 code3 vss vss nmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; settles the caps within a clock period of a code change
Ncode_n2_p code_n2 code2 vdd vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; settles the caps within a clock period of a code change
Ncode_n2_n code_n2 code2 vss vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; settles the caps within a clock period of a code change
Ncode_n1_p code_n1 code1 vdd vdd pmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; settles the caps within a clock period of a code change
Ncode_n1_n code_n1 code1 vss vss nmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; settles the caps within a clock period of a code change
Ncode_n0_p code_n0 code0 vdd vdd pmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; settles the caps within a clock period of a code change
Ncode_n0_n code_n0 code0 vss vss nmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; settles the caps within a clock period of a code change
Nskew_n3_p skew_n3 skew3 vdd vdd pmos_rvt l=20n nfin=12 adej={12*aj} asej={12*aj} pdej={12*pj} psej={12*pj} ; the skew3 caps draw their channel charge through it on every edge, and 3 fins left the clkb path 0.34 ps fast at skew code 8
Nskew_n3_n skew_n3 skew3 vss vss nmos_rvt l=20n nfin=12 adej={12*aj} asej={12*aj} pdej={12*pj} psej={12*pj} ; the skew3 caps draw their channel charge through it on every edge, and 3 fins left the clkb path 0.34 ps fast at skew code 8
Nskew_n2_p skew_n2 skew2 vdd vdd pmos_rvt l=20n nfin=6 adej={6*aj} asej={6*aj} pdej={6*pj} psej={6*pj} ; stiff for the same reason as Nskew_n3_p
Nskew_n2_n skew_n2 skew2 vss vss nmos_rvt l=20n nfin=6 adej={6*aj} asej={6*aj} pdej={6*pj} psej={6*pj} ; stiff for the same reason as Nskew_n3_n
Nskew_n1_p skew_n1 skew1 vdd vdd pmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; stiff for the same reason as Nskew_n3_p
Nskew_n1_n skew_n1 skew1 vss vss nmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; stiff for the same reason as Nskew_n3_n
Nskew_n0_p skew_n0 skew0 vdd vdd pmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; stiff for the same reason as Nskew_n3_p
Nskew_n0_n skew_n0 skew0 vss vss nmos_rvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; stiff for the same reason as Nskew_n3_n

* LOADED PAIRS
* Every bit sits on both nodes of a pair, one rising and one falling, and each cap is an NMOS and a PMOS, so the clock duty stays put as the code moves.
* Units are fins of each type on each node of a pair (about 0.55 ps at tt). Bits 6, 5 and 4 carry 70, 34 and 17 units, not 64, 32 and 16, because a bit on an early pair
* moves the delay less than the same fins on a late pair. The extra units keep every carry step positive and the range above 62.5 ps at ff_cold.

* CLK PATH
Na1x_p a1x clk vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na1x_n a1x clk vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na1y_p a1y a1x vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na1y_n a1y a1x vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na1r_p a1r a1y vdd vdd pmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Na1r_n a1r a1y vss vss nmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Na2x_p a2x a1r vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na2x_n a2x a1r vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na2y_p a2y a2x vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na2y_n a2y a2x vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na2r_p a2r a2y vdd vdd pmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Na2r_n a2r a2y vss vss nmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Na3x_p a3x a2r vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na3x_n a3x a2r vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na3y_p a3y a3x vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na3y_n a3y a3x vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na3r_p a3r a3y vdd vdd pmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Na3r_n a3r a3y vss vss nmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Na4x_p a4x a3r vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na4x_n a4x a3r vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na4y_p a4y a4x vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na4y_n a4y a4x vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na4r_p a4r a4y vdd vdd pmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Na4r_n a4r a4y vss vss nmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Na5x_p a5x a4r vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na5x_n a5x a4r vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na5y_p a5y a5x vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na5y_n a5y a5x vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na5r_p a5r a5y vdd vdd pmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Na5r_n a5r a5y vss vss nmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Na6x_p a6x a5r vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na6x_n a6x a5r vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na6y_p a6y a6x vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na6y_n a6y a6x vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na6r_p a6r a6y vdd vdd pmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Na6r_n a6r a6y vss vss nmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Na7x_p a7x a6r vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na7x_n a7x a6r vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na7y_p a7y a7x vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na7y_n a7y a7x vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Na7r_p a7r a7y vdd vdd pmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Na7r_n a7r a7y vss vss nmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Naout_p clk_out a7r vdd vdd pmos_rvt l=20n nfin=8 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; sharp edges into the spine, whose stretch depends on them
Naout_n clk_out a7r vss vss nmos_rvt l=20n nfin=8 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; sharp edges into the spine, whose stretch depends on them
Cwa1x a1x vss {0.15f*cap_scale*wire_scale} ; local wire
Cwa1y a1y vss {0.15f*cap_scale*wire_scale} ; local wire
Cwa1r a1r vss {0.15f*cap_scale*wire_scale} ; local wire
Cwa2x a2x vss {0.15f*cap_scale*wire_scale} ; local wire
Cwa2y a2y vss {0.15f*cap_scale*wire_scale} ; local wire
Cwa2r a2r vss {0.15f*cap_scale*wire_scale} ; local wire
Cwa3x a3x vss {0.15f*cap_scale*wire_scale} ; local wire
Cwa3y a3y vss {0.15f*cap_scale*wire_scale} ; local wire
Cwa3r a3r vss {0.15f*cap_scale*wire_scale} ; local wire
Cwa4x a4x vss {0.15f*cap_scale*wire_scale} ; local wire
Cwa4y a4y vss {0.15f*cap_scale*wire_scale} ; local wire
Cwa4r a4r vss {0.15f*cap_scale*wire_scale} ; local wire
Cwa5x a5x vss {0.15f*cap_scale*wire_scale} ; local wire
Cwa5y a5y vss {0.15f*cap_scale*wire_scale} ; local wire
Cwa5r a5r vss {0.15f*cap_scale*wire_scale} ; local wire
Cwa6x a6x vss {0.15f*cap_scale*wire_scale} ; local wire
Cwa6y a6y vss {0.15f*cap_scale*wire_scale} ; local wire
Cwa6r a6r vss {0.15f*cap_scale*wire_scale} ; local wire
Cwa7x a7x vss {0.15f*cap_scale*wire_scale} ; local wire
Cwa7y a7y vss {0.15f*cap_scale*wire_scale} ; local wire
Cwa7r a7r vss {0.15f*cap_scale*wire_scale} ; local wire
Cwaout clk_out vss {2f*cap_scale*wire_scale} ; clock wire
Na1x_code6_n code_n6 a1x code_n6 vss nmos_slvt l=20n nfin=1 nf=23 adej={23*aj} asej={23*aj} pdej={23*pj} psej={23*pj} ; 23 units of code6
Na1x_code6_p code6 a1x code6 vdd pmos_slvt l=20n nfin=1 nf=23 adej={23*aj} asej={23*aj} pdej={23*pj} psej={23*pj} ; 23 units of code6
Na1y_code6_n code_n6 a1y code_n6 vss nmos_slvt l=20n nfin=1 nf=23 adej={23*aj} asej={23*aj} pdej={23*pj} psej={23*pj} ; 23 units of code6
Na1y_code6_p code6 a1y code6 vdd pmos_slvt l=20n nfin=1 nf=23 adej={23*aj} asej={23*aj} pdej={23*pj} psej={23*pj} ; 23 units of code6
Na2x_code6_n code_n6 a2x code_n6 vss nmos_slvt l=20n nfin=4 nf=6 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; 24 units of code6
Na2x_code6_p code6 a2x code6 vdd pmos_slvt l=20n nfin=4 nf=6 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; 24 units of code6
Na2y_code6_n code_n6 a2y code_n6 vss nmos_slvt l=20n nfin=4 nf=6 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; 24 units of code6
Na2y_code6_p code6 a2y code6 vdd pmos_slvt l=20n nfin=4 nf=6 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; 24 units of code6
Na3x_code6_n code_n6 a3x code_n6 vss nmos_slvt l=20n nfin=1 nf=23 adej={23*aj} asej={23*aj} pdej={23*pj} psej={23*pj} ; 23 units of code6
Na3x_code6_p code6 a3x code6 vdd pmos_slvt l=20n nfin=1 nf=23 adej={23*aj} asej={23*aj} pdej={23*pj} psej={23*pj} ; 23 units of code6
Na3y_code6_n code_n6 a3y code_n6 vss nmos_slvt l=20n nfin=1 nf=23 adej={23*aj} asej={23*aj} pdej={23*pj} psej={23*pj} ; 23 units of code6
Na3y_code6_p code6 a3y code6 vdd pmos_slvt l=20n nfin=1 nf=23 adej={23*aj} asej={23*aj} pdej={23*pj} psej={23*pj} ; 23 units of code6
Na4x_code5_n code_n5 a4x code_n5 vss nmos_slvt l=20n nfin=2 nf=11 adej={22*aj} asej={22*aj} pdej={22*pj} psej={22*pj} ; 22 units of code5
Na4x_code5_p code5 a4x code5 vdd pmos_slvt l=20n nfin=2 nf=11 adej={22*aj} asej={22*aj} pdej={22*pj} psej={22*pj} ; 22 units of code5
Na4y_code5_n code_n5 a4y code_n5 vss nmos_slvt l=20n nfin=2 nf=11 adej={22*aj} asej={22*aj} pdej={22*pj} psej={22*pj} ; 22 units of code5
Na4y_code5_p code5 a4y code5 vdd pmos_slvt l=20n nfin=2 nf=11 adej={22*aj} asej={22*aj} pdej={22*pj} psej={22*pj} ; 22 units of code5
Na5x_code5_n code_n5 a5x code_n5 vss nmos_slvt l=20n nfin=4 nf=3 adej={12*aj} asej={12*aj} pdej={12*pj} psej={12*pj} ; 12 units of code5
Na5x_code5_p code5 a5x code5 vdd pmos_slvt l=20n nfin=4 nf=3 adej={12*aj} asej={12*aj} pdej={12*pj} psej={12*pj} ; 12 units of code5
Na5y_code5_n code_n5 a5y code_n5 vss nmos_slvt l=20n nfin=4 nf=3 adej={12*aj} asej={12*aj} pdej={12*pj} psej={12*pj} ; 12 units of code5
Na5y_code5_p code5 a5y code5 vdd pmos_slvt l=20n nfin=4 nf=3 adej={12*aj} asej={12*aj} pdej={12*pj} psej={12*pj} ; 12 units of code5
Na5x_code3_n code_n3 a5x code_n3 vss nmos_slvt l=20n nfin=4 nf=2 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; 8 units of code3
Na5x_code3_p code3 a5x code3 vdd pmos_slvt l=20n nfin=4 nf=2 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; 8 units of code3
Na5y_code3_n code_n3 a5y code_n3 vss nmos_slvt l=20n nfin=4 nf=2 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; 8 units of code3
Na5y_code3_p code3 a5y code3 vdd pmos_slvt l=20n nfin=4 nf=2 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; 8 units of code3
Na5x_code1_n code_n1 a5x code_n1 vss nmos_slvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 units of code1
Na5x_code1_p code1 a5x code1 vdd pmos_slvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 units of code1
Na5y_code1_n code_n1 a5y code_n1 vss nmos_slvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 units of code1
Na5y_code1_p code1 a5y code1 vdd pmos_slvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 units of code1
Na6x_code4_n code_n4 a6x code_n4 vss nmos_slvt l=20n nfin=1 nf=17 adej={17*aj} asej={17*aj} pdej={17*pj} psej={17*pj} ; 17 units of code4
Na6x_code4_p code4 a6x code4 vdd pmos_slvt l=20n nfin=1 nf=17 adej={17*aj} asej={17*aj} pdej={17*pj} psej={17*pj} ; 17 units of code4
Na6y_code4_n code_n4 a6y code_n4 vss nmos_slvt l=20n nfin=1 nf=17 adej={17*aj} asej={17*aj} pdej={17*pj} psej={17*pj} ; 17 units of code4
Na6y_code4_p code4 a6y code4 vdd pmos_slvt l=20n nfin=1 nf=17 adej={17*aj} asej={17*aj} pdej={17*pj} psej={17*pj} ; 17 units of code4
Na6x_code2_n code_n2 a6x code_n2 vss nmos_slvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; 4 units of code2
Na6x_code2_p code2 a6x code2 vdd pmos_slvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; 4 units of code2
Na6y_code2_n code_n2 a6y code_n2 vss nmos_slvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; 4 units of code2
Na6y_code2_p code2 a6y code2 vdd pmos_slvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; 4 units of code2
Na6x_code0_n code_n0 a6x code_n0 vss nmos_slvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 units of code0
Na6x_code0_p code0 a6x code0 vdd pmos_slvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 units of code0
Na6y_code0_n code_n0 a6y code_n0 vss nmos_slvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 units of code0
Na6y_code0_p code0 a6y code0 vdd pmos_slvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 units of code0
* The clk path carries the skew caps fixed at code 8, so skew code 8 leaves the two paths equal.
Na7x_skew_on_n vss a7x vss vss nmos_slvt l=20n nfin=4 nf=3 adej={12*aj} asej={12*aj} pdej={12*pj} psej={12*pj} ; skew3 set
Na7x_skew_on_p vdd a7x vdd vdd pmos_slvt l=20n nfin=4 nf=3 adej={12*aj} asej={12*aj} pdej={12*pj} psej={12*pj} ; skew3 set
Na7x_skew_off_n vdd a7x vdd vss nmos_slvt l=20n nfin=2 nf=5 adej={10*aj} asej={10*aj} pdej={10*pj} psej={10*pj} ; skew2 to skew0 clear
Na7x_skew_off_p vss a7x vss vdd pmos_slvt l=20n nfin=2 nf=5 adej={10*aj} asej={10*aj} pdej={10*pj} psej={10*pj} ; skew2 to skew0 clear
Na7y_skew_on_n vss a7y vss vss nmos_slvt l=20n nfin=4 nf=3 adej={12*aj} asej={12*aj} pdej={12*pj} psej={12*pj} ; skew3 set
Na7y_skew_on_p vdd a7y vdd vdd pmos_slvt l=20n nfin=4 nf=3 adej={12*aj} asej={12*aj} pdej={12*pj} psej={12*pj} ; skew3 set
Na7y_skew_off_n vdd a7y vdd vss nmos_slvt l=20n nfin=1 nf=11 adej={11*aj} asej={11*aj} pdej={11*pj} psej={11*pj} ; skew2 to skew0 clear
Na7y_skew_off_p vss a7y vss vdd pmos_slvt l=20n nfin=1 nf=11 adej={11*aj} asej={11*aj} pdej={11*pj} psej={11*pj} ; skew2 to skew0 clear

* CLKB PATH
Nb1x_p b1x clkb vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb1x_n b1x clkb vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb1y_p b1y b1x vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb1y_n b1y b1x vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb1r_p b1r b1y vdd vdd pmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Nb1r_n b1r b1y vss vss nmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Nb2x_p b2x b1r vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb2x_n b2x b1r vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb2y_p b2y b2x vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb2y_n b2y b2x vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb2r_p b2r b2y vdd vdd pmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Nb2r_n b2r b2y vss vss nmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Nb3x_p b3x b2r vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb3x_n b3x b2r vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb3y_p b3y b3x vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb3y_n b3y b3x vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb3r_p b3r b3y vdd vdd pmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Nb3r_n b3r b3y vss vss nmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Nb4x_p b4x b3r vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb4x_n b4x b3r vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb4y_p b4y b4x vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb4y_n b4y b4x vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb4r_p b4r b4y vdd vdd pmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Nb4r_n b4r b4y vss vss nmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Nb5x_p b5x b4r vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb5x_n b5x b4r vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb5y_p b5y b5x vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb5y_n b5y b5x vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb5r_p b5r b5y vdd vdd pmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Nb5r_n b5r b5y vss vss nmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Nb6x_p b6x b5r vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb6x_n b6x b5r vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb6y_p b6y b6x vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb6y_n b6y b6x vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb6r_p b6r b6y vdd vdd pmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Nb6r_n b6r b6y vss vss nmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Nb7x_p b7x b6r vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb7x_n b7x b6r vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb7y_p b7y b7x vdd vdd pmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb7y_n b7y b7x vss vss nmos_rvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; one fin of cap a node moves the delay about 0.27 ps, and 24 fins still swing fully at ss
Nb7r_p b7r b7y vdd vdd pmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Nb7r_n b7r b7y vss vss nmos_rvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; restores the edge before the next pair
Nbout_p clkb_out b7r vdd vdd pmos_rvt l=20n nfin=8 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; sharp edges into the spine, whose stretch depends on them
Nbout_n clkb_out b7r vss vss nmos_rvt l=20n nfin=8 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; sharp edges into the spine, whose stretch depends on them
Cwb1x b1x vss {0.15f*cap_scale*wire_scale} ; local wire
Cwb1y b1y vss {0.15f*cap_scale*wire_scale} ; local wire
Cwb1r b1r vss {0.15f*cap_scale*wire_scale} ; local wire
Cwb2x b2x vss {0.15f*cap_scale*wire_scale} ; local wire
Cwb2y b2y vss {0.15f*cap_scale*wire_scale} ; local wire
Cwb2r b2r vss {0.15f*cap_scale*wire_scale} ; local wire
Cwb3x b3x vss {0.15f*cap_scale*wire_scale} ; local wire
Cwb3y b3y vss {0.15f*cap_scale*wire_scale} ; local wire
Cwb3r b3r vss {0.15f*cap_scale*wire_scale} ; local wire
Cwb4x b4x vss {0.15f*cap_scale*wire_scale} ; local wire
Cwb4y b4y vss {0.15f*cap_scale*wire_scale} ; local wire
Cwb4r b4r vss {0.15f*cap_scale*wire_scale} ; local wire
Cwb5x b5x vss {0.15f*cap_scale*wire_scale} ; local wire
Cwb5y b5y vss {0.15f*cap_scale*wire_scale} ; local wire
Cwb5r b5r vss {0.15f*cap_scale*wire_scale} ; local wire
Cwb6x b6x vss {0.15f*cap_scale*wire_scale} ; local wire
Cwb6y b6y vss {0.15f*cap_scale*wire_scale} ; local wire
Cwb6r b6r vss {0.15f*cap_scale*wire_scale} ; local wire
Cwb7x b7x vss {0.15f*cap_scale*wire_scale} ; local wire
Cwb7y b7y vss {0.15f*cap_scale*wire_scale} ; local wire
Cwb7r b7r vss {0.15f*cap_scale*wire_scale} ; local wire
Cwbout clkb_out vss {2f*cap_scale*wire_scale} ; clock wire
Nb1x_code6_n code_n6 b1x code_n6 vss nmos_slvt l=20n nfin=1 nf=23 adej={23*aj} asej={23*aj} pdej={23*pj} psej={23*pj} ; 23 units of code6
Nb1x_code6_p code6 b1x code6 vdd pmos_slvt l=20n nfin=1 nf=23 adej={23*aj} asej={23*aj} pdej={23*pj} psej={23*pj} ; 23 units of code6
Nb1y_code6_n code_n6 b1y code_n6 vss nmos_slvt l=20n nfin=1 nf=23 adej={23*aj} asej={23*aj} pdej={23*pj} psej={23*pj} ; 23 units of code6
Nb1y_code6_p code6 b1y code6 vdd pmos_slvt l=20n nfin=1 nf=23 adej={23*aj} asej={23*aj} pdej={23*pj} psej={23*pj} ; 23 units of code6
Nb2x_code6_n code_n6 b2x code_n6 vss nmos_slvt l=20n nfin=4 nf=6 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; 24 units of code6
Nb2x_code6_p code6 b2x code6 vdd pmos_slvt l=20n nfin=4 nf=6 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; 24 units of code6
Nb2y_code6_n code_n6 b2y code_n6 vss nmos_slvt l=20n nfin=4 nf=6 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; 24 units of code6
Nb2y_code6_p code6 b2y code6 vdd pmos_slvt l=20n nfin=4 nf=6 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; 24 units of code6
Nb3x_code6_n code_n6 b3x code_n6 vss nmos_slvt l=20n nfin=1 nf=23 adej={23*aj} asej={23*aj} pdej={23*pj} psej={23*pj} ; 23 units of code6
Nb3x_code6_p code6 b3x code6 vdd pmos_slvt l=20n nfin=1 nf=23 adej={23*aj} asej={23*aj} pdej={23*pj} psej={23*pj} ; 23 units of code6
Nb3y_code6_n code_n6 b3y code_n6 vss nmos_slvt l=20n nfin=1 nf=23 adej={23*aj} asej={23*aj} pdej={23*pj} psej={23*pj} ; 23 units of code6
Nb3y_code6_p code6 b3y code6 vdd pmos_slvt l=20n nfin=1 nf=23 adej={23*aj} asej={23*aj} pdej={23*pj} psej={23*pj} ; 23 units of code6
Nb4x_code5_n code_n5 b4x code_n5 vss nmos_slvt l=20n nfin=2 nf=11 adej={22*aj} asej={22*aj} pdej={22*pj} psej={22*pj} ; 22 units of code5
Nb4x_code5_p code5 b4x code5 vdd pmos_slvt l=20n nfin=2 nf=11 adej={22*aj} asej={22*aj} pdej={22*pj} psej={22*pj} ; 22 units of code5
Nb4y_code5_n code_n5 b4y code_n5 vss nmos_slvt l=20n nfin=2 nf=11 adej={22*aj} asej={22*aj} pdej={22*pj} psej={22*pj} ; 22 units of code5
Nb4y_code5_p code5 b4y code5 vdd pmos_slvt l=20n nfin=2 nf=11 adej={22*aj} asej={22*aj} pdej={22*pj} psej={22*pj} ; 22 units of code5
Nb5x_code5_n code_n5 b5x code_n5 vss nmos_slvt l=20n nfin=4 nf=3 adej={12*aj} asej={12*aj} pdej={12*pj} psej={12*pj} ; 12 units of code5
Nb5x_code5_p code5 b5x code5 vdd pmos_slvt l=20n nfin=4 nf=3 adej={12*aj} asej={12*aj} pdej={12*pj} psej={12*pj} ; 12 units of code5
Nb5y_code5_n code_n5 b5y code_n5 vss nmos_slvt l=20n nfin=4 nf=3 adej={12*aj} asej={12*aj} pdej={12*pj} psej={12*pj} ; 12 units of code5
Nb5y_code5_p code5 b5y code5 vdd pmos_slvt l=20n nfin=4 nf=3 adej={12*aj} asej={12*aj} pdej={12*pj} psej={12*pj} ; 12 units of code5
Nb5x_code3_n code_n3 b5x code_n3 vss nmos_slvt l=20n nfin=4 nf=2 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; 8 units of code3
Nb5x_code3_p code3 b5x code3 vdd pmos_slvt l=20n nfin=4 nf=2 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; 8 units of code3
Nb5y_code3_n code_n3 b5y code_n3 vss nmos_slvt l=20n nfin=4 nf=2 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; 8 units of code3
Nb5y_code3_p code3 b5y code3 vdd pmos_slvt l=20n nfin=4 nf=2 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; 8 units of code3
Nb5x_code1_n code_n1 b5x code_n1 vss nmos_slvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 units of code1
Nb5x_code1_p code1 b5x code1 vdd pmos_slvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 units of code1
Nb5y_code1_n code_n1 b5y code_n1 vss nmos_slvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 units of code1
Nb5y_code1_p code1 b5y code1 vdd pmos_slvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 units of code1
Nb6x_code4_n code_n4 b6x code_n4 vss nmos_slvt l=20n nfin=1 nf=17 adej={17*aj} asej={17*aj} pdej={17*pj} psej={17*pj} ; 17 units of code4
Nb6x_code4_p code4 b6x code4 vdd pmos_slvt l=20n nfin=1 nf=17 adej={17*aj} asej={17*aj} pdej={17*pj} psej={17*pj} ; 17 units of code4
Nb6y_code4_n code_n4 b6y code_n4 vss nmos_slvt l=20n nfin=1 nf=17 adej={17*aj} asej={17*aj} pdej={17*pj} psej={17*pj} ; 17 units of code4
Nb6y_code4_p code4 b6y code4 vdd pmos_slvt l=20n nfin=1 nf=17 adej={17*aj} asej={17*aj} pdej={17*pj} psej={17*pj} ; 17 units of code4
Nb6x_code2_n code_n2 b6x code_n2 vss nmos_slvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; 4 units of code2
Nb6x_code2_p code2 b6x code2 vdd pmos_slvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; 4 units of code2
Nb6y_code2_n code_n2 b6y code_n2 vss nmos_slvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; 4 units of code2
Nb6y_code2_p code2 b6y code2 vdd pmos_slvt l=20n nfin=4 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; 4 units of code2
Nb6x_code0_n code_n0 b6x code_n0 vss nmos_slvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 units of code0
Nb6x_code0_p code0 b6x code0 vdd pmos_slvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 units of code0
Nb6y_code0_n code_n0 b6y code_n0 vss nmos_slvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 units of code0
Nb6y_code0_p code0 b6y code0 vdd pmos_slvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 units of code0
* Skew code 8 is the middle, each step about 0.8 ps.
Nb7x_skew3_n skew_n3 b7x skew_n3 vss nmos_slvt l=20n nfin=4 nf=3 adej={12*aj} asej={12*aj} pdej={12*pj} psej={12*pj} ; skew3 weight
Nb7x_skew3_p skew3 b7x skew3 vdd pmos_slvt l=20n nfin=4 nf=3 adej={12*aj} asej={12*aj} pdej={12*pj} psej={12*pj} ; skew3 weight
Nb7y_skew3_n skew_n3 b7y skew_n3 vss nmos_slvt l=20n nfin=4 nf=3 adej={12*aj} asej={12*aj} pdej={12*pj} psej={12*pj} ; skew3 weight
Nb7y_skew3_p skew3 b7y skew3 vdd pmos_slvt l=20n nfin=4 nf=3 adej={12*aj} asej={12*aj} pdej={12*pj} psej={12*pj} ; skew3 weight
Nb7x_skew2_n skew_n2 b7x skew_n2 vss nmos_slvt l=20n nfin=3 nf=2 adej={6*aj} asej={6*aj} pdej={6*pj} psej={6*pj} ; skew2 weight
Nb7x_skew2_p skew2 b7x skew2 vdd pmos_slvt l=20n nfin=3 nf=2 adej={6*aj} asej={6*aj} pdej={6*pj} psej={6*pj} ; skew2 weight
Nb7y_skew2_n skew_n2 b7y skew_n2 vss nmos_slvt l=20n nfin=3 nf=2 adej={6*aj} asej={6*aj} pdej={6*pj} psej={6*pj} ; skew2 weight
Nb7y_skew2_p skew2 b7y skew2 vdd pmos_slvt l=20n nfin=3 nf=2 adej={6*aj} asej={6*aj} pdej={6*pj} psej={6*pj} ; skew2 weight
Nb7x_skew1_n skew_n1 b7x skew_n1 vss nmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; skew1 weight
Nb7x_skew1_p skew1 b7x skew1 vdd pmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; skew1 weight
Nb7y_skew1_n skew_n1 b7y skew_n1 vss nmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; skew1 weight
Nb7y_skew1_p skew1 b7y skew1 vdd pmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; skew1 weight
Nb7x_skew0_n skew_n0 b7x skew_n0 vss nmos_slvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; skew0 weight
Nb7x_skew0_p skew0 b7x skew0 vdd pmos_slvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; skew0 weight
Nb7y_skew0_n skew_n0 b7y skew_n0 vss nmos_slvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; skew0 weight
Nb7y_skew0_p skew0 b7y skew0 vdd pmos_slvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; skew0 weight

.ends delay_line
