.subckt decision_latch d clk q qb vdd vss
.param aj=1.24e-15 pj=92e-9

* LOCAL CLOCK
Npc clk_b clk vdd vdd pmos_lvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 fins drive 4 fins of pass gate and keeper
Nnc clk_b clk vss vss nmos_lvt l=20n nfin=2 adej={2*aj} asej={2*aj} pdej={2*pj} psej={2*pj} ; 2 fins drive 4 fins of pass gate and keeper

* PASS GATE
Nnt store clk d vss nmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; 3 fins, one stage less in the loop than a clocked inverter
Npt store clk_b d vdd pmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; 3 fins, one stage less in the loop than a clocked inverter

* OUTPUT
Npi store_b store vdd vdd pmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; 3 fins, light load on the storage node
Nni store_b store vss vss nmos_slvt l=20n nfin=3 adej={3*aj} asej={3*aj} pdej={3*pj} psej={3*pj} ; 3 fins, light load on the storage node
Npq q store_b vdd vdd pmos_slvt l=20n nfin=6 adej={6*aj} asej={6*aj} pdej={6*pj} psej={6*pj} ; 6 fins drive the other select, the demux and wire
Nnq q store_b vss vss nmos_slvt l=20n nfin=6 adej={6*aj} asej={6*aj} pdej={6*pj} psej={6*pj} ; 6 fins drive the other select, the demux and wire

* KEEPER
Npk1 keep_up store_b vdd vdd pmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, weak, holds the storage node while opaque
Npk2 store clk keep_up vdd pmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, off while transparent
Nnk2 store clk_b keep_down vss nmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, off while transparent
Nnk1 keep_down store_b vss vss nmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, weak, holds the storage node while opaque

* COMPLEMENT
Npb qb q vdd vdd pmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, unused in the lane, light load on q
Nnb qb q vss vss nmos_rvt l=20n nfin=1 adej={1*aj} asej={1*aj} pdej={1*pj} psej={1*pj} ; 1 fin, unused in the lane, light load on q

* WIRE LOADS
Cw_clk_b clk_b vss {0.15f*cap_scale*wire_scale}
Cw_store store vss {0.15f*cap_scale*wire_scale}
Cw_store_b store_b vss {0.15f*cap_scale*wire_scale}
Cw_keep_up keep_up vss {0.15f*cap_scale*wire_scale}
Cw_keep_down keep_down vss {0.15f*cap_scale*wire_scale}
.ends decision_latch
