.subckt slicer in ref clk trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss
.param aj=1.24e-15 pj=92e-9

* TAIL AND INPUT PAIR
Ntail tail clk vdd vdd pmos_slvt l=20n nfin=4 nf=8 adej={32*aj} asej={32*aj} pdej={32*pj} psej={32*pj} ; twice the pair, so the tail drops under 50 mV and the pair keeps its overdrive at ref 0.27 V
Nin xa in tail vdd pmos_slvt l=20n nfin=4 nf=4 adej={16*aj} asej={16*aj} pdej={16*pj} psej={16*pj} ; slvt for overdrive up to 0.30 V input, 16 fins set gm against the trim load on xa
Nref xb ref tail vdd pmos_slvt l=20n nfin=4 nf=4 adej={16*aj} asej={16*aj} pdej={16*pj} psej={16*pj} ; matches Nin

* REGENERATION
Ncross_pa outn outp xa vdd pmos_slvt l=20n nfin=2 nf=2 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; slvt hands over from xa early, a quarter of the pair
Ncross_pb outp outn xb vdd pmos_slvt l=20n nfin=2 nf=2 adej={4*aj} asej={4*aj} pdej={4*pj} psej={4*pj} ; matches Ncross_pa
Ncross_na outn outp vss vss nmos_slvt l=20n nfin=2 nf=1 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; pulls the losing output down, kept small for output load
Ncross_nb outp outn vss vss nmos_slvt l=20n nfin=2 nf=1 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; matches Ncross_na

* RESET WHILE CLK IS HIGH
Nreset_xa xa clk vss vss nmos_slvt l=20n nfin=4 nf=2 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; empties xa and the trim capacitors within a 35 ps high phase at ss, the shortest that reset_phase allows
Nreset_xb xb clk vss vss nmos_slvt l=20n nfin=4 nf=2 adej={8*aj} asej={8*aj} pdej={8*pj} psej={8*pj} ; matches Nreset_xa
Nreset_outn outn clk vss vss nmos_slvt l=20n nfin=2 nf=3 adej={6*aj} asej={6*aj} pdej={6*pj} psej={6*pj} ; clears outn and the latch input within a 35 ps high phase at ss with doubled wire, slvt so no residue carries a decision into the next; 2 x 2 fins left 4.2 mV of hysteresis there
Nreset_outp outp clk vss vss nmos_slvt l=20n nfin=2 nf=3 adej={6*aj} asej={6*aj} pdej={6*pj} psej={6*pj} ; matches Nreset_outn

* TRIM DECODE
Nsign_p sign_b trim5 vdd vdd pmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, minimum size
Nsign_n sign_b trim5 vss vss nmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, minimum size
Npass_a4n en_a4 trim5 trim4 vss nmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, drives one switch gate
Npass_a4p en_a4 sign_b trim4 vdd pmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, full high level on the switch gate
Nclear_a4 en_a4 sign_b vss vss nmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, holds the unused side off
Npass_b4n en_b4 sign_b trim4 vss nmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, drives one switch gate
Npass_b4p en_b4 trim5 trim4 vdd pmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, full high level on the switch gate
Nclear_b4 en_b4 trim5 vss vss nmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, holds the unused side off
Npass_a3n en_a3 trim5 trim3 vss nmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, drives one switch gate
Npass_a3p en_a3 sign_b trim3 vdd pmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, full high level on the switch gate
Nclear_a3 en_a3 sign_b vss vss nmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, holds the unused side off
Npass_b3n en_b3 sign_b trim3 vss nmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, drives one switch gate
Npass_b3p en_b3 trim5 trim3 vdd pmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, full high level on the switch gate
Nclear_b3 en_b3 trim5 vss vss nmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, holds the unused side off
Npass_a2n en_a2 trim5 trim2 vss nmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, drives one switch gate
Npass_a2p en_a2 sign_b trim2 vdd pmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, full high level on the switch gate
Nclear_a2 en_a2 sign_b vss vss nmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, holds the unused side off
Npass_b2n en_b2 sign_b trim2 vss nmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, drives one switch gate
Npass_b2p en_b2 trim5 trim2 vdd pmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, full high level on the switch gate
Nclear_b2 en_b2 trim5 vss vss nmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, holds the unused side off
Npass_a1n en_a1 trim5 trim1 vss nmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, drives one switch gate
Npass_a1p en_a1 sign_b trim1 vdd pmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, full high level on the switch gate
Nclear_a1 en_a1 sign_b vss vss nmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, holds the unused side off
Npass_b1n en_b1 sign_b trim1 vss nmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, drives one switch gate
Npass_b1p en_b1 trim5 trim1 vdd pmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, full high level on the switch gate
Nclear_b1 en_b1 trim5 vss vss nmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, holds the unused side off
Npass_a0n en_a0 trim5 trim0 vss nmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, drives one switch gate
Npass_a0p en_a0 sign_b trim0 vdd pmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, full high level on the switch gate
Nclear_a0 en_a0 sign_b vss vss nmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, holds the unused side off
Npass_b0n en_b0 sign_b trim0 vss nmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, drives one switch gate
Npass_b0p en_b0 trim5 trim0 vdd pmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, full high level on the switch gate
Nclear_b0 en_b0 trim5 vss vss nmos_rvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; static, holds the unused side off

* TRIM CAPACITORS
Ctrim_a4 xa bottom_a4 {1.28f*cap_scale} ; MSB, set above 16 LSB against the compression at high codes
Nswitch_a4 bottom_a4 en_a4 vss vss nmos_slvt l=20n nfin=6 nf=1 adej={6*aj} asej={6*aj} pdej={6*pj} psej={6*pj} ; 2 ps with its capacitor at ss, short against the integration time
Ctrim_a3 xa bottom_a3 {0.68f*cap_scale} ; 8 LSB after the series bottom-plate parasitic
Nswitch_a3 bottom_a3 en_a3 vss vss nmos_slvt l=20n nfin=3 nf=1 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; 2 ps with its capacitor at ss
Ctrim_a2 xa bottom_a2 {0.429f*cap_scale} ; 4 LSB after the series bottom-plate parasitic
Nswitch_a2 bottom_a2 en_a2 vss vss nmos_slvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; minimum size, 1.5 ps with its capacitor
Ctrim_a1 xa bottom_a1 {0.236f*cap_scale} ; 2 LSB after the series bottom-plate parasitic
Nswitch_a1 bottom_a1 en_a1 vss vss nmos_slvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; minimum size
Ctrim_a0 xa bottom_a0 {0.148f*cap_scale} ; LSB, about 2 mV at tt and ref 0.15 V
Nswitch_a0 bottom_a0 en_a0 vss vss nmos_slvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; minimum size
Ctrim_b4 xb bottom_b4 {1.28f*cap_scale} ; matches Ctrim_a4
Nswitch_b4 bottom_b4 en_b4 vss vss nmos_slvt l=20n nfin=6 nf=1 adej={6*aj} asej={6*aj} pdej={6*pj} psej={6*pj} ; 2 ps with its capacitor at ss, short against the integration time
Ctrim_b3 xb bottom_b3 {0.68f*cap_scale} ; matches Ctrim_a3
Nswitch_b3 bottom_b3 en_b3 vss vss nmos_slvt l=20n nfin=3 nf=1 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; 2 ps with its capacitor at ss
Ctrim_b2 xb bottom_b2 {0.429f*cap_scale} ; matches Ctrim_a2
Nswitch_b2 bottom_b2 en_b2 vss vss nmos_slvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; minimum size, 1.5 ps with its capacitor
Ctrim_b1 xb bottom_b1 {0.236f*cap_scale} ; matches Ctrim_a1
Nswitch_b1 bottom_b1 en_b1 vss vss nmos_slvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; minimum size
Ctrim_b0 xb bottom_b0 {0.148f*cap_scale} ; matches Ctrim_a0
Nswitch_b0 bottom_b0 en_b0 vss vss nmos_slvt l=20n nfin=1 nf=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; minimum size

* WIRE LOADS
Cw_tail tail vss {0.15f*cap_scale*wire_scale}
Cw_xa xa vss {0.15f*cap_scale*wire_scale}
Cw_xb xb vss {0.15f*cap_scale*wire_scale}
Cw_sign_b sign_b vss {0.15f*cap_scale*wire_scale}
Cw_en_a4 en_a4 vss {0.15f*cap_scale*wire_scale}
Cw_en_a3 en_a3 vss {0.15f*cap_scale*wire_scale}
Cw_en_a2 en_a2 vss {0.15f*cap_scale*wire_scale}
Cw_en_a1 en_a1 vss {0.15f*cap_scale*wire_scale}
Cw_en_a0 en_a0 vss {0.15f*cap_scale*wire_scale}
Cw_en_b4 en_b4 vss {0.15f*cap_scale*wire_scale}
Cw_en_b3 en_b3 vss {0.15f*cap_scale*wire_scale}
Cw_en_b2 en_b2 vss {0.15f*cap_scale*wire_scale}
Cw_en_b1 en_b1 vss {0.15f*cap_scale*wire_scale}
Cw_en_b0 en_b0 vss {0.15f*cap_scale*wire_scale}
Cw_bottom_a4 bottom_a4 vss {0.15f*cap_scale*wire_scale}
Cw_bottom_a3 bottom_a3 vss {0.15f*cap_scale*wire_scale}
Cw_bottom_a2 bottom_a2 vss {0.15f*cap_scale*wire_scale}
Cw_bottom_a1 bottom_a1 vss {0.15f*cap_scale*wire_scale}
Cw_bottom_a0 bottom_a0 vss {0.15f*cap_scale*wire_scale}
Cw_bottom_b4 bottom_b4 vss {0.15f*cap_scale*wire_scale}
Cw_bottom_b3 bottom_b3 vss {0.15f*cap_scale*wire_scale}
Cw_bottom_b2 bottom_b2 vss {0.15f*cap_scale*wire_scale}
Cw_bottom_b1 bottom_b1 vss {0.15f*cap_scale*wire_scale}
Cw_bottom_b0 bottom_b0 vss {0.15f*cap_scale*wire_scale}
.ends slicer
