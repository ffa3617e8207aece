# Offset testbench

Bench offset (benches/offset.py) measures the slicer offset of one lane before and after offset calibration, through the front end that the lane has. The four slicers of the lane carry their named mismatch, calibration runs the search of offset_cal on all four at once, and each slicer's trip point is then found through the pad in operation. Every figure comes from the schematic.

The bench holds the specification's row for slicer offset after trim (offset_after_trim, at most 10 mV, worst of the four slicers, every corner) and reports the offset before trim (offset_before_trim). It runs lane 0 unless OFFSET_LANE names another of the 16 named lanes.

## Circuit

The deck text is in benches/offset_lane.sp, and the script adds the sources and the mismatch.

| Part | What the deck holds |
|---|---|
| Line | bench source through 50 ohm x res_scale into the pad cell (120 fF) |
| Front end | rx_input, rx_shelf, vref_ladder and four threshold_dac at code 64, wired and loaded as in rx_lane |
| Slicers | four slicers (eh, el on phi_even, oh, ol on phi_odd), each with its own trim code |
| Loads | each slicer drives its sr_latch, and each latch pair drives its half's dfe_select, forced while cal is high |
| Clocks | per half, a pulse source through 100 ohm x res_scale, one lvt inverter and a 24-fin rvt inverter (the lane buffer of clock_spine), with the clock gates of the decision latch and demux (5 slvt fins of each type) and 2 fF of clock wire |
| Mismatch | for slicer offset o (mV) from `babrx-model mismatch`, delvtrand = +o/2000 V on Nin and -o/2000 V on Nref |

A positive named offset moves the trip point up, as in the model. The wire loads between blocks are those of rx_lane, and every resistor and capacitor carries res_scale, cap_scale and wire_scale. The decision latches and demux that follow the selects in the lane are left out, and only their clock gates load phi.

phi is high for 35 ps, the shortest reset phase that reset_phase allows. The driver's duty moves with the corner, so before the search the bench sets the source low time by secant steps on runs of three periods (at most four runs) until the longest high phase of either phi is 35 ps within 0.05 ps. A run whose phi is high for longer than 35.5 ps anywhere fails the bench.

## Calibration

With cal high the pad is held at 0 V through the 50 ohm line, so the slicers see vref_mid through rx_input and the shelf against their code-64 thresholds. The open signal switch leaks from vref_mid into the low line, which is the worst case for the calibration level (front_end's cal_code64_error_mv).

The search is offset_cal's own. The RTL of offset_cal and the register block is Verilated into build/bin/babrx-offset-trim (`make offset-trim`), which takes the votes so far and prints the trim of the next vote. A vote is as long as the register block sets after reset, 16 cycles of four decisions, so 64 decisions. Each of the six votes (the sign at trim 0, then the five magnitude bits from the MSB) is one transient run of all four slicers. In the lane a slicer enters each vote with the kickback residue standing and with the decisions of the vote before, so the run copies that. It starts from an operating point at the codes of the vote before (trim 0 for the first), lets the kickback residue settle for 6 periods, switches the trim inputs to the vote's own codes with 10 ps edges 31 ps before the next even edge, discards the next 2 decisions (offset_cal's flush is 16, and a slicer's decisions settle after the first), and then takes 64 decisions per slicer. Within the slicer's hysteresis a vote follows the slicer's last decision, so a warm-up at the vote's own codes, in which in - ref falls by 2 to 3 mV as the residue builds up, brought every slicer near its turn in from above and biased the vote toward the threshold after a high decision. Each decision is the SR latch output q at vdd/2, read 110 ps after the falling edge of the slicer's phi, and the replay counts the majority as offset_cal does (a tie is a low vote).

## Trip points

A trip point is the slicer input at which a rising input first makes the slicer decide high after a low decision. It is found in operation (cal low) through the pad:

- The line source steps through levels, one per clock period, with 10 ps edges 31 ps before each even sampling edge. Both halves read each level.
- For every decision the script reads v(in) - v(ref) of that slicer 2 ps before the falling edge of its phi, and q 110 ps after it.
- A round is one run over a rising staircase on the union of the spans of all slicers still open. The first round covers a window on a coarse grid, and later rounds cover each bracket widened by 0.3 mV on a grid of 0.8 times the resolution. A slicer whose decisions all went one way is searched again on the coarse grid in the next span beyond.
- A bracket is the greatest read that decided low and the least read that decided high, among decisions that follow a low decision of the same slicer. Within about 0.5 mV of the trip point the slicer's hysteresis makes a rising input alternate, and the rule keeps the trip point of a rising input.
- Each run warms up 4 mV below its first level for 5 periods, while the kickback residue builds up, and climbs to the first level in 1 mV steps. A gap between spans is crossed by landing 30 % short, holding while the shelf settles, and climbing in steps of at most 1.2 mV, so the input never falls onto a trip point.
- The search ends when every bracket is 0.25 mV or narrower (1 mV for the trim range), and fails after five rounds.

The kickback of the four slicers leaves in and ref with a standing residue in both modes (about -1.3 to -1.9 mV in - ref just before an edge). The data that the slicer sees in operation carries the same residue, so it is no offset. Every trip point is therefore taken back to the input at rest: operating points with the clocks stopped give v(in) - v(ref) of each slicer against the source level, and each trip point is corrected by the mean residue of the reads within 1.5 mV of it. The residues are printed for both modes.

The offset before trim is the trip point at trim 0, and the offset after trim is the trip point at the codes that calibration found. The trim range is the move of each slicer's trip point from trim 0 to code -31 (up) and +31 (down), and the least of the four is printed for each direction. The headroom is what is left of that range in the direction each of the 64 named draws needs, after the draw plus the systematic offset at trim 0 (the mean of before less named over the four slicers).

## Figures

| Figure | Meaning |
|---|---|
| after_trim_mv | largest magnitude of the four trip points after trim (row offset_after_trim) |
| before_trim_mv | largest magnitude of the four trip points at trim 0 (row offset_before_trim) |
| before_S_mv, after_S_mv | trip point of slicer S (eh, el, oh, ol) at trim 0 and after trim |
| trim_S, saturated_S | trim code that calibration found (positive moves the trip point down) and offset_cal's saturation flag |
| named_S_mv | the named offset of slicer S |
| systematic_mv | mean of before less named over the four slicers |
| cal_level_mv | in - ref at rest in calibration, worst of the four |
| residue_cal_mv, residue_op_mv | mean kickback residue of in - ref in calibration and after trim in operation |
| trim_range_up_mv, trim_range_down_mv | least trip-point move of the four from trim 0 to code -31 and +31 |
| named_worst_mv | largest magnitude of the 64 named offsets |
| headroom_up_mv, headroom_down_mv, headroom_mv | trim range left in each direction, and the least of the two |
| source_gain | slicer input at rest per volt of line source |
| phi_low_ps, phi_high_ps | shortest low phase and longest high phase of phi at the slicers |
| source_low_ps | calibrated low time of the clock sources |
| vote_decisions, simulations, step_retries, cpu_seconds | decisions per vote, ngspice runs, runs repeated at a 2 ps step, CPU seconds of the bench |

OFFSET_RANGE=0 leaves out the trim range and headroom, and OFFSET_JOBS sets how many ngspice runs go at once (2 by default).

## Model mode

`benches/offset.py model` measures the lane model's slicer offset and trim curve on the same deck with no named seeds, and bench model runs it in its own folder. Each figure is the named offset at which a short vote at the calibration level turns, found by bisection on all four slicers at once, and the figures it prints are listed in the Lane model document (Slicer figures). It needs neither babrx-model nor the offset_cal replay, because a vote of 8 decisions is counted in the script with offset_cal's rule (a tie is low). It is clocked at the lane's phases, which it takes from OFFSET_RESET_PS (the even and odd high phases in ps), and each half's source is calibrated on its own.

Two more modes serve bench model and bench lane, clocked the same way:

- `offset.py residual` sets the trims in OFFSET_TRIMS (eh, el, oh, ol, a positive code moving the trip point down) on the slicers of the lane in OFFSET_LANE with its named seeds, and finds each slicer's turn about its seed (residual_S_mv, the seed less the turn).
- `offset.py kick` holds the line at each of five levels in operation, in two runs a level with trims 0 and no seed, and prints each half's kick at the sampling instant (OFFSET_APERTURE_PS after the falling edge) against the input at the same level with the clocks at rest. The run that is read starts the references at their clocked steady state, and the job fails when that run is not settled to 0.05 mV (Lane testbench and model parameters, Sampling margin and the slicers' kick).

## Results

Lane 0, schematic, at the 35 ps reset phase with the slicer's larger reset devices and with each vote warmed up at the codes of the vote before, from `signoff sim signoff/babrx.toml offset --corner C` on the code of commit 9bbb9b0, one run a corner on a machine shared with other work.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| after_trim_mv (row, at most 10) | 1.52 | 2.01 | 1.70 | 1.12 | 2.17 |
| before_trim_mv (reported) | 19.32 | 18.55 | 18.95 | 19.91 | 20.09 |
| before eh / el / oh / ol (mV) | 13.22 / 5.32 / 7.66 / -19.32 | 14.12 / 6.23 / 8.41 / -18.55 | 13.92 / 6.05 / 8.20 / -18.95 | 12.05 / 4.33 / 6.62 / -19.91 | 12.24 / 4.57 / 6.73 / -20.09 |
| trim eh / el / oh / ol | 6 / 2 / 3 / -9 | 6 / 2 / 3 / -7 | 6 / 2 / 3 / -8 | 5 / 2 / 3 / -9 | 5 / 2 / 3 / -10 |
| after eh / el / oh / ol (mV) | 0.55 / 1.20 / 1.52 / -0.27 | 0.31 / 1.52 / 1.00 / -2.01 | 1.38 / 1.66 / 1.70 / -1.21 | 1.12 / 0.59 / 0.35 / -0.39 | 2.17 / 0.93 / 1.09 / 0.31 |
| systematic_mv | -1.89 | -1.05 | -1.30 | -2.83 | -2.74 |
| cal_level_mv | 0.10 | -0.41 | 0.15 | -0.91 | 0.11 |
| residue_cal_mv / residue_op_mv | -3.22 / -3.28 | -2.25 / -2.43 | -2.21 / -2.35 | -3.97 / -4.47 | -3.94 / -4.47 |
| trim_range_up_mv / trim_range_down_mv | 56.5 / 64.5 | 60.1 / 67.5 | 55.4 / 64.0 | 58.2 / 66.5 | 55.1 / 63.4 |
| headroom_up_mv / headroom_down_mv | 24.4 / 36.4 | 28.8 / 38.6 | 23.8 / 35.3 | 25.1 / 39.4 | 22.1 / 36.2 |
| phi_low_ps / phi_high_ps | 89.88 / 34.99 | 89.15 / 35.05 | 89.51 / 35.09 | 89.73 / 35.19 | 89.86 / 35.10 |
| source_low_ps | 76.51 | 75.55 | 75.83 | 76.56 | 76.56 |
| cpu_seconds (wall time) | 343 (220 s) | 306 (198 s) | 343 (212 s) | 365 (237 s) | 337 (217 s) |

after_trim_mv equals the release run's at every corner except ff_hot, where the warm-up at the codes of the vote before moved ol from trim -8 to -9 and the row from 2.47 to 1.12 mV (the same command on commit e711b22 gave trims 5 / 2 / 3 / -8 and after 1.67 / 0.18 / 0.19 / -2.47 mV). At tt, ss_hot and ss_cold the trims and the figures after trim are those of the runs that this table replaces. The systematic offset is 1.3 mV smaller in magnitude than with the former 49 ps reset, and the least headroom is 3.4 mV larger at ss_hot and 0.2 mV larger at ss_cold.

### Doubled wire

With `--at wire_scale=2` at ss_hot the row is met with 1.96 mV (el, trims 8 / 4 / 6 / -11, after 1.12 / 1.96 / 1.25 / 0.77 mV), in 290 CPU seconds. The same command on commit e711b22, before the votes were warmed up at the codes of the vote before, met it with 5.80 mV (eh, trims 7 / 4 / 5 / -11, after 5.80 / 1.99 / 2.60 / 0.75 mV). The trim range is 44.8 mV up and 49.2 mV down, and 14.6 mV of headroom is left. Two things set the figure at doubled wire:

- The slicer's hysteresis at the 35 ps reset phase is 1.9 mV with the wire doubled (Slicer and SR latch, Results), and it keeps the last decision. A vote at a level within it follows the decisions before it. Warmed up at its own codes, every vote run let in - ref fall through that band as the residue built up, so it turned at the threshold after a high decision, 1.9 to 2.1 mV below the trip point after a low decision that the search in operation finds. In scratch runs of offset.py's searches on the netlist and header of these runs, at ss_hot without seeds, the vote turned at -1.70 mV (as a trip point at rest) at trim 0 and -11.70 mV at trim 7, where the search in operation found +0.22 and -9.55 mV. At 1x the two agreed within 0.5 mV (-1.07 against -1.04 and -0.62 mV). At code 8 eh's input lies within the band, so its vote followed the high decisions of the warm-up, the bit was dropped and eh ended at code 7. Warmed up at code 16, where it decided high, and switched to code 8, eh decides low and keeps the bit. The same vote switched at four other places in the period decided low at three of them and high at the fourth, where the codes change during eh's decision.
- The trim's weights lose their binary ratio with the wire. The bottom-plate wire of each trim capacitor is in series with it while its switch is open and takes a larger share of the small capacitors. Vote turns in the same scratch runs (0.1 mV grid, 35 ps reset, ss_hot) moved the trip point down by the following, in mV:

| Code | 1 | 2 | 3 | 4 | 7 | 8 | 15 | 16 | 31 |
|---|---|---|---|---|---|---|---|---|---|
| 1x | 2.73 | 5.08 | 7.42 | 9.38 | 16.7 | 20.0 | 34.6 | 39.2 | 65.0 |
| 2x | 1.56 | 3.13 | 4.49 | 5.86 | 10.0 | 14.7 | 23.4 | 30.9 | 48.1 |

The step from 7 to 8 is 3.3 mV at 1x and 4.7 mV at 2x, and the one from 15 to 16 4.6 and 7.4 mV, against first steps of 2.7 and 1.6 mV. With the bottom-plate wire alone set back to 1x and every other wire doubled, code 7 moved the trip point by 15.9 mV again. offset_cal's search ends on the last code whose vote keeps the first decision, so a slicer can be left with up to the step above its code, and with the hysteresis as well when its state is high. At ss_hot with doubled wire that is at most about 7.4 + 1.9 = 9.3 mV, for a slicer that needs between 15 and 16 codes, within the row's 10 mV. At 1x it is about 4.6 + 0.5 mV. We leave the trim as it is: binary weights that hold under any wire estimate need a unit capacitor with its own switch for every LSB. By the series loads of the open capacitors that would put about 1.8 fF more on xa and xb, against 2.77 fF of trim capacitors on a side today, and slow the slicer, so it was not tried.

The table below holds the former clock (phi about 76 ps low and 49 ps high, half-size reset devices) at every corner.

Lane 0, schematic, from the last run of `.ci/run` on a clean clone (commit "Wire-load study: full tables of every bench at 1x and 2x, crossings on the final tree; wireload2x leaves pending"), whose `signoff run` ran bench offset once at each corner.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| after_trim_mv (row, at most 10) | 1.33 | 3.63 | 2.50 | 1.65 | 0.73 |
| before_trim_mv (reported) | 21.54 | 19.96 | 20.29 | 23.37 | 22.56 |
| before eh / el / oh / ol (mV) | 11.19 / 3.37 / 5.68 / -21.54 | 12.85 / 4.86 / 7.30 / -19.96 | 12.63 / 4.65 / 7.09 / -20.29 | 9.17 / 1.18 / 3.48 / -23.37 | 9.84 / 2.00 / 4.16 / -22.56 |
| trim eh / el / oh / ol | 5 / 1 / 2 / -9 | 5 / 2 / 2 / -7 | 5 / 2 / 2 / -8 | 4 / 1 / 2 / -9 | 5 / 1 / 2 / -11 |
| after eh / el / oh / ol (mV) | 0.36 / 1.33 / 1.32 / -0.47 | 1.20 / 0.10 / 2.21 / -3.63 | 1.55 / 0.21 / 2.50 / -1.86 | -0.21 / -0.64 / -0.61 / -1.65 | 0.08 / 0.73 / 0.70 / -0.25 |
| systematic_mv | -3.93 | -2.34 | -2.58 | -5.99 | -5.25 |
| cal_level_mv | 0.10 | -0.38 | 0.15 | -0.85 | 0.11 |
| residue_cal_mv / residue_op_mv | -1.69 / -1.88 | -1.23 / -1.25 | -1.16 / -1.17 | -2.18 / -2.63 | -2.10 / -2.55 |
| trim_range_up_mv / trim_range_down_mv | 60.5 / 68.0 | 58.0 / 65.2 | 56.4 / 65.1 | 63.7 / 74.5 | 56.2 / 64.6 |
| headroom_up_mv / headroom_down_mv | 26.3 / 42.0 | 25.4 / 37.5 | 23.6 / 37.7 | 27.5 / 50.5 | 20.7 / 39.9 |
| phi_low_ps | 75.5 | 75.6 | 75.7 | 75.3 | 75.3 |
| cpu_seconds | 768 | 761 | 817 | 837 | 822 |

After the slicer's reset devices were doubled and the calibration switch of rx_input became a T (Transmitter and receiver front end, Receiver input), the bench was run at ss_hot and ff_hot with `signoff sim signoff/babrx.toml offset --corner C` (schematic). after_trim_mv is 3.23 mV at ss_hot and 1.38 mV at ff_hot, cal_level_mv -0.41 and -0.91 mV, residue_cal_mv / residue_op_mv -0.65 / -0.70 and -0.98 / -1.33 mV, and headroom_up_mv 33.4 and 23.9 mV. Each run took 395 to 409 s of wall time and about 620 CPU seconds. The other corners were not rerun.

The named offsets of lane 0 are 15.37, 7.36, 9.61 and -17.92 mV (eh, el, oh, ol), and the largest of the 64 named draws is 30.26 mV (lane 6, ol, negative). No slicer saturated, and no run needed the 2 ps repeat.

- The row holds at every corner with at least 6.3 mV to spare. The residuals are what the search leaves: offset_cal keeps the last magnitude bit that leaves the first vote's decision unchanged, so the residual has the sign of the offset before trim and is about one trim step or less (2.1 to 2.6 mV at ref 0.15 V in bench slicer). The largest, ol at ss_hot, ends at -3.63 mV, about 1.4 steps.
- At trim 0 the trip points sit 2.3 to 6.0 mV below their named offsets on average (systematic_mv), and the four slicers differ from that mean by 0.61 mV or less. This systematic part is the slicer's own (-0.2 to -1.2 mV in bench slicer) plus the kickback of the four slicers onto the shelf's output during evaluation, which front_end's kickback deck puts at 3 to 5.5 mV. Calibration trims it out together with the named offset.
- The calibration level is the leakage case of rx_input with the line low. It goes straight into the residual, and at ff_hot it is -0.85 mV, which is part of why ol there ends at -1.65 mV.
- The kickback residue differs by 0.01 to 0.45 mV between calibration and operation. That difference is a false offset that calibration stores, and it is part of every figure after trim.
- The trim range through the front end is wider than bench slicer's 53 to 68 mV at ref 0.15 V, because the slicer input here is the shelf's output and the reference is the DAC's, not two bench sources. The worst named draw (-30.26 mV) plus the systematic part needs the range up, and 20.7 mV of it is left at ff_cold, the least of the five corners. The plan's figure was 62 mV against about 35 mV.

## All named lanes

`make offset-seeds CORNER=tt` runs the bench for each of the 16 named lanes at tt and writes the table below (schematic). It was run as `make offset-seeds CORNER=tt OFFSET_SEEDS_JOBS=4` on a clean clone of commit c8497aa, whose offset testbench, slicer and front end (35 ps reset phase, the T calibration switch) are those of this tree, on 8 cores with other work beside it, in 20.0 minutes and 78.3 CPU minutes. Every lane meets the row, and the worst residual of the 64 slicers is 2.20 mV (lane 9, ol). Lane 0's row is the figures of bench offset at tt. The other corners have lane 0 only (Results above).

| lane | before eh (mV) | before el (mV) | before oh (mV) | before ol (mV) | trim eh | trim el | trim oh | trim ol | after eh (mV) | after el (mV) | after oh (mV) | after ol (mV) | worst after (mV) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 13.22 | 5.32 | 7.66 | -19.32 | 6 | 2 | 3 | -9 | 0.55 | 1.20 | 1.52 | -0.27 | 1.52 | pass |
| 1 | 11.23 | 0.69 | -26.34 | -9.98 | 5 | 0 | -12 | -4 | 0.56 | 1.17 | -1.13 | -0.94 | 1.17 | pass |
| 2 | 13.42 | 8.27 | 18.41 | 5.48 | 6 | 3 | 8 | 2 | 0.92 | 1.96 | 1.74 | 1.23 | 1.96 | pass |
| 3 | -13.61 | -4.11 | 9.15 | 15.46 | -6 | -1 | 4 | 7 | -0.49 | -1.31 | 1.01 | 0.88 | 1.31 | pass |
| 4 | -4.17 | 3.80 | 11.77 | 3.61 | -2 | 1 | 5 | 1 | 0.50 | 1.75 | 1.34 | 1.75 | 1.75 | pass |
| 5 | -25.76 | -2.98 | -21.02 | -15.92 | -12 | -1 | -10 | -7 | -0.09 | 0.12 | 0.34 | -0.49 | 0.49 | pass |
| 6 | 3.56 | -21.91 | -2.91 | -31.58 | 1 | -10 | -1 | -15 | 1.73 | 0.22 | 0.08 | -0.71 | 1.73 | pass |
| 7 | -3.65 | 0.89 | 27.90 | 10.66 | -1 | 0 | 13 | 5 | -1.38 | 1.22 | 1.16 | 0.33 | 1.38 | pass |
| 8 | -9.72 | -1.52 | -5.10 | -11.47 | -4 | 0 | -2 | -5 | -0.44 | -1.10 | -0.45 | -0.65 | 1.10 | pass |
| 9 | 6.22 | -1.49 | -10.27 | 4.25 | 2 | 0 | -5 | 1 | 2.06 | -0.99 | 0.34 | 2.20 | 2.20 | pass |
| 10 | -1.74 | -26.81 | -11.59 | -3.26 | 0 | -13 | -5 | -1 | -1.09 | 0.89 | -0.47 | -0.47 | 1.09 | pass |
| 11 | 5.86 | -6.00 | -7.96 | 3.73 | 2 | -2 | -3 | 1 | 1.72 | -1.13 | -1.30 | 1.72 | 1.72 | pass |
| 12 | 9.32 | -6.22 | -5.65 | 3.01 | 4 | -2 | -2 | 1 | 0.73 | -1.71 | -1.34 | 1.13 | 1.71 | pass |
| 13 | 6.30 | 2.90 | 18.35 | 17.02 | 2 | 1 | 8 | 8 | 2.12 | 0.51 | 1.92 | 0.52 | 2.12 | pass |
| 14 | 8.94 | 1.91 | 6.82 | -4.89 | 4 | 0 | 3 | -2 | 0.54 | 2.07 | 0.73 | -0.47 | 2.07 | pass |
| 15 | -8.96 | -1.46 | 20.21 | -9.54 | -4 | 0 | 9 | -4 | 0.05 | -1.11 | 1.35 | -0.81 | 1.35 | pass |

An earlier run on the tree before the 35 ps reset phase and the T switch gave 2.35 mV at worst (lane 8, eh, and lane 14, ol).

## Run time

A corner takes 855 to 1,073 CPU seconds (cpu_seconds) with two ngspice runs at once, and 9 to 12 minutes of wall time, on a machine shared with other work. The deck holds 440 BSIM-CMG devices and runs at a 4 ps step limit, and one clock period costs about 1.2 CPU seconds. Of the 707 periods simulated at tt, the six votes take 432 (6 periods of warm-up, 2 of flush and 64 decisions each), the trip points before trim 110, after trim 47 and the trim range 118. The runs of the Results table took 306 to 365 CPU seconds and 198 to 237 s of wall time a corner on this machine.

The bench was aimed at 3 CPU minutes a corner and takes five times that. The votes alone, at the vote length that the logic uses, come to about 9 CPU minutes, so the aim cannot be met without a shorter vote than the logic's. With OFFSET_RANGE=0 a lane takes about 800 CPU seconds at tt.
