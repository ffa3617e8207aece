# Speculative threshold

Each of the four slicers of a lane compares the shelf output `in` with its own reference `ref`, which a 7-bit R-2R `threshold_dac` makes from vdd (doc/front_end.md, Threshold DAC). Code 64 falls on vref_mid, and one code is 3/7 of vdd over 128, which is 2.23 mV at the slow corners. The threshold that the data sees is the DAC's output plus the slicer's own trip point less ref. The latter is set by the kickback of the four slicers through the shelf and by the slicer's previous decision. The specification holds the threshold from 0 to at least +-120 mV about Vref, in monotonic steps of at most 4 mV, on transistors at the slow corner. Its rows are threshold_range_high, threshold_range_low, threshold_step_max and threshold_step_min, held at ss_hot and ss_cold.

## Testbench

Bench `threshold` (benches/threshold.py) builds its decks from the corner's cells `pad`, `rx_input`, `rx_shelf`, `vref_ladder`, `threshold_dac`, `slicer` and `sr_latch`, wired and loaded as `rx_lane` has them:

- A bench source drives the pad through 50 ohm x res_scale. `rx_input` (cal low) and `rx_shelf` lead to the slicers' shared input.
- The real `vref_ladder` feeds the four DACs, whose outputs are the slicers' references.
- Each slicer (trim 0, no mismatch) drives its SR latch, and each q drives an inverter of the size of a `dfe_select` input (3 slvt fins a side) and a wire load.
- Two clock sources with 12 ps edges drive phi_even and phi_odd at 8 GHz and half a period apart, each through 100 ohm, one lvt inverter and a copy of the 24-fin lane buffer of clock_spine. Each phi carries its two slicers, the clock gates of the decision latch and demux (5 slvt fins of each type, as lane_clock_load) and 2 fF of wire. The source low time is fixed at 76.8 ps, which leaves phi high for at most the 35 ps that reset_phase allows at every corner at 1x wire (about 33.9 ps at ss_hot, from the slicer bench's calibrated low times).

The threshold of a code is found in two parts: the DAC's output at every code, and the slicer's trip point less ref at 20 codes.

### DAC sweep

DAC eh is counted through all 128 codes twice, with the other three DACs at the complement of its code and then at their ends (0 at even codes, 127 at odd ones), so that the others change at every step. The pad is set at each code so that the slicer input sits at the code's nominal level, as at the trip point. Each count starts with a rest slot, code 64 with the line at 0 V and cal low, which gives vref_mid at rest. The sweep is one transient with a 400 ps slot a code, in which the decoupling capacitors on ref and vref_mid are altered to 1 aF so that each slot settles. Its levels agree with operating points within 1 uV, and it takes 26 CPU seconds at ss_hot against 80 to 105 s for 256 operating points (Threshold testbench notes). The slot was 200 ps until the doubled-wire run at ss_hot, where the DAC's internal wire loads left code 64 1.1 mV high at the read, after the major carry's glitch. It gives ref_eh at every code, vref_mid at rest, and vref_mid in every code's slot.

### Trip search

The slicers are searched in five clusters of four adjacent codes: 0 to 3, 30 to 33, 62 to 65, 94 to 97 and 124 to 127. They cover both ends, Vref (code 64) and both sides of the carries into bits 5 and 6. el and eh take the lowest and third code of a cluster, and ol and oh the second and highest. In each run the pad walks through six slots, each of one even and one odd sample:

| slot | even sample | odd sample |
|---|---|---|
| 1 | every slicer decides low | every slicer decides low |
| 2 | el, rising | ol, rising |
| 3 | eh, rising | oh, rising |
| 4 | every slicer decides high | every slicer decides high |
| 5 | eh, falling | oh, falling |
| 6 | el, falling | ol, falling |

A rising test follows a low decision of the same slicer and a falling test a high one. The two codes of a half lie 2 LSB apart, so a test of the lower code leaves the higher slicer low and the reverse. The conditioning slots lie 12 mV beyond the cluster's references.

For each test the bench reads the slicer input where phi falls through 80 % of vdd, before the tail turns on, the output difference outp - outn 10, 15, 20 and 25 ps after phi's 50 % point, and q 70 ps after it. The trip point lies between the highest input that decided low and the lowest that decided high, where the early output difference crosses zero on the line through the two. It is read at the latest of the four times at which neither difference exceeds 0.2 V, because the slicer regenerates fast enough at the fast corners to saturate the later ones, and halfway between the two where all four are saturated. The next run aims at that crossing, or from one side 30 % past the zero that the early difference's slope gives (a step of 1 mV, doubling each run, from saturated samples). Kickback lifts the input that the slicer sees by up to about 11 mV above what the pad alone sets (ss_hot), depending on the decisions before it, so each test's pad level is corrected by the lift that its previous run read. A cluster ends after at least two runs, once every trip point lies between decisions 2 mV apart or closer, or after ten runs, and starts from the trip points, lifts and slopes of the cluster before. A trip point that no pair of decisions brackets fails the bench. The limit was six runs until the doubled-wire run at ss_hot, where three trip points near code 0 lay 20 to 32 mV from their references and six runs of at most 6 mV did not reach them (doc/notes/wireload.md). Each run ends half a period after the last decision is read, because at ss_cold with the wire loads doubled phi trails its source edge by more than the 30 ps that the run's end once allowed.

trip - ref of a code is the mean of its rising and falling trip points less ref at the deck's operating point. The falling trip point less the rising one is the hysteresis.

### Threshold per code

The threshold of a code is ref_eh less vref_mid at rest, plus trip - ref at that reference, interpolated. vref_mid feeds only the calibration switch, and in the lane it is held by the ladder and 3 pF, so it cannot follow a single bit. A code's slot instead holds the pad at a DC level that reaches 55 mV below ground for code 0, and vref_mid read there once moved with it through the leak of the open calibration switch (Threshold testbench notes). The slot's vref_mid is therefore printed only, as its largest move from rest. The four codes of a cluster differ in trip - ref by where their tests sit in the sample sequence rather than by their code, so trip - ref enters as the mean of each cluster, placed at its mean code and interpolated linearly in code between the clusters (flat beyond the outer two). The spread within a cluster is printed as trip_ref_context_mv, and every code's own value as trip_ref_codeN_mv. The thresholds are worked out for both settings of the other DACs, each figure is the worse of the two, and the run folder keeps them in thresholds.txt.

Every ngspice run must print its end marker, with no aborted analysis or error in its log (stderr included), and every figure read must appear exactly once as a finite number. The trip decks run at a 2 ps step. A deck that stalls with "timestep too small" is repeated with Gear integration and then at a 1 ps step. Any failure exits non-zero. The bench runs two ngspice processes at a time.

| Figure | Meaning |
|---|---|
| range_high_mv | highest threshold above vref_mid at rest (row threshold_range_high) |
| range_low_mv | lowest threshold below vref_mid at rest, as a magnitude (row threshold_range_low) |
| step_max_mv, step_max_code | largest step between adjacent codes, and the upper code of the pair (row threshold_step_max) |
| step_min_mv, step_min_code | smallest step, negative for a non-monotonic code (row threshold_step_min) |
| dac_step_min_mv, dac_step_max_mv | steps of ref_eh alone |
| cross_shift_mv | largest move of ref_eh at one code between the two settings of the other DACs |
| threshold_code64_mv | threshold of code 64 about vref_mid at rest |
| trip_ref_min_mv, trip_ref_max_mv, trip_ref_spread_mv | trip - ref over the 20 codes searched, and its spread |
| trip_ref_context_mv | largest spread of trip - ref within a cluster |
| trip_ref_codeN_mv | trip - ref at code N |
| hysteresis_max_mv | falling less rising trip point, largest in magnitude |
| search_span_max_mv, search_span_min_mv | widest and narrowest pair of decisions around a trip point, negative where the inputs read put the pair out of order |
| vref_mid_rest_mv | vref_mid at rest, the lower of the two counts |
| vref_mid_move_mv | vref_mid in a code's slot less vref_mid at rest, largest in magnitude |
| vref_mid_code64_mv | vref_mid in the slot of code 64 |
| trip_codes | codes searched |
| cpu_seconds | CPU time of all ngspice runs of the bench |

## Results

Every figure below is from bench threshold on the schematic, one run a corner with `signoff sim signoff/babrx.toml threshold --corner C --out build/runs/NAME`, on the calibration switch as a T. The rows are judged at ss_hot and ss_cold, and the other corners are shown for the record. The last column is the same command at ss_hot with `--at wire_scale=2` on a copy of the tree whose bench clock driver had its output stage doubled (nf=4), because the bench's former clock driver, sized before the slicer's reset devices were doubled, lifted phi_even only to 0.50 V against the 0.53 V (80 % of vdd) at which the slicer input is read. The bench now clocks the slicers from a copy of the lane buffer loaded as in the lane, and the runs below the table were made that way.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | ss_hot, wire x2 |
|---|---|---|---|---|---|---|
| range_high_mv (row, 120 or more) | 145.1 | 138.1 | 138.2 | 151.9 | 151.0 | 138.0 |
| range_low_mv (row, 120 or more) | 154.3 | 145.5 | 145.6 | 163.6 | 163.7 | 145.9 |
| step_max_mv (row, 4 or less), at code | 2.40, 64 | 2.29, 64 | 2.28, 64 | 2.52, 64 | 2.52, 97 | 2.29, 64 |
| step_min_mv (row, 0 or more), at code | 2.229, 56 | 2.085, 40 | 2.107, 24 | 2.346, 56 | 2.356, 56 | 2.086, 8 |
| dac_step_min_mv, dac_step_max_mv | 2.219, 2.38 | 2.076, 2.28 | 2.100, 2.27 | 2.323, 2.50 | 2.343, 2.50 | 2.076, 2.28 |
| cross_shift_mv | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.001 |
| threshold_code64_mv | -3.83 | -2.66 | -2.80 | -4.88 | -5.57 | -2.98 |
| vref_mid_rest_mv | 149.98 | 142.05 | 142.50 | 156.70 | 157.49 | 142.05 |
| vref_mid_move_mv | 0.000 | -0.016 | 0.000 | -0.052 | 0.000 | -0.017 |
| trip_ref_min_mv, trip_ref_max_mv | -4.47, -2.19 | -3.58, -1.92 | -3.21, -1.48 | -7.13, -3.50 | -6.42, -3.72 | -4.00, -2.10 |
| trip_ref_spread_mv | 2.28 | 1.66 | 1.73 | 3.63 | 2.70 | 1.90 |
| trip_ref_context_mv | 0.34 | 0.75 | 0.73 | 0.63 | 0.44 | 0.78 |
| hysteresis_max_mv | -0.91 | 2.51 | 3.33 | -1.29 | -1.15 | 3.78 |
| search_span_max_mv | 1.84 | 1.84 | 1.98 | 1.91 | 1.81 | 1.96 |
| trip decks | 18 | 17 | 18 | 20 | 19 | 18 |
| cpu_seconds | 173 | 123 | 190 | 180 | 202 | 163 |

On the tree as it stands (the lane-buffer clock at a 35 ps reset phase and the slicer's output reset devices at 2 x 3 fins), `signoff sim signoff/babrx.toml threshold --corner ss_hot` gave range_high_mv 136.83, range_low_mv 146.57, step_max_mv 2.284 (code 64), step_min_mv 2.082 (code 104) against the DAC's own 2.076, threshold_code64_mv -3.64, vref_mid_move_mv -0.016 and hysteresis_max_mv -1.55, in 248 CPU seconds. With `--at wire_scale=2` it gave 136.91, 147.02, 2.286 (code 64), 2.080 (code 120) against 2.077, -3.43, -0.017 and -6.75 mV, in 183 CPU seconds. The hysteresis figure at 2x is the largest over the codes, at the lowest codes; it is printed and holds no row. The other corners were not run outside CI on this tree.

All four rows are met at both slow corners, and with the wire loads doubled at ss_hot. The smallest step lies within 0.023 mV of ref_eh's own smallest step at every corner (0.009 mV at ss_hot, 0.023 mV at ff_hot), and within 0.02 mV of dac_step_min_mv of bench front_end. Each run took 97 to 172 s of wall time on two cores of a shared machine.

- The thresholds are referred to vref_mid at rest. With the calibration switch as a T, vref_mid in the code slots stays within 0.052 mV of rest (ff_hot) although the pad goes down to 55 mV below ground. vref_mid at rest sits 0.45 mV below 3/14 of vdd at ss_hot and 0.80 mV at ff_hot, the leakage of the T's rvt half into its grounded node.
- The largest step is the major carry at code 64 at every corner but ff_cold, where code 97 is 0.01 mV larger, and it is the DAC's own step. trip - ref moves by 1.7 to 3.6 mV over the whole code range, so it adds less than 0.03 mV to any step.
- trip - ref is -1.5 to -3.6 mV at the slow corners, -2.2 to -4.5 mV at tt and -3.5 to -7.1 mV at the fast corners, where the kickback is larger. Offset calibration trims a constant offset in the lane, which moves every threshold by the same amount. Trimmed to 0 at code 64, range_low at ss_hot would be about 143 mV and range_high about 141 mV.
- The hysteresis reaches 2.5 mV at ss_hot, 3.3 mV at ss_cold and 3.8 mV with the wire doubled, and about 1 mV at the other corners. The threshold is the mean of the rising and falling trip points, which is what data with a random previous bit sees.
- The other three DACs move ref_eh by 0.001 mV at most.

Before the T and the rest reference (same bench reading vref_mid in each code's slot, single calibration switch), the smallest step was 0.94 mV at ss_hot, -0.30 mV at ff_hot and -0.34 mV at ss_hot with the wire doubled, all at code 1, and range_low was 129.9 mV at ss_hot. At the lowest codes the pad goes to -51 mV (ss) and -55 mV (ff), and the single switch drained vref_mid by 15.6 mV at ss_hot and 30.7 mV at ff_hot there, so those steps were vref_mid rising code by code. The line does go below ground in operation, by about 30 mV at the worst aggressor phase by the model's cursors (Design review, DR18), so the leak was removed in the circuit rather than only in the bench (Transmitter and receiver front end, Receiver input).

The planted fault `fault_circuit_row` (tests/faults/circuit_dac_leg_short.patch) enters the 2R leg of bit 2 as R. Applied to a copy of the tree, the same command at ss_hot gave step_max_mv 8.19 (code 124) and step_min_mv -1.73 (code 56), so both step rows fail, while both range rows still pass (138.95 and 145.56 mV). The run took 123 s of wall time and 143 CPU seconds.

## Not covered

- Mismatch and trims other than 0. The offset testbench covers the slicer offsets with the named seeds.
- Doubled wire loads on the tree as it stands, whose run stops at the bench's clock driver (Results). The other corners were not run with the wire doubled.
- Only DAC eh is swept. The four DACs are one cell, and the other three are in place at the codes above.
- trip - ref is measured at 20 codes and interpolated in between. The DAC's output is measured at every code.

## Model

Bench model takes the model's dac_mv from this bench's DAC sweep. `benches/link.py` runs `dac_sweep_deck` from benches/threshold.py on its own cells and takes the mean of the two settings for each code, so both benches run the same sweep. Its settling run stays in link.py. The model's threshold is dac_mv plus slicer_offset_mv, which bench model measures through the shelf and the DACs at code 64 with four slicers kicking the input, at the calibration level (-3.4 mV at tt). This bench finds trip - ref of about -3 mV at the slow corners. Offset calibration trims a constant part of it in the lane.

With dac_mv from this sweep, bench model at tt gives the same figures, to the digits printed, as with its former sweep of operating points: eye_height_mv 73.779, eye_height_in_step_mv 85.403, eye_height_dfe_off_mv 52.497, launch_skew_tolerance_ps 11.22, threshold_headroom_mv 121.76 and training_time_us 5.568 (model figures, `signoff sim signoff/babrx.toml model --corner tt`). dac_mv differs by 0.001 mV at most, and the model bench's DAC part takes 34 CPU seconds against 30.
