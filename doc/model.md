# Lane model

The lane model predicts one lane of babrx from parameters that block simulations measure at a corner. It has two parts that share one description of the slicer input. The bit-by-bit lane produces the demux words that the logic sees, with noise, jitter, slicer offsets, trims and threshold codes, and the logic testbench closes its loops around it. The statistical eye gives the eye height of the 16 lanes at 1e-15 and picks the delay and skew codes. Both are plain C++17 under `model/`, and the command is `babrx-model`.

Every time is in ps and every voltage in mV. Time 0 is the 50 % point of the far-end clock source's first rising edge, and the source of victim bit n changes at (n - 1) UI.

## Slicer input

The victim adds a step response for every change of its bits, and every aggressor bit adds its own response. The transistor transmitter's rising and falling edges differ, so a victim edge takes the rising step (0 to 1) or the falling step (1 to 0) of its half.

    v(t) = base + settled b(first - 1) + sum over n >= first of e(n, t - s)
               + sum over m of [a0(m) f0(t - phi - m UI) + a2(m) f2(t - phi - m UI)]

    e(n, t) = rise_h(t - t(n))    when b(n - 1) = 0 and b(n) = 1
    e(n, t) = fall_h(t - t(n))    when b(n - 1) = 1 and b(n) = 0
    e(n, t) = 0                   otherwise

    t(n) = n UI for even n, (n - 1) UI for odd n,   settled = high_mv - base_mv

Here h is the half of bit n (rise_even and fall_even for even n), s is the lane's launch skew (its data arrives s later) and phi is the common phase of the two aggressors, whose bit m has its source edge at phi + m UI. A step holds its last sample after its record, and is zero before it. The edges of bits before `first` are more than a record old at t, so their sum is the settled level of bit first - 1. The aggressor responses are zero outside their records.

This is exact only if each record ends on the static deck's levels, a rise at high_mv - base_mv and a rise followed by a fall at 0. `settled_ones_error_mv` and `settled_zeros_error_mv` give the largest miss over both halves and every pairing of halves, and bench `model` checks the same with `babrx-meas edge-sum` over runs of ones and zeros (doc/lane.md).

An isolated one at bit n gives the pulse rise(n) + fall(n + 1). It names the bit that a sample decides and the figures `main_cursor_mv` and `h1_mv`, and it enters nothing else.

## Sampling instants

Lane L samples with its even slicers at

    k PERIOD + clock_even_ps[delay] + lane_skew_ps[L] + aperture_ps

and with its odd slicers at

    k PERIOD + clock_odd_ps[delay] + skew_ps[skew] + lane_skew_ps[L] + aperture_ps + duty_per_mv_ps x clock_offset_mv

where clock_offset_mv is the clock receiver's named seed (0 for a lane set up with clock_mismatch off). A sample decides the bit whose own pulse is largest at its instant, and the bit moves on by 2 with every period of its half. The two halves must decide bits of opposite parity, otherwise the unrolled DFE has no loop. The eye scan skips code pairs that break this and the eye refuses them. Note that with the delay line anywhere in its range the even slicers may take the bits that the transmitter muxes from its odd source. The model follows the samples, so the labels do not change its results.

## Slicers, select and demux

Slicer j (eh, el, oh, ol) decides 1 when

    v - ref_j(t) > slicer_offset_mv + offset_j + trim(code_j)

- offset_j is the named seed's offset of that input pair plus any stated extra offset.
- trim(code) is 0 at magnitude 0. At the magnitudes listed in trim_codes it is the measured move, trim_up_mv with sign 0 and minus trim_down_mv with sign 1, and between them, and between 0 and the first listed code, it is interpolated linearly in the magnitude. A trim change acts at once.
- ref_j is dac_mv of its code. After a code change it moves from its value at that moment toward the new code's value with the time constant dac_tau_ns. A code takes effect at the start of the word in which the logic sets it. dac_mv is the DAC output that the threshold testbench sweeps (doc/threshold.md), so the slicer's own trip point less ref enters the model once, as slicer_offset_mv.
- Each half's output is its h slicer's decision when the other half's last output was 1, and its l slicer's otherwise. A forced half takes the slicer named by its value.
- With cal asserted the input is cal_level_mv plus noise, with no ISI and no crosstalk.
- Each sampling instant gets Gaussian jitter of 0.6 ps rms and each input 2 mV rms of noise, shared by the two slicers of a half. Both come from SplitMix64 with Box-Muller, seeded from the lane setup, so a run repeats exactly on any platform.

A word holds eight decisions in time order, the first from the even half, or from the odd half with odd_first set. data[7:4] is qe3 .. qe0 and data[3:0] is qo3 .. qo0, with q0 the earliest of its half. A word is 8 UI (0.5 ns) of link time.

| Pattern | Polynomial | Start |
|---|---|---|
| victim PRBS7 | x^7 + x^6 + 1 | seven ones, then the recurrence (the sequence of babrx-meas) |
| victim PRBS31 | x^31 + x^28 + 1 | 31 ones, then the recurrence |
| aggressor 0, PRBS9 | x^9 + x^5 + 1 | the recurrence from a register of ones, as the lane testbench drives it |
| aggressor 2, PRBS11 | x^11 + x^9 + 1 | the same |

The bit-by-bit lane starts its patterns far enough ahead of time 0 that the first word already sees a full history of ISI and crosstalk.

## Parameters

The parameter file is plain text, one `key = value ...` line a parameter, with `#` comment lines. The reader refuses a missing, unknown or repeated key, a wrong count of values, a value that is not a finite number, a UI other than 62.5 ps, edge records of unequal length, a rise that does not end above 0 or a fall that does not end below 0, and skew_ps[8] or lane_skew_ps[0] other than 0. The command then exits with code 2 and one message.

| Key | Meaning | Block simulation that gives it |
|---|---|---|
| corner, vdd_v | corner name and supply | the corner |
| ui_ps, step_ps | UI and the sample step of every response | |
| base_mv, high_mv | slicer input after long runs of zeros and of ones | data path: transmitter, trace, pads, rx_input and rx_shelf loaded by four slicers |
| edge_start_ps, rise_even_mv, rise_odd_mv | slicer input less base for a run of ones that starts at even bit 0 and at odd bit 1, both timed from bit 0 | data path, against a quiet copy |
| fall_even_mv, fall_odd_mv | slicer input change where such a run ends on an even bit 0 and an odd bit 1, timed the same way | the same runs |
| fext_start_ps, fext0_mv, fext2_mv | slicer input change for one aggressor bit, against its source edge | data path with one aggressor driven |
| vref_mid_mv, vref_hi_mv | ladder outputs | vref_ladder |
| cal_level_mv | slicer input with cal asserted | rx_input and rx_shelf in calibration |
| dac_mv | settled output of every threshold code | the threshold testbench's DAC sweep (`dac_sweep_deck` in benches/threshold.py), run by bench model on its own cells: DAC eh on the ladder with the other three DACs connected, mean of its two settings of the other codes |
| dac_tau_ns | settling time constant of a code change | threshold_dac step |
| slicer_offset_mv | trip point less ref at trim 0, without mismatch, as offset_cal meets it, mean of the four slicers | lane 0's front end in calibration (Slicer figures, below) |
| trim_codes, trim_up_mv, trim_down_mv | trim magnitudes 1, 2, 4, 8, 16 and 31, and the trip point's move up (sign 0) and down (sign 1) at each, positive and increasing | lane 0's front end in calibration |
| aperture_ps, clk_to_q_ps | sampling instant after the falling clock edge, clock to SR latch output | slicer with sr_latch (bench slicer's deck at the lane's phases) |
| clock_even_ps, clock_odd_ps | falling edges of lane 0's sample clocks at its slicers, modulo the period, per delay code at skew code 8 | clock path: clock_receiver, delay_line, clock_spine with the lane loads |
| skew_ps | move of the odd edge per skew code | clock path |
| lane_skew_ps | each lane's even edge less lane 0's | clock_spine |
| duty_error_ps, duty_per_mv_ps | duty error, and the odd edge's move per mV of clock-receiver offset | clock_receiver |

## Slicer figures

The slicer's offset and trim are measured where the logic calibrates them, at the lane's own clock phases. Bench model runs `benches/offset.py model`, which uses the offset testbench's deck of lane 0 (Offset testbench, Circuit): the pad on a 50 ohm line held low, `rx_input` with cal high, `rx_shelf`, the ladder, the four DACs at code 64 and the four slicers with their SR latches and selects, clocked through a copy of the lane buffer. No named seed is applied.

The clock run of the same bench gives the high phase of lane 0's phi_even and phi_odd at its slicers over its last three periods (lane_phase_even_ps, lane_phase_odd_ps), 42.5 to 48.4 ps over the corners. The model mode sets each half's clock source by secant steps on runs of three periods until that half's phi is high for its lane phase within 0.2 ps, and every high phase of every later run must lie within 0.5 ps of it. The slicer rows (bench slicer, offset and threshold) stay at the 35 ps that row reset_phase allows, because the shortest reset phase is their worst case. The offset and the trim are figures of the lane, so they are taken where the lane runs. At ss_hot, a reset phase of 42.5 ps in place of 35 ps moved the offset from -1.04 to -2.04 mV and the full range from 65.1 to 70.5 mV.

Each figure is a turn of offset_cal's vote. A run starts from the operating point, lets the kickback residue settle for 6 periods and takes 8 decisions of every slicer. The vote is high on more than half of them, and a tie is low, as in offset_cal. The named offset of every slicer (its delvtrand split over the input pair, as the lane testbench sets it) is then moved by bisection until the vote turns. A threshold shift of the input pair acts like an input step, so the turn is read in mV at the slicer input. All four slicers are bisected in each run.

| Run | Trims (eh, el, oh, ol) | Window of the named offset beyond the turn at trim 0 | Runs | Gives |
|---|---|---|---|---|
| turn | 0, 0, 0, 0 | -4 to 12 mV (absolute) | 8 | turn at trim 0 (0.0625 mV) |
| trim_low | +1, -3, -1, +3 | -1 to 5 mV at 1, 1 to 11 mV at 3 | 7 | moves at magnitudes 1 and 3 (0.047 and 0.078 mV) |
| trim_four | +4, -7, -4, +7 | 2 to 14 mV at 4, 5 to 25 mV at 7 | 7 | moves at 4 and 7 (0.094 and 0.16 mV) |
| trim_eight | +8, -15, -8, +15 | 8 to 32 mV at 8, 15 to 50 mV at 15 | 7 | moves at 8 and 15 (0.19 and 0.27 mV) |
| trim_large | +16, -31, -16, +31 | 20 to 58 mV at 16, 35 to 95 mV at 31 | 7 | moves at 16 and 31 (0.30 and 0.47 mV) |
| any | 0, 0, 0, 0 | -0.25 to 7.75 mV | 6 | named offset above which no decision is high (0.125 mV) |

- A slicer whose vote goes one way over its whole window is searched again in the next window of the same width beyond it, up to three times, and the others are held near their turns in those runs. No run of the product has needed it. With the shelf's bypass capacitor a decade low (the planted fault of row eye_height) the turn at trim 0 at ss_cold lay at 12.9 mV, beyond the first window.
- slicer_offset_mv is the calibration level at rest (in - ref of each slicer at the operating point with cal high) less the turn at trim 0, averaged over the four slicers. The model compares cal_level_mv less dac_mv[64] with it, so its calibration turns where the transistor slicer's does.
- A move is the turn at the code less the turn of the same slicer at trim 0. Each magnitude is run down (a positive code in the bench, sign 1 in the model) on one half and up on the other, so each direction takes four magnitudes from either half. The trim curve is the move at 1, 3, 4, 7, 8, 15, 16 and 31 in each direction (trim_down_C_mv, trim_up_C_mv), and the model interpolates linearly between these codes. The codes on both sides of each carry are measured because the trim's weights are not binary. The bottom-plate wire of each trim capacitor (Cw_bottom in the slicer) sits in series with the capacitor while its switch is open, and it takes a larger share of the small capacitors, so the step from 15 to 16 ranges from a third of the first step to twice it at 1x over the corners, and is three to five times the first step with the wire doubled (Slicer figures with doubled wire, below). A line from 8 to 16 then put code 12 a code or more off with doubled wire. Codes 17 to 30 are read on the line from 16 to 31, which crosses the carry from 23 to 24 and can be about a code off there, where no named lane trains.
- The hysteresis is the width between the turn and the named offset above which no decision is high. Within it the decisions alternate, so offset_cal counts a tie and votes low. It is printed (hysteresis_S_mv and the largest, hysteresis_mv) and does not enter the model, because the turn already holds it and it is half a trim step or less.
- One offset serves all four slicers. Without seeds the four turns came out within 0.13 mV of each other on the 0.0625 mV grid (the two of a half equal), because the slicers, their loads and their references are alike and only the clock half differs.

The aperture and clock to q stay with bench slicer's deck (a 50 ohm source and a 2.4 kohm reference), because the clock edge and the SR latch's load set them, not the source that drives the slicer's inputs. Bench model runs that deck with its clock low for the period less the mean of the two halves' lane phases (SLICER_LOW_PS), and bench slicer's own rows keep the 35 ps reset phase. Against the 35 ps phase the aperture moved by 0.01 to 0.28 ps and the clock to q by 0.02 to 0.11 ps over the corners (`signoff sim signoff/babrx.toml slicer --corner C` with SLICER_LOW_PS set, schematic).

The model mode takes 42 runs of 14 periods after the clock calibration (at most four runs of three periods) and the operating points at rest, 45 or 46 ngspice runs in all. The figures below are from bench model on the code of commit 9bbb9b0 (`signoff sim signoff/babrx.toml model --corner C`, one run a corner on a machine shared with other work): the slicer figures are the schematic's, the trims the logic's on the model.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| lane_phase_even_ps, lane_phase_odd_ps (phi_high in the runs) | 46.41, 46.31 (46.35, 46.24) | 42.63, 42.54 (42.69, 42.60) | 42.89, 42.81 (42.91, 42.84) | 48.43, 48.27 (48.38, 48.18) | 47.92, 47.77 (47.95, 47.73) |
| slicer_offset_mv | -3.21 | -2.13 | -2.13 | -4.91 | -4.39 |
| trim_down_C_mv at 1, 3, 4, 7, 8, 15, 16, 31 | 2.40, 6.98, 9.08, 15.86, 18.03, 32.91, 35.59, 64.30 | 2.77, 7.91, 10.11, 17.73, 20.47, 36.74, 40.63, 70.39 | 2.44, 7.05, 8.89, 15.70, 18.22, 32.64, 36.18, 63.36 | 2.31, 6.90, 9.08, 16.02, 17.09, 32.36, 33.80, 62.89 | 1.98, 6.20, 7.86, 14.30, 15.03, 29.36, 29.95, 57.73 |
| trim_up_C_mv at 1, 3, 4, 7, 8, 15, 16, 31 | 2.44, 6.90, 9.17, 15.70, 18.22, 32.64, 35.88, 63.36 | 2.87, 7.91, 10.11, 17.73, 20.66, 36.74, 40.63, 70.39 | 2.35, 6.90, 8.80, 15.55, 18.03, 32.36, 35.88, 62.89 | 2.31, 6.59, 9.27, 15.39, 17.66, 31.27, 34.70, 60.55 | 2.12, 5.80, 8.23, 13.36, 15.78, 27.44, 31.43, 53.52 |
| hysteresis_mv (printed) | 0.56 | 0.31 | 0.31 | 0.94 | 0.69 |
| offset.py model, CPU seconds | 323 | 270 | 311 | 289 | 306 |
| bench model, CPU seconds | 493 | 424 | 480 | 457 | 558 |

The move at 16 is about 15 times the first step and the move at 31 25 to 29 times. The steps from 7 to 8 and from 15 to 16 lie between 0.6 and 3.9 mV at 1x, against first steps of 2.0 to 2.9 mV. Against the CI run of commit e0ac0d6, whose model mode measured codes 1, 2, 4, 8, 16 and 31 on coarser grids, the codes measured in both agree within 0.5 mV at tt and at the slow corners. At the fast corners code 8 is now measured on the other half in each direction, and the two directions traded places: down 8 moved from 15.78 to 15.03 mV and up 8 from 14.84 to 15.78 mV at ff_cold, 0.57 mV each at ff_hot. There the decisions alternate over 0.7 to 0.9 mV (hysteresis_mv), and where an 8-decision vote turns within that band depends on where the alternation falls, so a move is known to about half the band however fine the grid. trim_down_1_mv at ff_cold reads 1.98 mV against 2.16 mV. At 35 ps the same bench gave slicer_offset_mv of -1.03 (tt), -1.04 (ss_hot), -0.98 (ss_cold), -1.60 (ff_hot) and -1.64 mV (ff_cold), so the longer reset phase of the lane adds 1.1 to 3.3 mV of offset that calibration trims, and the model sees it.

### Trims against the transistor calibration

Row model_trims (figure trim_difference_steps, at most 1, every corner) holds the trims that the logic finds on the model for lane 0 against the codes that lane 0's transistor slicers need. After the training, bench model sets lane 0's trained trims on the transistor slicers of the same deck, with lane 0's named seeds and at the lane's phases, and bisects each slicer's named offset about its seed until the vote turns (`offset.py residual`, 7 runs of 14 periods after its clock calibration, 69 to 95 CPU seconds a corner in the CI run). The seed less that turn is the residual that the trained trims leave (trim_residual_S_mv). Through the same bench's trim curve it gives the code at which the vote would turn exactly at the seed (trim_needed_S, not rounded). offset_cal keeps the last magnitude that leaves its first vote unchanged, so on these slicers its search would end on that code truncated toward zero (trim_transistor_S). trim_difference_S is the trained code less that code, and trim_difference_steps the largest magnitude of the four. Codes are written as in bench offset, a positive code moving the trip point down.

Row model_trims cannot see a bias of the whole lane. Where every needed code lies a little above a whole code, as at tt, ff_hot and ff_cold, a model that trains every trim one code high reads a difference of 1 on each slicer and meets it. Row model_trim_bias (figure trim_bias_steps, -1 to 0, every corner) holds that bias. For each slicer, trim_excess_S is the trained code less trim_needed_S, taken with the sign of the needed code, so it is positive where training went beyond the needed code in magnitude. trim_bias_steps is the mean of the four excesses, in codes.

A model that agrees with the transistors trains each trim on the needed code truncated toward zero, as offset_cal does on transistors, which puts every excess, and so the mean, between -1 and 0. The window is exactly one code wide, so a bias of every trim by one code moves the mean by one code and out of the window from any point inside it. Needed codes whose fractions fall anywhere put the mean near -0.5, half a code from either bound.

We hold the mean and not each excess because the model's votes carry noise and the product's excesses already spread over more than one code (-1.36 for oh to +0.15 for eh, both at ss_cold, in the table below). A window on each excess would have to lie between -1.54 and -1.36 on its low side, the least excess of the product at ss_cold and of a lane trained one code low at ff_cold, which leaves 0.09 of a code either way. In the mean, one slicer trained a code off moves the figure by 0.25, which the product meets at every corner, while two slicers off in the same direction can fail it at ff_hot. Row model_trims stays beside it with its bound of 1 code and still fails a single slicer two codes off.

The residual costs one search of 7 runs after the training. offset_cal's own search on the transistor slicers would cost 6 runs of 70 periods, about four times as much, and the residual also gives what the trained trims leave in mV. The code at which the vote would turn is read between measured codes on the interpolated curve, so a residual within about 0.2 mV of a turn can be read one code off.

| Corner | Trained on the model | Needed by the transistor slicers | Difference | Residual (mV) | Mean excess |
|---|---|---|---|---|---|
| tt | 5, 1, 2, -9 | 5.28, 1.71, 2.77, -9.51 | 0, 0, 0, 0 | 0.63, 1.62, 1.76, -1.05 | -0.57 |
| ss_hot | 5, 2, 2, -7 | 5.36, 2.19, 3.08, -7.65 | 0, 0, -1, 0 | 0.91, 0.49, 2.74, -1.90 | -0.57 |
| ss_cold | 6, 2, 2, -8 | 5.84, 2.21, 3.24, -9.00 | 1, 0, -1, 0 | -0.35, 0.49, 2.74, -2.04 | -0.57 |
| ff_hot | 4, 1, 2, -10 | 5.00, 1.46, 2.52, -10.11 | -1, 0, 0, 0 | 2.32, 1.05, 1.20, -0.21 | -0.52 |
| ff_cold | 5, 1, 2, -11 | 5.49, 1.43, 2.50, -11.55 | 0, 0, 0, 0 | 1.05, 0.91, 1.05, -0.91 | -0.49 |

Runs: the bench model runs of the table above. Every corner meets the row. In the cases one code apart (oh at both slow corners, eh at ss_cold and at ff_hot) the needed code lies within 0.4 of a code of the turn that the model's training crossed, and the model's votes carry 2 mV rms of input noise, about 0.8 of a code, which the transistor deck does not. At ff_hot eh needs 5.00 codes, on the turn itself, and the model trained 4, where the CI run of commit e0ac0d6 trained 5 against 5.03. Those runs came before trim_bias_steps, so the last column is the mean of the trained codes less the needed ones as the table gives them, signed toward the needed code's direction. It lies at least 0.49 of a code inside either bound.

Bench model on commits f1e2f48 (tt) and fc2bc88 (ss_cold), whose benches and model are the same, printed trim_bias_steps = -0.566 at tt and -0.594 at ss_cold, with the same trained and needed codes as the table (`signoff sim signoff/babrx.toml model --corner C`, model and schematic). The same run at tt on copies of fc2bc88 with a deliberate one-code bias in the lane model's trim (tests/faults/model_trims_one_code_high.patch and model_trims_one_code_low.patch) trained every trim of lane 0 one code high (6, 2, 3, -10), or one code low (4, 0, 1, -8), and gave +0.408 and -1.542. Both miss model_trim_bias, while model_trims reads 1 and is met (Model design notes). These two patches are not faults of the sign-off, because bench model is too long to rerun at every corner.

### Slicer figures with doubled wire

The trim's steps move with the wire more than any other slicer figure. The bottom-plate wire of each trim capacitor (0.15 fF x wire_scale) is in series with the capacitor while its switch is open, so doubling it takes more weight off the LSB (0.148 fF) than off the MSB (1.28 fF). In scratch runs of the model mode's vote search at ff_cold with doubled wire and the lane's phases, setting that wire alone back to 1x brought the first step from 1.36 and 1.37 mV back to 2.24 and 2.15 mV. Bench model with `--at wire_scale=2` on the code of commit 9bbb9b0 gave:

| Figure | ss_hot, 2x | ff_cold, 2x |
|---|---|---|
| lane_phase_even_ps, lane_phase_odd_ps | 36.34, 36.24 | 47.28, 47.14 |
| slicer_offset_mv | -1.75 | -4.64 |
| trim_down_C_mv at 1, 3, 4, 7, 8, 15, 16, 31 | 1.65, 4.48, 5.98, 10.08, 14.84, 23.89, 31.43, 49.30 | 1.37, 4.16, 6.27, 10.23, 13.16, 22.52, 27.87, 46.95 |
| trim_up_C_mv at 1, 3, 4, 7, 8, 15, 16, 31 | 1.41, 4.40, 5.89, 10.23, 14.66, 23.89, 31.43, 49.77 | 1.32, 4.16, 6.17, 10.39, 12.97, 22.79, 27.27, 47.89 |
| trained on the model, needed by the transistor slicers | 7, 4, 5, -10; 7.81, 3.95, 5.67, -11.33 | 7, 2, 2, -14; 7.07, 1.85, 3.37, -15.02 |
| trim_difference_steps (model_trims, at most 1) | 1 | 1 |

The steps from 15 to 16 are 7.5 mV at ss_hot and 4.5 to 5.4 mV at ff_cold, three to five times the first. Before the model mode measured the codes on both sides of each carry, the same command at ff_cold read trim_down_1_mv and trim_up_1_mv 1.22 mV and trained ol at -12 where the transistor slicer needed -14.30, so model_trims read 2 codes. Its line from 8 to 16 put code 12 at 20.3 mV up where a vote turn on a 0.1 mV grid found 19.1 mV.

Before this change the model's slicer figures came from a 35 ps reset phase and its trim was a straight line from the first step to the full range. A clean sign-off run of commit c8497aa then trained lane 0 one or more codes beyond offset_cal's on transistors (bench offset, 35 ps) in 14 of 20 cases and never short of them, eh at ff_hot by two (7, 3, 4, -8 against 5, 2, 3, -8). Both changes move the trims toward the transistors'. At tt the offset moved by 2.25 mV, about one code, and at code 5 the measured curve moves the trip point by 11.3 mV where the straight line gave 10.0 mV, about half a code.

## Statistical eye

For one half at instant t the model works out the eye of the bit that the sample decides.

- Every victim bit other than the decided one and the previous one, and every bit of both aggressors, is an independent bit that is 0 or 1 with equal probability. Sums are built as distributions on a 0.05 mV grid, one bit at a time, each edge or crosstalk response rounded to the grid.
- A victim edge depends on its bit and the one before, so the victim's sum is carried as two distributions, joint with the value of the last bit taken in. Bit n moves the mass of state a into state b shifted by e(n) for that pair, with weight 1/2. The chain starts at bit first - 1 with the settled levels 0 and high_mv - base_mv, holds the previous bit and the decided bit at each of their values, and runs on through the later bits whose edges reach back to t. This gives four distributions, one for each value of the bit and of the previous bit.
- Each aggressor bit is then added to all four.
- An edge is rounded to the grid whole, where a pulse was a small cursor, so the grid was checked again. On the tt parameter file at lane 0's instants, a 0.01 mV grid moves the eye by 0.08 mV or less.
- The jitter is 33 time offsets from -8 to +8 sigma, sigma/2 apart. Each offset carries the Gaussian mass of its cell, and the outer two carry the tails. The offsets are then scaled so that their variance is exactly (0.6 ps)^2. At each offset all responses are read again, and the four distributions are mixed with these weights.
- The 2 mV rms noise is convolved in when the tails are summed, and is cut at 14 sigma.
- For each previous bit, the lower contour of the ones and the upper contour of the zeros are the levels that they cross with probability 1e-15. The DFE-on eye height is the smaller of the two conditional openings, because each speculative slicer has its own threshold. For the DFE-off eye the previous bit is mixed in with equal weight and one threshold serves both.

The eye height does not depend on where the thresholds sit, so slicer offsets do not enter it. They enter the threshold headroom instead, below.

The figures are defined as follows.

- **Eye height** (`eye_height_mv`) is the smallest DFE-on eye over the lanes and halves, each lane at its own sampling instant and each half with both aggressors at the common phase that minimises its eye. That phase is searched on 8 points over one UI, then by golden section to 0.1 ps. `worst_aggressor_phase_ps` is the phase of the worst lane and half, and `eye_height_lane_L_mv` the smaller half of lane L.
- **Eye in step** (`eye_height_in_step_mv`) is the same with phi = 0, so the aggressors' edges coincide with the victim's.
- **DFE-off eye** (`eye_height_dfe_off_mv`) is the smallest DFE-off eye, each half at its own worst phase.
- **Launch skew tolerance** (`launch_skew_tolerance_ps`) is the largest S for which any one lane, launched anywhere from S early to S late with the codes held, leaves every lane at 40 mV or more (`--limit-mv`). A launch s late shifts that lane's data by s, which is the same as sampling it s early. It is 0 when the eye is below the limit without skew.
- **Eye scan.** When no codes are given, the model tabulates the worst-phase DFE-on eye against the instant over one period, every 1 ps, on a coarser grid (0.1 mV, jitter offsets one sigma apart, 6 phase points). For every delay and skew code pair it reads the worst lane and half from the table, skips pairs whose halves decide bits of one parity, and keeps the pair with the largest worst eye. Ties keep the lower delay code, then the skew code nearest 8. Every printed figure is then computed at that pair with the full grid. The tolerance is found on the table at 0.25 ps and refined on the full eye to 0.02 ps.
- **Threshold headroom** (`threshold_headroom_mv`) is the least distance, over all slicers, between the DAC output range and the reference that puts the slicer's trip point in the middle of its conditional eye, after the trim code that leaves the least offset. `trim_residual_mv` is the largest offset that trim leaves. A negative headroom means a slicer cannot be centred.

`main_cursor_mv` and `h1_mv` are read at the worst lane's instant. `--contour FILE` writes the four 1e-15 contours of the worst lane and half over one UI either side of its instant, with the aggressors held at its worst phase. `--bathtub FILE` writes the error rate against sampling offset with the thresholds held at the middle of each conditional eye at the instant. Rates below 1e-40 are not resolved, because the noise is cut at 14 sigma, and are written as 1e-40. Both are wrdata-style tables whose first line names the columns.

## Sampling margin of a transistor run

`babrx-model lane` repeats a run of the transistor lane bit for bit: the same victim bits, aggressor patterns and phase, codes and lane, with no noise and no jitter. Victim bits outside the bit file and aggressor bits before m = 0 are 0. The lane testbench's victim file starts at bit 0 in this numbering, whose source changes at -1 UI, so it is passed without `--first-bit`.

For each decision of a sent bit n (all but the first bit of the file) the margin is v(t) less the DAC output of the slicer that sent bit n - 1 selects, with the sign of the sent bit (+ for 1, - for 0). `margin_mv` is the least margin over the decisions inside `--from-ps` to `--to-ps`. It leaves out the slicer's offset and trim, because a waveform does not show them, so it can be compared with the same figure from the transistor waveform, from which bench lane takes the slicers' own kick on the input, which calibration trims with the offset (Lane testbench and model parameters, Sampling margin and the slicers' kick). `margin_with_offset_mv` takes them off as well, and `errors` counts decisions that the offsets turn wrong. `margin_bit` and `margin_slicer` (0 to 3 for eh, el, oh, ol) say where the least lies.

`--decisions FILE` writes every decision of the file, inside the window or not, as a line of bit, slicer name and margin in mV. The lane testbench pairs these with the transistor waveform's decisions by bit (`babrx-meas agreement`), so that row model_agreement reads both sides at the same decisions: the model's margin where the transistor margin is least, and the transistor margin where the model's is least.

## Commands

| Command | Does |
|---|---|
| `babrx-model eye PARAMS [--lanes N] [--delay-code N --skew-code N] [--extra-offset LANE:SLICER:MV] [--no-mismatch] [--limit-mv MV] [--contour FILE] [--bathtub FILE]` | statistical eye and eye scan |
| `babrx-model lane PARAMS --bits FILE [--first-bit N] [--lane L] --delay-code N --skew-code N --threshold-codes EH,EL,OH,OL [--trim-codes ...] (--aggressor-phase PS \| --no-aggressors) [--launch-skew PS] [--from-ps T] [--to-ps T] [--decisions FILE]` | margin of a transistor run |
| `babrx-model mismatch` | offsets of the named seeds, `offset_mv_LANE_SLICER` and `clock_offset_mv` |

Figures are printed as `name = number`. Numbers on the command line carry no scale suffix. A failure prints one message on stderr, no figures, and exits with code 2.

The named seeds are "babrx-lane-0" to "babrx-lane-15" and "babrx-clock". Each name's 64-bit FNV-1a hash seeds SplitMix64, whose outputs become uniform numbers in (0, 1) from their top 53 bits, and Box-Muller turns each pair into two Gaussian values (the cosine one first) of 12 mV sigma. A lane takes four values in the order eh, el, oh, ol, and the clock receiver one.

## Library

`make model-lib` builds `build/lib/libbabrx-model.a`, and mk/model.mk gives the flags (`MODEL_INC`, `MODEL_LIB`). The archive holds the babrx-meas pieces that the model uses, so a testbench links nothing else.

| Call | Use |
|---|---|
| `read_params(path)` | the parameter file, throws `babrx::model::Error` |
| `lane_offsets_mv(lane)`, `clock_offset_mv()` | named seeds |
| `LaneModel(params, setup)`, `word(control)`, `time_ns()` | the bit-by-bit lane |
| `LaneModel::sent_word()` | sent bits of the last word in the data order, for checks |
| `StatisticalEye`, `ModuleModel` | the eye of one instant, and of 16 lanes with the scan |
| `replay_lane(params, setup)` | the margin of a transistor run |

## Results

Bench `model` of an earlier CI run, before the edge responses, the lane's phases and the trim curve, one run a corner: block simulations of the schematic at the corner, then the model. The eye figures are model estimates with 0.6 ps rms RJ and 2 mV rms noise, for 16 lanes with the named seeds. That run still summed isolated-bit pulses, and its pulse_sum_error_pct row gives how far they fell short of the step. The runs with the edge responses follow below the plot.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| eye_height_mv (row 40 at ss_hot and ss_cold) | 73.8 | 57.7 | 61.7 | 80.6 | 82.6 |
| eye_height_in_step_mv | 85.4 | 74.4 | 76.9 | 89.5 | 89.0 |
| eye_height_dfe_off_mv | 52.5 | 35.1 | 38.8 | 61.2 | 63.7 |
| launch_skew_tolerance_ps | 11.2 | 8.9 | 9.2 | 11.9 | 11.7 |
| delay_code, skew_code from the scan | 105, 9 | 96, 9 | 30, 8 | 105, 10 | 30, 10 |
| training_time_us, slower of the two runs (row 20) | 5.57 | 5.23 | 5.26 | 5.57 | 5.57 |
| pulse_sum_error_pct | -4.7 | -7.4 | -6.3 | -3.8 | -3.6 |
| CPU time of the bench (s) | 283 | 262 | 275 | 272 | 261 |

Every lane has the same eye at a corner, because the clock run loads every lane clock with an identical replica and gives the same spine skew for all 16. The plot below is the worst lane and half at ss_hot. Bench model's own eye scan writes the two tables into its run folder (`--contour eye_contour.txt --bathtub eye_bathtub.txt`), and `make datasheet` draws them from the sign-off run that doc/datasheet.md names (datasheet/make_plots.py), after checking that the contour opens at the sampling instant by the eye height in the bench's log.

![Eye contours and bathtub at ss_hot](plots/model_eye_ss_hot.png)

The pulse sums fell short of high_mv - base_mv by 4 to 7 %, because the transistor transmitter makes an isolated bit narrower than a UI (57.8 ps at tt). At tt a one inside a run of ones sat 5.5 mV low at the sampling instant. The edge responses replaced the pulses, with `signoff sim signoff/babrx.toml model --corner C` at tt and ss_hot:

| Figure | tt | ss_hot |
|---|---|---|
| eye_height_mv (row 40 at ss_hot) | 75.1 | 60.6 |
| eye_height_in_step_mv | 88.7 | 78.6 |
| eye_height_dfe_off_mv | 51.6 | 35.1 |
| launch_skew_tolerance_ps | 11.4 | 9.1 |
| delay_code, skew_code from the scan | 41, 8 | 58, 8 |
| training_time_us (row 20) | 5.78 | 5.64 |
| step_sum_high_error_pct, step_sum_low_error_pct | -0.62, -0.15 | -0.60, -0.16 |
| settled_ones_error_mv, settled_zeros_error_mv | -1.08, -0.17 | -1.00, -0.16 |
| edge_settle_pct, edge_end_pct | 0.011, 0.079 | 0.012, 0.083 |
| CPU time of the bench (s) | 197 | 222 |

The eye at tt was 73.7 mV and at ss_hot 57.6 mV with the pulses on the same cells. The edges now end within 0.6 % of the static levels, and what is left is mostly the channel's slow tail past the 6 ns record.

Bench model of the CI run that the README records (commit a52bb18), with the channel's transfer taken with the slicers evaluating, 160-bit transmitter runs with 10 ns records, 12 ns edge records, the slicer figures at the lane's phases and the trim curve on both sides of each carry, gives:

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| eye_height_mv (row 40 at ss_hot and ss_cold) | 73.25 | 59.52 | 62.36 | 77.84 | 79.54 |
| eye_height_in_step_mv | 86.40 | 77.14 | 77.89 | 87.64 | 86.44 |
| eye_height_dfe_off_mv | 49.23 | 34.55 | 36.05 | 55.81 | 57.15 |
| launch_skew_tolerance_ps | 10.95 | 8.38 | 8.47 | 11.38 | 11.61 |
| delay_code, skew_code from the scan | 42, 8 | 59, 8 | 0, 10 | 22, 9 | 55, 9 |
| training_time_us (row 20) | 5.58 | 5.41 | 5.54 | 5.51 | 5.51 |
| trim_difference_steps, trim_bias_steps | 0, -0.567 | 1, -0.570 | 1, -0.573 | 1, -0.523 | 0, -0.493 |

The eye is 1.9 to 2.8 mV smaller than in the CI run of commit e0ac0d6 (75.10, 60.64, 64.17, 80.31 and 82.70 mV), because the evaluating slicers take 2.5 % off the transfer above the shelf's zero and the longer transmitter records take the drive's tail out of every edge pair. At the same 128 decisions the model's eye now lies within 0.96 mV of the transistor lane's (row model_eye_error, Lane testbench and model parameters).

The synthetic parameters in `tests/cases/model/synthetic.txt`, made by `make_synthetic.py` beside it, serve the tests. They are mirror-image rising and falling edges whose isolated one has stated cursors (main cursor 175 mV, h1 32 mV, tail from h2 to h24 of about 46 mV), a 14.5 mV crosstalk lobe with no net area for each aggressor, a linear DAC and a linear delay line, and they come from no simulation. The rise is the running sum of the cursors joined by a monotone cubic, so it settles exactly at their sum, high_mv. On them `babrx-model eye` gives 66.8 mV in about 9 CPU seconds for 16 lanes. The isolated-bit pulses of these edges, given to the former pulse model, give 66.8 mV too, and slicer input levels within 0.01 mV.

## Tests

`make test-model` builds `build/bin/model-tests` and runs it on `tests/cases/model` (60 tests, about 9 CPU seconds). The eye is checked against closed forms on flat-topped pulses with known cursors (heights and centres of the conditional eyes, a swapped cursor sign, h1 alone against no ISI, jitter on a known slope, the launch skew tolerance of a known edge), on unequal rising and falling edges whose next bit reaches back by a different amount after a zero and after a one (the four conditional levels, and the centres of the same edges swapped), and on worst-of picks of lane, half and aggressor phase in both orders. The replay and the lane are checked on the same unequal edges, where thresholds that the right edges clear give errors with the edges swapped. The lane is checked for error-free decisions and PRBS7 order on the synthetic parameters, calibration votes against offset less trim, DAC settling, force and select. The trim curve is checked on a known table with unequal moves up and down, at measured codes, between them, below the first code and at both signs of magnitude 0. The parameter reader, the command line and the bit file must each fail on missing, garbled or out-of-range input, a trim table among them. Every slip planted on a copy of the sources in the design notes was caught.
