# Crossed corners

The five locked corners move the supply and the passives together with the devices. Slow devices get 0.665 V with R and C at +15 %, and fast devices get 0.735 V with R and C at -15 %. The specification gives the supply (0.7 V ±5 %), the temperature (0 to 105 °C) and the spread of R and C (±15 %) as separate ranges and ties none of them to the device corner. The supply comes from the package and its regulator, and the resistors and capacitors are made in other steps than the fins, so a slow die can see the high supply or fast passives. We ran each block's testbench once at such crossings, outside CI. These runs gate nothing, and the locked corners in the limits file are unchanged.

## Crossings

Each crossing takes process and temperature from a locked corner and sets the rest within the specification's ranges. wire_scale stays at 1.0.

| Crossing | From | vdd (V) | temp (°C) | res_scale | cap_scale | What it tests |
|---|---|---|---|---|---|---|
| ss_cold_hv | ss_cold | 0.735 | 0 | 1.15 | 1.15 | slow devices, cold, high supply |
| ff_hot_lv | ff_hot | 0.665 | 105 | 0.85 | 0.85 | fast devices, hot, low supply |
| ss_hot_rc_low | ss_hot | 0.665 | 105 | 0.85 | 0.85 | fast passives against slow devices |
| ss_cold_rc_low | ss_cold | 0.665 | 0 | 0.85 | 0.85 | the same, cold |
| ff_hot_rc_high | ff_hot | 0.735 | 105 | 1.15 | 1.15 | slow passives against fast devices |
| ff_cold_rc_high | ff_cold | 0.735 | 0 | 1.15 | 1.15 | the same, cold |
| tt_r_high_c_low | tt | 0.70 | 25 | 1.15 | 0.85 | resistors against capacitors |
| tt_r_low_c_high | tt | 0.70 | 25 | 0.85 | 1.15 | the same, the other way |
| ss_hot_r_low | ss_hot | 0.665 | 105 | 0.85 | 1.15 | added, resistors alone against slow devices |
| ss_cold_r_low | ss_cold | 0.665 | 0 | 0.85 | 1.15 | added, the same, cold |

The last two were added after both ss crossings with fast passives lost the clock in the clock receiver. They move R alone and leave C at the slow corners' +15 %, which shows whether the resistors or the capacitors set the failure. They were run on clock_path and model only.

## Runs

Every run is one `signoff sim` of one bench at one crossing, with one `--at` for each setting:

    signoff sim signoff/babrx.toml BENCH --corner FROM --at vdd=V --at temp=T --at res_scale=R --at cap_scale=C --out /tmp/corners/BENCH_CROSSING

For example, `signoff sim signoff/babrx.toml clock_path --corner ss_hot --at vdd=0.665 --at temp=105 --at res_scale=0.85 --at cap_scale=0.85 --out /tmp/corners/clock_path_ss_hot_rc_low`. Commas in one `--at` make a sweep of that one name, so `--at vdd=0.735,temp=0,...` is refused with "at.vdd takes numbers".

We checked first on bench slicer at ss_cold with vdd 0.735, temp 0 and R and C at 0.85 that all four settings reach the run. Its header.spice holds the SS model file, `.temp 0.0`, `.param vdd=0.735`, `.param res_scale=0.85` and `.param cap_scale=0.85`, and the run's name and every printed row carry the four values. The scripts read the supply from SIGNOFF_VDD, which follows `--at` too (bench model writes `vdd_v = 0.665` into its parameter file at ff_hot_lv), and take temperature, R and C from the header alone. SIGNOFF_CORNER keeps the locked corner's name, which the scripts use only as a label.

Benches slicer, decision_loop, clock_path, front_end, channel and model were run at the eight crossings (48 runs). For comparison, slicer, decision_loop, clock_path and front_end were rerun at the five locked corners, channel at tt and ss_hot, and model at ss_hot and ss_cold, all on the same tree with the same command less `--at`. The model's figures at tt, ff_hot and ff_cold are quoted from the results table of the Lane model document, which come from the CI run on the same circuits. Our ss_hot and ss_cold reruns give that table's figures to the printed digit. The block benches took 26 to 104 s each, and the model bench 61 to 141 s (200 to 305 CPU s where it finished, because it runs its block decks side by side).

With `--corner`, every row of a bench is printed at the crossing, also a row that the limits file holds at fewer corners (latch_delay and eye_height at the ss corners, delay_range at ff_cold, the channel rows at tt). We hold every printed row to its limit here.

Not run: bench lane, at any crossing. The offset and threshold testbenches, which are not on this branch (see below). No crossing was combined with doubled wire loads.

## Summary

Block figures are ngspice on the schematic. The eye and training figures of bench model are model estimates (0.6 ps rms RJ, 2 mV rms noise) on parameters that the same run measured on the schematic at the crossing.

| Bench | ss_cold_hv | ff_hot_lv | ss_hot_rc_low | ss_cold_rc_low | ff_hot_rc_high | ff_cold_rc_high | tt_r_high_c_low | tt_r_low_c_high |
|---|---|---|---|---|---|---|---|---|
| slicer | met | met | met | met | met | met | met | met |
| decision_loop | met | met | met | met | met | met | met | met |
| clock_path | met | met | eval_phase missed | failed to run | met | met | met | met |
| front_end | met | met | met | met | met | met | met | met |
| channel | met | met | met | met | met | met | met | met |
| model | failed to run | met | failed to run | failed to run | met | met | met | met |

At the added crossings, clock_path missed eval_phase at ss_hot_r_low (68.34 ps) and failed to run at ss_cold_r_low, and model failed to run at both.

Every crossing with slow devices left bench model without figures, so row eye_height, which the specification holds at the slow corner, has no figure at any slow crossing.

This table is the first pass, on the tree before the mends. On the final tree (After the mends) clock_path, model and decision_loop meet every row at all ten crossings.

## Slicer

Rows latch_delay (at most 60 ps) and latch_delay_stretch (at most 50 ps) on clk_to_q_ps. The trim range is the least over ref 0.03 to 0.27 V, and the pair beside it is the range up and down at ref 0.15 V.

| Run | clk_to_q_ps | clk_to_q_typ_ps | trim_range_mv | trim at 0.15 V (mV) | trim_step_mv |
|---|---|---|---|---|---|
| tt | 27.37 | 21.64 | 45.0 | 55.3 / 60.9 | 2.11 |
| ss_hot | 38.00 | 30.37 | 42.0 | 47.6 / 49.9 | 2.58 |
| ss_cold | 39.03 | 28.24 | 40.1 | 50.4 / 55.5 | 2.34 |
| ff_hot | 20.50 | 17.81 | 46.4 | 54.8 / 60.5 | 2.11 |
| ff_cold | 19.51 | 16.15 | 42.0 | 51.3 / 55.5 | 2.11 |
| ss_cold_hv | 31.06 | 24.65 | 49.7 | 60.0 / 66.6 | 2.58 |
| ff_hot_lv | 24.01 | 19.73 | 40.5 | 49.0 / 53.2 | 1.88 |
| ss_hot_rc_low | 35.26 | 28.71 | 40.1 | 47.6 / 49.9 | 1.88 |
| ss_cold_rc_low | 35.41 | 26.61 | 35.4 | 45.7 / 49.9 | 1.88 |
| ff_hot_rc_high | 22.18 | 18.71 | 55.1 | 64.5 / 71.5 | 2.81 |
| ff_cold_rc_high | 21.24 | 17.01 | 49.7 | 60.9 / 67.5 | 2.34 |
| tt_r_high_c_low | 26.16 | 21.09 | 40.8 | 51.1 / 54.8 | 2.11 |
| tt_r_low_c_high | 28.64 | 22.26 | 47.8 | 59.1 / 64.7 | 2.34 |

Both rows are met everywhere, and the latch delay is longest at the locked ss_cold. The trim capacitors scale with cap_scale, so fast passives shorten the latch delay with full-scale trim and shrink the trim range. The least trim range of all runs is 35.4 mV at ss_cold_rc_low (ref 0.27 V), against 40.1 mV at ss_cold. The bisection resolves 0.47 mV for the step and 0.94 mV for the ranges.

## Decision loop

Rows decision_capture_slack, decision_loop_slack, word_setup and word_hold, each at least 0 ps. These runs were made before word_setup_ps and word_hold_ps became margins over the word budgets, so the two columns hold the raw window (now word_stable_before_ps and word_stable_after_ps), from which the budgets (5 and 200 ps then, 5 and 260 ps now) come off.

| Run | capture_slack_ps | loop_slack_ps | word_setup_ps | word_hold_ps | bench_errors |
|---|---|---|---|---|---|
| tt | 48.39 | 27.41 | 88.68 | 336.60 | 0 |
| ss_hot | 34.35 | 13.87 | 56.20 | 363.27 | 0 |
| ss_cold | 41.34 | 18.62 | 64.62 | 357.12 | 0 |
| ff_hot | 51.22 | 32.28 | 103.20 | 324.11 | 0 |
| ff_cold | 53.13 | 35.07 | 107.66 | 320.80 | 0 |
| ss_cold_hv | 45.76 | 23.14 | 75.88 | 347.15 | 0 |
| ff_hot_lv | 49.74 | 29.56 | 96.75 | 329.49 | 0 |
| ss_hot_rc_low | 33.35 | 15.51 | 68.32 | 353.00 | 0 |
| ss_cold_rc_low | 41.94 | 20.14 | 75.67 | 347.68 | 0 |
| ff_hot_rc_high | 50.51 | 31.31 | 96.56 | 329.54 | 0 |
| ff_cold_rc_high | 52.40 | 34.27 | 101.73 | 325.77 | 0 |
| tt_r_high_c_low | 48.67 | 27.98 | 92.93 | 332.98 | 0 |
| tt_r_low_c_high | 48.12 | 26.81 | 84.40 | 340.24 | 0 |

The loop slack stays above the locked ss_hot's 13.87 ps at every crossing. The capture slack at ss_hot_rc_low (33.35 ps) is 1 ps below ss_hot.

## Clock path

Rows eval_phase (at least 75 ps), reset_phase (at least 35 ps), delay_range (at least 62.5 ps), delay_step (at most 2 ps) and delay_monotonic (at least 0 ps).

| Run | eval_phase_min_ps | reset_phase_min_ps | delay_range_ps | delay_step_max_ps | delay_step_min_ps | duty_error_ps |
|---|---|---|---|---|---|---|
| tt | 79.59 | 44.13 | 74.75 | 1.437 | 0.638 | 0.003 |
| ss_hot | 83.41 | 38.82 | 85.91 | 1.583 | 0.863 | -0.002 |
| ss_cold | 79.24 | 38.37 | 80.93 | 1.495 | 0.519 | -0.013 |
| ff_hot | 77.32 | 46.41 | 74.41 | 1.478 | 0.751 | -0.001 |
| ff_cold | 77.71 | 46.16 | 68.97 | 1.394 | 0.877 | -0.007 |
| ss_cold_hv | 80.48 | 43.12 | 72.69 | 1.410 | 0.344 | -0.009 |
| ff_hot_lv | 78.57 | 45.06 | 82.39 | 1.509 | 0.726 | 0.006 |
| ss_hot_rc_low | **73.72 missed** | 42.31 | 86.36 | 1.607 | 0.942 | -0.157 |
| ss_cold_rc_low | failed to run | | | | | |
| ff_hot_rc_high | 80.47 | 43.10 | 74.49 | 1.323 | 0.640 | -0.015 |
| ff_cold_rc_high | 81.01 | 42.61 | 69.04 | 1.346 | 0.938 | 0.014 |
| tt_r_high_c_low | 80.73 | 42.96 | 74.68 | 1.398 | 0.597 | 0.031 |
| tt_r_low_c_high | 78.46 | 45.26 | 74.86 | 1.372 | 0.504 | -0.002 |
| ss_hot_r_low | **68.34 missed** | 36.88 | 85.91 | 1.583 | 0.863 | -0.430 |
| ss_cold_r_low | failed to run | | | | | |

At ss_cold_rc_low and ss_cold_r_low the chain deck's edge measures fail ("out of interval" on the delay-line tap after the first), so the bench exits non-zero and prints no figure. The causes are under Failures.

## Front end

Rows dac_cross_shift (at most 1 mV), dac_monotonic on dac_step_min_mv (at least 0 mV) and cal_level (within ±0.5 mV). cal_code64_error_mv belongs to the open item cal_leakage and has no row.

| Run | dac_cross_shift_mv | dac_step_min_mv | cal_level_error_mv | cal_code64_error_mv | shelf_zero_ghz | tx_output_high_mv |
|---|---|---|---|---|---|---|
| tt | 0 | 2.216 | -1.1e-6 | -0.29 | 0.701 | 331.6 |
| ss_hot | 0 | 2.072 | 7.4e-6 | -3.16 | 0.527 | 287.2 |
| ss_cold | 0 | 2.092 | 8.0e-6 | 0.16 | 0.531 | 290.9 |
| ff_hot | 0 | 2.329 | -1.5e-5 | -5.66 | 0.962 | 377.2 |
| ff_cold | 0 | 2.351 | -4.0e-6 | 0.13 | 0.971 | 379.9 |
| ss_cold_hv | 0 | 2.327 | -1.2e-5 | 0.15 | 0.531 | 323.0 |
| ff_hot_lv | 0 | 2.092 | 1.4e-5 | -5.55 | 0.964 | 340.1 |
| ss_hot_rc_low | 0 | 2.033 | 5.8e-6 | -2.23 | 0.965 | 329.7 |
| ss_cold_rc_low | 0 | 2.057 | 7.1e-6 | 0.21 | 0.971 | 334.8 |
| ff_hot_rc_high | 0 | 2.358 | -2.1e-5 | **-7.70** | 0.526 | 326.9 |
| ff_cold_rc_high | 0 | 2.372 | -5.5e-6 | -0.20 | 0.531 | 328.9 |
| tt_r_high_c_low | 0 | 2.233 | -1.4e-6 | -0.37 | 0.717 | 309.6 |
| tt_r_low_c_high | 0 | 2.198 | -8.4e-7 | -0.20 | 0.717 | 356.9 |

The three rows are met everywhere. The calibration leakage is largest at ff_hot_rc_high, where the slicer input in calibration sits 7.70 mV below the code-64 threshold, against 5.66 mV at ff_hot. The leakage of the open signal switch is that of fast devices when hot, and the higher resistance of the ladder behind vref_mid turns it into a larger drop.

## Channel

Rows channel_loss (8.0 to 8.3 dB) and channel_fext (-26.0 to -25.5 dB). The trace carries no res_scale or cap_scale, so both rows read 8.184 dB and -25.805 dB at every crossing, as at tt. The pulse figures move with vdd, res_scale and cap_scale only, and not with the process.

| Run | h0_mv | main_cursor | h1_mv |
|---|---|---|---|
| tt | 174.97 | 0.676 | 32.06 |
| ss_hot | 166.65 | 0.655 | 32.49 |
| ss_cold_hv, ff_hot_rc_high, ff_cold_rc_high | 184.19 | 0.655 | 35.91 |
| ff_hot_lv, ss_hot_rc_low, ss_cold_rc_low | 163.39 | 0.695 | 27.93 |
| tt_r_high_c_low | 176.91 | 0.661 | 33.40 |
| tt_r_low_c_high | 170.88 | 0.691 | 30.06 |

## Model

Row eye_height (at least 40 mV at the ss corners), eye_height_dfe_off (reported) and training_time (at most 20 us). lane5_cal_fail is 1 when the run with 90 mV of stated extra offset on slicer eh of lane 5 ends with that lane's calibration fail flag, as it must. Figures at tt, ff_hot and ff_cold are from the Lane model document.

| Run | eye_height_mv | eye_height_dfe_off_mv | launch_skew_tolerance_ps | training_time_us | lane5_cal_fail | delay_code, skew_code |
|---|---|---|---|---|---|---|
| tt | 73.8 | 52.5 | 11.2 | 5.57 | | 105, 9 |
| ss_hot | 57.69 | 35.14 | 8.86 | 5.228 | 1 | 96, 9 |
| ss_cold | 61.74 | 38.84 | 9.23 | 5.262 | 1 | 30, 8 |
| ff_hot | 80.6 | 61.2 | 11.9 | 5.57 | | 105, 10 |
| ff_cold | 82.6 | 63.7 | 11.7 | 5.57 | | 30, 10 |
| ss_cold_hv | failed to run | | | | | |
| ff_hot_lv | 69.74 | 53.01 | 10.98 | 5.466 | 1 | 36, 9 |
| ss_hot_rc_low | failed to run | | | | | |
| ss_cold_rc_low | failed to run | | | | | |
| ff_hot_rc_high | 74.16 | 47.12 | 10.25 | 5.704 | 1 | 81, 10 |
| ff_cold_rc_high | 76.53 | 49.43 | 10.83 | 5.772 | **0** | 6, 9 |
| tt_r_high_c_low | 70.61 | 47.62 | 10.77 | 5.466 | 1 | 117, 10 |
| tt_r_low_c_high | 74.47 | 54.57 | 11.69 | 5.568 | 1 | 88, 10 |
| ss_hot_r_low | failed to run | | | | | |
| ss_cold_r_low | failed to run | | | | | |

Where the bench ran, the eye is at least 69.7 mV and training takes at most 5.77 us. The low supply costs ff_hot 10.9 mV of eye, and the model's main cursor falls from 169.0 mV (Lane testbench and model parameters, results at ff_hot) to 151.9 mV.

## Failures

### Clock receiver with resistors at -15 % on slow devices

At ss_cold_rc_low the clock path gives no figures, and at ss_hot_rc_low the model bench loses the clock inside the delay line. Both added crossings (R at -15 %, C at +15 %) fail as badly or worse, so the resistors set the failure.

- clock_path, ss_cold_rc_low. A scratch rerun of the chain deck with the receiver's nodes written out shows the receiver no longer slicing. With 0.22 V peak to peak differential at its input, the first self-biased stage swings 0.11 V (gain about 1 at 8 GHz), the second 0.26 V, and after the first period rx_clk never reaches the supply (peaks of 0.32 to 0.52 V). Its high time grows from 10 to 46 ps over the 1.05 ns run, and the delay line swallows those pulses, so dl_clk has one pulse (329 to 382 ps) and the measures after the first tap fail.
- model, ss_cold_rc_low. The line run's line_clk never switches, and line_clkb stops after 1.46 ns. In the clock run, which carries the lane's own forwarded clock through the transmitter drivers and the clock trace, the lane clocks only start to switch between 1.18 and 1.56 ns of the 1.85 ns run, with uneven phases. At ss_cold_r_low lane_clk0 does not switch after 377 ps.
- model, ss_hot_rc_low. A scratch rerun of the line deck shows rx_clk and rx_clkb each high for 70.9 ps and low for 54.1 ps, with the low level at 0.07 V. Up to code 32 the line passes that as 74.6 to 76.3 ps high at line_clk, where the same deck at ss_hot gives 60.7 to 61.9 ps. At code 64 the three pairs loaded by code6 narrow the short phase from 54 ps at the receiver to 42 ps at the end of the first pair, and it is gone before the third (node a3r stays under 0.13 V), so no edge leaves the line at codes 64 and 127. At ss_hot the model's eye scan picked code 96. At ss_hot_r_low the line loses the clock already at code 0. line_clkb stops at 0.43 ns, and line_clk's high time grows from 57 to 100 ps before it stops at 1.46 ns.
- Bench clock_path did not see the ss_hot_rc_low failure because its codes deck drives the delay line from inverters at 50 % duty, not from the receiver.

Cause: every resistor of the receiver scales with res_scale. The 50 ohm termination, against a source or trace that does not scale, sets the input swing (0.86 times that at R +15 %), the 1.5 kohm loads set the pair's gain (0.74 times), and the 20 kohm self-bias resistors set the gain of the AC-coupled inverter stages. The pair's output is about two thirds of that at the locked ss corners, which is too little for the self-biased rvt stages at 0.665 V on slow devices, so each output's duty moves far from half and, at ss_cold, the output stops reaching the rails. The clock path design notes (Receiver) record the same loss of the 0.1 Vpp input at ss_cold with 10 kohm self-bias resistors. Mended, see After the mends.

### Evaluation phase at ss_hot_rc_low

eval_phase_min_ps is 73.72 ps against 75 ps. A scratch rerun of the chain deck with the spine's nodes written out gives lane_clk0's low phases as 64.1, 68.9, 73.7 and 76.4 ps on successive cycles, and lane_clkb0's as 90.2, 84.1 and 81.7 ps. The bench reads the cycle of 73.7 ps, whose clock edge crossed at the receiver's input 0.375 ns into the run, while the spacing of the rising edges of dl_clk and dl_clkb was still settling (58.0, 60.3 and 61.3 ps on successive cycles). Each even and odd pair sums to 158 to 159 ps, so once the spacing settles both phases should come to about 79 ps, against 83.41 ps printed at ss_hot, whose stretch resistor is 35 % larger. The row was missed as the bench then measured it. The settled value is our estimate from those cycles. The bench now reads two settled cycles after 1.12 ns and fails when they differ by more than 0.5 ps, and the final tree gives 79.40 ps here (After the mends). At ss_hot_r_low the figure is 68.34 ps with a receiver duty error of -0.43 ps at the end of the run. We did not rerun that case.

### Model bench at ss_cold_hv

The bench stops in its transmitter deck, whose operating point does not converge. Source stepping fails with a singular matrix at an internal node of Npe5, a 1-fin keeper of the even retiming latch in the quiet copy's tx_mux, and the deck ends with "Timestep too small" and no record. A scratch rerun of the same deck with gmin stepping allowed (without `gminsteps=0`) failed in dynamic gmin, true gmin and source stepping alike, and its last iterate had diverged (node voltages above 1e5 V). The deck starts the transmitter's clock at mid supply, where both latches of the mux are transparent, and it converges at ss_cold (0.665 V) and at every other crossing. The line run of the same bench at ss_cold_hv completed with line_clk high for 61.3 ps, and the block benches pass there, so the failure is confined to this operating point. We did not find its cause, and it may be numerical. Mended, see After the mends.

## Other findings

- Lane 5 with 90 mV of extra offset calibrates at ff_cold_rc_high (lane5_cal_fail = 0), so that run does not exercise the calibration failure. A rerun of babrx-train on that run's parameter file gave lane 5's eh trim code -29. By our arithmetic on the printed parameters, eh needs about 64.5 mV of trim (90 mV less the named seed's 24.3 mV and the slicer's own 1.4 mV, plus the 0.2 mV by which the calibration level sits below code 64), and the trim reaches 67.5 mV at that crossing. At tt_r_low_c_high the flag is set by a margin of about 0.8 mV. At ff_hot_rc_high the trim reaches 71.5 mV and the flag is set only because the 7.67 mV of calibration leakage raises the need to about 72.2 mV. The 90 mV case is meant to lie beyond the trim range, and at these crossings it lies within about 3 mV of the range's end on either side.
- The false offset of cal_leakage reaches the model as the calibration level against code 64, -7.67 mV at ff_hot_rc_high.
- The smallest delay step at the carries is 0.344 ps at ss_cold_hv, the least of all runs and still monotonic.

## After the mends

Three things were changed after these runs, and the clock path was run again on the final tree.

- The clock receiver's four self-biased gain stages and its two slicing stages are now lvt, and its tail gives up a quarter of its current for their bias (Clock path, Receiver). The stages keep a gain near 3 at 8 GHz on slow devices at 0.665 V whatever the resistors do.
- The model bench's transmitter deck starts from the supplies with the mux latches set, so it no longer needs an operating point at ss_cold_hv.
- In the model bench's training run with a lane beyond the trim range, the stated 90 mV now adds to lane 5's own eh seed (-24 mV), so the lane lies beyond the range at every corner and crossing. Project row lane5_beyond_trim holds its fail flag.

Later mends for doubled wire loads (doc/notes/wireload.md) changed the clock spine's tree and stretch, removed a second clock wire between the clock blocks and on the lane's phases, and changed how the demux feeds bits 3 and 1 to its output register. The crossings were run again on that tree (commit "rx_lane: drop the second clock wire on phi, which the spine's lane clock already holds") with benches clock_path, model and decision_loop, each with `signoff sim signoff/babrx.toml BENCH --corner FROM --at vdd=V --at temp=T --at res_scale=R --at cap_scale=C -j 1`. The locked corners on that tree are in the wire-load run (doc/wireload.md, wire_scale 1).

Clock path (schematic):

| Run | eval_phase_min_ps | reset_phase_min_ps | delay_step_max_ps |
|---|---|---|---|
| ss_cold_hv | 79.54 | 45.32 | 1.420 |
| ff_hot_lv | 77.94 | 46.90 | 1.509 |
| ss_hot_rc_low | 79.18 | 45.69 | 1.607 |
| ss_cold_rc_low | 78.89 | 46.01 | 1.633 |
| ff_hot_rc_high | 80.34 | 44.45 | 1.323 |
| ff_cold_rc_high | 81.25 | 43.55 | 1.336 |
| tt_r_high_c_low | 80.19 | 44.64 | 1.364 |
| tt_r_low_c_high | 77.50 | 47.35 | 1.372 |
| ss_hot_r_low | 80.10 | 44.77 | 1.583 |
| ss_cold_r_low | 79.58 | 45.32 | 1.515 |

Every row of bench clock_path is met at the ten crossings, and both failures above stay mended.

Model (model figures on block simulations of the schematic): every row is met at the ten crossings, and lane5_cal_fail is 1 in every run. The eye is 62.89 mV at ss_hot_r_low, the least, and 76.48 mV at ff_cold_rc_high, the most. Training takes at most 5.70 us (ff_hot_rc_high and ff_cold_rc_high).

Decision loop (schematic), rows decision_loop_slack, decision_capture_slack, word_setup and word_hold, all met with 0 bench errors. As above, the word columns hold the raw window of these runs, from which the budgets (5 and 200 ps then, 5 and 260 ps now) come off:

| Run | loop_slack_ps | capture_slack_ps | word_setup_ps | word_hold_ps |
|---|---|---|---|---|
| ss_cold_hv | 23.14 | 45.76 | 68.91 | 347.68 |
| ff_hot_lv | 29.56 | 49.74 | 92.06 | 330.07 |
| ss_hot_rc_low | 15.51 | 33.35 | 60.91 | 353.71 |
| ss_cold_rc_low | 20.14 | 41.94 | 68.76 | 348.26 |
| ff_hot_rc_high | 31.31 | 50.51 | 91.75 | 330.06 |
| ff_cold_rc_high | 34.27 | 52.40 | 97.30 | 326.21 |
| tt_r_high_c_low | 27.98 | 48.67 | 87.66 | 333.51 |
| tt_r_low_c_high | 26.81 | 48.12 | 78.30 | 340.75 |
| ss_hot_r_low | 13.87 | 34.55 | 47.36 | 364.13 |
| ss_cold_r_low | 18.62 | 41.71 | 56.43 | 357.86 |

The lane bench was not run at the crossings, on this tree or before.

## Offset and threshold testbenches

The offset testbench (row offset_after_trim, every corner) and the threshold testbench (rows threshold_range_high, threshold_range_low, threshold_step_max and threshold_step_min) were not run at the crossings. They take 3 to 18 CPU minutes a run. The slicer's trim range at ss_cold_rc_low and the calibration leakage at ff_hot_rc_high above bear on the offset row, and the threshold rows are held at the slow corner, where the ss crossings apply.

## Scratch runs

Each failure had at most one extra run, on a copy of the bench's own deck from the run folder with a `wrdata` line added and nothing else changed unless stated.

| Run | Crossing | Added |
|---|---|---|
| clock_path_chain.sp | ss_cold_rc_low | receiver, delay-line and tap nodes |
| clock_path_chain.sp | ss_hot_rc_low | delay-line outputs and spine nodes |
| line.sp of bench model | ss_hot_rc_low | receiver outputs and delay-line nodes |
| transmitter.sp of bench model | ss_cold_hv | `gminsteps=0` removed |
| babrx-train with `--extra-offset 5:eh:90` | ff_cold_rc_high, ff_hot_rc_high | the runs' own parameter files and codes |

The figures from the model bench's line and clock runs at ss_cold_rc_low, ss_hot_r_low and ss_cold_r_low are read from the records that the bench itself left (line.txt and clock.txt).

## Bench lane at four crossings

Bench lane was run at the four crossings where model_agreement came closest to its 20 % on commit e711b22, once on that commit and once on the tree of commit 3688c96, whose benches, circuits and model are those of the CI run of commit a52bb18 (single `signoff sim` runs as above, schematic and model). Every row of the bench was met at all eight runs, and the transistor lane was error-free.

| Crossing | model_agreement on e711b22 (%) | model_agreement on 3688c96 (%) | model_offset_error, model_eye_error on 3688c96 (mV) |
|---|---|---|---|
| ff_hot_lv | 19.93 | 3.55 | 0.745, -0.778 |
| ss_cold_rc_low | 19.55 | 1.20 | -0.266, -0.075 |
| ss_hot_rc_low | 18.00 | 6.95 | -0.472, -0.001 |
| ss_hot_r_low | 17.17 | 0.84 | -0.592, 0.213 |

