# Doubled wire load

Every wire load in the circuits and testbenches is an estimate (0.15 fF on local nets, 2 fF on clock nets), scaled by the corner parameter wire_scale. `make wireload2x` reruns each testbench at each locked corner with wire_scale at 1 and at 2 and records how every row's margin moves. Wire load is not a corner, so the study is not part of `signoff run`, and a row missed at 2x is a finding rather than a failure of the target.

## Running

    make -j8 wireload2x
    make -j1 wireload2x WIRELOAD_BENCHES="slicer clock_path" WIRELOAD_CORNERS="tt ss_hot"

The bench and corner names are read from `signoff/babrx.toml` and the file it includes, so a new bench is picked up without a change here. WIRELOAD_BENCHES and WIRELOAD_CORNERS narrow the set. Benches marked no_corners (logic, reset) simulate no analog corner and carry no wire load, so they are listed as not applicable and not run.

Each run is its own `signoff sim`:

    signoff sim signoff/babrx.toml BENCH --corner CORNER --at wire_scale=SCALE -j 1 --out build/wireload/SCALE/BENCH/CORNER

Its printout goes to `build/wireload/SCALE/BENCH/CORNER.log` and its exit status to `CORNER.exit` beside it. A failed run does not stop the others. When every run has ended, `benches/wireload.py` reads the folders and rewrites the generated part of this note, and the target exits non-zero if any run failed. A full run is 90 simulations. The first part below took 76 minutes of wall time with -j6 on 8 cores, beside another run on four of them.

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

The full study was made on clean clones in three parts, because two mends followed the first full run, and the tables below were written from the three parts' run folders by `benches/wireload.py table`:

1. `make -j6 wireload2x` at the commit "Demux: bits 3 and 1 enter the output register straight from the shift stage and are turned back after it": every bench at every locked corner, 90 runs. Its runs of model, channel, slicer, decision_loop, clock_path, offset and front_end are the ones tabled.
2. `make -j5 wireload2x WIRELOAD_BENCHES="lane"` at the commit "Clock note: results from the wire-load run on the final clock path", after rx_lane lost its second clock wire on phi: 10 runs that replace the first part's lane runs.
3. `make -j5 wireload2x WIRELOAD_BENCHES="threshold"` at the commit "Threshold testbench: runs end half a period after the last read, and a search may take ten runs; ...": 10 runs that replace the first part's threshold runs.

Between the parts only rx_lane.sp and the threshold testbench changed. The rx_lane change reaches bench lane alone: the blocks that bench model cuts from rx_lane tie phi to the supply, and no other bench includes rx_lane. Every figure is from the schematic except those of bench model, which are model estimates.

Every run gave its figures, and with the wire loads doubled every specification row and project row is met at every corner where it is held, except these, which are listed and not mended:

- threshold_step_min at ss_hot: -0.34 mV against at least 0 (0.94 mV at 1x), and threshold_range_low there falls from 129.84 to 121.15 mV against at least 120. With the wire doubled the slicer's hysteresis at ss_hot rises from 0.94 to 3.75 mV and its trim step falls from 2.58 to 0.94 mV (bench slicer), and near the bottom of the DAC range the trip points of three of the four slicers lay 20 to 32 mV from their references in the first part's threshold run at ss_hot, whose search then ran out of its six runs before it bracketed them. The step that goes negative lies where those trips are least settled.
- model_agreement at ff_hot: 24.6 % against at most 20 % (6.1 % at 1x). The transistor lane gives 47.8 mV of margin and the model 59.6 mV, with 0 errors in 136 bits.

Also at 1x, threshold_step_min at ff_hot is -0.30 mV. The row is held at ss_hot and ss_cold only, so it is not a miss of the specification, but the threshold against code is not monotonic there by 0.3 mV in this testbench.

With the wire doubled the slicer's trim range in bench slicer falls by 10 to 20 mV (to 21.8 mV at ss_hot at ref 0.27 V), and in bench offset, through the front end, to 40.5 mV up and 43.3 mV down at ss_hot. The worst named draw (30.26 mV) plus the systematic part still leaves 9.8 mV of headroom there, the least of the five corners, and offset_after_trim is met at every corner (5.60 mV at ss_hot, the most). The model takes its trim range from bench slicer, so its trim_residual_mv at ss_hot rises from 1.17 to 8.23 mV.

The study found and mended these problems, each written up in doc/notes/wireload.md with the runs that showed it:

- the slicer testbench's own check of phi's low phase, the clock spine's divider and reset pulse, and the codes deck's measured edge (the first reduced run);
- reset_phase at ss_hot, 34.67 ps after the clock receiver's change: a larger spine tree and a 3.7 kohm stretch give 36.32 ps;
- a second 2 fF of clock wire on the receiver's and the delay line's outputs in the lane level, which stopped every lane clock in bench model at ss_hot;
- the demux's bits 3 and 1, which reached its output register through an extra inverter and missed its load edge at ss_hot and ss_cold;
- a second 2 fF of clock wire on lane 0's phases in rx_lane, which gave 43 errors in 136 bits at ss_hot;
- the threshold testbench's end of run, which came before the last read at ss_cold, and its limit of six search runs.

<!-- Generated by benches/wireload.py (make wireload2x). Everything below this line is rewritten by each run. -->

## Results

The tables below were written on 2026-12-20 15:48 UTC by `make -j6 wireload2x, then make -j5 wireload2x WIRELOAD_BENCHES="lane" and make -j5 wireload2x WIRELOAD_BENCHES="threshold" (see Status)`. It made 90 runs of model, lane, channel, slicer, decision_loop, clock_path, offset, front_end, threshold at tt, ss_hot, ss_cold, ff_hot, ff_cold, each at wire_scale 1 and 2, with `signoff sim signoff/babrx.toml BENCH --corner CORNER --at wire_scale=SCALE -j 1 --out build/wireload/SCALE/BENCH/CORNER`. None failed.

### Benches

| Bench | Figures from |
|---|---|
| model | model: the C++ lane model and the logic, on parameters from block simulations of the schematic at the run's corner and wire load |
| lane | schematic: the transistor lane, with codes that the logic trained on the model in the same run |
| channel | schematic: the package trace and pads, which carry no wire load |
| slicer | schematic |
| decision_loop | schematic |
| clock_path | schematic |
| offset | schematic |
| front_end | schematic |
| threshold | schematic |
| logic | not applicable, the logic testbench simulates no analog corner, and it carries no wire load |
| reset | not applicable, the reset test simulates no analog corner, and it carries no wire load |

### Runs

| Bench | Corner | At 1x | At 2x |
|---|---|---|---|
| model | tt | ran | ran |
| model | ss_hot | ran | ran |
| model | ss_cold | ran | ran |
| model | ff_hot | ran | ran |
| model | ff_cold | ran | ran |
| lane | tt | ran | ran |
| lane | ss_hot | ran | ran |
| lane | ss_cold | ran | ran |
| lane | ff_hot | ran | ran, 1 row missed |
| lane | ff_cold | ran | ran |
| channel | tt | ran | ran |
| channel | ss_hot | ran | ran |
| channel | ss_cold | ran | ran |
| channel | ff_hot | ran | ran |
| channel | ff_cold | ran | ran |
| slicer | tt | ran | ran |
| slicer | ss_hot | ran | ran |
| slicer | ss_cold | ran | ran |
| slicer | ff_hot | ran | ran |
| slicer | ff_cold | ran | ran |
| decision_loop | tt | ran | ran |
| decision_loop | ss_hot | ran | ran |
| decision_loop | ss_cold | ran | ran |
| decision_loop | ff_hot | ran | ran |
| decision_loop | ff_cold | ran | ran |
| clock_path | tt | ran | ran |
| clock_path | ss_hot | ran | ran |
| clock_path | ss_cold | ran | ran |
| clock_path | ff_hot | ran | ran |
| clock_path | ff_cold | ran | ran |
| offset | tt | ran | ran |
| offset | ss_hot | ran | ran |
| offset | ss_cold | ran | ran |
| offset | ff_hot | ran | ran |
| offset | ff_cold | ran | ran |
| front_end | tt | ran | ran |
| front_end | ss_hot | ran | ran |
| front_end | ss_cold | ran | ran |
| front_end | ff_hot | ran | ran |
| front_end | ff_cold | ran | ran |
| threshold | tt | ran | ran |
| threshold | ss_hot | ran | ran, 1 row missed |
| threshold | ss_cold | ran | ran |
| threshold | ff_hot | ran, 1 row missed | ran, 1 row missed |
| threshold | ff_cold | ran | ran |

### Specification rows

| Row | Figure | Corner | Held | 1x | 2x | Move | Unit | Limit | Margin 1x | Margin 2x | At 1x | At 2x |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| prbs_errors_tt | lane.errors | tt | yes | 0 | 0 | 0 |  | at most 0 | 0 | 0 | met | met |
| prbs_errors_tt | lane.errors | ss_hot | no | 0 | 0 | 0 |  | at most 0 | 0 | 0 | met | met |
| prbs_errors_tt | lane.errors | ss_cold | no | 0 | 0 | 0 |  | at most 0 | 0 | 0 | met | met |
| prbs_errors_tt | lane.errors | ff_hot | no | 0 | 0 | 0 |  | at most 0 | 0 | 0 | met | met |
| prbs_errors_tt | lane.errors | ff_cold | no | 0 | 0 | 0 |  | at most 0 | 0 | 0 | met | met |
| prbs_errors | lane.errors | tt | yes | 0 | 0 | 0 |  | at most 0 | 0 | 0 | met | met |
| prbs_errors | lane.errors | ss_hot | yes | 0 | 0 | 0 |  | at most 0 | 0 | 0 | met | met |
| prbs_errors | lane.errors | ss_cold | yes | 0 | 0 | 0 |  | at most 0 | 0 | 0 | met | met |
| prbs_errors | lane.errors | ff_hot | yes | 0 | 0 | 0 |  | at most 0 | 0 | 0 | met | met |
| prbs_errors | lane.errors | ff_cold | yes | 0 | 0 | 0 |  | at most 0 | 0 | 0 | met | met |
| prbs_bits | lane.bits | tt | yes | 136 | 136 | 0 |  | at least 127 | 9 | 9 | met | met |
| prbs_bits | lane.bits | ss_hot | yes | 136 | 136 | 0 |  | at least 127 | 9 | 9 | met | met |
| prbs_bits | lane.bits | ss_cold | yes | 136 | 128 | -8 |  | at least 127 | 9 | 1 | met | met |
| prbs_bits | lane.bits | ff_hot | yes | 136 | 136 | 0 |  | at least 127 | 9 | 9 | met | met |
| prbs_bits | lane.bits | ff_cold | yes | 128 | 136 | +8 |  | at least 127 | 1 | 9 | met | met |
| prbs_aggressors | lane.aggressors | tt | yes | 2 | 2 | 0 |  | at least 2 | 0 | 0 | met | met |
| prbs_aggressors | lane.aggressors | ss_hot | yes | 2 | 2 | 0 |  | at least 2 | 0 | 0 | met | met |
| prbs_aggressors | lane.aggressors | ss_cold | yes | 2 | 2 | 0 |  | at least 2 | 0 | 0 | met | met |
| prbs_aggressors | lane.aggressors | ff_hot | yes | 2 | 2 | 0 |  | at least 2 | 0 | 0 | met | met |
| prbs_aggressors | lane.aggressors | ff_cold | yes | 2 | 2 | 0 |  | at least 2 | 0 | 0 | met | met |
| prbs_trained | lane.trained | tt | yes | 1 | 1 | 0 |  | at least 1 | 0 | 0 | met | met |
| prbs_trained | lane.trained | ss_hot | yes | 1 | 1 | 0 |  | at least 1 | 0 | 0 | met | met |
| prbs_trained | lane.trained | ss_cold | yes | 1 | 1 | 0 |  | at least 1 | 0 | 0 | met | met |
| prbs_trained | lane.trained | ff_hot | yes | 1 | 1 | 0 |  | at least 1 | 0 | 0 | met | met |
| prbs_trained | lane.trained | ff_cold | yes | 1 | 1 | 0 |  | at least 1 | 0 | 0 | met | met |
| offset_after_trim | offset.after_trim_mv | tt | yes | 1.329 | 1.895 | +0.566 | mV | at most 10 | 8.671 | 8.105 | met | met |
| offset_after_trim | offset.after_trim_mv | ss_hot | yes | 3.631 | 5.601 | +1.97 | mV | at most 10 | 6.369 | 4.399 | met | met |
| offset_after_trim | offset.after_trim_mv | ss_cold | yes | 2.505 | 4.148 | +1.643 | mV | at most 10 | 7.495 | 5.852 | met | met |
| offset_after_trim | offset.after_trim_mv | ff_hot | yes | 1.647 | 1.845 | +0.198 | mV | at most 10 | 8.353 | 8.155 | met | met |
| offset_after_trim | offset.after_trim_mv | ff_cold | yes | 0.733 | 1.156 | +0.423 | mV | at most 10 | 9.267 | 8.844 | met | met |
| offset_before_trim | offset.before_trim_mv | tt | stretch | 21.538 | 21.139 | -0.399 | mV | reported |  |  | measured | measured |
| offset_before_trim | offset.before_trim_mv | ss_hot | stretch | 19.956 | 17.917 | -2.039 | mV | reported |  |  | measured | measured |
| offset_before_trim | offset.before_trim_mv | ss_cold | stretch | 20.287 | 19.56 | -0.727 | mV | reported |  |  | measured | measured |
| offset_before_trim | offset.before_trim_mv | ff_hot | stretch | 23.366 | 23.158 | -0.208 | mV | reported |  |  | measured | measured |
| offset_before_trim | offset.before_trim_mv | ff_cold | stretch | 22.563 | 23.169 | +0.606 | mV | reported |  |  | measured | measured |
| threshold_range_high | threshold.range_high_mv | tt | no | 143.91 | 144.26 | +0.3558 | mV | at least 120 | 23.907 | 24.262 | met | met |
| threshold_range_high | threshold.range_high_mv | ss_hot | yes | 137.03 | 137.48 | +0.4479 | mV | at least 120 | 17.032 | 17.48 | met | met |
| threshold_range_high | threshold.range_high_mv | ss_cold | yes | 137.41 | 137.19 | -0.2166 | mV | at least 120 | 17.41 | 17.194 | met | met |
| threshold_range_high | threshold.range_high_mv | ff_hot | no | 149.58 | 150.05 | +0.4734 | mV | at least 120 | 29.579 | 30.053 | met | met |
| threshold_range_high | threshold.range_high_mv | ff_cold | no | 149.93 | 150.33 | +0.3947 | mV | at least 120 | 29.933 | 30.327 | met | met |
| threshold_range_low | threshold.range_low_mv | tt | no | 150.91 | 150.55 | -0.3642 | mV | at least 120 | 30.911 | 30.547 | met | met |
| threshold_range_low | threshold.range_low_mv | ss_hot | yes | 129.84 | 121.15 | -8.692 | mV | at least 120 | 9.8373 | 1.1451 | met | met |
| threshold_range_low | threshold.range_low_mv | ss_cold | yes | 144.73 | 143.37 | -1.361 | mV | at least 120 | 24.73 | 23.369 | met | met |
| threshold_range_low | threshold.range_low_mv | ff_hot | no | 133.45 | 133.09 | -0.3584 | mV | at least 120 | 13.45 | 13.092 | met | met |
| threshold_range_low | threshold.range_low_mv | ff_cold | no | 161.14 | 160.93 | -0.2099 | mV | at least 120 | 41.141 | 40.931 | met | met |
| threshold_step_max | threshold.step_max_mv | tt | no | 2.3882 | 2.5594 | +0.1712 | mV | at most 4 | 1.6118 | 1.4406 | met | met |
| threshold_step_max | threshold.step_max_mv | ss_hot | yes | 2.2757 | 3.5688 | +1.293 | mV | at most 4 | 1.7243 | 0.4312 | met | met |
| threshold_step_max | threshold.step_max_mv | ss_cold | yes | 2.2765 | 3.3862 | +1.11 | mV | at most 4 | 1.7235 | 0.6138 | met | met |
| threshold_step_max | threshold.step_max_mv | ff_hot | no | 2.5049 | 2.5142 | +0.0093 | mV | at most 4 | 1.4951 | 1.4858 | met | met |
| threshold_step_max | threshold.step_max_mv | ff_cold | no | 2.504 | 2.5114 | +0.0074 | mV | at most 4 | 1.496 | 1.4886 | met | met |
| threshold_step_min | threshold.step_min_mv | tt | no | 1.9892 | 1.8292 | -0.16 | mV | at least 0 | 1.9892 | 1.8292 | met | met |
| threshold_step_min | threshold.step_min_mv | ss_hot | yes | 0.9409 | -0.3404 | -1.281 | mV | at least 0 | 0.9409 | -0.3404 | met | missed |
| threshold_step_min | threshold.step_min_mv | ss_cold | yes | 2.0626 | 0.757 | -1.306 | mV | at least 0 | 2.0626 | 0.757 | met | met |
| threshold_step_min | threshold.step_min_mv | ff_hot | no | -0.3003 | -0.2997 | +0.0006 | mV | at least 0 | -0.3003 | -0.2997 | missed | missed |
| threshold_step_min | threshold.step_min_mv | ff_cold | no | 2.2018 | 2.2014 | -0.0004 | mV | at least 0 | 2.2018 | 2.2014 | met | met |
| latch_delay | slicer.clk_to_q_ps | tt | no | 27.366 | 30.518 | +3.152 | ps | at most 60 | 32.635 | 29.482 | met | met |
| latch_delay | slicer.clk_to_q_ps | ss_hot | yes | 38.03 | 41.989 | +3.96 | ps | at most 60 | 21.97 | 18.011 | met | met |
| latch_delay | slicer.clk_to_q_ps | ss_cold | yes | 39.007 | 43.289 | +4.282 | ps | at most 60 | 20.993 | 16.711 | met | met |
| latch_delay | slicer.clk_to_q_ps | ff_hot | no | 20.496 | 22.441 | +1.945 | ps | at most 60 | 39.504 | 37.559 | met | met |
| latch_delay | slicer.clk_to_q_ps | ff_cold | no | 19.506 | 21.338 | +1.832 | ps | at most 60 | 40.494 | 38.662 | met | met |
| latch_delay_stretch | slicer.clk_to_q_ps | tt | stretch | 27.366 | 30.518 | +3.152 | ps | at most 50 | 22.634 | 19.482 | met | met |
| latch_delay_stretch | slicer.clk_to_q_ps | ss_hot | stretch | 38.03 | 41.989 | +3.96 | ps | at most 50 | 11.97 | 8.0105 | met | met |
| latch_delay_stretch | slicer.clk_to_q_ps | ss_cold | stretch | 39.007 | 43.289 | +4.282 | ps | at most 50 | 10.993 | 6.7106 | met | met |
| latch_delay_stretch | slicer.clk_to_q_ps | ff_hot | stretch | 20.496 | 22.441 | +1.945 | ps | at most 50 | 29.504 | 27.559 | met | met |
| latch_delay_stretch | slicer.clk_to_q_ps | ff_cold | stretch | 19.506 | 21.338 | +1.832 | ps | at most 50 | 30.494 | 28.662 | met | met |
| energy | lane.energy_pj_per_bit | tt | yes | 0.2349 | 0.2396 | +0.0047 | pJ/bit | at most 0.6 | 0.3651 | 0.3604 | met | met |
| energy | lane.energy_pj_per_bit | ss_hot | no | 0.1964 | 0.2003 | +0.0039 | pJ/bit | at most 0.6 | 0.4036 | 0.3997 | met | met |
| energy | lane.energy_pj_per_bit | ss_cold | no | 0.1892 | 0.1933 | +0.0041 | pJ/bit | at most 0.6 | 0.4108 | 0.4067 | met | met |
| energy | lane.energy_pj_per_bit | ff_hot | no | 0.3042 | 0.3089 | +0.0047 | pJ/bit | at most 0.6 | 0.2958 | 0.2911 | met | met |
| energy | lane.energy_pj_per_bit | ff_cold | no | 0.2896 | 0.2938 | +0.0042 | pJ/bit | at most 0.6 | 0.3104 | 0.3062 | met | met |
| energy_stretch | lane.energy_pj_per_bit | tt | stretch | 0.2349 | 0.2396 | +0.0047 | pJ/bit | at most 0.45 | 0.2151 | 0.2104 | met | met |
| energy_stretch | lane.energy_pj_per_bit | ss_hot | stretch | 0.1964 | 0.2003 | +0.0039 | pJ/bit | at most 0.45 | 0.2536 | 0.2497 | met | met |
| energy_stretch | lane.energy_pj_per_bit | ss_cold | stretch | 0.1892 | 0.1933 | +0.0041 | pJ/bit | at most 0.45 | 0.2608 | 0.2567 | met | met |
| energy_stretch | lane.energy_pj_per_bit | ff_hot | stretch | 0.3042 | 0.3089 | +0.0047 | pJ/bit | at most 0.45 | 0.1458 | 0.1411 | met | met |
| energy_stretch | lane.energy_pj_per_bit | ff_cold | stretch | 0.2896 | 0.2938 | +0.0042 | pJ/bit | at most 0.45 | 0.1604 | 0.1562 | met | met |
| eye_height | model.eye_height_mv | tt | no | 73.68 | 72.781 | -0.899 | mV | at least 40 | 33.68 | 32.781 | met | met |
| eye_height | model.eye_height_mv | ss_hot | yes | 57.583 | 55.532 | -2.051 | mV | at least 40 | 17.583 | 15.532 | met | met |
| eye_height | model.eye_height_mv | ss_cold | yes | 61.681 | 60.243 | -1.438 | mV | at least 40 | 21.681 | 20.243 | met | met |
| eye_height | model.eye_height_mv | ff_hot | no | 80.605 | 79.988 | -0.617 | mV | at least 40 | 40.605 | 39.988 | met | met |
| eye_height | model.eye_height_mv | ff_cold | no | 82.532 | 82.034 | -0.498 | mV | at least 40 | 42.532 | 42.034 | met | met |
| eye_height_dfe_off | model.eye_height_dfe_off_mv | tt | stretch | 52.118 | 52.272 | +0.154 | mV | reported |  |  | measured | measured |
| eye_height_dfe_off | model.eye_height_dfe_off_mv | ss_hot | stretch | 35.348 | 33.601 | -1.747 | mV | reported |  |  | measured | measured |
| eye_height_dfe_off | model.eye_height_dfe_off_mv | ss_cold | stretch | 39.168 | 38.446 | -0.722 | mV | reported |  |  | measured | measured |
| eye_height_dfe_off | model.eye_height_dfe_off_mv | ff_hot | stretch | 61.498 | 61.588 | +0.09 | mV | reported |  |  | measured | measured |
| eye_height_dfe_off | model.eye_height_dfe_off_mv | ff_cold | stretch | 64.331 | 63.675 | -0.656 | mV | reported |  |  | measured | measured |
| training_time | model.training_time_us | tt | yes | 5.636 | 5.568 | -0.068 | us | at most 20 | 14.364 | 14.432 | met | met |
| training_time | model.training_time_us | ss_hot | yes | 5.194 | 5.194 | 0 | us | at most 20 | 14.806 | 14.806 | met | met |
| training_time | model.training_time_us | ss_cold | yes | 5.364 | 5.262 | -0.102 | us | at most 20 | 14.636 | 14.738 | met | met |
| training_time | model.training_time_us | ff_hot | yes | 5.568 | 5.466 | -0.102 | us | at most 20 | 14.432 | 14.534 | met | met |
| training_time | model.training_time_us | ff_cold | yes | 5.636 | 5.568 | -0.068 | us | at most 20 | 14.364 | 14.432 | met | met |
| model_agreement | lane.margin_error_pct | tt | yes | 14.76 | 6.81 | -7.95 | % | at most 20 | 5.24 | 13.19 | met | met |
| model_agreement | lane.margin_error_pct | ss_hot | yes | 5.02 | 0.56 | -4.46 | % | at most 20 | 14.98 | 19.44 | met | met |
| model_agreement | lane.margin_error_pct | ss_cold | yes | 3.16 | 8.58 | +5.42 | % | at most 20 | 16.84 | 11.42 | met | met |
| model_agreement | lane.margin_error_pct | ff_hot | yes | 6.1 | 24.6 | +18.5 | % | at most 20 | 13.9 | -4.6 | met | missed |
| model_agreement | lane.margin_error_pct | ff_cold | yes | 7.35 | 11.46 | +4.11 | % | at most 20 | 12.65 | 8.54 | met | met |
| channel_loss | channel.loss_db | tt | yes | 8.184 | 8.184 | 0 | dB | at least 8, at most 8.3 | 0.116 | 0.116 | met | met |
| channel_loss | channel.loss_db | ss_hot | no | 8.184 | 8.184 | 0 | dB | at least 8, at most 8.3 | 0.116 | 0.116 | met | met |
| channel_loss | channel.loss_db | ss_cold | no | 8.184 | 8.184 | 0 | dB | at least 8, at most 8.3 | 0.116 | 0.116 | met | met |
| channel_loss | channel.loss_db | ff_hot | no | 8.184 | 8.184 | 0 | dB | at least 8, at most 8.3 | 0.116 | 0.116 | met | met |
| channel_loss | channel.loss_db | ff_cold | no | 8.184 | 8.184 | 0 | dB | at least 8, at most 8.3 | 0.116 | 0.116 | met | met |
| channel_fext | channel.fext_db | tt | yes | -25.805 | -25.805 | 0 | dB | at least -26, at most -25.5 | 0.195 | 0.195 | met | met |
| channel_fext | channel.fext_db | ss_hot | no | -25.805 | -25.805 | 0 | dB | at least -26, at most -25.5 | 0.195 | 0.195 | met | met |
| channel_fext | channel.fext_db | ss_cold | no | -25.805 | -25.805 | 0 | dB | at least -26, at most -25.5 | 0.195 | 0.195 | met | met |
| channel_fext | channel.fext_db | ff_hot | no | -25.805 | -25.805 | 0 | dB | at least -26, at most -25.5 | 0.195 | 0.195 | met | met |
| channel_fext | channel.fext_db | ff_cold | no | -25.805 | -25.805 | 0 | dB | at least -26, at most -25.5 | 0.195 | 0.195 | met | met |

### Project rows

The word_setup and word_hold rows below were run before word_setup_ps and word_hold_ps became margins over the word budgets (5 ps before and 200 ps after each clk_word edge then; the hold budget is now 260 ps), so they hold the raw window. Less the present budgets, the doubled-wire figures are 4.42 ps at ss_hot, the least for word_setup, and 61.25 ps at ff_cold with the wire as drawn, the least for word_hold. The rows word_lag_early and word_lag_late did not exist at that run, and doc/clock.md gives the lag with doubled wire.

| Row | Figure | Corner | Held | 1x | 2x | Move | Unit | Limit | Margin 1x | Margin 2x | At 1x | At 2x |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lane5_beyond_trim | model.lane5_cal_fail | tt | yes | 1 | 1 | 0 |  | at least 1 | 0 | 0 | met | met |
| lane5_beyond_trim | model.lane5_cal_fail | ss_hot | yes | 1 | 1 | 0 |  | at least 1 | 0 | 0 | met | met |
| lane5_beyond_trim | model.lane5_cal_fail | ss_cold | yes | 1 | 1 | 0 |  | at least 1 | 0 | 0 | met | met |
| lane5_beyond_trim | model.lane5_cal_fail | ff_hot | yes | 1 | 1 | 0 |  | at least 1 | 0 | 0 | met | met |
| lane5_beyond_trim | model.lane5_cal_fail | ff_cold | yes | 1 | 1 | 0 |  | at least 1 | 0 | 0 | met | met |
| decision_capture_slack | decision_loop.capture_slack_ps | tt | yes | 48.39 | 45.7 | -2.69 | ps | at least 0 | 48.39 | 45.7 | met | met |
| decision_capture_slack | decision_loop.capture_slack_ps | ss_hot | yes | 34.35 | 33.37 | -0.98 | ps | at least 0 | 34.35 | 33.37 | met | met |
| decision_capture_slack | decision_loop.capture_slack_ps | ss_cold | yes | 41.34 | 39.49 | -1.85 | ps | at least 0 | 41.34 | 39.49 | met | met |
| decision_capture_slack | decision_loop.capture_slack_ps | ff_hot | yes | 51.22 | 49.96 | -1.26 | ps | at least 0 | 51.22 | 49.96 | met | met |
| decision_capture_slack | decision_loop.capture_slack_ps | ff_cold | yes | 53.13 | 51.52 | -1.61 | ps | at least 0 | 53.13 | 51.52 | met | met |
| decision_loop_slack | decision_loop.loop_slack_ps | tt | yes | 27.41 | 23.51 | -3.9 | ps | at least 0 | 27.41 | 23.51 | met | met |
| decision_loop_slack | decision_loop.loop_slack_ps | ss_hot | yes | 13.87 | 7.4 | -6.47 | ps | at least 0 | 13.87 | 7.4 | met | met |
| decision_loop_slack | decision_loop.loop_slack_ps | ss_cold | yes | 18.62 | 12.76 | -5.86 | ps | at least 0 | 18.62 | 12.76 | met | met |
| decision_loop_slack | decision_loop.loop_slack_ps | ff_hot | yes | 32.28 | 29.6 | -2.68 | ps | at least 0 | 32.28 | 29.6 | met | met |
| decision_loop_slack | decision_loop.loop_slack_ps | ff_cold | yes | 35.07 | 32.68 | -2.39 | ps | at least 0 | 35.07 | 32.68 | met | met |
| word_setup | decision_loop.word_setup_ps | tt | yes | 82.97 | 59.99 | -22.98 | ps | at least 0 | 82.97 | 59.99 | met | met |
| word_setup | decision_loop.word_setup_ps | ss_hot | yes | 47.52 | 9.42 | -38.1 | ps | at least 0 | 47.52 | 9.42 | met | met |
| word_setup | decision_loop.word_setup_ps | ss_cold | yes | 56.59 | 21.51 | -35.08 | ps | at least 0 | 56.59 | 21.51 | met | met |
| word_setup | decision_loop.word_setup_ps | ff_hot | yes | 98.99 | 83.41 | -15.58 | ps | at least 0 | 98.99 | 83.41 | met | met |
| word_setup | decision_loop.word_setup_ps | ff_cold | yes | 103.77 | 89.58 | -14.19 | ps | at least 0 | 103.77 | 89.58 | met | met |
| word_hold | decision_loop.word_hold_ps | tt | yes | 337.13 | 352.29 | +15.16 | ps | at least 0 | 337.13 | 352.29 | met | met |
| word_hold | decision_loop.word_hold_ps | ss_hot | yes | 363.97 | 389.07 | +25.1 | ps | at least 0 | 363.97 | 389.07 | met | met |
| word_hold | decision_loop.word_hold_ps | ss_cold | yes | 357.7 | 381.27 | +23.57 | ps | at least 0 | 357.7 | 381.27 | met | met |
| word_hold | decision_loop.word_hold_ps | ff_hot | yes | 324.63 | 334.56 | +9.93 | ps | at least 0 | 324.63 | 334.56 | met | met |
| word_hold | decision_loop.word_hold_ps | ff_cold | yes | 321.25 | 330.51 | +9.26 | ps | at least 0 | 321.25 | 330.51 | met | met |
| eval_phase | clock_path.eval_phase_min_ps | tt | yes | 78.81 | 80.18 | +1.37 | ps | at least 75 | 3.81 | 5.18 | met | met |
| eval_phase | clock_path.eval_phase_min_ps | ss_hot | yes | 82.53 | 88.47 | +5.94 | ps | at least 75 | 7.53 | 13.47 | met | met |
| eval_phase | clock_path.eval_phase_min_ps | ss_cold | yes | 82.35 | 86.34 | +3.99 | ps | at least 75 | 7.35 | 11.34 | met | met |
| eval_phase | clock_path.eval_phase_min_ps | ff_hot | yes | 76.85 | 77.57 | +0.72 | ps | at least 75 | 1.85 | 2.57 | met | met |
| eval_phase | clock_path.eval_phase_min_ps | ff_cold | yes | 77.44 | 78.08 | +0.64 | ps | at least 75 | 2.44 | 3.08 | met | met |
| reset_phase | clock_path.reset_phase_min_ps | tt | yes | 46.02 | 44.68 | -1.34 | ps | at least 35 | 11.02 | 9.68 | met | met |
| reset_phase | clock_path.reset_phase_min_ps | ss_hot | yes | 42.32 | 36.32 | -6 | ps | at least 35 | 7.32 | 1.32 | met | met |
| reset_phase | clock_path.reset_phase_min_ps | ss_cold | yes | 42.53 | 38.52 | -4.01 | ps | at least 35 | 7.53 | 3.52 | met | met |
| reset_phase | clock_path.reset_phase_min_ps | ff_hot | yes | 47.96 | 47.27 | -0.69 | ps | at least 35 | 12.96 | 12.27 | met | met |
| reset_phase | clock_path.reset_phase_min_ps | ff_cold | yes | 47.38 | 46.75 | -0.63 | ps | at least 35 | 12.38 | 11.75 | met | met |
| delay_range | clock_path.delay_range_ps | tt | no | 74.75 | 75.17 | +0.42 | ps | at least 62.5 | 12.25 | 12.67 | met | met |
| delay_range | clock_path.delay_range_ps | ss_hot | no | 85.9 | 82.92 | -2.98 | ps | at least 62.5 | 23.4 | 20.42 | met | met |
| delay_range | clock_path.delay_range_ps | ss_cold | no | 80.93 | 80.46 | -0.47 | ps | at least 62.5 | 18.43 | 17.96 | met | met |
| delay_range | clock_path.delay_range_ps | ff_hot | no | 74.44 | 74.84 | +0.4 | ps | at least 62.5 | 11.94 | 12.34 | met | met |
| delay_range | clock_path.delay_range_ps | ff_cold | yes | 68.97 | 69.25 | +0.28 | ps | at least 62.5 | 6.47 | 6.75 | met | met |
| delay_step | clock_path.delay_step_max_ps | tt | no | 1.437 | 1.493 | +0.056 | ps | at most 2 | 0.563 | 0.507 | met | met |
| delay_step | clock_path.delay_step_max_ps | ss_hot | yes | 1.583 | 1.518 | -0.065 | ps | at most 2 | 0.417 | 0.482 | met | met |
| delay_step | clock_path.delay_step_max_ps | ss_cold | yes | 1.515 | 1.522 | +0.007 | ps | at most 2 | 0.485 | 0.478 | met | met |
| delay_step | clock_path.delay_step_max_ps | ff_hot | no | 1.478 | 1.424 | -0.054 | ps | at most 2 | 0.522 | 0.576 | met | met |
| delay_step | clock_path.delay_step_max_ps | ff_cold | no | 1.394 | 1.319 | -0.075 | ps | at most 2 | 0.606 | 0.681 | met | met |
| delay_monotonic | clock_path.delay_step_min_ps | tt | yes | 1.086 | 1.179 | +0.093 | ps | at least 0 | 1.086 | 1.179 | met | met |
| delay_monotonic | clock_path.delay_step_min_ps | ss_hot | yes | 0.957 | 0.584 | -0.373 | ps | at least 0 | 0.957 | 0.584 | met | met |
| delay_monotonic | clock_path.delay_step_min_ps | ss_cold | yes | 1.252 | 1.22 | -0.032 | ps | at least 0 | 1.252 | 1.22 | met | met |
| delay_monotonic | clock_path.delay_step_min_ps | ff_hot | yes | 1.029 | 1.004 | -0.025 | ps | at least 0 | 1.029 | 1.004 | met | met |
| delay_monotonic | clock_path.delay_step_min_ps | ff_cold | yes | 0.878 | 0.927 | +0.049 | ps | at least 0 | 0.878 | 0.927 | met | met |
| dac_cross_shift | front_end.dac_cross_shift_mv | tt | yes | 0 | 0 | 0 | mV | at most 1 | 1 | 1 | met | met |
| dac_cross_shift | front_end.dac_cross_shift_mv | ss_hot | yes | 0 | 0 | 0 | mV | at most 1 | 1 | 1 | met | met |
| dac_cross_shift | front_end.dac_cross_shift_mv | ss_cold | yes | 0 | 0 | 0 | mV | at most 1 | 1 | 1 | met | met |
| dac_cross_shift | front_end.dac_cross_shift_mv | ff_hot | yes | 0 | 0 | 0 | mV | at most 1 | 1 | 1 | met | met |
| dac_cross_shift | front_end.dac_cross_shift_mv | ff_cold | yes | 0 | 0 | 0 | mV | at most 1 | 1 | 1 | met | met |
| dac_monotonic | front_end.dac_step_min_mv | tt | yes | 2.2157 | 2.2169 | +0.0012 | mV | at least 0 | 2.2157 | 2.2169 | met | met |
| dac_monotonic | front_end.dac_step_min_mv | ss_hot | yes | 2.0724 | 2.083 | +0.01061 | mV | at least 0 | 2.0724 | 2.083 | met | met |
| dac_monotonic | front_end.dac_step_min_mv | ss_cold | yes | 2.0921 | 2.1152 | +0.0231 | mV | at least 0 | 2.0921 | 2.1152 | met | met |
| dac_monotonic | front_end.dac_step_min_mv | ff_hot | yes | 2.3285 | 2.3233 | -0.0052 | mV | at least 0 | 2.3285 | 2.3233 | met | met |
| dac_monotonic | front_end.dac_step_min_mv | ff_cold | yes | 2.351 | 2.3412 | -0.0098 | mV | at least 0 | 2.351 | 2.3412 | met | met |
| cal_level | front_end.cal_level_error_mv | tt | yes | 3.8976e-07 | 3.8976e-07 | 0 | mV | at least -0.5, at most 0.5 | 0.5 | 0.5 | met | met |
| cal_level | front_end.cal_level_error_mv | ss_hot | yes | 8.9838e-06 | 8.9838e-06 | 0 | mV | at least -0.5, at most 0.5 | 0.49999 | 0.49999 | met | met |
| cal_level | front_end.cal_level_error_mv | ss_cold | yes | 1.0176e-05 | 1.0176e-05 | 0 | mV | at least -0.5, at most 0.5 | 0.49999 | 0.49999 | met | met |
| cal_level | front_end.cal_level_error_mv | ff_hot | yes | -1.2092e-05 | -1.2092e-05 | 0 | mV | at least -0.5, at most 0.5 | 0.49999 | 0.49999 | met | met |
| cal_level | front_end.cal_level_error_mv | ff_cold | yes | -1.9248e-06 | -1.9248e-06 | 0 | mV | at least -0.5, at most 0.5 | 0.5 | 0.5 | met | met |

Rows of benches that are not in the configuration yet (flow) are not in the tables.

### Other figures

| Figure | Corner | 1x | 2x | Move |
|---|---|---|---|---|
| model.eye_height_in_step_mv | tt | 85.064 | 86.649 | +1.585 |
| model.eye_height_in_step_mv | ss_hot | 74.296 | 72.907 | -1.389 |
| model.eye_height_in_step_mv | ss_cold | 77.056 | 76.475 | -0.581 |
| model.eye_height_in_step_mv | ff_hot | 89.795 | 90.803 | +1.008 |
| model.eye_height_in_step_mv | ff_cold | 89.462 | 89.673 | +0.211 |
| model.launch_skew_tolerance_ps | tt | 11.55 | 10.92 | -0.63 |
| model.launch_skew_tolerance_ps | ss_hot | 8.89 | 8.47 | -0.42 |
| model.launch_skew_tolerance_ps | ss_cold | 9.36 | 9.16 | -0.2 |
| model.launch_skew_tolerance_ps | ff_hot | 11.95 | 11.67 | -0.28 |
| model.launch_skew_tolerance_ps | ff_cold | 11.52 | 11.81 | +0.29 |
| model.threshold_headroom_mv | tt | 121.66 | 121.35 | -0.31 |
| model.threshold_headroom_mv | ss_hot | 112.64 | 111.17 | -1.47 |
| model.threshold_headroom_mv | ss_cold | 114.96 | 113.67 | -1.29 |
| model.threshold_headroom_mv | ff_hot | 126.98 | 126.76 | -0.22 |
| model.threshold_headroom_mv | ff_cold | 128.3 | 127.98 | -0.32 |
| model.trim_residual_mv | tt | 0.97 | 0.68 | -0.29 |
| model.trim_residual_mv | ss_hot | 1.17 | 8.23 | +7.06 |
| model.trim_residual_mv | ss_cold | 1.17 | 0.52 | -0.65 |
| model.trim_residual_mv | ff_hot | 0.93 | 0.72 | -0.21 |
| model.trim_residual_mv | ff_cold | 0.87 | 0.64 | -0.23 |
| model.slicer_offset_mv | tt | -0.4688 | -0.4688 | 0 |
| model.slicer_offset_mv | ss_hot | -0.2344 | -0.2344 | 0 |
| model.slicer_offset_mv | ss_cold | -0.2344 | -0.2344 | 0 |
| model.slicer_offset_mv | ff_hot | -0.9375 | -0.7031 | +0.2344 |
| model.slicer_offset_mv | ff_cold | -1.1719 | -0.9375 | +0.2344 |
| model.trim_lsb_mv | tt | 2.1094 | 1.1719 | -0.9375 |
| model.trim_lsb_mv | ss_hot | 2.5781 | 0.9375 | -1.641 |
| model.trim_lsb_mv | ss_cold | 2.3438 | 1.1719 | -1.172 |
| model.trim_lsb_mv | ff_hot | 2.1094 | 1.1719 | -0.9375 |
| model.trim_lsb_mv | ff_cold | 2.1094 | 1.1719 | -0.9375 |
| model.clk_to_q_ps | tt | 21.639 | 24.907 | +3.269 |
| model.clk_to_q_ps | ss_hot | 30.371 | 35.638 | +5.267 |
| model.clk_to_q_ps | ss_cold | 28.239 | 33.331 | +5.092 |
| model.clk_to_q_ps | ff_hot | 17.808 | 19.882 | +2.075 |
| model.clk_to_q_ps | ff_cold | 16.15 | 18.249 | +2.099 |
| lane.margin_mv | tt | 47.97 | 48.189 | +0.219 |
| lane.margin_mv | ss_hot | 42.857 | 42.074 | -0.783 |
| lane.margin_mv | ss_cold | 45.517 | 42.844 | -2.673 |
| lane.margin_mv | ff_hot | 52.693 | 47.825 | -4.868 |
| lane.margin_mv | ff_cold | 53.378 | 50.577 | -2.801 |
| lane.margin_model_mv | tt | 55.052 | 51.473 | -3.579 |
| lane.margin_model_mv | ss_hot | 45.008 | 41.837 | -3.171 |
| lane.margin_model_mv | ss_cold | 46.958 | 46.518 | -0.44 |
| lane.margin_model_mv | ff_hot | 55.907 | 59.59 | +3.683 |
| lane.margin_model_mv | ff_cold | 57.302 | 56.375 | -0.927 |
| lane.energy_one_lane_pj_per_bit | tt | 0.8226 | 0.8542 | +0.0316 |
| lane.energy_one_lane_pj_per_bit | ss_hot | 0.6898 | 0.715 | +0.0252 |
| lane.energy_one_lane_pj_per_bit | ss_cold | 0.6619 | 0.6894 | +0.0275 |
| lane.energy_one_lane_pj_per_bit | ff_hot | 1.0733 | 1.1061 | +0.0328 |
| lane.energy_one_lane_pj_per_bit | ff_cold | 1.0211 | 1.045 | +0.0239 |
| slicer.trim_range_mv | tt | 45 | 33.75 | -11.25 |
| slicer.trim_range_mv | ss_hot | 41.953 | 21.797 | -20.16 |
| slicer.trim_range_mv | ss_cold | 40.078 | 27.891 | -12.19 |
| slicer.trim_range_mv | ff_hot | 46.406 | 35.859 | -10.55 |
| slicer.trim_range_mv | ff_cold | 41.953 | 32.344 | -9.61 |
| slicer.trim_step_mv | tt | 2.1094 | 1.1719 | -0.9375 |
| slicer.trim_step_mv | ss_hot | 2.5781 | 0.9375 | -1.641 |
| slicer.trim_step_mv | ss_cold | 2.3438 | 1.1719 | -1.172 |
| slicer.trim_step_mv | ff_hot | 2.1094 | 1.1719 | -0.9375 |
| slicer.trim_step_mv | ff_cold | 2.1094 | 1.1719 | -0.9375 |
| slicer.offset_code0_mv | tt | -0.46875 | -0.46875 | 0 |
| slicer.offset_code0_mv | ss_hot | -0.23438 | -0.23438 | -5e-06 |
| slicer.offset_code0_mv | ss_cold | -0.23438 | -0.23438 | 0 |
| slicer.offset_code0_mv | ff_hot | -0.9375 | -0.70312 | +0.2344 |
| slicer.offset_code0_mv | ff_cold | -1.1719 | -0.9375 | +0.2344 |
| slicer.hysteresis_mv | tt | -0.46875 | -0.46875 | 0 |
| slicer.hysteresis_mv | ss_hot | 0.9375 | 3.75 | +2.812 |
| slicer.hysteresis_mv | ss_cold | 0 | 0.9375 | +0.9375 |
| slicer.hysteresis_mv | ff_hot | -0.46875 | -0.93749 | -0.4687 |
| slicer.hysteresis_mv | ff_cold | -0.93749 | -0.46875 | +0.4687 |
| slicer.aperture_ps | tt | 3.75 | 4.6875 | +0.9375 |
| slicer.aperture_ps | ss_hot | 6.0938 | 8.4375 | +2.344 |
| slicer.aperture_ps | ss_cold | 5.1562 | 6.5626 | +1.406 |
| slicer.aperture_ps | ff_hot | 3.2812 | 3.75 | +0.4688 |
| slicer.aperture_ps | ff_cold | 2.8125 | 3.2813 | +0.4688 |
| slicer.kickback_fc | tt | 0.3998 | 0.38258 | -0.01723 |
| slicer.kickback_fc | ss_hot | 0.32501 | 0.29747 | -0.02755 |
| slicer.kickback_fc | ss_cold | 0.32072 | 0.30309 | -0.01763 |
| slicer.kickback_fc | ff_hot | 0.5144 | 0.49516 | -0.01924 |
| slicer.kickback_fc | ff_cold | 0.51119 | 0.4884 | -0.02279 |
| slicer.phi_low_ps | tt | 74.999 | 75.023 | +0.0236 |
| slicer.phi_low_ps | ss_hot | 74.88 | 74.654 | -0.2259 |
| slicer.phi_low_ps | ss_cold | 74.992 | 74.82 | -0.172 |
| slicer.phi_low_ps | ff_hot | 74.97 | 75.004 | +0.0338 |
| slicer.phi_low_ps | ff_cold | 74.971 | 74.997 | +0.0261 |
| slicer.clk_to_q_typ_ps | tt | 21.639 | 24.907 | +3.269 |
| slicer.clk_to_q_typ_ps | ss_hot | 30.371 | 35.638 | +5.267 |
| slicer.clk_to_q_typ_ps | ss_cold | 28.239 | 33.331 | +5.092 |
| slicer.clk_to_q_typ_ps | ff_hot | 17.808 | 19.882 | +2.075 |
| slicer.clk_to_q_typ_ps | ff_cold | 16.15 | 18.249 | +2.099 |
| decision_loop.bench_errors | tt | 0 | 0 | 0 |
| decision_loop.bench_errors | ss_hot | 0 | 0 | 0 |
| decision_loop.bench_errors | ss_cold | 0 | 0 | 0 |
| decision_loop.bench_errors | ff_hot | 0 | 0 | 0 |
| decision_loop.bench_errors | ff_cold | 0 | 0 | 0 |
| clock_path.duty_error_ps | tt | -0.012 | 0.009 | +0.021 |
| clock_path.duty_error_ps | ss_hot | 0.003 | 0.004 | +0.001 |
| clock_path.duty_error_ps | ss_cold | 0.003 | 0.004 | +0.001 |
| clock_path.duty_error_ps | ff_hot | -0.001 | 0.005 | +0.006 |
| clock_path.duty_error_ps | ff_cold | -0.002 | -0.009 | -0.007 |
| clock_path.spine_skew_ps | tt | 0 | 0 | 0 |
| clock_path.spine_skew_ps | ss_hot | 0 | 0 | 0 |
| clock_path.spine_skew_ps | ss_cold | 0 | 0 | 0 |
| clock_path.spine_skew_ps | ff_hot | 0 | 0 | 0 |
| clock_path.spine_skew_ps | ff_cold | 0 | 0 | 0 |
| clock_path.skew_range_ps | tt | 12.28 | 12.41 | +0.13 |
| clock_path.skew_range_ps | ss_hot | 14.19 | 13.71 | -0.48 |
| clock_path.skew_range_ps | ss_cold | 13.38 | 13.17 | -0.21 |
| clock_path.skew_range_ps | ff_hot | 12.2 | 12.37 | +0.17 |
| clock_path.skew_range_ps | ff_cold | 11.33 | 11.53 | +0.2 |
| clock_path.delay_step_avg_ps | tt | 0.589 | 0.592 | +0.003 |
| clock_path.delay_step_avg_ps | ss_hot | 0.676 | 0.653 | -0.023 |
| clock_path.delay_step_avg_ps | ss_cold | 0.637 | 0.634 | -0.003 |
| clock_path.delay_step_avg_ps | ff_hot | 0.586 | 0.589 | +0.003 |
| clock_path.delay_step_avg_ps | ff_cold | 0.543 | 0.545 | +0.002 |
| clock_path.insertion_delay_code64_ps | tt | 316.49 | 349.64 | +33.15 |
| clock_path.insertion_delay_code64_ps | ss_hot | 436.75 | 486.93 | +50.18 |
| clock_path.insertion_delay_code64_ps | ss_cold | 408.14 | 458.11 | +49.97 |
| clock_path.insertion_delay_code64_ps | ff_hot | 263.52 | 285.21 | +21.69 |
| clock_path.insertion_delay_code64_ps | ff_cold | 241.22 | 261.23 | +20.01 |
| front_end.cal_code64_error_mv | tt | 0.14768 | 0.14768 | 0 |
| front_end.cal_code64_error_mv | ss_hot | -0.37551 | -0.37551 | 0 |
| front_end.cal_code64_error_mv | ss_cold | 0.15642 | 0.15642 | 0 |
| front_end.cal_code64_error_mv | ff_hot | -0.84933 | -0.84933 | 0 |
| front_end.cal_code64_error_mv | ff_cold | 0.12979 | 0.12979 | 0 |
| front_end.op_bump_mv | tt | 16.432 | 16.434 | +0.0021 |
| front_end.op_bump_mv | ss_hot | 16.213 | 16.213 | -0.0005 |
| front_end.op_bump_mv | ss_cold | 15.722 | 15.723 | +0.0008 |
| front_end.op_bump_mv | ff_hot | 17.943 | 17.946 | +0.0028 |
| front_end.op_bump_mv | ff_cold | 17.701 | 17.704 | +0.0027 |
| front_end.cal_bump_mv | tt | 15.635 | 15.642 | +0.0074 |
| front_end.cal_bump_mv | ss_hot | 16.025 | 16.028 | +0.0035 |
| front_end.cal_bump_mv | ss_cold | 15.203 | 15.208 | +0.0057 |
| front_end.cal_bump_mv | ff_hot | 17.09 | 17.096 | +0.0064 |
| front_end.cal_bump_mv | ff_cold | 16.657 | 16.663 | +0.0055 |
| front_end.dac_step_max_mv | tt | 2.3715 | 2.3713 | -0.0002 |
| front_end.dac_step_max_mv | ss_hot | 2.2629 | 2.3704 | +0.1075 |
| front_end.dac_step_max_mv | ss_cold | 2.2564 | 2.3549 | +0.0985 |
| front_end.dac_step_max_mv | ff_hot | 2.4979 | 2.4929 | -0.005 |
| front_end.dac_step_max_mv | ff_cold | 2.4925 | 2.4861 | -0.0064 |
| front_end.shelf_gain_8g | tt | 0.95824 | 0.95635 | -0.001892 |
| front_end.shelf_gain_8g | ss_hot | 0.968 | 0.96606 | -0.001934 |
| front_end.shelf_gain_8g | ss_cold | 0.96787 | 0.96593 | -0.001936 |
| front_end.shelf_gain_8g | ff_hot | 0.94263 | 0.9408 | -0.001824 |
| front_end.shelf_gain_8g | ff_cold | 0.94203 | 0.94021 | -0.001815 |
| front_end.shelf_zero_ghz | tt | 0.70111 | 0.70115 | +3.1e-05 |
| front_end.shelf_zero_ghz | ss_hot | 0.52747 | 0.52747 | -1e-06 |
| front_end.shelf_zero_ghz | ss_cold | 0.53071 | 0.53072 | +9e-06 |
| front_end.shelf_zero_ghz | ff_hot | 0.96223 | 0.96199 | -0.000239 |
| front_end.shelf_zero_ghz | ff_cold | 0.97104 | 0.97106 | +2.6e-05 |
