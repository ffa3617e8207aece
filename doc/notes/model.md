# Model design notes

Failures met while building the lane model and its statistical eye, in the order they were met.

- **Jitter offsets lumped at their cell centres** (test eye_jitter_on_a_slope, 0.5 sigma cells). The lower contour of the ones on a 3 mV/ps slope was 0.094 mV below the closed form, and 0.33 mV below with one-sigma cells. A cell lumped at its centre adds step^2/12 to the variance of the jitter, so the model saw more jitter than 0.6 ps rms. The offsets are now scaled until their variance is exactly the jitter's, and the error is 0.004 mV.
- **Bathtub floor** (babrx-model eye --bathtub on the synthetic parameters). The middle of the bathtub came out as exact zeros. The noise kernel was cut at 10 sigma, so a threshold more than 20 mV from every level had no tail at all. The kernel now reaches 14 sigma, and rates below 1e-40, which it cannot resolve, are written as 1e-40.
- **CPU time of the eye** (babrx-model eye, 16 lanes, synthetic parameters). The first version took 11.2 CPU seconds. Adding a bit to a distribution zero-filled a scratch array and then added both halves, which took 81 % of the time. It now writes each output bin once, and the coarse aggressor-phase grid is shared by the DFE-on and DFE-off searches. The run takes 5 to 7 seconds with the same figures.
- **Isolated-bit pulses against unequal edges** (bench model, tt and ss_hot, third design review). The model summed the pulse of each one alone, but the transistor transmitter's rising and falling edges differ, so an isolated bit is narrower than a UI. Over a UI the all-ones sum ran 171.7 to 191.9 mV above base against a step of 199.7 mV (3.9 to 14 % low), a one inside a run of ones sat 5.5 mV low at the sampling instant, and the eh and oh eye centres, which set the trained thresholds, moved by about 2.4 mV. The model now takes a rising and a falling step of each half through the channel and adds one of them at every change of the bits, and the eye carries its victim sum over pairs of adjacent bits. The edges end within 0.6 % of the static levels at tt and ss_hot, and the eye went from 73.7 to 75.1 mV at tt and from 57.6 to 60.6 mV at ss_hot.
- **Linear test edges that never settle** (model tests on the new edges, eye_jitter_on_a_slope and module_launch_skew_tolerance). A rise made as the sum of a run of narrow pulses is periodic and never settles, and the record's held end then disagreed with it by up to 25 mV for the oldest edges in the window. The eye on a 3 mV/ps slope came out 0.24 mV off and the launch skew tolerance 2.8 ps short. Those tests now use an AC-coupled edge whose rise dies out and whose fall is its negative, and the cursor tests keep rises built from pulses that end in a flat run.
- **Synthetic rise that never settled** (babrx-model eye on synthetic.txt, against the former pulse model on the same file). The first synthetic rise was the sum of the pulses of a run of ones, and the monotone cubic between cursors made that sum ripple by 12 mV over each UI, so the record's held end did not match the rise's level at the oldest edges. Lane 8's eye came out 2.8 mV below the pulse model's. The rise is now the running sum of the cursors joined by a monotone cubic, which settles exactly, and the two models agree to 0.03 mV of eye and 0.01 mV of level.
- **Test slips, fixed in the tests.** The launch skew test first used 4 sigma z for the noise of both eye edges instead of 2 sigma z. The late-launch test first used a main cursor falling at 1 mV/ps, whose tail reached the next bit and made an h1 of 40 mV. The worst-half test first moved the odd edge twice instead of moving the even edge.
- **Slicer figures from the wrong setup** (bench model and bench offset at tt). The model took its slicer offset, trim step and trim range from bench slicer, whose 50 ohm source and 2.4 kohm reference see little of the kickback that the shelf's output and a DAC's 21 kohm output take in the lane. Its offset was -0.47 mV where the slicer in the lane calibrates at -3.4 mV, so the model trained lane 0's trims to 7, 3, 4 and -10 steps down against 5, 1, 2 and -10 from offset_cal on transistors, and the transistor lane ran with three of its trims two steps (about 4.5 mV) from where offset_cal puts them. Bench model now measures the offset and the trim moves in lane 0's own front end at the calibration level, as the turn of offset_cal's vote (Lane model, Slicer figures). The trims then agree within one step at tt and ss_hot. The steps left come from the model's input noise in the calibration votes at tt and from the shape of its trim at ss_hot (below).
- **Slicer figures clocked at the first guess** (`benches/offset.py model`, read again after the model's figures and the bench's 35 ps reset phase came together). The model mode built its deck with the bench's first guess of the clock source's low time and never ran the clock calibration that bench offset runs, nor its check of the longest reset phase, so the slicers were clocked at whatever reset phase that guess gave at the corner (within about 0.5 ps of 35 ps, by the calibrated source times of bench offset). It now calibrates the clock first, holds every run's reset phase to 35.5 ps, and prints phi_high_ps and source_low_ps.

## Faults planted on a copy

Each of these was applied to a scratch copy of `model/src`, never to the project, and made at least one test fail:

- noise sigma doubled in the eye
- jitter offsets doubled in the eye
- h1 subtracted instead of added for a previous one
- demux halves swapped in the word
- select driven by its own half's last decision
- launch skew applied as an early launch
- odd pulse placed one UI late
- rising and falling steps swapped
- odd step timed from its own bit rather than the even bit before it
- settled level of the oldest bits left out
- held bits of the eye's chain weighted 1/2
- bit and previous bit swapped in the eye's conditional distributions
- later bits left out of the eye's chain
- trim sign reversed
- DAC time constant doubled
- skew code applied with the wrong sign
- worst-of ties given to the later value
- a slicer deciding 1 below its trip point
- lane noise doubled
- launch skew tolerance searched at twice the skew
- **Trims one or two codes beyond the transistors'** (fifth design review, clean sign-off run of commit c8497aa). Lane 0's trims trained on the model were one code or more beyond offset_cal's on transistors in 14 of 20 cases. The model's slicer figures came from the row's 35 ps reset phase while the lane runs at 42.5 to 48.4 ps, and its trim was a straight line from the first step to the full range. The model mode is now clocked at the lane's phases from the same bench's clock run and measures the trim at six magnitudes in each direction, and row model_trims holds the result at every corner (Lane model, Trims against the transistor calibration). This also closes the open point on the straight trim line, which cost 12 runs of 14 periods a corner (about 85 CPU seconds), not the 100 a set of four codes that were estimated.
- **Operating point of the model mode at ss_cold** (`signoff sim signoff/babrx.toml model --corner ss_cold`). The open point of a failed operating point came back in trim_middle_6.sp, with every stepping failing at the clock gates' MOS capacitors. Such a run is now repeated with 1e15 ohm from every node to ground (Offset testbench design notes).
- **Lane 5 no longer beyond its trim** (logic testbench on the parameter file regenerated at tt). The stated +90 mV on lane 5's eh, whose own seed is -24 mV, came within the 64.3 mV down range once the model's offset came from the lane's reset phase (-3.3 mV in place of -1.0 mV), as the open point on that lane had warned. lane5_offset, lane5_continue and restart_in_cal failed 6 checks: eh ended at code 62 and the lane in DONE. The logic was right and the case no longer reached its premise, so the stated offset of every case beyond the trim range is now 120 mV (beyond_trim_mv in tb/logic_bench.cpp), 94 mV down with lane 5's seed against the widest range of 70.9 mV (ss_hot), and the logic testbench fails 0 of its checks.
- **A one-code bias of lane 0's trims met model_trims** (sixth design review). Row model_trims allows one code of difference on each slicer against offset_cal's truncated code. At tt, ff_hot and ff_cold every difference was 0 and every needed code lay a little above a whole code (eh needs 5.28 at tt and trains 5), so a model that trained every trim one code high would have read 1 on each slicer and met the row. Row model_trim_bias now holds the mean excess of the trained codes over the needed ones, with the sign of the needed code, within -1 to 0 codes (Lane model, Trims against the transistor calibration). It was tried on two copies of commit fc2bc88 with a deliberate bias in the lane model, which moves each trip point by the trim of one magnitude less (tests/faults/model_trims_one_code_high.patch) or one more (tests/faults/model_trims_one_code_low.patch) than the code given. Each copy was built with `make -j2 all` and run once with bench model at tt, one run at a time. The product passes the row and both copies miss it, while model_trims reads 1 and is met on both.

| Tree | Run folder (`signoff sim signoff/babrx.toml model --corner C --out DIR`) | Trained | Needed | trim_difference_steps | trim_bias_steps | CPU (s) |
|---|---|---|---|---|---|---|
| f1e2f48, tt | /work/runs/trims-product-tt | 5, 1, 2, -9 | 5.28, 1.72, 2.79, -9.47 | 0 | -0.566, met | 408.8 |
| fc2bc88 biased one code high, tt | /work/runs/trims-high-tt | 6, 2, 3, -10 | 5.34, 1.78, 2.71, -9.53 | 1 | +0.408, missed | 493.7 |
| fc2bc88 biased one code low, tt | /work/runs/trims-low-tt | 4, 0, 1, -8 | 5.28, 1.74, 2.73, -9.42 | 1 | -1.542, missed | 438.2 |
| fc2bc88, ss_cold | /work/runs/trims-product-ss_cold | 6, 2, 2, -8 | 5.85, 2.24, 3.36, -8.91 | 1 | -0.594, met | 423.9 |

Codes are eh, el, oh and ol as in bench offset, and CPU is the bench's own cpu_seconds. The needed codes of the biased copies move by up to 0.08 of a code, because their residual is read at other codes of the interpolated trim curve.

## Open points

- The synthetic rise settles at the sum of its cursors, so the synthetic file's settled errors are 0. A parameter file from a testbench gives about -1 mV, mostly the channel's tail past the 6 ns record.
- The statistical eye was not compared with a long noisy run of the bit-by-bit lane, because 1e-15 is out of reach of a simulation. Both use the same slicer input, and the replay tests tie that input to closed forms.
