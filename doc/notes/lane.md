# Lane testbench notes

Failures met while closing the lane testbench, in the order they were met.

- Behavioural lane (dev/run_lane.sh with every cell a stand-in, tt): the PRBS7 generator shifted the wrong way and gave a sequence of the wrong period, so no rotation matched. The generator now shifts left with a[n] = a[n-6] xor a[n-7], the same recurrence as babrx-meas, and its period and balance were checked (64 ones in 127).
- Behavioural lane, tt: the even source changed in the middle of the clock's low phase after its own high phase, so every even bit left one UI after its odd partner and the pairs arrived swapped (43 errors at the slicer input). Even data now changes in the low phase before the high phase that passes it.
- Behavioural lane, tt: 36 errors at the demux with none at the slicer input. Which half holds the earlier bit of each pair within a word depends on the word clock's phase against the sample clocks. The script now checks both orders, reports the better one as the errors, and prints the other count beside it (errors_other_order), as the logic's word aligner will choose.
- Behavioural lane, tt: 2 errors from unknown states in the stand-in slicer, whose outputs were gated by the same edge that updated its flip-flop. The stand-in now gates with a clock delayed by 3 ps. This concerned the stand-in only.
- Behavioural clock path with transmission-line delays stalled ngspice (timestep too small). The stand-in delay line and pulse shaper now use XSPICE digital delays.
- Lane with transistor transmitter, tt: the script read the chosen half order's figures from the last run of babrx-meas instead of the best one, so errors could be reported from the wrong order. It now keeps each run's figures with its count.
- Lane with transistor transmitter, tt: the DFE thresholds came out equal (h1 of 0.1 mV) because the cursors of the conditional eyes were read at the sampling delay minus k UI, which are pre-cursors. They are now read at plus k UI.
- Lane with transistor front end, tt: threshold codes 20 and 11, far below the data mid-level. The isolated calibration pulse was launched 0.85 ns into the run, while the transmitter's start-up transient was still decaying (17 mV falling to 8 mV), and the script read that tail as 24 negative post-cursors. The pulse is now launched after 14 clock periods.
- Lane with transistor transmitter, tt: about 6 CPU minutes with only 56 transistors, 0.31 ps a time step. Half of each step's cost was the 1,430-element trace (two instances), and the rest the BSIM-CMG evaluations (about 37 us a device a step, measured on a 500-device inverter chain). KLU gave 20 % on the lane deck and was kept. The calibration decks now leave out the trace they do not use.
- Swap order: every cell a stand-in (0 errors), then trace and pad (0 errors), then tx_mux and tx_driver (0 errors), then rx_input, vref_ladder and threshold_dac (the threshold failure above, then 0 errors), then the nine remaining cells together: slicer, sr_latch, dfe_select, decision_latch, demux, clock_receiver, delay_line, clock_spine and lane_clock_load. The last step was one swap, not nine, because each of those cells had already passed its own block testbench with its real neighbours.
- Whole transistor lane, tt: the operating point failed (nan on every node). The demux's stacked dynamic nodes and the clock path's MOS capacitors have no DC path while the clocks stand still, and the AC-coupled clock receiver rests at mid supply. A 1 Gohm shunt on every node (rshunt) and a defined start for the receiver's outputs fixed tt.
- Whole transistor lane, ff_hot: the operating point still failed with the shunt, and stand-in swaps showed the demux to be the cause. Gmin, iteration limits and node sets on the latches did not help. The lane run now starts from the supplies (uic), with vref_mid, vref_hi and the four DAC outputs set to their settled values from the data run, because their time constants are 10 to 20 ns.
- Whole transistor lane, ss_hot and ss_cold: the clock calibration found no sample-clock edge after the source edge it started from, because the insertion delay is over 400 ps at ss. Only the phase matters to the code choice, so the script now takes the last settled edges modulo the clock period.
- Lane runs at tt took 879 CPU seconds with a 1 ps step limit. The step limit is now 2 ps (the delay line stops at 4 ps), which moved the clock calibration's phase by 0.4 ps and cut its time steps by 37 %. The calibration runs were also cut to the parts they measure.
- Whole transistor lane at all five corners after the start from the supplies: 1 or 2 errors at each corner, all in the third word. The clock path starts about 0.6 ns into the run and the demux pipeline needs two more words. The comparison now starts 2 ns into the run, counted in word clock edges, and every corner gives 0 errors in 128 to 152 bits.
- First CI run: the configuration named benches/lane.sh, which does not exist, so every lane row gave no value. The bench now runs benches/lane.py.
