# Doubled wire load notes

Failures met by `make -j1 wireload2x WIRELOAD_BENCHES="slicer clock_path" WIRELOAD_CORNERS="tt ss_hot"` on the schematic. All three are at ss_hot with wire_scale 2, and all three are mended. The same reduced run after the fixes met every row at both wire loads.

- Bench slicer at ss_hot: the bench stopped on its own check with "rise_003: low phase of 76.7202 ps is longer than 75 ps", so latch_delay has no value at 2x. The bench's clock driver loads phi with 2 fF of clock wire, which doubles, and the slower edges stretch phi's low phase beyond the 75 ps that the clock path guarantees. The check keeps the slicer from being timed with more evaluation time than the lane gives it, so it must stay. Fix: each run sets the source's low time so that phi is 75 ps low at the clk pin, and the delay deck runs to 300 ps so that the hold check stays inside the run (doc/notes/slicer.md). latch_delay at 2x is 42.0 ps.
- Bench clock_path at ss_hot: reset_phase is 27.15 ps against its 35 ps limit (38.82 ps at 1x). The odd lane clocks are low for 103.8 ps and the even ones for 86.2 ps, where 1x gives 86.5 and 83.4 ps. Evaluation and reset phase of the measured cycle add up to 130.9 ps on the odd lanes and 120.6 ps on the even ones, not the 125 ps period, so the measured cycle is not a steady one. Cause: the testbench measured a start-up cycle, and on a settled cycle the spine's tree still narrowed the reset pulse by 13 ps at 2x (28.6 ps). Fix: a settled two-cycle measurement in the testbench, a faster tree and a longer stretch (doc/notes/clock.md). reset_phase at 2x is 38.3 ps.
- Bench clock_path at ss_hot: delay_step is 3.067 ps against its 2 ps limit (1.583 ps at 1x), and delay_monotonic falls from 0.863 to 0.133 ps. Cause: the codes deck measured the first edge after each code change, which trailed an edge that crossed the line while its caps switched. Fix: the deck measures the next edge (doc/notes/clock.md). delay_step at 2x is 1.52 ps.
