# Threshold testbench notes

Failures met while building the threshold testbench (benches/threshold.py), in the order they were met. Early runs used scratch decks and a hand-made corner header with the cells of a model run. No row of the threshold missed. The calibration switch of rx_input was changed for the last failure below, which the rows at the slow corners did not catch.

- Trip decks at ss_hot took 18 CPU seconds each, most of it in the operating point. With both inputs low the SR latches have no preferred state, and dynamic and true gmin stepping both failed before source stepping settled q and qb at mid supply. The decks now start the latches with `.ic` at q low, which brings the operating point under a second and the deck to about 7 s at a 5 ps step.
- The first search read the slicer input at the 50 % point of phi's falling edge and bisected on the pad level. Every test that followed a low conditioning decision read 5 to 12 mV above the level that the pad sets, so a span of 6 mV about ref held no trip point and every decision came out high. Kickback lifts the slicer input through the shelf, by an amount that depends on the decisions before the sample. The search now keeps its span in terms of the input read at the sample and corrects each test's pad level by the lift that its previous run showed.
- The input read at the 50 % point of phi already held part of the half's own kickback, which moved the trip points by about 2.5 mV from one run to the next with the neighbour's decision. The input is now read where phi falls through 80 % of vdd, before the tail turns on.
- Bisection on the latch decision alone needed 8 runs a cluster for 0.2 to 0.4 mV, about 90 s a cluster. The output difference of the slicer 25 ps after the sample is close to linear in the input within a few mV of the trip point, so the search now steps on its zero (regula falsi within the span that the decisions bracket). Three to five runs reach a span of 1 mV or less.
- Trip decks at a 5 ps step: "timestep too small" with trouble reported at the pad, in 6 of 20 decks at ss_hot. A repeat with Gear integration failed too in one case, and a 3 ps step in one of six. At 2 ps none of about 80 decks at the slow corners stalled, and a 2 ps run costs about what a 5 ps run with its repeats cost, so the step is held at 2 ps.
- A scratch run of six decks looked clean, because the loop sent ngspice's stderr to /dev/null and the abort message with it, while the deck still printed its end marker. The bench's runner keeps stderr in the log and looks for the abort there.
- DAC sweep by operating points with `noopiter srcsteps=1`, ss_cold: "timestep too small" in the transient operating point at some codes, after minutes of source stepping. Without noopiter every operating point converges but takes 0.2 to 0.28 s, 80 to 105 s for 384 points. The sweep now counts the codes in one transient with the decoupling capacitors on ref and vref_mid altered to 1 aF, a slot of 200 ps a code at reltol 1e-5, which agrees with the operating points within 1 uV on ref_eh at ss_hot and takes 23 CPU seconds for 256 codes there.
- A sweep with the pad at 0 V gave code 64 3.5 mV above vref_mid at ss_hot. The open calibration switch of rx_input leaks from vref_mid into in_raw when the pad sits below vref_mid, so vref_mid follows the pad level. The sweep now sets the pad for each code so that the slicer input meets the code's nominal level, as it does at the trip point. With the pad at -51 mV for code 0 vref_mid is 15.6 mV low at ss_hot, which takes range_low from 142.5 mV to 130 mV. This is the same leakage that the open item cal_leakage records for calibration.
- The bench took 300 to 330 CPU seconds at ss_hot with three settings of the other DACs and 20 to 27 trip decks, and 289 s for 20 decks at ss_cold. It now sweeps two settings, and the five clusters run as one chain in which each cluster starts from the trip points, lifts and early-difference slopes that the one before left. A step from one side aims 30 % past the zero, and a search ends once every trip point lies between decisions 2 mV apart or closer. The early difference is linear enough over that span to place the zero within about 0.05 mV (cluster 62 at ss_cold gave -2.48 mV from a 2.5 mV span and -2.49 mV from a 0.5 mV span). The ss_cold run then took 14 trip decks.
- Threshold per code at ff_hot with trip - ref interpolated code by code: step_min_mv came out at -0.74 mV (code 1 to 2). The four codes of a cluster differ by up to 0.7 mV in trip - ref at ff_hot, and the rising test on ol read about 1 mV above the other rising tests in every cluster. The slicers are identical and carry no mismatch, so the difference comes from where each test sits in the sample sequence, that is which neighbour decided what just before, and not from the code. The threshold now takes trip - ref as the mean of each cluster, interpolated between the clusters, and prints the spread within a cluster as trip_ref_context_mv.
- With that, ff_hot still gives a step of -0.3 mV from code 0 to 1. vref_mid is 30.7 mV low at code 0 there (pad at -55 mV) and rises by 2.8 mV a code over the lowest codes, more than the DAC's 2.49 mV step. It is the leakage of the open calibration switch again. The threshold rows hold at the slow corners only, where the smallest step is 0.9 mV (ss_hot, code 1), so the circuit was not changed for it then. The next note has the cause and the fix.
- Bench at ff_cold: failed with "timestep too small" at the pad in trip_94_3, at 2 ps with the trapezoidal rule and again with Gear integration. The same deck ran at a 1 ps step with either method. A stalled deck is now repeated with Gear integration and then at 1 ps.
- Bench at ff_cold and ff_hot: 17 to 23 trip decks and up to 340 CPU seconds. The slicer regenerates so fast there that the output difference 25 ps after the sample is at 0.4 to 0.6 V for an input 0.5 mV from the trip point, so its zero and slope misled the search. The difference is now read at 10, 15, 20 and 25 ps, and the search uses the latest read at which the samples it compares stay below 0.2 V. From saturated samples it steps by 1 mV, doubling each run. ff_cold then took 18 decks.
- Smallest step read from a moving reference. The thresholds were read against vref_mid in each code's own slot. The smallest step was 0.94 mV at ss_hot, -0.30 mV at ff_hot and -0.34 mV at ss_hot with the wire loads doubled, all from code 0 to 1, while the DAC's own smallest step is 2.08 mV at ss_hot. To set the slicer input at the lowest codes the sweep drove the pad to -51 mV (ss) and -55 mV (ff), and the open calibration switch, a single slvt nmos with its gate at 0 V, then drained vref_mid through the ladder by up to 29 mV. vref_mid rose code by code as the pad came up, and the steps took that rise in. An earlier version of these notes held that the line never goes below ground in operation. It does: by the model's cursors the pad dips about 30 mV below ground at the worst aggressor phase, where that switch drew 5.4 uA from vref_mid at ff_hot. vref_mid feeds only the calibration switch, so the slicer thresholds in operation did not move, but vref_mid followed the data. Two changes fix it. The calibration switch is now a T whose middle node is grounded while cal is low, with an rvt half toward vref_mid (Transmitter and receiver front end, Receiver input), and the thresholds are referred to vref_mid at rest, read in a slot of the sweep with the line at 0 V and cal low. vref_mid in the code slots is printed as its largest move from rest, -0.05 mV at ff_hot with the pad down to 55 mV below ground. The smallest step is now within 0.03 mV of the DAC's own at every corner run (Speculative threshold, Results).
- DAC sweep unsettled with the wire loads doubled. At ss_hot with `--at wire_scale=2` the sweep gave ref_eh a step of 3.50 mV into code 64 and 1.02 mV out of it, both settings alike, and the thresholds took both in. A rerun of the code-64 slot with ref_eh read at several times showed the major carry's glitch to 167 mV, then 145.1 mV at 150 ps, 143.4 mV at 180 ps (the read) and 142.9 mV at 199 ps, falling with a time constant of about 30 ps through the DAC's internal wire loads. A slot now lasts 400 ps, which left the figures at wire_scale 1 within 0.011 mV and gave a smallest step of 2.086 mV with the wire doubled. The sweep takes 26 CPU seconds at ss_hot.
- Trip deck stopped at ss_hot with the wire doubled, on the tree with the slicer's reset devices doubled: "out of interval" on the measure where phi_even falls through 80 % of vdd, in the first trip deck. phi_even rises only to 0.50 V against 0.53 V, because the bench's clock driver, two small inverters behind 100 ohm, was sized for the smaller reset devices. The run at that corner in Speculative threshold, Results, was made on a copy with the driver's output stage doubled (nf=4), which is not in the repository.
