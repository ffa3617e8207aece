# Lane testbench notes

Failures met while closing the lane testbench and the block simulations of the model's parameters, in the order they were met.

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
- Lane with the named seeds, tt and ss_hot: both runs failed after the transient, because the script compared the delvtrand that each device reads back with the value it set to 1e-9 V, while ngspice echoes six significant digits (0.00768493 against 0.007684928). The read-back is now held to 1e-5 of the value.
- First CI run: the configuration named benches/lane.sh, which does not exist, so every lane row gave no value. The bench ran benches/lane.py from then on, and benches/link.py since it replaced it.
- Row model_agreement compared the least margin of the transistor lane with the least of the model, each found on its own side, and nothing checked that they were the same decision. At tt the two lay at different bits, so the figure measured two different decisions against each other. Both sides now write every decision's margin, `babrx-meas agreement` pairs them by the sent bit, and the figure is the larger error of the model's margin at the transistor's least and the transistor margin at the model's least.
- To pair by bit, the transistor side first numbered its decisions modulo 127 (`margin --align` against PRBS7), while the model numbers them by the victim file, which is longer than one period. `margin` now aligns against the victim file as a sequence that does not repeat (`--no-wrap`) and fails on a tie between two offsets, and the pairing fails on a gap, a bit decided by different slicers on the two sides, or a count other than 128. In the first run every one of the 128 bits paired with the same slicer on both sides.
- Lane bench, tt, first run read at the same decisions: margin_error_pct 25.13 %, above the 20 % of row model_agreement, while the least against the least gave 5.37 % (50.03 mV on transistors, 52.72 mV on the model). The model's margin at the transistor's least decision (bit 115, a 0 after three ones, slicer oh) is 62.61 mV against 50.03 mV. The differences follow the bits before: averaged over the 15 to 17 decisions of each three-bit group, the model reads a 0 after 1, 1 (110) 13.0 mV high and a 1 after 1, 1 (111) 9.0 mV low, and the largest difference is 14.26 mV (bit 94, a 0 after four ones). The model builds every bit from one isolated pulse, while the transmitter's rising and falling edges differ (an isolated bit is 57.8 ps wide), so a falling edge after a run of ones settles later on transistors than in the model. ss_hot, ff_hot and ff_cold gave 30.77, 28.65 and 27.97 %, each at a 0 after two or three ones on oh. The figure is left as measured, and the model's waveform needs a response that keeps the two edges apart.
- Lane bench, ss_cold, on the slicer with doubled reset devices: no figure. The slicer's block simulation (slicer_offset_0.sp) stalled, again with Gear and at a 1 ps step, with singular-matrix warnings at the SR latches' nodes. This is the slicer's start-up at that corner and is not mended here. With doubled wire, ss_hot gave no figure either, because the slicer's block simulation stopped with an offset at the edge of its search span (case 5).
- With doubled wire, tt met the row at 13.59 % (least at bit 143, el), while ff_hot and ff_cold missed it at 28.85 and 29.36 %, again at a 0 after two or three ones on oh.
- Row model_agreement, attempt 1: the model's edge responses (a rising and a falling step of each half in place of isolated pulses, Lane model notes). Bench lane on the tree with them, the T calibration switch and the slicer's final reset devices gave 23.26 % at tt, 24.56 % at ss_hot and 26.75 % at ff_hot, still missed, each at a 0 on oh (tt: bit 115, 50.00 mV on transistors against 61.63 mV in the model). Paired by bit, the model's slicer input was 6.1 mV below the transistor input on average at tt, 9.2 mV for zeros and 2.9 mV for ones, and the bits before hardly mattered (a 0 after 0, 0 read 9.2 mV low, after 1, 1 11.6 mV low). Reading the transistor input earlier than the sampling instant, 1 ps at a time on the same waveform, showed where it came from: up to about 2 ps before the clock's crossing the mean difference was within 0.5 mV, and over the next 6 ps the transistor input rose by 6.0 mV (even half) and 6.5 mV (odd half), nearly the same for zeros and ones. That is the kick of the half's own two slicers on the shared input as their clock falls. Offset calibration sees the same kick on the same node (Transmitter and receiver front end, Kickback during offset calibration) and trims it with the offset, which the model's margin leaves out by definition, so the transistor margin counted a trimmed part of the slicer's offset: a loss on every 0 and a gain on every 1.
- Row model_agreement, attempt 2: the transistor margin takes the mean kick of each half off the input (`babrx-meas margin --kick-lead 4p`: the input at each instant less the input 4 ps before the clock's crossing, averaged over the compared instants, printed as kick_even_mv and kick_odd_mv). Read this way on the waveforms of attempt 1's runs, with that run's own decision files of the model, the figure was 3.31 % at tt (kick 6.02 and 6.77 mV), 1.69 % at ss_hot (4.19 and 5.25 mV) and 4.33 % at ff_hot (9.71 and 8.84 mV), and both least margins fell on the same decision at tt (bit 100, el) and at ss_hot. The largest difference over all decisions fell from 13.95 to 10.13 mV at tt. At ss_hot the kick starts about 3 ps before the crossing and at ff_hot about 2 ps, so the 4 ps lead stays ahead of it at both ends of the corners.

## Block simulations for the model

- Operating points of transmitter, trace and receiver input, tt: the copy with a long run of zeros came out as high as the copy with ones (267.6 mV), and a `.nodeset` on the mux latches did not help. With the transmitter clock at a rail, the latch that the mux passes is opaque, and the operating point picks its state at random. The clock pair is now held at mid supply in every operating point, where both latches follow their data, and the script checks that the pads sit at their rails.
- The same random state started the quiet copy of the first pulse deck high, so its slicer input fell from 267 mV through 37 mV at 0.5 ns to 2.4 mV at 5.4 ns. That tail was the start-up transient that the former script launched its pulse 14 periods late to avoid. The transmitter clock of the pulse copies now starts at mid supply too, and the tail is gone.
- Operating points took 5 to 29 CPU seconds a deck: gmin stepping failed on every deck with a slicer or a transmitter before source stepping converged. With `gminsteps=0` the same points converge by source stepping in 0.5 to 0.9 s, to the same values.
- First pulse deck, tt: three copies of transmitter, trace and full receiver front over 5.6 ns took 119 CPU seconds, and its crosstalk pulse depended on the step limit (peak 15.43 mV at 2 ps, 15.05 mV at 1 ps, 4 % apart in the worst sample). The trace ladder disperses at picosecond steps. The channel is now taken from an .ac run and only the transmitter is simulated in time (35 CPU seconds for all data runs, with the static run).
- The transmitter difference, taken at the pad first, still held 0.09 % of its peak at the end of its 1.5 ns record, because the line's slow tail flows back through the driver's 58 ohm. Cut off there, it would have moved every later sample by about 0.2 mV. The record is now taken at the output stage's drain inside `tx_driver`, where that tail shows through 8 ohm, and ends at 0.005 %.
- The first .ac grid (4,000 linear points from 20 MHz) gave |H| = 0.657 at its lowest point against 0.664 at DC, and the skin-effect tail of the pulse was 0.34 mV at 2 ns against 0.20 mV in the transient. The grid is now 400 points a decade from 1 MHz to 80 GHz.
- The pulse sums stayed 4.7 % (tt) and 7.4 % (ss_hot) short of high_mv - base_mv on any record length, converging to 254 mV against 267.6 mV without the shelf. The transmitter's output for an isolated bit is 57.8 ps wide at half height at tt, not 62.5 ps, because its rising and falling delays differ. This is a property of the transmitter, not of the measurement, so it is printed (pulse_sum_error_pct) and not corrected. The linear pulse model puts long runs of ones that much low.
- DAC deck, tt: 128 operating points of the whole receiver front took 60 CPU seconds (0.44 s a point). The slicers draw no DC current from the references and their reference gates are a fraction of a femtofarad beside the 200 fF decoupling (dac_tau_ns moved from 4.333 to 4.326 ns), so the DAC deck leaves them out and takes 19 s.
- Delay-line deck, tt: the script read "singular matrix", which ngspice warns about while it iterates on the operating point of the MOS caps, as an aborted run. Only the end marker, the figures and the phrases of a failed analysis decide now.
- Delay-line deck, tt: the last window ended a few femtoseconds past the data because of rounding. The run now goes 20 ps past it.
- Model bench, ss_hot: the edges of one window of the delay-line run (phi_odd, code 64) spread by 0.59 ps, and the superposition error at code 85 was 0.36 ps. The first edge of that window had entered the line while the caps of the new code were still settling. Slots are now 6 periods long and are read from 0.56 ns after the code change instead of 5 periods and 0.44 ns.
- Lane bench, tt: the count of word clock edges before the comparison failed, because with uic the first time point written is 20 fs and the window started at 0. It starts at 1 ps now.
- Clock deck, tt: duty_per_mv_ps was first taken at two extra receivers on an ideal sine with 12 mV of opposite offset, as the clock_path testbench does (-0.0069 ps/mV). A run with the same shift on the receiver of the whole path gave -0.0161 ps/mV at the slicers, 2.4 times more, so the figure is not the receiver's alone. The clock deck now runs twice, the second time with the shift on the path's own receiver, and takes the move at the slicers.
- Model bench, ss_hot: clock_window_spread_ps stayed at 0.5 ps after the longer code slots, and duty_per_mv_ps came out as -0.21 ps/mV. The clock run still drifted by 0.2 ps a period at its end, because its far-end clock started from the rails and the receiver's coupling caps had to swing from a full differential input. The clock run now starts its source at mid supply, the drift at the end is 0.02 to 0.08 ps a period, and duty_per_mv_ps is -0.0084 ps/mV. The transistor lane still starts its clock from the rails, so at the slow corners its own phases may still be moving in the compared window.
- Clock run at ff_hot, first runs at every corner: the operating point failed at the first time point (timestep too small at the receiver's output), because the far-end pair starts balanced at mid supply and the receiver's chain has no defined state. A nodeset in place of the initial condition passed at ff_hot and failed at tt, and an unbalanced start failed in the transmitter's mux. The clock run now starts from the supplies (uic) like the lane run. At tt its settled phases moved by 0.06 ps against the run from the operating point. The lane run's far-end clock also starts at mid supply now, so both runs start alike.
- Model bench, ss_cold at 0.735 V: the transmitter deck's operating point did not converge (singular matrix at an internal node of the 1-fin keeper Npe5 in tx_mux, with the clock at mid supply), with or without gmin stepping, so the bench gave no figure. It converges at every locked corner and at the other crossings. Not fixed.
- Model bench, ff_hot, first run with 12 ns edge records and 160-bit transmitter runs: the new check of the held edges against the static levels stopped the bench, with settled_ones_error_mv at -0.613 mV against a first bound of 0.5 mV (tt -0.15, ss_hot -0.26, ff_cold -0.22 on the same tree). Of the 0.61 mV, 0.26 mV is the channel's tail past 12 ns and 0.35 mV a gap between the small-signal transfer and the step between the static operating points: on copies of that run's channel deck the .ac gain is flat from 1 Hz to 1 MHz and gives 201.85 mV for the drive step at the zeros' operating point and 202.02 mV at the ones', against 202.20 mV between the operating points, so the data path is not linear to 0.2 % at ff_hot. Nothing in the edges can hold that, because the model is linear and anchored to the static levels. A decision takes about half of the miss on average, so the bound is now 1 mV, half of the 1 mV of rows model_offset_error and model_eye_error, which hold the effect itself, and ff_hot passes at -0.61 mV.
- Bench lane before the repairs of the model's input (e711b22, rerun here at tt and ss_hot): the model's margin exceeded the transistor's by 4.97 and 4.10 mV on average over the sent zeros and by 0.35 and 0.19 mV over the ones, an offset of 2.31 and 1.96 mV and an eye 2.66 and 2.14 mV too large, with row model_agreement at 10.10 and 18.60 % (`babrx-meas agreement --pattern` on that run's decision files). Two faults of the model's input lay behind it. The channel's .ac run held the slicers in reset, while at a sampling instant both halves' input pairs are on, so the transfer above the shelf's zero was 2.5 % too large (Lane testbench and model parameters, Slicer load in the channel run). And the transmitter's 24-bit runs with a 1.5 ns record cut off the drive node's 10 ns tail, so every rise and fall pair of the model carried the tail of a 24-bit pulse and the model's input sat 2.3 to 2.5 mV low. With all four slicers evaluating in the .ac run and 160-bit runs with a 10 ns record, bench lane gave an offset of 0.44 and -0.37 mV, an eye error of 0.04 and 0.47 mV and model_agreement of 1.45 and 1.75 % at tt and ss_hot, before the settled kick table.
- Row model_offset_error at the fast corners, three attempts. (1) With the channel's slicer load and the longer transmitter records, bench lane at ff_hot gave 1.654 mV against the row's 1 mV (ones 2.17 mV low, zeros 1.14 mV high, tree of commit 12c68eb). (2) With the kick table read on settled runs and the transistor lane's references started at the steady state that those runs found, ff_hot gave 1.133 mV and ff_cold 1.199 mV, while tt, ss_hot and ss_cold gave 0.145, -0.393 and -0.275 mV (tree before the offset testbench's warm-up change). Over 32 sampling phases across one UI at the same 128 decisions, the model's input less that of a copy of the lane deck without slicers and DACs averaged -0.15 mV at ss_hot and -1.02 mV at ff_hot (babrx-model lane with --launch-skew, decks and scripts outside the tree), so at ff_hot the model's input lies low. At ff_hot the held edges end 0.61 mV short of the static step, of which 0.35 mV is the data path's large-signal gain above its small-signal gain. (3) On the same runs' own files, read again outside the bench: edge records of 24 ns with each record scaled by the static step over the small-signal step (1.0017 at ff_hot, 0.9996 to 1.0004 elsewhere) gave 0.960 mV at ff_hot and 1.225 mV at ff_cold, and the other corners moved by 0.08 mV or less, so ff_cold stays missed and the change was not taken. Scaling every 12 ns record to end on the static step met the row at all five corners on those files (0.34 and 0.66 mV at ff_hot and ff_cold) but moved ss_hot to -0.92 mV and its mean input against the copy without slicers from -0.15 to +0.37 mV, so it trades one error for another and was not taken either. Taking the kick table with lane 0's named seeds and trained trims in place of trims 0 moved the table at ff_hot by 0.06 mV or less, so the seeds are not the cause. The row stays open in signoff/pending with these figures. What is left at the fast corners grows with the slicers' kick (3 mV at ss, 6 to 7 mV at ff), which points at how the quiet table stands in for the kick in the data, and was not run apart.
- Transistor lane, every corner of the CI run of commit a52bb18: the references were started at the steady state that the settled kick runs find (1.1 to 2.2 mV below rest), to match the table. The slicers' start-up lifted them to within 0.3 mV of rest within the first ns, and over the compared words they stayed within 0.2 mV of rest at tt, ss_hot and ff_hot, so the start changes nothing that is read. It shows that with data the references do not sit where the quiet runs settle them, while the kick table, read as in - ref, holds the quiet references' offset. That offset (-1.46 mV at tt, -1.14 at ss_hot, -1.08 at ss_cold, -2.15 at ff_hot, -2.08 at ff_cold) follows row model_offset_error (0.15, -0.39, -0.28, 1.13 and 1.20 mV), which makes the quiet table's references the next lead on the open row. It was found after the three attempts and was not tried.
