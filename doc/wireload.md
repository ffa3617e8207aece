# Doubled wire load

Every wire load in the circuits and testbenches is an estimate (0.15 fF on local nets, 2 fF on clock nets), scaled by the corner parameter wire_scale. `make wireload2x` reruns each testbench at each locked corner with wire_scale at 1 and at 2 and records how every row's margin moves. Wire load is not a corner, so the study is not part of `signoff run`, and a row missed at 2x is a finding rather than a failure of the target.

## Running

    make -j8 wireload2x
    make -j1 wireload2x WIRELOAD_BENCHES="slicer clock_path" WIRELOAD_CORNERS="tt ss_hot"

The bench and corner names are read from `signoff/babrx.toml` and the file it includes, so a new bench is picked up without a change here. WIRELOAD_BENCHES and WIRELOAD_CORNERS narrow the set. Benches marked no_corners (logic, reset) simulate no analog corner and carry no wire load, so they are listed as not applicable and not run.

Each run is its own `signoff sim`:

    signoff sim signoff/babrx.toml BENCH --corner CORNER --at wire_scale=SCALE -j 1 --out build/wireload/SCALE/BENCH/CORNER

Its printout goes to `build/wireload/SCALE/BENCH/CORNER.log` and its exit status to `CORNER.exit` beside it. A failed run does not stop the others. When every run has ended, `benches/wireload.py` reads the folders and rewrites the generated part of this note, and the target exits non-zero if any run failed. A full run is 90 simulations. The first part of the full study (Status) took 76 minutes of wall time with -j6 on 8 cores, beside another run on four of them.

Note that -j counts signoff runs, not processes. Benches model and lane each keep up to three ngspice processes busy, and clock_path and front_end two, so a full run uses more cores than the -j value while those benches run.

## Reading the table

A run has failed when signoff could not run it, when the bench exited non-zero, or when one of its rows was not measured. Failed runs are listed at the end with the last lines of the signoff printout and of the bench's own log. A run whose rows are all measured counts as run even when a row is missed.

The row tables hold every row of the configuration whose bench ran, at every corner that ran. The columns are:

| Column | Meaning |
|---|---|
| Held | yes where the row holds at that corner, no where its corners leave the corner out (shown for the move alone), stretch for a stretch row |
| 1x, 2x | the figure at wire_scale 1 and 2, the worst value when a run prints several |
| Move | 2x less 1x, in the row's unit |
| Margin 1x, 2x | distance to the nearer limit, positive when the row is met |
| At 1x, at 2x | signoff's verdict on the row in that run (met, missed, or measured for a row without a limit) |

Specification rows come from the locked limits, and project rows are the plan's budgets held in the configuration. Figures are from the schematic, except those of bench model, which are model estimates on parameters from block simulations of the schematic at the same corner and wire load. Bench channel simulates the package trace and pads, which carry no wire load, so its figures should not move.

Other figures lists bench figures that no row holds but that are needed to read the margins, such as the slicer's trim range against the offset it must cancel. The list is kept in `benches/wireload.py`.

## Status

The tables below are from a reduced study of the benches that hold the slicer, its clock and the model (lane, model, offset, threshold, clock_path and slicer) at ss_hot and ff_hot, 24 runs. It ran as `make -j5 wireload2x WIRELOAD_BENCHES="lane model offset threshold clock_path slicer" WIRELOAD_CORNERS="ss_hot ff_hot"` on a clean clone of commit bbfc459, whose circuits, benches, model and logic are those of the release, beside the release's sign-off run on the same 8 cores. It took 2,065 s of wall time and 6,875 CPU seconds, and every run gave its figures. Its runs at 1x gave the same 39 row figures as the CI run on commit e0ac0d6 at those two corners, compared value by value.

With the wire loads doubled every row of these benches is met at both corners. The reset phase at ss_hot falls to 36.09 ps, 1.09 ps above the row's 35 ps, at which the slicer benches clock the slicer. offset_after_trim at ss_hot rises from 2.01 to 5.80 mV, and the slicer's trim range in bench slicer falls to 37.3 mV at ss_hot. model_trims at ff_hot rises from 0 to 1 code, the row's limit. model_agreement at ss_hot falls from 18.60 % to 2.44 %, because the transistor margin rises by 0.92 mV and the model's falls by 0.44 mV there, and the DFE-on eye height at ss_hot moves from 60.64 to 60.37 mV.

The benches channel, decision_loop and front_end, and the corners tt, ss_cold and ff_cold, were not run again on this tree. Their last figures at 1x and 2x are those of the full study, whose tables stood in this note at the commit "Bench lane: aggressor comment wrapped". The full study was made on clean clones in three parts (`make -j6 wireload2x`, 90 runs, then the lane and the threshold benches again at every corner, 10 runs each). With the wire doubled it met every row where held except threshold_step_min at ss_hot (-0.34 mV), which came from vref_mid moving with the pad and is mended by the T calibration switch (DR18), and model_agreement at ff_hot (24.6 %, least against least), which is now read at the same decisions with the kick taken off.

The studies found and mended these problems, each written up in the Doubled wire load notes with the runs that showed it, except the last:

- the slicer testbench's own check of phi's low phase, the clock spine's divider and reset pulse, and the codes deck's measured edge (the first reduced run);
- reset_phase at ss_hot, 34.67 ps after the clock receiver's change: a larger spine tree and a 3.7 kohm stretch give 36.32 ps;
- a second 2 fF of clock wire on the receiver's and the delay line's outputs in the lane level, which stopped every lane clock in bench model at ss_hot;
- the demux's bits 3 and 1, which reached its output register through an extra inverter and missed its load edge at ss_hot and ss_cold;
- a second 2 fF of clock wire on lane 0's phases in rx_lane, which gave 43 errors in 136 bits at ss_hot;
- the threshold testbench's end of run, which came before the last read at ss_cold, and its limit of six search runs;
- the offset testbench's calibration votes, each of which started without the kickback residue and so turned at the slicer's threshold after a high decision, which left eh 5.80 mV after trim at ss_hot (a full study on commit e711b22, mended after it);
- the model's trim curve, whose straight lines between codes 1, 2, 4, 8, 16 and 31 missed the trim's carries, which grow with the wire, so model_trims read 2 codes at ff_cold (the same study);
- the offset testbench's clock calibration, which stopped on a secant step steeper than -2 at ff_hot with the wire doubled (the reduced study before this one, in the Offset testbench design notes).

<!-- Generated by benches/wireload.py (make wireload2x). Everything below this line is rewritten by each run. -->

## Results

The tables below were written on 2026-12-23 01:56 UTC by `make -j5 wireload2x WIRELOAD_BENCHES="lane model offset threshold clock_path slicer" WIRELOAD_CORNERS="ss_hot ff_hot"`. It made 24 runs of lane, model, offset, threshold, clock_path, slicer at ss_hot, ff_hot, each at wire_scale 1 and 2, with `signoff sim signoff/babrx.toml BENCH --corner CORNER --at wire_scale=SCALE -j 1 --out build/wireload/SCALE/BENCH/CORNER`. None failed. It is a reduced set, which leaves out channel, decision_loop, front_end, tt, ss_cold, ff_cold.

### Benches

| Bench | Figures from |
|---|---|
| lane | schematic: the transistor lane, with codes that the logic trained on the model in the same run |
| model | model: the C++ lane model and the logic, on parameters from block simulations of the schematic at the run's corner and wire load |
| offset | schematic |
| threshold | schematic |
| clock_path | schematic |
| slicer | schematic |

### Runs

| Bench | Corner | At 1x | At 2x |
|---|---|---|---|
| lane | ss_hot | ran | ran |
| lane | ff_hot | ran | ran |
| model | ss_hot | ran | ran |
| model | ff_hot | ran | ran |
| offset | ss_hot | ran | ran |
| offset | ff_hot | ran | ran |
| threshold | ss_hot | ran | ran |
| threshold | ff_hot | ran | ran |
| clock_path | ss_hot | ran | ran |
| clock_path | ff_hot | ran | ran |
| slicer | ss_hot | ran | ran |
| slicer | ff_hot | ran | ran |

### Specification rows

| Row | Figure | Corner | Held | 1x | 2x | Move | Unit | Limit | Margin 1x | Margin 2x | At 1x | At 2x |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| prbs_errors_tt | lane.errors | ss_hot | no | 0 | 0 | 0 |  | at most 0 | 0 | 0 | met | met |
| prbs_errors_tt | lane.errors | ff_hot | no | 0 | 0 | 0 |  | at most 0 | 0 | 0 | met | met |
| prbs_errors | lane.errors | ss_hot | yes | 0 | 0 | 0 |  | at most 0 | 0 | 0 | met | met |
| prbs_errors | lane.errors | ff_hot | yes | 0 | 0 | 0 |  | at most 0 | 0 | 0 | met | met |
| prbs_bits | lane.bits | ss_hot | yes | 136 | 136 | 0 |  | at least 127 | 9 | 9 | met | met |
| prbs_bits | lane.bits | ff_hot | yes | 136 | 136 | 0 |  | at least 127 | 9 | 9 | met | met |
| prbs_aggressors | lane.aggressors | ss_hot | yes | 2 | 2 | 0 |  | at least 2 | 0 | 0 | met | met |
| prbs_aggressors | lane.aggressors | ff_hot | yes | 2 | 2 | 0 |  | at least 2 | 0 | 0 | met | met |
| prbs_trained | lane.trained | ss_hot | yes | 1 | 1 | 0 |  | at least 1 | 0 | 0 | met | met |
| prbs_trained | lane.trained | ff_hot | yes | 1 | 1 | 0 |  | at least 1 | 0 | 0 | met | met |
| offset_after_trim | offset.after_trim_mv | ss_hot | yes | 2.009 | 5.802 | +3.793 | mV | at most 10 | 7.991 | 4.198 | met | met |
| offset_after_trim | offset.after_trim_mv | ff_hot | yes | 2.466 | 1.083 | -1.383 | mV | at most 10 | 7.534 | 8.917 | met | met |
| offset_before_trim | offset.before_trim_mv | ss_hot | stretch | 18.553 | 17.54 | -1.013 | mV | reported |  |  | measured | measured |
| offset_before_trim | offset.before_trim_mv | ff_hot | stretch | 19.91 | 19.894 | -0.016 | mV | reported |  |  | measured | measured |
| threshold_range_high | threshold.range_high_mv | ss_hot | yes | 136.83 | 136.91 | +0.0798 | mV | at least 120 | 16.834 | 16.913 | met | met |
| threshold_range_high | threshold.range_high_mv | ff_hot | no | 149.49 | 149.76 | +0.2642 | mV | at least 120 | 29.493 | 29.757 | met | met |
| threshold_range_low | threshold.range_low_mv | ss_hot | yes | 146.57 | 147.02 | +0.458 | mV | at least 120 | 26.565 | 27.023 | met | met |
| threshold_range_low | threshold.range_low_mv | ff_hot | no | 164.75 | 164.69 | -0.0586 | mV | at least 120 | 44.746 | 44.687 | met | met |
| threshold_step_max | threshold.step_max_mv | ss_hot | yes | 2.2842 | 2.2856 | +0.0014 | mV | at most 4 | 1.7158 | 1.7144 | met | met |
| threshold_step_max | threshold.step_max_mv | ff_hot | no | 2.5184 | 2.52 | +0.0016 | mV | at most 4 | 1.4816 | 1.48 | met | met |
| threshold_step_min | threshold.step_min_mv | ss_hot | yes | 2.082 | 2.0797 | -0.0023 | mV | at least 0 | 2.082 | 2.0797 | met | met |
| threshold_step_min | threshold.step_min_mv | ff_hot | no | 2.3377 | 2.34 | +0.0023 | mV | at least 0 | 2.3377 | 2.34 | met | met |
| latch_delay | slicer.clk_to_q_ps | ss_hot | yes | 41.342 | 46.332 | +4.99 | ps | at most 60 | 18.658 | 13.668 | met | met |
| latch_delay | slicer.clk_to_q_ps | ff_hot | no | 21.855 | 23.877 | +2.021 | ps | at most 60 | 38.145 | 36.123 | met | met |
| latch_delay_stretch | slicer.clk_to_q_ps | ss_hot | stretch | 41.342 | 46.332 | +4.99 | ps | at most 50 | 8.6578 | 3.6678 | met | met |
| latch_delay_stretch | slicer.clk_to_q_ps | ff_hot | stretch | 21.855 | 23.877 | +2.021 | ps | at most 50 | 28.145 | 26.123 | met | met |
| energy | lane.energy_pj_per_bit | ss_hot | no | 0.1981 | 0.202 | +0.0039 | pJ/bit | at most 0.6 | 0.4019 | 0.398 | met | met |
| energy | lane.energy_pj_per_bit | ff_hot | no | 0.3067 | 0.3116 | +0.0049 | pJ/bit | at most 0.6 | 0.2933 | 0.2884 | met | met |
| energy_stretch | lane.energy_pj_per_bit | ss_hot | stretch | 0.1981 | 0.202 | +0.0039 | pJ/bit | at most 0.45 | 0.2519 | 0.248 | met | met |
| energy_stretch | lane.energy_pj_per_bit | ff_hot | stretch | 0.3067 | 0.3116 | +0.0049 | pJ/bit | at most 0.45 | 0.1433 | 0.1384 | met | met |
| eye_height | model.eye_height_mv | ss_hot | yes | 60.637 | 60.373 | -0.264 | mV | at least 40 | 20.637 | 20.373 | met | met |
| eye_height | model.eye_height_mv | ff_hot | no | 80.305 | 80.273 | -0.032 | mV | at least 40 | 40.305 | 40.273 | met | met |
| eye_height_dfe_off | model.eye_height_dfe_off_mv | ss_hot | stretch | 35.216 | 34.899 | -0.317 | mV | reported |  |  | measured | measured |
| eye_height_dfe_off | model.eye_height_dfe_off_mv | ff_hot | stretch | 59.175 | 60.306 | +1.131 | mV | reported |  |  | measured | measured |
| training_time | model.training_time_us | ss_hot | yes | 5.542 | 5.644 | +0.102 | us | at most 20 | 14.458 | 14.356 | met | met |
| training_time | model.training_time_us | ff_hot | yes | 5.644 | 5.644 | 0 | us | at most 20 | 14.356 | 14.356 | met | met |
| model_agreement | lane.margin_error_pct | ss_hot | yes | 18.6 | 2.44 | -16.16 | % | at most 20 | 1.4 | 17.56 | met | met |
| model_agreement | lane.margin_error_pct | ff_hot | yes | 13.22 | 13.59 | +0.37 | % | at most 20 | 6.78 | 6.41 | met | met |

### Project rows

| Row | Figure | Corner | Held | 1x | 2x | Move | Unit | Limit | Margin 1x | Margin 2x | At 1x | At 2x |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lane5_beyond_trim | model.lane5_cal_fail | ss_hot | yes | 1 | 1 | 0 |  | at least 1 | 0 | 0 | met | met |
| lane5_beyond_trim | model.lane5_cal_fail | ff_hot | yes | 1 | 1 | 0 |  | at least 1 | 0 | 0 | met | met |
| model_trims | model.trim_difference_steps | ss_hot | yes | 1 | 1 | 0 |  | at most 1 | 0 | 0 | met | met |
| model_trims | model.trim_difference_steps | ff_hot | yes | 0 | 1 | +1 |  | at most 1 | 1 | 0 | met | met |
| word_lag_early | clock_path.word_lag_early_margin_ps | ss_hot | yes | 23.13 | 33.22 | +10.09 | ps | at least 0 | 23.13 | 33.22 | met | met |
| word_lag_early | clock_path.word_lag_early_margin_ps | ff_hot | yes | 7.36 | 11.03 | +3.67 | ps | at least 0 | 7.36 | 11.03 | met | met |
| word_lag_late | clock_path.word_lag_late_margin_ps | ss_hot | yes | 51.87 | 41.77 | -10.1 | ps | at least 0 | 51.87 | 41.77 | met | met |
| word_lag_late | clock_path.word_lag_late_margin_ps | ff_hot | yes | 67.64 | 63.97 | -3.67 | ps | at least 0 | 67.64 | 63.97 | met | met |
| eval_phase | clock_path.eval_phase_min_ps | ss_hot | yes | 82.35 | 88.7 | +6.35 | ps | at least 75 | 7.35 | 13.7 | met | met |
| eval_phase | clock_path.eval_phase_min_ps | ff_hot | yes | 76.52 | 77.22 | +0.7 | ps | at least 75 | 1.52 | 2.22 | met | met |
| reset_phase | clock_path.reset_phase_min_ps | ss_hot | yes | 42.49 | 36.09 | -6.4 | ps | at least 35 | 7.49 | 1.09 | met | met |
| reset_phase | clock_path.reset_phase_min_ps | ff_hot | yes | 48.3 | 47.61 | -0.69 | ps | at least 35 | 13.3 | 12.61 | met | met |
| delay_range | clock_path.delay_range_ps | ss_hot | no | 85.9 | 82.92 | -2.98 | ps | at least 62.5 | 23.4 | 20.42 | met | met |
| delay_range | clock_path.delay_range_ps | ff_hot | no | 74.44 | 74.84 | +0.4 | ps | at least 62.5 | 11.94 | 12.34 | met | met |
| delay_step | clock_path.delay_step_max_ps | ss_hot | yes | 1.583 | 1.518 | -0.065 | ps | at most 2 | 0.417 | 0.482 | met | met |
| delay_step | clock_path.delay_step_max_ps | ff_hot | no | 1.478 | 1.424 | -0.054 | ps | at most 2 | 0.522 | 0.576 | met | met |
| delay_monotonic | clock_path.delay_step_min_ps | ss_hot | yes | 0.957 | 0.584 | -0.373 | ps | at least 0 | 0.957 | 0.584 | met | met |
| delay_monotonic | clock_path.delay_step_min_ps | ff_hot | yes | 1.029 | 1.004 | -0.025 | ps | at least 0 | 1.029 | 1.004 | met | met |

### Other figures

| Figure | Corner | 1x | 2x | Move |
|---|---|---|---|---|
| lane.margin_mv | ss_hot | 46.681 | 47.599 | +0.918 |
| lane.margin_mv | ff_hot | 54.584 | 52.269 | -2.315 |
| lane.margin_model_mv | ss_hot | 46.879 | 46.438 | -0.441 |
| lane.margin_model_mv | ff_hot | 58.906 | 59.37 | +0.464 |
| lane.energy_one_lane_pj_per_bit | ss_hot | 0.7007 | 0.7233 | +0.0226 |
| lane.energy_one_lane_pj_per_bit | ff_hot | 1.0915 | 1.1246 | +0.0331 |
| model.eye_height_in_step_mv | ss_hot | 78.746 | 80.732 | +1.986 |
| model.eye_height_in_step_mv | ff_hot | 90.432 | 93.478 | +3.046 |
| model.launch_skew_tolerance_ps | ss_hot | 9.08 | 9 | -0.08 |
| model.launch_skew_tolerance_ps | ff_hot | 12.39 | 11.19 | -1.2 |
| model.threshold_headroom_mv | ss_hot | 113.41 | 113.52 | +0.11 |
| model.threshold_headroom_mv | ff_hot | 125.01 | 125.76 | +0.75 |
| model.trim_residual_mv | ss_hot | 1.24 | 1.07 | -0.17 |
| model.trim_residual_mv | ff_hot | 1.18 | 0.93 | -0.25 |
| model.slicer_offset_mv | ss_hot | -2.035 | -1.785 | +0.25 |
| model.slicer_offset_mv | ff_hot | -4.911 | -4.536 | +0.375 |
| model.trim_down_1_mv | ss_hot | 2.906 | 1.594 | -1.312 |
| model.trim_down_1_mv | ff_hot | 2.156 | 1.406 | -0.75 |
| model.trim_up_1_mv | ss_hot | 2.719 | 1.406 | -1.313 |
| model.trim_up_1_mv | ff_hot | 2.156 | 1.406 | -0.75 |
| model.clk_to_q_ps | ss_hot | 32.45 | 37.772 | +5.322 |
| model.clk_to_q_ps | ff_hot | 19.075 | 21.142 | +2.067 |
| clock_path.duty_error_ps | ss_hot | 0.003 | 0.004 | +0.001 |
| clock_path.duty_error_ps | ff_hot | -0.001 | 0.005 | +0.006 |
| clock_path.spine_skew_ps | ss_hot | 0 | 0 | 0 |
| clock_path.spine_skew_ps | ff_hot | 0 | 0 | 0 |
| clock_path.skew_range_ps | ss_hot | 14.19 | 13.71 | -0.48 |
| clock_path.skew_range_ps | ff_hot | 12.2 | 12.37 | +0.17 |
| clock_path.delay_step_avg_ps | ss_hot | 0.676 | 0.653 | -0.023 |
| clock_path.delay_step_avg_ps | ff_hot | 0.586 | 0.589 | +0.003 |
| clock_path.insertion_delay_code64_ps | ss_hot | 437.8 | 487.55 | +49.75 |
| clock_path.insertion_delay_code64_ps | ff_hot | 264.49 | 286.16 | +21.67 |
| slicer.trim_range_mv | ss_hot | 48.75 | 37.266 | -11.48 |
| slicer.trim_range_mv | ff_hot | 47.812 | 38.906 | -8.906 |
| slicer.trim_step_mv | ss_hot | 2.8125 | 1.4062 | -1.406 |
| slicer.trim_step_mv | ff_hot | 2.3438 | 1.4062 | -0.9375 |
| slicer.offset_code0_mv | ss_hot | -0.46875 | -0.23437 | +0.2344 |
| slicer.offset_code0_mv | ff_hot | -1.4062 | -0.9375 | +0.4687 |
| slicer.hysteresis_mv | ss_hot | 0.46875 | 1.875 | +1.406 |
| slicer.hysteresis_mv | ff_hot | -0.46875 | -0.46875 | +5e-06 |
| slicer.aperture_ps | ss_hot | 5.1562 | 6.0938 | +0.9376 |
| slicer.aperture_ps | ff_hot | 2.8125 | 3.2812 | +0.4687 |
| slicer.kickback_fc | ss_hot | 0.34177 | 0.33403 | -0.007744 |
| slicer.kickback_fc | ff_hot | 0.54282 | 0.52884 | -0.01397 |
| slicer.phi_low_ps | ss_hot | 89.946 | 89.95 | +0.0039 |
| slicer.phi_low_ps | ff_hot | 90.003 | 90.005 | +0.0018 |
| slicer.clk_to_q_typ_ps | ss_hot | 32.37 | 37.752 | +5.382 |
| slicer.clk_to_q_typ_ps | ff_hot | 18.987 | 21.072 | +2.085 |
