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

The tables below were written on 2026-12-23 15:05 UTC by `make -j3 wireload2x WIRELOAD_BENCHES="offset model" WIRELOAD_CORNERS="ss_hot ff_cold"`. It made 8 runs of offset, model at ss_hot, ff_cold, each at wire_scale 1 and 2, with `signoff sim signoff/babrx.toml BENCH --corner CORNER --at wire_scale=SCALE -j 1 --out build/wireload/SCALE/BENCH/CORNER`. None failed. It is a reduced set, which leaves out lane, channel, slicer, decision_loop, clock_path, front_end, threshold, tt, ss_cold, ff_hot.

### Benches

| Bench | Figures from |
|---|---|
| offset | schematic |
| model | model: the C++ lane model and the logic, on parameters from block simulations of the schematic at the run's corner and wire load |

### Runs

| Bench | Corner | At 1x | At 2x |
|---|---|---|---|
| offset | ss_hot | ran | ran |
| offset | ff_cold | ran | ran |
| model | ss_hot | ran | ran |
| model | ff_cold | ran | ran |

### Specification rows

| Row | Figure | Corner | Held | 1x | 2x | Move | Unit | Limit | Margin 1x | Margin 2x | At 1x | At 2x |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| offset_after_trim | offset.after_trim_mv | ss_hot | yes | 2.009 | 1.956 | -0.053 | mV | at most 10 | 7.991 | 8.044 | met | met |
| offset_after_trim | offset.after_trim_mv | ff_cold | yes | 2.167 | 2.675 | +0.508 | mV | at most 10 | 7.833 | 7.325 | met | met |
| offset_before_trim | offset.before_trim_mv | ss_hot | stretch | 18.553 | 17.54 | -1.013 | mV | reported |  |  | measured | measured |
| offset_before_trim | offset.before_trim_mv | ff_cold | stretch | 20.094 | 20.118 | +0.024 | mV | reported |  |  | measured | measured |
| eye_height | model.eye_height_mv | ss_hot | yes | 59.523 | 59.243 | -0.28 | mV | at least 40 | 19.523 | 19.243 | met | met |
| eye_height | model.eye_height_mv | ff_cold | no | 79.543 | 79.492 | -0.051 | mV | at least 40 | 39.543 | 39.492 | met | met |
| eye_height_dfe_off | model.eye_height_dfe_off_mv | ss_hot | stretch | 34.554 | 33.711 | -0.843 | mV | reported |  |  | measured | measured |
| eye_height_dfe_off | model.eye_height_dfe_off_mv | ff_cold | stretch | 57.154 | 57.816 | +0.662 | mV | reported |  |  | measured | measured |
| training_time | model.training_time_us | ss_hot | yes | 5.406 | 5.304 | -0.102 | us | at most 20 | 14.594 | 14.696 | met | met |
| training_time | model.training_time_us | ff_cold | yes | 5.508 | 5.542 | +0.034 | us | at most 20 | 14.492 | 14.458 | met | met |

### Project rows

| Row | Figure | Corner | Held | 1x | 2x | Move | Unit | Limit | Margin 1x | Margin 2x | At 1x | At 2x |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lane5_beyond_trim | model.lane5_cal_fail | ss_hot | yes | 1 | 1 | 0 |  | at least 1 | 0 | 0 | met | met |
| lane5_beyond_trim | model.lane5_cal_fail | ff_cold | yes | 1 | 1 | 0 |  | at least 1 | 0 | 0 | met | met |
| model_trims | model.trim_difference_steps | ss_hot | yes | 1 | 1 | 0 |  | at most 1 | 0 | 0 | met | met |
| model_trims | model.trim_difference_steps | ff_cold | yes | 0 | 1 | +1 |  | at most 1 | 1 | 0 | met | met |
| model_trim_bias | model.trim_bias_steps | ss_hot | yes | -0.57 | -0.692 | -0.122 |  | at least -1, at most 0 | 0.43 | 0.308 | met | met |
| model_trim_bias | model.trim_bias_steps | ff_cold | yes | -0.493 | -0.577 | -0.084 |  | at least -1, at most 0 | 0.493 | 0.423 | met | met |

### Other figures

| Figure | Corner | 1x | 2x | Move |
|---|---|---|---|---|
| model.eye_height_in_step_mv | ss_hot | 77.137 | 78.81 | +1.673 |
| model.eye_height_in_step_mv | ff_cold | 86.438 | 88.263 | +1.825 |
| model.launch_skew_tolerance_ps | ss_hot | 8.38 | 8.97 | +0.59 |
| model.launch_skew_tolerance_ps | ff_cold | 11.61 | 11.25 | -0.36 |
| model.threshold_headroom_mv | ss_hot | 116.29 | 116.23 | -0.06 |
| model.threshold_headroom_mv | ff_cold | 127.01 | 128.42 | +1.41 |
| model.trim_residual_mv | ss_hot | 1.29 | 3.21 | +1.92 |
| model.trim_residual_mv | ff_cold | 1.81 | 2.53 | +0.72 |
| model.slicer_offset_mv | ss_hot | -2.129 | -1.754 | +0.375 |
| model.slicer_offset_mv | ff_cold | -4.3895 | -4.6395 | -0.25 |
| model.trim_down_1_mv | ss_hot | 2.773 | 1.648 | -1.125 |
| model.trim_down_1_mv | ff_cold | 1.977 | 1.367 | -0.61 |
| model.trim_up_1_mv | ss_hot | 2.867 | 1.414 | -1.453 |
| model.trim_up_1_mv | ff_cold | 2.117 | 1.32 | -0.797 |
| model.clk_to_q_ps | ss_hot | 32.45 | 37.772 | +5.322 |
| model.clk_to_q_ps | ff_cold | 17.011 | 19.091 | +2.08 |
