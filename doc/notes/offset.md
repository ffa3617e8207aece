# Offset testbench design notes

Failures met while building bench offset (benches/offset.py), in the order they were met. The runs are `signoff sim signoff/babrx.toml offset --corner C` unless a scratch deck is named.

- **Run stalled with a 10 ps step limit** (cal_0.sp, tt). The first calibration deck stopped at 5.7 ns with "timestep too small" on vdd, and scratch copies stopped on the input node of the clock driver (ckr_even) at 0.26 to 1.0 ns with 10 ps, with Gear integration and with cshunt of 0.1 fF. With a 2 ps limit it ran through. The decks now run with a 4 ps limit, which is 25 % faster, and a stalled run is repeated once at 2 ps. No run has needed the repeat so far.
- **Slow block simulation** (scratch deck of the front end with four slicers, tt). 2.1 ns took 48 CPU s at a 1 ps step, and with the 4 ps limit a vote of 70 periods takes 70 to 100 CPU s. The DACs and the trim decoders are static, but every BSIM-CMG device is evaluated at every iteration. Calibration alone needs six votes of 64 decisions, so the bench takes about 14 CPU minutes a corner against the 3 minutes that were aimed at (Offset testbench, Run time).
- **Decisions not monotonic after a jump** (before_1.sp, tt, "low at 2.25 mV, high at 1.97 mV"). The trip search held each new span's first level for a few periods so that the shelf could settle. A rising step overshoots at the slicer input by about a quarter of the step (0.96 at high frequency against 0.75 at DC), so during the hold the input fell through the trip point from above. A span is now reached by landing 30 % short, holding, and climbing the rest in steps of at most 1.2 mV, so the input never comes down onto a trip point.
- **Decisions alternating at the trip point** (before_1.sp and trim_plus31_1.sp, tt). Within about 0.4 mV of the trip point a rising input gave 1, 0, 1. After a high decision the slicer needs a higher input for the next one (hysteresis of -0.5 mV at tt in bench slicer), so the low decision after a high one sat above the first high decision. The bracket now takes only decisions that follow a low decision of the same slicer, so each trip point is the one that a rising input meets after a low decision.
- **Extension searched on the fine grid** (trim_plus31_1.sp, tt). Slicer ol decided high on every level of the first window at code +31, and the next round searched the 32 mV below it at 0.4 mV, which took 91 periods. A span beyond the last one is now searched on the coarse grid again.
- **Kickback residue taken for offset** (tt). In both modes the kickback leaves in about 1.7 to 1.9 mV below ref just before each edge, because the average kickback current flows through the shelf's 2.4 kohm and the DAC's 21 kohm. Read just before the edge, every trip point after trim sat near -2 mV, although the data carries the same residue as the calibration level. The trip point is now taken back to the input at rest, from operating points with the clocks stopped, and the residue of both modes is printed (residue_cal_mv, residue_op_mv).
- **Falling warm-up read as a bound** (after_1.sp, ss_hot, "low at -1.67 mV, high at -2.14 mV"). A run starts from an operating point with no residue, and over the first four periods the residue pulls the slicer input down by about 2 mV. Slicer ol decided high at the start, and kept deciding high on the falling input past its trip point, which gave a false upper bound. The warm-up now sits 4 mV below the first level for five periods and climbs to it in 1 mV steps, and a high decision after a high one only tells the direction of the next span.
- **Clock calibration stopped on a steep step** (`make wireload2x`, ff_hot with the wire loads doubled, "phi high phase moves -2.07 ps a ps of source low time"). The secant calibration of the source's low time stopped when a step's slope fell outside -2 to -0.5, although only the final phase, held within 0.05 ps after at most four runs, decides whether the clock is right. A step outside that span is now taken at its nearer end, and a slope of zero or above still stops the bench.
- **Simulation time of the deck** (cal_0.sp, tt, from the CI run of commit 141d631, run alone on copies four at a time, looked at for CI's time). As built (SPARSE 1.3, which this ngspice uses unless told, maximum step 4 ps) it took 58.2 CPU s for 8.95 ns and 4,559 time points. With `.options klu` it took 58.3 s, its reads within 0.0003 mV and no decision changed, so the device models' evaluation sets the time, not the matrix solver. A maximum step of 6 ps took 44.3 s and one of 8 ps 40.7 s, but the slicer reads moved by up to 0.66 and 0.72 mV and the reset phase by 0.17 and 0.22 ps, more than the 0.1 mV and 0.1 ps that a cut for time may move a figure, so neither was taken.
- **Four slicers as one search** (model mode, CI run on commit 9620d61, looked at for CI's time). In model mode the four slicers carry no named offset and the same trim in the searches for the turn and for the first high decision, so those searches could share one bisection among them, testing a midpoint and both quarter points in one run. The four did not turn at the same offset everywhere, though: at ff_cold and ff_hot two slicers turned 0.25 mV (one step of the search) from the other two, and their hysteresis differed by a step at ff_cold, ff_hot, ss_cold and ss_hot. A shared search would move those figures by a step, more than a cut for time may, so the searches stay one for each slicer.
- **Longer step in model mode** (offset.py model at tt and ss_hot, on the netlists and headers of the CI run on commit 885c4c0, one core each; clock calibration kept at 4 ps, the 20 votes at a 6 ps maximum step). Model mode gained nothing: 411 CPU s against 412 at tt and 343 against 310 at ss_hot in that CI run, because a vote of 14 periods is stepped by the clock's edges more than by the limit. The figures moved as well: trim_step_up_mv 2.180 against 2.086 and trim_range_down_mv 61.133 against 60.664 at tt, trim_step_down_mv 2.836 against 2.930 and both trim ranges 64.883 against 65.117 at ss_hot, and the longest reset phase 34.79 against 34.96 ps at tt. The step stays at 4 ps.
- **Clock calibration stopped on the lane's phase** (`signoff sim signoff/babrx.toml model --corner ff_hot`, offset.py model at the lane's 48.4 ps, "phi high phase moves 0.56 ps a ps of source low time"). The first secant step took phi high from 35.6 to 48.4 ps. The next moved each source by 0.06 to 0.25 ps, and the phase reads of one half moved by up to 0.1 ps with the time steps that the other half's edges set, so a read with the source unchanged differed by 0.11 ps and the slope came out positive. At the lane's phases the calibration now holds each half to 0.2 ps, keeps the last slope over a move of the source shorter than 0.5 ps, and every high phase of every run must still lie within 0.5 ps of the lane's own. Bench offset keeps its 0.05 ps at the row's 35 ps.
- **Operating point failed at ss_cold** (`signoff sim signoff/babrx.toml model --corner ss_cold`, offset.py model, trim_middle_6.sp with named offsets of 5.6, -7.8, -3.3 and 10.2 mV). Dynamic and true gmin stepping and source stepping all failed, with a singular matrix at the internal nodes of the clock gates' MOS capacitors (nclock_odd_n, nclock_odd_p), and the repeat at a 2 ps step failed the same way. The same deck with 1e15 ohm from every node to ground (`.options rshunt`) converged. A run whose source stepping fails is now repeated with that shunt and counted (operating_point_retries). On trim_middle_5.sp of the same run, which converged without it, the shunt moved the slicer reads by under 1e-5 mV and no decision.
- **Planted fault without a figure** (faults check of the CI run on commit 4e7b27e, fault_circuit_model, shelf bypass capacitor a decade low). At ss_cold the model mode at the lane's phase stopped with "the vote of eh, el, oh, ol did not turn within its window": the faulty shelf put the turn at trim 0 beyond the -4 to 12 mV window, so row eye_height had no value there and the fault counted as not caught, although ss_hot gave 28.0 mV against 40. A turn beyond its window is now searched in up to three further windows of the same width, and the same patched copy at ss_cold gave slicer_offset_mv -12.85 mV and eye_height_mv 29.4 (`signoff sim signoff/babrx.toml model --corner ss_cold` on a patched copy).
- **Odd half's kick read on the next level's rise** (bench lane of the CI run on commit 1b855a9, offset.py kick). At ss_hot the odd half's kick came out 5.7 to 4.9 mV at the first four levels and 2.4 mV at the last, against 2.5 to 2.8 mV for the even half, and at ss_cold the same pattern with 4.9 to 3.8 mV. The staircase changes the line 31 ps before each even edge, and at the slow corners the odd half's instant in the last period of a level lay within the 10 ps edge of that change, so the reads of every level but the last took the start of the next level's rise. At tt and the fast corners the two halves agreed within 0.1 mV. The two reads now end one period before a level's last, each level is held 9 periods, and a test puts a rise in the last period of every level, which the former reads failed.
- **Kick table read on unsettled references and input** (offset.py kick at tt and ss_hot on commit e711b22 and, settled, on 5c0c6a4, run as bench lane runs it with the header and netlist of bench lane runs on commit e711b22 and their phases and aperture: OFFSET_RESET_PS 46.41,46.31 and OFFSET_APERTURE_PS 4.5431 at tt, 42.63,42.54 and 6.0198 at ss_hot). The staircase of 46 periods started from the operating point and held each level 9 or 10 periods. The references settle through the DAC's output with 4.3 ns at tt and 5.7 ns at ss_hot, about the 5.75 ns of the whole staircase, so they fell by 0.23 to 0.75 mV at tt and 0.14 to 0.49 mV at ss_hot between the first sampling instant and the reads of each level, and still moved 0.013 to 0.035 mV a period at the reads. The input still moved 0.10 to 0.17 mV a period at tt and 0.20 to 0.36 mV at ss_hot in the periods read, because the shelf settles a level's step by a factor of only 0.5 to 0.6 a period. Against the settled runs below, the references read were 0.44 to 1.17 mV above their steady state at tt (0.47 to 0.96 mV at ss_hot) and the input 0.07 to 0.12 mV above its settled level (0.17 to 0.39 mV), so the table was low by 1.07 mV at the lowest level and 0.32 mV at the highest at tt (0.69 and 0.08 mV at ss_hot). Each level is now held in runs of its own, 14 periods long. A first run starts el and ol 2 mV below eh and oh, and the drift of each pair over the last 6 periods gives the start at which it vanishes, where the references of the run that is read start. That run's input moves 0.0044 mV a period at the reads at tt and 0.018 mV at ss_hot, and its references less than 0.0001 mV a period, from starts within 0.0003 and 0.0008 mV of their zero-drift start, 1.1 to 1.5 mV below their level at rest. vref_mid and vref_hi, recorded in the new runs only, do not move (0.0000 mV over a run). The job now fails on an input that moves more than 0.05 mV a period at a read or a reference that starts more than 0.05 mV from its zero-drift start, and its CPU time rose from 29 to 33 s to 73 to 101 s a corner.

The kick table of those runs (mV, even and odd half at each level, from the staircase and from the settled runs):

| Level | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| 0 | 4.290, 4.382 | 5.355, 5.476 | 2.925, 2.864 | 3.618, 3.610 |
| 1 | 3.934, 4.019 | 4.721, 4.843 | 2.831, 2.703 | 3.248, 3.239 |
| 2 | 3.537, 3.619 | 4.115, 4.234 | 2.619, 2.458 | 2.891, 2.881 |
| 3 | 3.192, 3.271 | 3.629, 3.745 | 2.506, 2.308 | 2.672, 2.661 |
| 4 | 3.036, 3.097 | 3.355, 3.452 | 2.631, 2.397 | 2.709, 2.695 |

Bench lane at ss_hot on commit 5c0c6a4 (`signoff sim signoff/babrx.toml lane --corner ss_hot`) gave the same table within 0.001 mV, kick_even_mv and kick_odd_mv of 3.137 and 3.055 mV (2.734 and 2.555 on commit e711b22), margin_mv 47.23 mV (46.68) and model_agreement 17.22 % (18.60), with cpu_kick_s 72.9 s (29.9). At tt, babrx-meas margin and agreement rerun on the stored waveform and decisions of bench lane on commit e711b22 with the settled table give 1.50 % against 10.10 %, and the same rerun at ss_hot gives the 17.22 % of the bench run. Bench lane at tt was not run on the settled deck.
- Kick job inside bench lane, ff_cold, first run on the settled kick deck: the job stopped at level 2, whose input moved 0.051 mV a period at a read against the 0.05 mV bound. The even half had settled to within 0.004 mV, while the odd half stepped by +0.051 and -0.051 mV in turn: level 2 (154 mV at the slicers) lies at the odd slicers' threshold, their decisions alternate, and so does their kickback. The move is now read between means over two periods, which an alternation leaves at zero and a settling input does not, and the bound stays at 0.05 mV. The same run then read 0.0005 to 0.018 mV at every corner (CI run of commit a52bb18).
