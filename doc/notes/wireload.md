# Doubled wire load notes

Failures met by `make -j1 wireload2x WIRELOAD_BENCHES="slicer clock_path" WIRELOAD_CORNERS="tt ss_hot"` on the schematic. All three are at ss_hot with wire_scale 2, and all three are mended. The same reduced run after the fixes met every row at both wire loads.

- Bench slicer at ss_hot: the bench stopped on its own check with "rise_003: low phase of 76.7202 ps is longer than 75 ps", so latch_delay has no value at 2x. The bench's clock driver loads phi with 2 fF of clock wire, which doubles, and the slower edges stretch phi's low phase beyond the 75 ps that the clock path guarantees. The check keeps the slicer from being timed with more evaluation time than the lane gives it, so it must stay. Fix: each run sets the source's low time so that phi is 75 ps low at the clk pin, and the delay deck runs to 300 ps so that the hold check stays inside the run (doc/notes/slicer.md). latch_delay at 2x is 42.0 ps.
- Bench clock_path at ss_hot: reset_phase is 27.15 ps against its 35 ps limit (38.82 ps at 1x). The odd lane clocks are low for 103.8 ps and the even ones for 86.2 ps, where 1x gives 86.5 and 83.4 ps. Evaluation and reset phase of the measured cycle add up to 130.9 ps on the odd lanes and 120.6 ps on the even ones, not the 125 ps period, so the measured cycle is not a steady one. Cause: the testbench measured a start-up cycle, and on a settled cycle the spine's tree still narrowed the reset pulse by 13 ps at 2x (28.6 ps). Fix: a settled two-cycle measurement in the testbench, a faster tree and a longer stretch (doc/notes/clock.md). reset_phase at 2x is 38.3 ps.
- Bench clock_path at ss_hot: delay_step is 3.067 ps against its 2 ps limit (1.583 ps at 1x), and delay_monotonic falls from 0.863 to 0.133 ps. Cause: the codes deck measured the first edge after each code change, which trailed an edge that crossed the line while its caps switched. Fix: the deck measures the next edge (doc/notes/clock.md). delay_step at 2x is 1.52 ps.

## Reset phase after the clock receiver's change

After the clock receiver's gain stages became lvt (doc/corners.md), the reduced run `make -j4 wireload2x WIRELOAD_BENCHES="slicer clock_path" WIRELOAD_CORNERS="tt ss_hot"` missed reset_phase at ss_hot with doubled wire: 34.67 ps against 35 ps (42.01 ps at 1x). Cause: a scratch copy of clock_path_chain.sp that measures the pulse at each node of the spine shows the root's reset pulse at 41.0 ps (44.3 ps at 1x), the longer stretch, and the trunk, branch and lane inverters narrowing it by 1.7, 1.5 and 3.0 ps, 6.1 ps in all (2.1 ps at 1x). Each stage drives about five times its own input plus 2 fF of clock wire, and at ss_hot with the wire doubled its edges are slow against a 40 ps pulse.

The two bounds pull against each other: the evaluation phase is shortest at ff_hot (77.13 ps, 2.13 ps over its 75 ps limit at 1x), and the reset phase is shortest at ss_hot with the wire doubled. Attempts, each a scratch run of lane 0's clocks at ff_hot (1x) and ss_hot (2x), evaluation phase then reset phase:

| Change | ff_hot evaluation | ss_hot 2x reset |
|---|---|---|
| none | 77.13 | 34.67 |
| tree 24, 40, 56 fins (lane, branch, trunk), root 14/28 | 77.13 | 35.93 |
| as above, root 20/40 | 77.52 | 34.44 |
| as above, root 10/20 | 76.71 | 35.47 |
| tree 24, 40, 56, root 14/28, stretch 3.6 kohm | 76.65 | 36.71 |
| tree 28, 48, 64, root 10/20 | 76.71 | 34.66 |
| skewed tree (lane P32/N24, branch P40/N52, trunk P72/N56), root 14/28 | 71.38 | 46.81 |
| skewed tree, stretch 5.8 kohm | 76.03 | 37.14 |
| skewed tree, stretch 6.2 kohm | 76.94 | 34.04 |
| tree 24, 40, 56, root 14/28, stretch 3.7 kohm (kept) | 76.89 | 36.32 |

A larger root loads the stretch path and lengthens the stretch, so it costs reset phase. The skewed tree widens the reset pulse about twice as much at ss_hot as at ff_hot, but the longer stretch that restores the evaluation phase takes nearly all of it back, because a larger resistor moves the ss_hot reset phase more than the ff_hot evaluation phase. Fix: the larger tree with the root at 14/28 fins, which gains 1.3 ps at ss_hot with the wire doubled and leaves ff_hot unchanged, and the stretch resistor at 3.7 kohm, which splits the rest between the two bounds. The clock_path bench (`signoff sim signoff/babrx.toml clock_path --corner CORNER -j 1`) then gives eval_phase_min_ps 76.85 ps at ff_hot, reset_phase_min_ps 36.32 ps at ss_hot with `--at wire_scale=2`, and at tt 78.81 and 46.02 ps. clock_power_mw at tt rose from 2.473 to 2.79 mW.

## Clock wire counted twice between the clock blocks

The first full run (`make -j6 wireload2x` on a clean clone, stopped once this was found) failed bench model at ss_hot with the wire loads doubled: "babrx-meas edges: ... clock.txt: no falling edge of v(lane_clk0) in window settled". A scratch copy of the bench's clock deck with the inner nodes written out showed every lane clock stuck low after 1.2 ns. rx_clk swung only from 0.01 to 0.62 V, and line_clk, the delay line's output, peaked at 0.51 V, high for 43 ps of the 125 ps period. clk_n in the spine then stopped switching.

Cause: clock_receiver and delay_line each hold 2 fF of clock wire on their outputs, and the lane level clock_path.sp and the link bench's delay-line deck added another 2 fF on the same four nets (rx_clk, rx_clkb, line_clk, line_clkb). Those nets carried 4 fF in the lane and in bench model, and 8 fF with the wire loads doubled, against the 2 fF that every other clock net carries and that the clock_path testbench, which holds the clock rows, gives them. The clock_path testbench therefore did not test the loads of the lane, and the lane clock's duty at ss_hot with wire_scale 1 was 66.1/58.9 ps at line_clk, where the clock_path testbench had 63.0/62.0 ps.

Fix: the duplicate capacitors are gone from clock_path.sp and from the delay-line deck in benches/link.py, so each of those nets carries the 2 fF of its driving cell, as in the clock_path testbench. The same scratch deck at ss_hot with the wire loads doubled then gives rx_clk a full swing, line_clk high for 60.5 ps and low for 64.7 ps, and lane_clk0 a reset phase of about 35.6 ps (the deck writes at 2 ps steps; the clock_path testbench gives 36.32 ps for the worst lane).

## Demux output register at the slow corners with doubled wire

The full run `make -j6 wireload2x` on a clean clone of the tree before this fix (stopped before its offset, front_end and threshold runs) gave these failures with the wire loads doubled:

- Bench decision_loop at ss_hot: word_errors 14 of 56 bits, and at ss_cold 7, with latch_errors 0, so the decision latches were right and the words were wrong. The rows of the bench are not printed when it counts errors.
- Bench lane at ss_hot: errors 43 in 136 bits, with slicer_errors 0 and margin_error_pct 2.70 %.

Cause: the wrong bits were always bits 1 and 3 of a word. Those two bits are stored inverted in the shift register (shift3_b and shift1_b) and passed through a 1-fin rvt inverter (tap1, tap3) before the output register, whose TSPC input stage must follow them before load rises. A scratch copy of the clocked deck with the demux's nodes written out shows at ss_hot tap1 settling 40 ps before load rises with wire_scale 1 and 28 ps with wire_scale 2. At 2x the output register's first node (word1_x, a stack of two 1-fin PMOS) no longer crossed mid-supply before load rose, so the register kept the old bit.

Attempts:

1. The two tap inverters made lvt: word_errors fell from 14 to 6 at ss_hot with the wire doubled (`signoff sim signoff/babrx.toml decision_loop --corner ss_hot --at wire_scale=2 -j 1`).
2. The tap inverters removed: the output register takes shift1_b and shift3_b directly, so every bit reaches it from its shift stage with no gate between, and a 1-fin lvt inverter after the register turns bits 3 and 1 back before their output drivers. The device count stays at 100. The same command gives word_errors 0 and word_setup_ps 9.42 ps at ss_hot with the wire doubled, 0 errors at ss_cold with the wire doubled (word_setup_ps 21.51 ps), and at wire_scale 1 word_setup_ps 47.52 ps at ss_hot and 103.77 ps at ff_cold with 0 errors. This is the fix kept.

The same run showed bench lane at ff_hot with the wire doubled missing model_agreement, 21.9 % against 20 %, with 0 errors: the model's margin was 59.6 mV against 48.9 mV on transistors. That row is recorded in the table of the full run and is not mended.

## Lane clock counted twice on lane 0

With the demux mended, the full run still gave bench lane at ss_hot with the wire loads doubled 43 errors in 136 bits (the same count as before the demux fix), while bench decision_loop met every row there. A scratch copy of the lane deck, run to 4 ns with lane 0's back-end nodes written out, showed lane_clk0 high for 31 ps with a peak of 0.56 V, where bench clock_path gives 36.3 ps with every lane reaching the rail.

Cause: clock_spine holds 2 fF of clock wire on every lane clock, and rx_lane added another 2 fF on phi_even and phi_odd. Lane 0 of the transistor lane therefore carried 4 fF on each phase (8 fF with the wire doubled), against 2 fF on the other fifteen lanes (lane_clock_load) and in bench clock_path, which holds the eval_phase and reset_phase rows. Its reset phase was shorter than the rows show, and with the wire doubled at ss_hot the pulse no longer reached the rail.

Fix: the duplicate capacitors are gone from rx_lane.sp, so lane 0's phases carry the spine's 2 fF like every other lane. The blocks that the link bench cuts from rx_lane (rx_front and the rest) tie phi to the supply, so they do not change.

Not covered: no testbench runs the slicer, the SR latch and the decision latch with the shortest reset phase that the reset_phase row allows (35 ps); bench slicer and bench decision_loop drive their clocks with a 50 ps high phase. The transistor lane runs with the spine's own clocks (42 to 48 ps at the locked corners).

## Threshold testbench at the slow corners with doubled wire

The first full run's threshold runs failed with the wire loads doubled: at ss_cold with "trip_0_0 did not reach its end", because a measure read v(dol) at 807.5 ps in a run that ended at 807.5 ps, and at ss_hot with "code 1 up: every decision was high, trip point not bracketed". Both are testbench limits, not circuit failures.

- End of run: the last decision is read 70 ps after its phi edge, and the run ended 30 ps after that read measured from the clock source's edge. At ss_cold with the wire doubled phi trails its source by more than 30 ps. Fix: the run ends half a period after the read. `signoff sim signoff/babrx.toml threshold --corner ss_cold --at wire_scale=2 -j 1` then meets all four rows (step_max 3.39 mV).
- Search length: in the first cluster (codes 0 to 3) at ss_hot with the wire doubled, eh tripped 32 mV above its reference, el 20 mV above and ol more than 21 mV below, where at wire_scale 1 every trip lay within a few mV. A search moves at most 6 mV a run and stopped after six runs. Fix: up to ten runs. The same command at ss_hot then measures every row: threshold_step_min is -0.34 mV, a miss that is listed in doc/wireload.md and not mended, and threshold_range_low is 121.15 mV.

## Offset calibration and the trim curve with doubled wire

Two findings of `make wireload2x` on a clean clone of commit e711b22, both in the slicer's calibration. The before figures are from single runs of `signoff sim signoff/babrx.toml BENCH --corner C [--at wire_scale=2]` on e711b22 and the after figures from the same commands on the code of commit 9bbb9b0 (schematic, and model where bench model says so). The causes were found with scratch runs of offset.py's own searches on the decks and netlists of those runs.

- **Calibration two codes short at ss_hot with doubled wire** (bench offset). offset_after_trim was 5.80 mV (eh at trim 7, 15.29 mV before trim) against 2.01 mV at 1x. Cause: each vote run started from an operating point without the kickback residue and warmed up at its own codes, so in - ref fell by 2 to 3 mV through the slicer's hysteresis (1.9 mV with doubled wire, 0.5 mV at 1x), and every vote turned at the threshold after a high decision. On the deck without seeds the vote turned at -1.70 mV at trim 0 where the search in operation found +0.22 mV (at 1x -1.07 against -1.04 mV). eh's input at code 8 lies inside that band, so code 8 voted high and was dropped, and the step from 7 to 8 is 4.7 mV with doubled wire, because the trim capacitors' bottom-plate wire takes a larger share of the small capacitors. Fix: each vote warms up at the codes of the vote before, which change two decisions before the vote counts, as in the lane, where a slicer enters a vote with the residue standing and the decisions of the vote before. After: 1.96 mV with doubled wire (trims 8 / 4 / 6 / -11, eh 1.12 mV) and 2.01 mV at 1x. At 1x the other corners gave the release run's figures, except ff_hot (2.47 before, 1.12 mV after). The carries of the trim stay, and doc/offset.md (Results, Doubled wire) gives the margin that they leave.
- **model_trims 2 codes at ff_cold with doubled wire** (bench model). ol was trained at -12 where the transistor slicer needed -14.30 (0 codes at 1x), and trim_down_1_mv and trim_up_1_mv read 1.22 mV against 2.16 mV at 1x. The first step is the circuit's: vote turns on a 0.1 mV grid at the lane's phases gave 1.36 and 1.37 mV with doubled wire, and 2.24 and 2.15 mV with only the bottom-plate wire of the trim capacitors set back to 1x. Those 0.15 fF sit in series with a 0.148 fF LSB capacitor while its switch is open, so doubling them takes more off the small bits than off the large ones (at ss_hot 43 % off code 1 and 21 % off code 16), and at ff_cold the step from 15 to 16 became 4.5 to 5.3 mV against a first step of 1.3 to 1.4 mV. The model's straight line from code 8 to 16 then put code 12 1.3 mV beyond the deck's (20.3 against 19.1 mV up), and the turn at trim 0 and the first step came from bisections on grids of 0.25 and 0.19 mV, so the first step could be off by 0.2 mV. Fix: the model mode measures codes 1, 3, 4, 7, 8, 15, 16 and 31, the codes on both sides of each carry, with the turn at trim 0 on a 0.0625 mV grid and the low codes on 0.05 to 0.1 mV grids, 10 more runs of 14 periods (offset.py model took 304 CPU seconds against 289). After: model_trims 1 code with doubled wire (ol trained -14, needing -15.02) and 0 at 1x, trim_down_1_mv / trim_up_1_mv 1.37 / 1.32 mV with doubled wire and 1.98 / 2.12 mV at 1x.

| Run (ss_hot for offset, ff_cold for model) | Before, 1x | Before, 2x | After, 1x | After, 2x |
|---|---|---|---|---|
| offset: after_trim_mv (eh after trim) | 2.01 (0.31) | 5.80 (5.80) | 2.01 (0.31) | 1.96 (1.12) |
| model: trim_down_1_mv / trim_up_1_mv | 2.16 / 2.16 | 1.22 / 1.22 | 1.98 / 2.12 | 1.37 / 1.32 |
| model: trim_difference_steps | 0 | 2 | 0 | 1 |
