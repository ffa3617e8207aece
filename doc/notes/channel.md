# Channel design notes

- **Skin fit on resistance alone** (pulse deck of bench channel, tt). The crosstalk pulse had the opposite sign to the stack's geometric coupling, and the group delay at 1 GHz was 213 ps against about 190 ps from the cross-section. The R-only fit of four R||L cells up to 100 GHz put 66 nH/m of internal inductance on the line at 8 GHz (about 42 nH/m expected), so the line was 55 ohm and the internal inductance cancelled the geometric FEXT of a stack with Dk 3.5 below the lines. We now fit the complex target Rdc + Rs(1 + j)sqrt(f) with five cells and the reactance weighted above 1 GHz. The stack was turned over so that the Dk 3.5 film fills the gaps and both crosstalk terms add, and the cross-section was solved again for 50 ohm with the internal inductance included.
- **Loss networks every five sections** (pulse deck, tt). The pulse tail carried a ripple of about 0.5 mV with a 30 ps period. The lumped loss networks, 15 ps apart, reflect in phase at 33 GHz, where 15 ps edges still have content. They are now every four sections, which moves the ripple to 42 GHz.
- **K between the outer lines left out** (frequency deck, tt). ngspice printed an incomplete-coupling warning for every section, 640 lines a run. The outer coupling (0.0098) is back, and the sections were cut from 64 to 60 (3.0 ps each) to keep the count at 1,430 elements.
- **Inverse FFT cut at 40 GHz** (bench channel, tt). pulse_fft_error_pct was 1.65 %, with the error made of ringing from the cut. The .ac sweep now runs from 20 MHz to 80 GHz, and the error is 0.23 %.
- **Eye estimate short of the row** (bench channel, ss_hot). eye_dfe_on_estimate_mv is 18.1 against 40. The main cursor less residual ISI matches the plan (124 mV), but the two aggressors close 55 mV against 20 mV planned, because the locked -26 dB of FEXT is flat over the data band. This is not fixed in the channel. It needs passive peaking or less crosstalk at the slicer.
- **Skin fit with equal weight on resistance and reactance** (babrx-trace, field solution and fits, no simulation). The resistance missed its target by up to 11.6 % and came out at 2,662 ohm/m at 8 GHz against 2,961, which would have cut the loss at 8 GHz. The target applies the roughness factor to both parts, and no chain of R||L cells has that impedance, so the least squares traded resistance for reactance. The reactance residuals now carry a weight of 0.3 (skin_reactance_weight in the stack), and the resistance is within 3.5 %.
- **Fit frequencies spread between the band ends** (trace-tests, fit_log_points_hit_both_ends). With the points spread evenly from 100 MHz to 30 GHz, none fell on 1 GHz, so the reactance fit started at 1.04 GHz. The points now step by whole fractions of a decade from the low end, and the high end is added as the last point.
- **Zero-thickness stripline 2.0 % high** (trace-tests, field_thin_stripline_against_cohn). A strip whose edges sit on grid nodes fringes as if it were slightly wider, and the error halves with each halving of the grid. The test now extrapolates from the 1 and 0.5 um grids, which lands within 0.1 % of Cohn's value. For the 4 um thick lines of the stack the 0.5 um grid overstates C11 by 0.5 % against a 0.25 um grid, which is left in the trace.
