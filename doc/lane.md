# Lane testbench and model parameters

One script, `benches/link.py`, serves two benches. Bench `model` simulates the blocks of the lane at its corner, writes the model's parameter file, and runs the model's eye scan and the training on it. Bench `lane` does the same and then carries PRBS7 through one transistor lane with the codes that the training found, and compares the lane with the model. No result passes between the two benches and nothing is cached, so every run of either bench starts from the netlist of its corner.

Both benches take every cell of the lane from signoff's netlist. The script refuses a cell, or one of the levels `rx_lane` and `clock_path`, that holds a behavioural or ideal element (a B, A, E, G, F, H, S or W line), and it fails when a cell that the levels call is missing. Blocks made from `rx_lane` for the block simulations keep the receiver as the lane has it, with `rx_shelf` between `rx_input` and the slicers.

## Block simulations

Nine runs make the parameter file, at most three at once, and bench lane adds a tenth, the slicers' kick. The clock run goes first, because slicer_lane, slicer and kick take the lane's clock phases from it and start when it ends (kick also waits for slicer, whose aperture it uses). Each ngspice run must print its end marker, no log may report an aborted analysis, and every figure that the script reads must appear exactly once as a finite number.

| Run | Circuit | Keys |
|---|---|---|
| static | three operating points of transmitter, trace, pads, `rx_input`, `rx_shelf` and ladder: a long run of zeros, of ones, and calibration mode | base_mv, high_mv, cal_level_mv, vref_mid_mv, vref_hi_mv |
| transmitter | transmitter with its far-end clock and the forwarded clock's drivers as load, trace and receiver input, a run of 160 ones from even bit 8 and one from odd bit 9, each against a quiet copy | rise_even_mv, rise_odd_mv, fall_even_mv, fall_odd_mv (with channel) |
| channel | .ac of one copy of the data path with the transmitter holding a zero and `rx_lane`'s input, references and four slicers evaluating (both phases low): from the transmitter's output stage and from each aggressor source to the slicer input | rise and fall keys, fext0_mv, fext2_mv |
| dac | ladder and DAC eh, a code step from 0 to 127 | dac_tau_ns |
| dac_sweep | the threshold testbench's DAC sweep (benches/threshold.py) on this bench's cells: DAC eh at all 128 codes with the other three at the complement and at their ends | dac_mv |
| slicer_lane | `benches/offset.py model` in a folder of its own: lane 0's front end with four slicers at the calibration level, clocked at the lane's phases | slicer_offset_mv, trim_codes, trim_up_mv, trim_down_mv |
| kick | bench lane only: `benches/offset.py kick` in a folder of its own, the same deck in operation on a quiet line held at five levels, two runs a level, clocked at the lane's phases (Sampling margin and the slicers' kick) | none, the kick table of the margins |
| slicer | `benches/slicer.sh` in a folder of its own, clocked low for the period less the mean of the lane's two phases | aperture_ps, clk_to_q_ps |
| clock | far-end clock source through its drivers, the clock trace pair and pads into `clock_path` at delay code 0 and skew code 8, with a replica load on every lane clock, run twice: as drawn, and with a 12 mV threshold shift on the clock receiver's inp device. The source starts at mid supply, so the receiver's coupling caps start balanced and settle within the 14 periods of the run. With the pair balanced the operating point failed at ff_hot, so the run starts from the supplies (uic) with the receiver's outputs at opposite rails, as the lane does | clock_even_ps, clock_odd_ps (code 0), lane_skew_ps, duty_error_ps, duty_per_mv_ps |
| line | receiver and delay line into the spine's input gates, stepping through twelve code slots | clock_even_ps, clock_odd_ps, skew_ps |

The data path is split in two because a transient of the trace ladder at picosecond steps adds dispersion. At a 2 ps step limit the crosstalk pulse came out 2.5 % higher than at 1 ps. The .ac run gives the channel's transfer without it, and the transient is kept to the part that is not linear, the transmitter. Its output stage (the drain node inside `tx_driver`) is recorded until 10 ns after the falls, against a quiet copy that started up exactly as the run copies did. `babrx-meas steps` splits each copy's difference two UI before its fall. The part before is the rise, held at its level after the split, and the rest is the fall. It passes each as a step through the transfer from the same node to the slicer input, over 12 ns from one UI before the edge, with an IFFT record of four times the transmitter's record from the rise (80 ns).

The lengths follow from two slow tails. The drive node settles over about 10 ns after an edge (at ss_hot 629.66 mV 0.6 ns after the rise, 627.96 mV static), so the run before the fall is 160 ones (10 ns) and the record after it 10 ns. With 24 ones and 1.5 ns, as before, the rise was held 1.2 mV high at the drive node and every rise and fall pair of the model carried the tail of a 24-bit pulse. Over PRBS7 the model's slicer input then sat 2.3 to 2.5 mV below the transistor lane's. The bench fails when the rise at the split misses the static deck's drive step (drive_step_mv) by more than 0.02 %, or the fall leaves more than 0.02 % of it at the end (edge_split_error_pct, edge_end_pct), which is about a quarter of a millivolt at the slicer summed over the pairs that PRBS7 keeps in an edge record. The channel's own step from the drive node to the slicer input is within 0.6 % of its final level after 6 ns and within 0.1 % after 12 ns, so the edge record is 12 ns, and the bench fails when the model's settled_ones_error_mv or settled_zeros_error_mv exceeds 1 mV, because a decision takes about half of that miss on average, half of the 1 mV of the rows on the model's input. At ff_hot the held rise ends 0.61 mV short of the static step (bench model on this tree): 0.26 mV is the channel's tail past 12 ns and 0.35 mV lies between the small-signal transfer and the step between the two operating points. The .ac transfer is flat from 1 Hz to 1 MHz, and it gives 201.85 mV for the drive step at the zeros' operating point and 202.02 mV at the ones', against 202.20 mV between the operating points, so the gap is a large-signal nonlinearity of the data path at ff_hot whose part was not run apart (runs on copies of that run's channel deck). At the other corners the small-signal transfer and the static step agree within 0.08 mV. The longer runs cost about 80 CPU seconds more a corner in each of benches model and lane.

The rise's move over the last 100 ps before the split (edge_settle_pct) is printed as well. The line's slow tail shows at that node through the 8 ohm of the output stage only. The far end of the transmitter run is the receiver input without the slicers, whose gates change what the line reflects by a fraction of a femtofarad on a 120 fF pad. The aggressor pulses are the transfer from each aggressor source times a 0 to VDD pulse of one UI with 15 ps edges, built by `babrx-meas s21-pulse`. The .ac grid runs from 1 MHz to 80 GHz at 400 points a decade, fine enough at the low end for the skin-effect tail and at the top for the line's phase.

The transmitter's clock starts at mid supply and goes to its rails one UI before its first rising edge. At mid supply both latches of the mux follow their data, so the operating point has a defined output. With the clock at a rail the latch that the mux passes is opaque and the operating point picked its state at random, which left a quiet copy starting high with a tail of 30 mV at 0.5 ns. The static run holds its clock at mid supply for the same reason and checks that the pads sit at their rails.

Every operating point skips gmin stepping (`gminsteps=0`) and goes straight to source stepping. Gmin stepping failed on every deck with a slicer or a transmitter and cost 5 to 25 CPU seconds a deck before source stepping converged in under a second.

The delay line is measured in time slots of 6 clock periods, each with its own delay and skew code: codes 0, 1, 2, 4, 8, 16, 32, 64 and 127 at skew code 8, code 85 as a check, and skew codes 0 and 15 at delay code 64. The rising edges of the line outputs are taken in each slot from 0.56 ns after the code change, when the first edge that entered the line after the change has left it at the slow corners. The delay per code is the binary-weighted sum of the single-bit moves, scaled so that code 127 matches its measurement, and added to the phase that the clock run gives at code 0. The skew per code is measured at codes 0, 8 and 15 and interpolated linearly in between. Every phase is the falling edge of lane 0's phi_even and phi_odd at vdd/2, modulo 125 ps, against the 50 % point of the far-end clock source's first rising edge.

The duty move per mV is the move of phi_odd's falling edge against phi_even's at the slicers between the two clock runs, over the 12 mV of delvtrand on the inp device of the receiver's pair (`Npp`). A positive value means that a positive threshold shift on that device delays phi_odd. The move at the slicers is 2.4 times the move at the receiver's outputs at tt, so it is taken at the slicers.

The slicer's offset and trim keys are measured as offset_cal meets them in the lane, through `rx_input`, `rx_shelf`, the ladder and the four DACs at code 64, with the line low, cal high and a copy of the lane buffer clocked so that each half's phi is high for as long as the clock run gives at lane 0's slicers (lane_phase_even_ps, lane_phase_odd_ps, read over its last three periods at delay code 0 and skew code 8). The run uses the offset testbench's deck and functions, without the named seeds, and takes 32 short transients one after another after its clock calibration (Lane model, Slicer figures). The sampling delay of `benches/slicer.sh`, the middle of the aperture after the falling edge at the clk pin, is aperture_ps, and its clock-to-q at trim 0 is clk_to_q_ps. Neither depends on what drives the slicer's inputs, so both stay with that deck.

### Slicer load in the channel run

The channel run holds both sample clocks low, so all four slicers evaluate at its operating point. Each half evaluates for 75 to 84 ps of its 125 ps period, so at a sampling instant the other half's input pair is on as well, and the sampling half's pair has just turned on. Above the shelf's zero the slicer input is a charge divider of the bypass capacitor and the gates as they are at that instant. With the slicers held in reset, as the channel run had them before, the transfer from 2 to 8 GHz came out 2.5 to 2.6 % larger than with both halves evaluating at ss_hot, and 1.3 % larger than with one half evaluating. At 1 MHz all three agree.

A clocked transient chose the load. Decks built outside the tree on the cells and parameter files of bench lane's runs of commit e711b22 at tt and ss_hot held the transmitter deck's run of 24 ones with `rx_front` at the far end, clocked through the offset testbench's copy of the lane buffer at the lane's phases. Four such pairs, a data copy and a quiet copy with the same clock, put the clock a quarter UI apart against the data. The data copy less the quiet copy at each sampling instant (the falling edge of phi plus aperture_ps) was compared with the drive node's difference of the same copy passed through the .ac transfer of each load. The clocked input also moved with its level by a fixed share, 1.1 % at tt and 0.45 % at ss_hot, read on the run's flat top, where no gate load changes the transfer. That share is the level dependence of the slicers' kick, which bench lane takes off the transistor margin from the quiet kick table (Sampling margin and the slicers' kick), so it was taken off here as well. The differences over the 48 instants of each pair, schematic, were:

| Load in the .ac run | tt, rms (mV) | tt, largest (mV) | ss_hot, rms (mV) | ss_hot, largest (mV) |
|---|---|---|---|---|
| slicers in reset (before) | 1.10 to 1.20 | 3.6 | 1.17 to 1.18 | 3.0 |
| one half evaluating | 0.26 to 0.36 | 1.4 | 0.42 to 0.48 | 1.8 |
| both halves evaluating (now) | 0.55 to 0.59 | 1.9 | 0.32 to 0.37 | 1.2 |

The same decks without clocks matched the .ac run with the slicers in reset within 0.14 mV rms at tt and 0.18 mV at ss_hot (1.5 and 1.8 mV at the steepest instant of the fall), which is the ladder's own dispersion at a 0.5 ps step limit. The clocked load lies between the two evaluating cases, nearer to one half at tt and to both at ss_hot. We take both halves evaluating, because at ss_hot, where the eye is held, it is the closer of the two. The rows of the model's input below hold what is left (Model against the transistor lane). The aggressor transfers take the same load, because they reach the same node.

## Self-checks

| Figure | Meaning |
|---|---|
| edge_settle_pct | the rise's move at the transmitter over the 100 ps before the split, in percent of its level |
| edge_end_pct | the transmitter difference left at the end of its record, in percent of the rise's level, at most 0.02 |
| edge_split_error_pct | the rise at the split less the static deck's drive step (drive_step_mv), in percent of it, within -0.02 to 0.02 |
| step_sum_high_error_pct, step_sum_low_error_pct | `babrx-meas edge-sum` of the four steps over runs of 100 ones and zeros that start on either half, less high_mv and base_mv over the last two UI of each run, the largest in percent of high_mv - base_mv |
| clock_superposition_error_ps | code 85 measured less the scaled sum of its bits, larger of the two phases |
| clock_superposition_error_127_ps | code 127 measured less the plain sum of all bits |
| clock_window_spread_ps | largest spread of the edges within one window of the clock and line runs |
| dac_tau_two_ns | the settling time constant read at two time constants, against dac_tau_ns at one |

The transmitter makes an isolated bit narrower than a UI (57.8 ps at half height at tt, from its unequal rising and falling delays), so the model takes its edges rather than its bit pulses (doc/model.md). The step sums are -0.61 % and -0.15 % at tt and -0.58 % and -0.16 % at ss_hot (Results), mostly the channel's tail past the 6 ns record that the model took before the edge records grew to 12 ns.

## Model and training

After the parameter file is written, bench `model` runs:

- `babrx-model eye` on 16 lanes, whose eye scan sets the delay and skew codes for every lane,
- `babrx-train` on all 16 lanes with the named mismatch seeds at those codes, with both aggressors at the worst common phase that the eye names,
- `babrx-train` again with 90 mV of stated extra offset on slicer eh of lane 5, which must end with that lane's calibration fail flag.

training_time_us is the slower of the two runs. Bench `model` then sets lane 0's trims from the 16-lane run on the transistor slicers of the offset testbench's deck, with lane 0's named seeds and at the lane's clock phases, and finds what they leave (`offset.py residual`, row model_trims, Lane model, Trims against the transistor calibration). Bench `lane` does not run it.

Bench `lane` then trains lane 0 alone once more for the transistor lane, with the named seeds on its slicers and on the clock receiver as in the 16-lane run. The aggressor phase of the transistor lane is the worst common phase that `babrx-model eye --lanes 1` names for lane 0 at the scanned codes, and that training run uses it too. Lane 0 draws the same offsets and the same noise whatever the number of lanes, so its trims must equal those of lane 0 in the 16-lane run, and the bench prints whether they do (lane_trims_as_named). The threshold codes may differ where the two aggressor phases differ.

## Transistor lane

### Sources and loads

- The far-end clock is a 0 to VDD pulse source at 8 GHz with 15 ps edges behind 50 ohm. It clocks the transmitter's mux and feeds the two drivers of the forwarded clock.
- The victim is PRBS7 from `babrx-meas prbs --order 7`, split into even and odd bits. Bit n's source changes at (n - 1) UI after the clock's first rising edge and holds for two UI, each source behind 50 ohm with 15 ps edges, as the mux's retiming latches require.
- The two aggressors are PRBS9 and PRBS11, 0 to VDD with 15 ps edges behind 50 ohm, terminated in 50 ohm at the far end. Their bit m changes at the common phase plus m UI. Both start with the first bit computed from a register of ones, as the model drives them.
- The forwarded clock runs on conductors 0 and 2 of a second trace, with conductor 1 terminated at both ends.
- Lane 0's sample clocks drive `rx_lane`. Lane clocks 1 to 15 each drive a `lane_clock_load`.
- Four supplies, all at VDD, separate the far-end data transmitter, the far-end clock transmitter, the lane with the replica loads, and the clock path.

### Start-up

The demux's dynamic nodes and the clock path's MOS capacitors leave no operating point at some corners, so the run starts from the supplies (uic). vref_mid, vref_hi and the slicer input (the shelf's output, about 0.7 ns to settle through 9.4 kohm) start at their settled values from the parameter file, and the four DAC outputs at their codes' levels from the parameter file plus the mean reference start that the settled kick runs found (lane_reference_start_mv, -1.1 to -2.2 mV). The start does not hold: the slicers' start-up lifts the references to within 0.3 mV of their levels at rest within the first ns, and over the compared words they stay within 0.2 mV of rest at tt, ss_hot and ff_hot (lane.txt of the CI run of commit a52bb18), and the clock receiver's outputs at opposite rails. The far-end clock starts at mid supply, as in the clock run, so the sample clocks settle to the phases that the model was given. The comparison starts 2 ns into the run, once the clock path and the demux pipeline have settled at every corner, and covers 16 words.

### Mismatch

The transistor lane carries lane 0's named seeds. The bench reads them at run time from `babrx-model mismatch` (offset_mv_0_eh to offset_mv_0_ol and clock_offset_mv) and sets them with `alter` on the devices' delvtrand before the transient. Its trims and threshold codes are those that the logic found on the model with the same offsets.

| Device | delvtrand (mV) | Effect |
|---|---|---|
| Nin of slicer j (`xlane.xslicer_j.nin`) | +offset_j / 2 | trip point up by offset_j / 2 |
| Nref of slicer j (`xlane.xslicer_j.nref`) | -offset_j / 2 | trip point up by offset_j / 2 |
| Npp of the clock receiver (`xclock.xreceiver.npp`) | +clock_offset_mv | the shift of the clock run that gives duty_per_mv_ps |

A slicer with offset o thus trips o higher, as the model's slicer with offset_j = o does, and the clock receiver moves phi_odd by duty_per_mv_ps x clock_offset_mv, as the model's odd sampling instant does. Every value is read back from the device after the `alter` and must match, so a path that ngspice does not resolve fails the run. The offset testbench must split a slicer's offset between its pair the same way.

### Figures of bench lane

| Figure | Meaning |
|---|---|
| errors, bits | bit errors and bits compared in the 16 words after the first 2 ns |
| errors_other_order, odd_half_first | the count with the halves taken the other way within a word, and which order is reported |
| aggressors | aggressors whose own waveforms at their end of the trace cross a quarter of the supply at least once every 4 UI on average within the compared words (babrx-meas toggles) |
| aggressor0_edges, aggressor2_edges | those crossings of each aggressor in the compared words |
| trained | 1 when lane 0's thresholds and trims come from the training on the model and the delay and skew codes from its eye scan |
| aggressor_phase_ps | common phase of the aggressors |
| threshold_code_lane_*, trim_bits_lane_*, trim_code_lane_* | the codes that the transistor lane uses |
| lane_offset_eh_mv to lane_offset_ol_mv, lane_clock_offset_mv | the named offsets that the transistor lane carries |
| lane_trims_as_named | 1 when lane 0 trained alone got the trims of lane 0 in the 16-lane run |
| energy_pj_per_bit | the module's energy, (16 (P_txd + P_lane) + P_clk + P_txc) / (16 x 16 Gb/s), over the compared words |
| energy_one_lane_pj_per_bit | the same with the whole clock path and clock transmitter charged to one lane |
| margin_mv | least sampling margin of the transistor lane: slicer input less its half's kick at its level, less the DAC output of the slicer that the previous sent bit selects, signed by the sent bit, at each falling edge of phi_even and phi_odd at the slicers plus aperture_ps, over the compared words |
| kick_even_mv, kick_odd_mv | the mean kick of each half's slicers taken off the input, from the quiet run's table at each instant's level (Sampling margin and the slicers' kick, below) |
| kick_read_even_mv, kick_read_odd_mv | the mean of the input at the instant less the input 4 ps before the clock's crossing in the lane's own waveform, for comparison |
| kick_level_K_mv, kick_even_K_mv, kick_odd_K_mv | the quiet run's table: input level at rest and each half's kick there, K from 0 to 4 |
| margin_read_mv | the least margin of the input as read, with the kick left in |
| margin_bit, margin_slicer | the sent bit and the slicer of that least margin, the bit as its index in the victim's bit file and the slicer as 0 to 3 for eh, el, oh, ol |
| margin_model_mv, margin_model_bit, margin_model_slicer | the least margin from `babrx-model lane` on the same bits, codes, aggressor phase and span, with lane 0's named seeds, over the same decisions, and where it lies |
| margin_model_at_bit_mv, margin_at_model_bit_mv | the model's margin at margin_bit, and the transistor margin at margin_model_bit |
| margin_error_at_bit_pct, margin_error_at_model_bit_pct | abs(model - transistors) / transistors x 100 at each of those two decisions |
| margin_error_pct | the larger of the two |
| margin_difference_max_mv, margin_difference_max_bit, margin_difference_max_slicer | the largest abs(model - transistors) over every compared decision, and where it lies |
| margin_pairs | decisions compared, which must be every bit of the compared words (128) |
| margin_zeros_gap_mv, margin_ones_gap_mv | the model's margin less the transistor margin, mean over the decisions of sent zeros and of sent ones (`babrx-meas agreement --pattern`) |
| model_offset_error_mv | half of margin_zeros_gap_mv less margin_ones_gap_mv, an offset of the model's slicer input against the transistor lane's, positive where the model's lies low (row model_offset_error, -1 to 1 mV) |
| model_eye_error_mv | the mean of the two gaps, how much larger the model's eye is than the transistor lane's (row model_eye_error, -1 to 1 mV) |
| margin_model_with_offset_mv | the model's margin with each slicer's trip point (slicer_offset_mv, its named offset and its trim) taken off as well |
| slicer_errors | samples on the wrong side of the selected threshold in the transistor waveform |
| devices | transistors in the lane run, replica loads included |

Bench `model` prints the parameter keys above, the self-checks, the eye figures of the model (eye_height_mv, eye_height_in_step_mv, eye_height_dfe_off_mv, launch_skew_tolerance_ps, delay_code, skew_code, worst_aggressor_phase_ps), training_time_us and the run it came from, the lanes done and failed and the PRBS check errors of both training runs, lane5_cal_fail, lane 0's codes, and the trims against the transistor slicers (trim_model_S, trim_residual_S_mv, trim_needed_S, trim_transistor_S, trim_difference_S, trim_excess_S, trim_difference_steps and trim_bias_steps). Both benches print their CPU time by part.

Row model_agreement compares the two sides at the same decisions. Each side writes its margin at every decision as the sent bit, the slicer and the margin (`babrx-meas margin --decisions` on each half of the transistor waveform, `babrx-model lane --decisions`), and `babrx-meas agreement` pairs them by the sent bit. Both sides number a decision by its bit's index in the victim's bit file, whose bit n changes at its source at (n - 1) UI after the clock's start. The transistor side finds that index by aligning each half against the bit file as a sequence that does not repeat, and the file is longer than one PRBS7 period, so only one offset fits. The model writes every decision of the file, and the pairing takes those of the transistor's compared words. A bit that one side decides and the other does not, a bit decided by different slicers on the two sides, or a count other than 128 fails the bench. The least margins of the two sides often lie at different decisions (at tt the transistor lane's least is a 0 after three ones and the model's the second 1 after four zeros), so each is read on the other side as well, and the figure is the larger error of the two readings.

Both margins of model_agreement are the slicer input less the selected DAC output, and neither includes the trip point of the slicer (its own offset, its named offset and its trim), which the transistor waveform does not show, or the slicers' own kick, which it does show and which is taken off (above). The named seeds enter both sides in the same two ways. The threshold codes, which the training chose to centre each offset slicer, are the same on both sides, and the clock receiver's offset moves the odd sampling instant, through the transistor clock path on one side and through duty_per_mv_ps on the other. The trip points themselves are checked by the bit errors of the transistor lane, and on the model by margin_model_with_offset_mv and model_errors.

### Sampling margin and the slicers' kick

The two slicers of a half share the input node, the shelf's output, and as their clock falls they kick it up by a few mV, from about 2 ps before the clock's crossing (3 ps at ss_hot) to about 4 ps after it, so the input that the transistor waveform shows at the sampling instant carries that kick. Their average kickback current through the shelf also leaves a standing residue on the node. Offset calibration sees both, because the slicers calibrate on the same node with the line held at the calibration level, and trims them with the offset. The model's margins leave the offset and trim out, so bench lane takes the kick off the transistor input before its margins.

The kick is read on a quiet line (`offset.py kick`, a job of the block simulations). The offset testbench's deck of lane 0, with trims 0 and no named seed, is clocked at the lane's own phases from the clock run, and its line source is held at each of five levels (0 to 0.6 V, 38 to 262 mV at the slicers at tt) in runs of 14 periods. For each half and level the kick is in - ref at the sampling instant (the falling edge of phi plus aperture_ps from bench slicer) over the run's last two periods, less in - ref at the same level with the clocks at rest, the mean over the half's two slicers. The references carry a kick of their own, a few tenths of a mV at the instant, and the kickback leaves them with a standing residue through the DAC's output, about 1.5 mV below their level at rest at tt and 1.1 mV at ss_hot. The margin would otherwise keep both, because it reads the references in the lane's waveform while the model takes the DAC's settled output. `babrx-meas margin --kick-lead 4p --kick LEVEL:KICK ...` then takes off every sampling instant of the lane the kick of its half at the input level read 4 ps before the clock's crossing, interpolated in the table. The kick falls as the input rises, from 5.4 to 3.4 mV over the five levels at tt and from 3.6 to 2.7 mV at ss_hot (the runs named below), so a single mean would leave about 1 to 2 mV between a low and a high decision. kick_even_mv and kick_odd_mv print the mean taken off, and kick_read_even_mv and kick_read_odd_mv the mean of the input at the instant less the input 4 ps before the crossing, which also holds the data's own slope and was what the bench took off before. The margin as read, with the kick left in, is printed beside them (margin_read_mv). What the kick does to the decisions themselves is in the bit errors, which are counted on the demux outputs and need no margin.

Every run of the kick is settled before it is read. The references settle with the DAC's time constant (dac_tau_ns, 3.1 to 5.7 ns, or 25 to 46 periods), which is longer than a run, so the run that is read starts them at their clocked steady state by `.ic`. That start is found in a first run at the same level, in which el and ol start 2 mV below eh and oh. The drift of a reference over the last 6 periods of a run is affine in its start, so the two references of a half give the start at which the drift vanishes. The input settles from its operating point with the shelf's time constant, a factor of 0.5 (tt) to 0.6 (ss_hot) a period, within the run. The job fails when the input still moves more than 0.05 mV a period at a read, or a reference of the run read started more than 0.05 mV from its zero-drift start. It prints these as figures of its own log:

| Figure | Meaning |
|---|---|
| kick_input_move_mv | largest move of the input from one sampling instant of a half to the next, at the reads |
| kick_reference_drift_mv | the same for ref_eh to ref_ol, vref_mid and vref_hi |
| kick_reference_distance_mv | largest distance of a reference's start from its zero-drift start, from the drift of the run read and the first run's slope |
| kick_reference_start_K_mv | start of the references at level K less their level at rest, the mean of the four |

Run on commit 5c0c6a4 as bench lane runs it, with the lane's phases, aperture, header and netlist of bench lane runs on commit e711b22, the deck gave an input move of 0.0044 mV a period at tt and 0.018 at ss_hot, and references that moved by less than 0.0001 mV a period and started within 0.001 mV of steady state. The former staircase, 46 periods from rest with 9 or 10 a level, read references still 0.44 to 1.17 mV above their steady state at tt and an input 0.17 to 0.39 mV above its settled level at ss_hot, so the table it gave was 0.3 to 1.1 mV low at tt (Offset testbench design notes). The job takes 73 to 101 CPU s with its ten runs (two runs of the job alone at each of the two corners and one in bench lane at ss_hot), against 29 to 33 s with the staircase, so it costs about 45 to 70 s more a corner. In bench lane at ss_hot on commit 5c0c6a4 the settled table raised kick_even_mv and kick_odd_mv from 2.73 and 2.56 to 3.14 and 3.06 mV and took model_agreement from 18.60 to 17.22 %. The Results below are from the CI run before the settled runs.

The lane's references do not sit where the quiet runs settle theirs. In the quiet runs the references settle 1.1 to 2.2 mV below rest (kick_reference_start_K_mv), while in the lane, with data, they stay within 0.2 mV of rest over the compared words, whatever they start from (Start-up). The table's kick holds the quiet references' offset, because it is read as in - ref, so at each corner it takes that difference off the transistor margin as well. The difference grows with the kick, and so does row model_offset_error, which is open at the fast corners (Lane testbench notes).

A run of 128 to 136 bits proves no low error rate, and ngspice's devices are silent in transient.

## Results

The corner columns are from bench lane of the CI run that the README records (commit a52bb18), with lane 0's named seeds, one run a corner. Bench lane makes its own block simulations, model, eye scan and training at the corner before the transistor lane. Every figure is from the schematic, except the training, whose codes are found by the logic on the model, and margin_model_mv, margin_model_at_bit_mv and margin_model_with_offset_mv, which are the model's, and the gaps and errors of the model's input, which compare the two.

| Parameter | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| base_mv, high_mv | 38.0, 237.7 | 36.2, 228.1 | 36.1, 230.2 | 40.0, 242.2 | 39.9, 243.5 |
| vref_mid_mv, cal_level_mv | 149.98, 149.95 | 142.05, 141.89 | 142.50, 142.49 | 156.70, 156.44 | 157.49, 157.48 |
| dac_tau_ns | 4.33 | 5.72 | 5.72 | 3.13 | 3.13 |
| lane_phase_even_ps, lane_phase_odd_ps | 46.41, 46.31 | 42.63, 42.54 | 42.89, 42.81 | 48.43, 48.27 | 47.92, 47.77 |
| slicer_offset_mv | -3.21 | -2.13 | -2.13 | -4.91 | -4.39 |
| trim_down_1_mv, trim_up_1_mv | 2.40, 2.44 | 2.77, 2.87 | 2.44, 2.35 | 2.31, 2.31 | 1.98, 2.12 |
| trim_down_31_mv, trim_up_31_mv | 64.3, 63.4 | 70.4, 70.4 | 63.4, 62.9 | 62.9, 60.5 | 57.7, 53.5 |
| aperture_ps, clk_to_q_ps | 4.54, 22.8 | 6.02, 32.5 | 6.53, 29.5 | 3.25, 19.1 | 3.38, 17.0 |
| duty_error_ps, duty_per_mv_ps | -0.02, -0.019 | -0.03, -0.014 | -0.01, -0.016 | -0.04, -0.019 | -0.04, -0.023 |

| Self-check | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| step_sum_high_error_pct | -0.08 | -0.14 | -0.03 | -0.31 | -0.12 |
| step_sum_low_error_pct | -0.02 | -0.02 | -0.02 | -0.02 | -0.02 |
| edge_split_error_pct | 0.0100 | 0.0116 | 0.0095 | 0.0117 | 0.0101 |
| edge_end_pct | 0.0095 | 0.0100 | 0.0087 | 0.0115 | 0.0102 |
| settled_ones_error_mv, settled_zeros_error_mv | -0.15, -0.02 | -0.26, -0.02 | -0.03, -0.02 | -0.61, -0.03 | -0.21, -0.03 |
| clock_superposition_error_ps | 0.14 | 0.24 | 0.12 | 0.07 | 0.11 |
| clock_superposition_error_127_ps | 0.46 | 0.74 | 0.30 | 0.29 | 0.13 |
| clock_window_spread_ps | 0.07 | 0.04 | 0.04 | 0.12 | 0.16 |

| Transistor lane, named seeds | tt | ss_hot | ss_cold | ff_hot | ff_cold | Row |
|---|---|---|---|---|---|---|
| errors, bits | 0 in 136 | 0 in 136 | 0 in 136 | 0 in 136 | 0 in 136 | prbs_errors, prbs_bits |
| aggressors switching | 2 | 2 | 2 | 2 | 2 | prbs_aggressors |
| lane_trims_as_named | 1 | 1 | 1 | 1 | 1 |  |
| delay_code, skew_code | 42, 8 | 59, 8 | 0, 10 | 22, 9 | 55, 9 |  |
| lane 0 threshold codes eh, el, oh, ol | 63, 55, 64, 53 | 65, 54, 64, 53 | 65, 54, 64, 53 | 60, 53, 61, 51 | 63, 52, 63, 51 |  |
| lane 0 trims eh, el, oh, ol | -5, -1, -2, 9 | -5, -2, -2, 7 | -6, -2, -2, 8 | -4, -1, -2, 10 | -5, -1, -2, 11 |  |
| aggressor_phase_ps | 22.6 | 36.7 | 31.2 | 17.7 | 13.9 |  |
| kick_even_mv, kick_odd_mv (taken off) | 4.45, 4.42 | 3.14, 3.06 | 3.13, 3.25 | 5.98, 5.94 | 5.51, 5.63 |  |
| kick_read_even_mv, kick_read_odd_mv | 6.02, 6.76 | 4.41, 5.23 | 5.70, 4.22 | 9.38, 8.46 | 9.14, 8.13 |  |
| kick_even_0_mv, kick_even_4_mv (table ends) | 5.36, 3.36 | 3.62, 2.71 | 3.97, 2.55 | 7.45, 4.46 | 7.23, 3.78 |  |
| lane_reference_start_mv | -1.46 | -1.14 | -1.08 | -2.15 | -2.08 |  |
| margin_read_mv | 52.81 | 47.89 | 50.99 | 51.73 | 51.04 |  |
| margin_mv, margin_bit, margin_slicer | 53.36, 100, 1 | 48.83, 100, 1 | 50.81, 57, 0 | 58.60, 66, 3 | 55.95, 57, 0 |  |
| margin_model_mv, margin_model_bit, margin_model_slicer | 52.78, 100, 1 | 49.57, 100, 1 | 50.87, 57, 0 | 59.47, 115, 0 | 53.90, 57, 0 |  |
| margin_model_at_bit_mv, margin_at_model_bit_mv | 52.78, 53.36 | 49.57, 48.83 | 50.87, 50.81 | 60.43, 59.17 | 53.90, 55.95 |  |
| margin_error_pct | 1.09 | 1.52 | 0.12 | 3.11 | 3.66 | model_agreement, at most 20 |
| margin_zeros_gap_mv, margin_ones_gap_mv | -0.09, -0.38 | -0.11, 0.67 | -0.10, 0.45 | 0.18, -2.08 | 0.37, -2.03 |  |
| model_offset_error_mv | 0.145 | -0.393 | -0.275 | 1.127 | 1.199 | model_offset_error, -1 to 1 (open at ff_hot and ff_cold) |
| model_eye_error_mv | -0.239 | 0.281 | 0.179 | -0.951 | -0.829 | model_eye_error, -1 to 1 |
| margin_difference_max_mv, its bit and slicer | 3.58, 102, 0 | 7.48, 140, 1 | 6.56, 140, 3 | 4.29, 128, 2 | 4.05, 146, 3 |  |
| margin_pairs | 128 | 128 | 128 | 128 | 128 |  |
| margin_model_with_offset_mv | 51.03 | 48.90 | 51.07 | 58.41 | 52.92 |  |
| model_errors, slicer_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |  |
| energy_pj_per_bit, one lane | 0.236, 0.837 | 0.198, 0.701 | 0.190, 0.668 | 0.307, 1.091 | 0.292, 1.039 | energy (tt), at most 0.6 |
| CPU time of the bench (s) | 880 | 753 | 843 | 880 | 1033 |  |
| of it cpu_slicer_s, cpu_kick_s, cpu_lane_s, cpu_data_s | 394, 93, 220, 85 | 325, 84, 181, 86 | 380, 105, 192, 85 | 368, 88, 244, 86 | 479, 99, 274, 85 |  |

The clock receiver's offset moves the duty cycle by 0.3 ps or less for 12 mV at every corner, because the receiver is AC coupled after its pair. step_sum_high_error_pct and step_sum_low_error_pct are the sums of the model's edge responses over long runs of ones and zeros against the static deck's levels (Lane model). Slicers are numbered 0 to 3 for eh, el, oh and ol, and bits are indices into the victim's bit file.

Row model_agreement is met at every corner, at 0.12 to 3.66 %, and ff_cold has the least room. The largest difference over all decisions is 3.6 to 7.5 mV. Before the repairs of the model's input (the channel's slicer load, the longer transmitter records and the settled kick table) the same row read 10.10 to 18.60 % in the CI run of commit e0ac0d6, with the model's margin 3.7 to 6.9 mV above the transistor's on average over the 64 zeros and -0.5 to 0.6 mV over the 64 ones, an offset of 1.6 to 3.7 mV and an eye 2.1 to 3.5 mV too large (Lane testbench notes).

Rows model_offset_error and model_eye_error read the same 128 decisions. The eye error is within 0.96 mV at every corner. The offset is within 0.4 mV at tt and the slow corners, and 1.13 and 1.20 mV at ff_hot and ff_cold, where both ones and zeros lean the same way: the model's margin is about 2 mV below the transistor's on ones and within 0.4 mV on zeros. Over 32 sampling phases across one UI, the model's input less that of a copy of the lane deck without slicers and DACs averaged -0.15 mV at ss_hot and -1.02 mV at ff_hot, so at ff_hot the model's input lies low against the input without kick. The three attempts at the row, and why none was taken further, are in the Lane testbench notes, and the row is open in signoff/pending at the fast corners.

At four crossings beyond the locked corners, single `signoff sim` runs of bench lane on the tree of commit 3688c96, whose benches, circuits and model are those of the CI run, gave model_agreement of 3.55 % at ff_hot_lv, 1.20 at ss_cold_rc_low, 6.95 at ss_hot_rc_low and 0.84 at ss_hot_r_low, against 19.93, 19.55, 18.00 and 17.17 % on commit e711b22, and model_offset_error of 0.75, -0.27, -0.47 and -0.59 mV. Every row of the bench was met there and the transistor lane was error-free.

How the row got here (Lane testbench notes): read at the same decisions with the model's isolated pulses it was missed at every corner (25.13 % at tt, 30.77 % at ss_hot, 28.65 % at ff_hot, 27.97 % at ff_cold, on the tree before the T calibration switch). With the edge responses (attempt 1) it was still missed, 23.26 % at tt, 24.56 % at ss_hot and 26.75 % at ff_hot, each at a 0 on oh. With the slicers' kick taken off the transistor input (attempt 2), read in the run's own waveform, it was met at 1.09 to 5.66 %, and with the kick from the quiet table it is met as above. Before the row read the same decisions, the least against the least gave 5.37 % at tt on the pulse model and 2.19 % in the CI run before that.

Lane 0's named offsets are 15.37 mV (eh), 7.36 mV (el), 9.61 mV (oh) and -17.92 mV (ol), and the clock receiver's is 6.28 mV. The trims take each offset out together with slicer_offset_mv and the calibration level's distance from the code-64 threshold, so a positive offset gets a negative trim. An older CI run without the named seeds, on the pulse model and with the least margins compared as found, gave margins of 52.2, 47.1, 46.5, 58.4 and 55.8 mV on transistors; the seeds moved the threshold codes by up to 2 codes there. That comparison was not repeated on this tree.

Each offset is less than half the least margin, so the bit errors of this run cannot tell a good trim from a missing one. The lane shows that the trained codes work on transistors with the seeds, not that the trims null the offsets on the transistor slicers, which is left to the offset testbench.

The CPU time of the bench is 753 to 1,033 s a corner in the CI run of commit a52bb18 (543 to 806 s in the CI run on commit 0616444, before the longer transmitter records and the settled kick runs). Of it the slicer's block simulations take 325 to 479 s, the kick table 84 to 105 s, the transistor lane 181 to 274 s and the data runs 84 to 86 s (cpu_slicer_s, cpu_kick_s, cpu_lane_s and cpu_data_s of each run).

![Slicer input of the transistor lane at ss_hot](plots/lane_eye_ss_hot.png)

The eye above is the slicer input of the ss_hot run, cut at each falling edge of phi_even. `make datasheet` draws it from lane.txt of the sign-off run that doc/datasheet.md names (datasheet/make_plots.py).

## Running

    make lane CORNER=tt
    signoff sim signoff/babrx.toml model --corner ss_hot --out build/signoff-model
    make params CORNER=tt

`make params` runs bench `model` at the corner and keeps its parameter file as `build/params/CORNER.txt`. `tests/cases/model/params_tt.txt` was made this way.
