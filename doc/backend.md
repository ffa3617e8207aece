# DFE back end

Each half of the lane ends in three cells: a 2:1 select that applies the DFE decision, a decision latch that holds it for the other half, and a 1:4 demux that hands four bits to the logic on the word clock. The select and the latch close the one-tap loop between the halves, so they are built for delay. The demux has 125 ps a stage and is built for device count.

## Cells

| Cell | Ports | Function | Devices |
|---|---|---|---|
| dfe_select | d_high d_low sel force force_value out vdd vss | out = d_high when sel = 1, d_low when sel = 0. With force = 1, out = d_high when force_value = 1, d_low otherwise. Non-inverting | 28 |
| decision_latch | d clk q qb vdd vss | transparent while clk is high, opaque while it is low. q = d, qb = not q | 14 |
| demux | d clk clk_word q3 q2 q1 q0 vdd vss | shifts d on the falling edge of clk (phi), loads q3..q0 once every four phi periods. q0 is the earliest bit | 100 |

### dfe_select

The select never builds a complement of sel. A small decode of d_high and d_low picks one of four drivers onto out:

- d_high = 1, d_low = 0: a pass gate connects out to sel, so out follows sel with no gate in between.
- d_high = 0, d_low = 1: two stacks of two (4-fin slvt) drive out to the complement of sel.
- d_high = d_low: a stack of two (3-fin slvt) holds out at that level.

The force input steers the internal select node (choose) through 4-fin pass gates, so data mode costs the loop one pass gate and no gate. Out drives the latch's pass gate directly.

### decision_latch

A 3-fin slvt pass gate writes the storage node, and two inverters (3 and 6 fins slvt) restore it and drive q. A 1-fin clocked keeper holds the node while clk is low. qb comes from a 1-fin inverter on q and is unused in the lane. q drives the other half's select and its own demux.

### demux

All flip-flops are true single-phase (TSPC) with 1-fin lvt devices. A 4-bit shift register runs on a local clock that lags phi's falling edge by three gates (about 10 to 20 ps), so d may settle a little after the decision latch closes. A C2MOS sampler takes clk_word on the delayed rising edge of phi. Its load output rises when the sampled clk_word has fallen, and that edge loads the four shift-register bits into the output register. Bits 3 and 1 are held inverted in the shift register, and the output register takes them as they are, so every bit reaches it from its shift stage with no gate between; a 1-fin lvt inverter after the register turns those two back. Static inverters drive q3..q0.

The delay chain cancels the sampler's own setup, so the sampling instant lies within 3 ps before phi's rising edge at every corner (characterization run of the demux alone at the five corners, clk_word swept in 2 ps steps, schematic).

## Timing

The even half is described, and the odd half is the same 62.5 ps later. phi_even falls at t = 0 to sample bit 2k and rises at about 75 ps.

1. The slicers resolve during phi's low phase and set their SR latches. In the testbench the slicer outputs cross mid-supply 43 to 47 ps after phi falls.
2. The odd decision latch opened at 12.5 ps and its q (bit 2k-1) drives sel of the even select well before the SR latches change.
3. The even select passes the chosen SR output to the even latch, which is transparent from about 75 to 125 ps and closes when phi_even falls to sample bit 2k+2. This is the capture path, 2 UI from sampling to closing.
4. The even q (bit 2k) drives the odd select for bit 2k+1, whose latch is transparent from 137.5 to 187.5 ps.
5. The even demux shifts bit 2k into its register 10 to 20 ps after phi_even falls at 125 ps.

The two latches are never transparent together. If a decision arrives while a latch is already open, it passes through at D-to-Q speed, so the loop must close in 1 UI a hop: select delay plus latch D-to-Q must stay under 62.5 ps.

### Word clock

Each demux samples clk_word on its own phi's rising edge. The first rising edge of phi after clk_word falls loads the word, and q3..q0 change 40 to 97 ps after that edge (ff_cold to ss_hot). Whatever the phase, they change between about 40 and 225 ps after clk_word falls. That is at least 25 ps before the next rising edge of clk_word and at least 290 ps after the previous one. These three figures were measured before bits 3 and 1 gained their inverter after the output register, which delays those two outputs by one 1-fin gate, and were not measured again.

Two rules apply to the phase of clk_word at the demux pins:

- No clk_word edge may fall within about 5 ps of either half's sampling instant, to avoid a word boundary that moves between periods.
- q0 of the even half is the earliest of the eight bits when clk_word falls between phi_odd's rising edge and phi_even's rising edge. Outside that window the odd half leads, and the logic would have to swap the halves.

The logic and the lane testbench read q3..q0 at the rising edge of clk_word. The flow's constraints give the logic the word as stable from word_setup_budget (5 ps) before to word_hold_budget (260 ps) after each rising edge of clk_word at its pins. The testbench holds the demux to the same budgets, which it reads from flow/word_budget.tcl at every run. At the testbench phase the outputs are stable from at least 47.5 ps before that edge (ss_hot) to at least 321.3 ps after it (ff_cold), which leaves 42.5 ps over the setup budget and 61.3 ps over the hold budget (rows word_setup and word_hold, figures at every corner under Results). The hold budget was 200 ps until the logic's flow showed that the logic's own clock tree takes more than that from its clk_word pin to its word flip-flops (doc/notes/logic.md); the demux's window left room to promise 260 ps. The runs with `--at wire_scale=2` (schematic) give these windows.

| Figure, doubled wire | ss_hot | ff_cold |
|---|---|---|
| word_stable_before_ps | 9.42 | 89.58 |
| word_stable_after_ps | 389.07 | 330.51 |
| word_setup_ps | 4.42 | 84.58 |
| word_hold_ps | 129.07 | 70.51 |

The demux's clk_word pin and the logic's clock input are one net, driven by clk_word's buffer in the spine, so the window at the demux pins is the window at the logic's pins, apart from the wire between them, which the spine holds as one lumped 2 fF. decision_loop_clocked.sp cannot give that net the spine's own edge, though. It drives clk_word from a 10 ps ramp behind 200 ohm with two demuxes on it, and its falling edge lies 42 to 45 ps after phi_even's (38 ps at ss_hot with doubled wire). The spine drives the samplers of all 32 demuxes and the logic's input from a 4-fin inverter. In the clock_path runs at the same corners (schematic, Clock path, section Word and core clocks), its clk_word falls 27 to 53 ps after phi_even at lane 0, with 20 to 80 % edges of 30 to 68 ps. With doubled wire at ss_hot it falls 71 ps after phi_even, with a 62 ps fall. The window above therefore holds for the deck's clk_word, not for the spine's. At ss_hot with doubled wire the spine's clk_word crosses half supply only 17 ps before the even half samples it (evaluation phase 88.5 ps), so the sampler meets an edge that has not finished, which the 5 ps rule above is meant to avoid. The lane testbench runs lane 0 on the spine's clk_word, but with only that lane's two demuxes on the net.

### Clock load

| Net | Gate load a half |
|---|---|
| phi | 10 fins (8 in the latch, 2 in the demux) |
| clk_word | 4 fins slvt a demux (8 a lane) |

## Slack definitions

All times are 50 % crossings at the cell pins.

| Figure | Definition |
|---|---|
| capture_slack_ps | For every bit of both halves, the latch's closing edge (phi falling) minus the last crossing of the select output in the 2 UI before it, minus latch_setup_ps for that edge direction. The smallest value is printed |
| loop_slack_ps | 62.5 ps minus the longest hop in the transparent ring. A hop runs from the other half's q to this half's q with this latch held transparent, so it is select delay plus D-to-Q. Both inversion assignments and both halves are covered |
| select_delay_ps | Longest time from the other half's q to this select's output in the ring |
| latch_d_to_q_ps | Longest time from the select output to q in the ring |
| latch_setup_ps | Smallest lead of d before clk falls for which every longer lead in the array is captured, worse of rising and falling d, in 2 ps steps |
| latch_hold_margin_ps | Shortest time from a closing edge to the next change of the select output |
| word_stable_before_ps, word_stable_after_ps | Over every compared rising edge of clk_word, the shortest time since the last change of any of the eight outputs, and to the next change |
| word_setup_ps, word_hold_ps | word_stable_before_ps less word_setup_budget, and word_stable_after_ps less word_hold_budget |
| bench_errors | force_errors + latch_errors + word_errors. The words read at clk_word's rising edges are compared with the driven bits at their best alignment |

## Testbench

benches/decision_loop.sh runs three decks at the signoff corner:

- decision_loop_clocked.sp: both halves with their SR latches, selects, latches and demuxes. phi_even and phi_odd come through 6-fin inverters with 2 fF of wire, the slicer outputs through 1 kohm, clk_word through 200 ohm with its falling edge about 43 ps after phi_even's. Every output carries 1.25 fF for a logic input and its route. The pattern is four 1100 groups, in which each half's selected slicer changes at every bit, then 40 bits of PRBS7. The unselected slicer always disagrees where the slicers allow it.
- decision_loop_ring.sp: two rings of select and latch pairs with both latches held transparent and one inversion in the loop, plus two selects with force set.
- decision_loop_setup.sp: 26 latches, each with its own lead of d before the closing edge.

Each deck sets rshunt = 10 Gohm, because the dynamic demux nodes otherwise leave the operating point without a DC path. A run takes 70 to 92 CPU seconds a corner. The script reads word_setup_budget and word_hold_budget from flow/word_budget.tcl and fails when either is missing, given twice or not a number.

## Results

Every figure is from bench decision_loop (schematic) at the corner named, runs `signoff sim signoff/babrx.toml decision_loop --corner CORNER`.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| capture_slack_ps | 48.4 | 34.4 | 41.3 | 51.2 | 53.1 |
| loop_slack_ps | 27.4 | 13.9 | 18.6 | 32.3 | 35.1 |
| select_delay_ps | 18.6 | 25.7 | 23.1 | 15.8 | 14.5 |
| latch_d_to_q_ps | 17.6 | 24.1 | 22.4 | 15.4 | 14.0 |
| latch_setup_ps | 5.6 | 6.9 | 6.6 | 5.1 | 5.1 |
| latch_hold_margin_ps | 46.8 | 64.6 | 58.1 | 41.0 | 37.9 |
| word_stable_before_ps | 83.0 | 47.5 | 56.6 | 99.0 | 103.8 |
| word_stable_after_ps | 337.1 | 364.0 | 357.7 | 324.6 | 321.3 |
| word_setup_ps | 78.0 | 42.5 | 51.6 | 94.0 | 98.8 |
| word_hold_ps | 77.1 | 104.0 | 97.7 | 64.6 | 61.3 |
| bench_errors | 0 | 0 | 0 | 0 | 0 |

The loop meets its slack at every corner but not the planned split of 12 ps select and 23 ps latch at the slow corners. The hop is 49 ps at ss_hot against 35 ps planned, and most of the excess is the select, whose output node carries the diffusion of all four drivers.
