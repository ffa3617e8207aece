# Model design notes

Failures met while building the lane model and its statistical eye, in the order they were met.

- **Jitter offsets lumped at their cell centres** (test eye_jitter_on_a_slope, 0.5 sigma cells). The lower contour of the ones on a 3 mV/ps slope was 0.094 mV below the closed form, and 0.33 mV below with one-sigma cells. A cell lumped at its centre adds step^2/12 to the variance of the jitter, so the model saw more jitter than 0.6 ps rms. The offsets are now scaled until their variance is exactly the jitter's, and the error is 0.004 mV.
- **Bathtub floor** (babrx-model eye --bathtub on the synthetic parameters). The middle of the bathtub came out as exact zeros. The noise kernel was cut at 10 sigma, so a threshold more than 20 mV from every level had no tail at all. The kernel now reaches 14 sigma, and rates below 1e-40, which it cannot resolve, are written as 1e-40.
- **CPU time of the eye** (babrx-model eye, 16 lanes, synthetic parameters). The first version took 11.2 CPU seconds. Adding a bit to a distribution zero-filled a scratch array and then added both halves, which took 81 % of the time. It now writes each output bin once, and the coarse aggressor-phase grid is shared by the DFE-on and DFE-off searches. The run takes 5 to 7 seconds with the same figures.
- **Test slips, fixed in the tests.** The launch skew test first used 4 sigma z for the noise of both eye edges instead of 2 sigma z. The late-launch test first used a main cursor falling at 1 mV/ps, whose tail reached the next bit and made an h1 of 40 mV. The worst-half test first moved the odd edge twice instead of moving the even edge.
- **Slicer figures from the wrong setup** (bench model and bench offset at tt). The model took its slicer offset, trim step and trim range from bench slicer, whose 50 ohm source and 2.4 kohm reference see little of the kickback that the shelf's output and a DAC's 21 kohm output take in the lane. Its offset was -0.47 mV where the slicer in the lane calibrates at -3.4 mV, so the model trained lane 0's trims to 7, 3, 4 and -10 steps down against 5, 1, 2 and -10 from offset_cal on transistors, and the transistor lane ran with three of its trims two steps (about 4.5 mV) from where offset_cal puts them. Bench model now measures the offset and the trim moves in lane 0's own front end at the calibration level, as the turn of offset_cal's vote (Lane model, Slicer figures). The trims then agree within one step at tt and ss_hot. The steps left come from the model's input noise in the calibration votes at tt and from the shape of its trim at ss_hot (below).

## Faults planted on a copy

Each of these was applied to a scratch copy of `model/src`, never to the project, and made at least one test fail:

- noise sigma doubled in the eye
- jitter offsets doubled in the eye
- h1 subtracted instead of added for a previous one
- demux halves swapped in the word
- select driven by its own half's last decision
- launch skew applied as an early launch
- odd pulse placed one UI late
- trim sign reversed
- DAC time constant doubled
- skew code applied with the wrong sign
- worst-of ties given to the later value
- a slicer deciding 1 below its trip point
- lane noise doubled
- launch skew tolerance searched at twice the skew

## Open points

- The model's trim is linear between magnitudes 1 and 31, while the transistor trim moves about one first step a code over the low codes. At ss_hot this puts the model's trims of eh and ol one code away from offset_cal's on transistors. A trim table measured at more codes would close it, at about 100 CPU seconds a corner for each added set of four codes.
- A standalone run of `benches/offset.py model` at ss_cold stopped when the operating point of its 16th run (the first of the hysteresis set) failed, with gmin and source stepping both failing. The slicer testbench's start-up fails the same way at ss_cold with the enlarged reset devices, and bench model was not run at ss_cold.
- The synthetic pulse's all-ones level at the worst instant is 2.2 mV above high_mv, because its cursors are joined by a monotone cubic rather than coming from a real step response. A parameter file from a testbench should give a figure near 0, and a large one means the pulse record is too short.
- With the named seeds, lane 5's eh slicer has -24.3 mV of mismatch, so a stated +90 mV there adds up to 66.7 mV with the systematic offset of the synthetic file, only a few mV beyond a 62 mV trim range. The slicer and sign of the stated offset decide whether that lane really exceeds the trim range.
- The statistical eye was not compared with a long noisy run of the bit-by-bit lane, because 1e-15 is out of reach of a simulation. Both use the same slicer input, and the replay tests tie that input to closed forms.
