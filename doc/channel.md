# Package channel

The data lane and its two aggressors run on three coupled lines of a fine-line build-up package. The victim is conductor 1 in the middle and the aggressors are conductors 0 and 2 on either side. The trace (`circuits/trace.sp`) is an RLGC ladder of only R, L, C and K elements, built from the cross-section below. A pad plus ESD model (`circuits/pad.sp`) is placed at each end of every line in the lane. The trace is package material, so it is the same at every die corner and carries no res_scale or cap_scale. The pad scales with cap_scale.

| cell | ports | function |
|---|---|---|
| trace | near0 near1 near2 far0 far1 far2 | three coupled lines, victim 1, return node 0 |
| pad | pad vss | 70 fF pad and bump landing plus 50 fF of ESD junction, 120 fF x cap_scale in all |

## Cross-section

The lines are an asymmetric stripline between two copper planes. We chose the stack so that the lines are 50 ohm and the locked loss and far-end crosstalk come out of the physics without shaping the loss curve.

| layer | thickness | Dk | Df |
|---|---|---|---|
| lower plane | | | |
| lower film | 4.5 um | 3.0 | 0.014 |
| signal layer, copper lines 5 um wide, 11.5 um apart (16.5 um pitch) | 4 um | | |
| upper film, filling the gaps between the lines | 14 um above the line top | 3.5 | 0.014 |
| upper plane | | | |

The inductance and capacitance matrices come from a two-dimensional finite-difference solution of this cross-section (0.5 um grid), once with the films and once in vacuum.

| per metre | value |
|---|---|
| L11, L01, L02 (external) | 283.3, 25.5, 2.77 nH |
| C11, C01, C02 (Maxwell, magnitudes) | 129.7, 12.6, 0.24 pF |
| DC resistance, 5 x 4 um at 1.72e-8 ohm m | 860 ohm |
| resistance at 8 GHz | 2,960 ohm |
| internal inductance at 8 GHz (ladder) | 46.6 nH |
| impedance, external L only / with internal L at 8 GHz | 46.7 / 50.4 ohm |
| delay, external L only | 6.06 ps/mm |

The line is 29.4 mm long, which sets the loss at 8 GHz to 8.15 dB. Its DC resistance is 25.3 ohm, so the far-end DC level is about 0.81 of a lossless line's.

## Ladder

The ladder has 60 sections of 0.49 mm, each 3.0 ps with the external inductance. Every section holds a series L for each line, K elements between every pair of lines, a C from each line to the planes and a C between neighbours. The C between the outer lines (0.24 pF/m) is added to their C to the planes. The loss networks are lumped every four sections (12 ps), so their periodic ripple sits above 40 GHz.

- Skin effect is a series DC resistor followed by five R||L cells with corners at 0.05, 0.27, 1.41, 7.5 and 40 GHz. The cells are fitted by least squares to Rdc + Rs(1 + j)sqrt(f) K(f) from 100 MHz to 30 GHz. Rs is the strip's perimeter value raised by 1.3 for edge crowding and the plane return, and K(f) is the Hammerstad roughness factor with 0.4 um rms roughness. The resistance is within 3.9 % of the target over the band. The reactance is fitted above 1 GHz only, because the sqrt(f) law overstates the internal inductance of a 4 um conductor below that.
- Dielectric loss is three series R-C branches from each line to ground with relaxations at 0.5, 5.5 and 60 GHz, in parallel with the line capacitance. They are fitted to G = wC tan(delta) within 5.5 % from 1 to 30 GHz, and the shunt C is reduced so that the total capacitance is the solved value at 8 GHz.

An R-only skin fit gave 66 nH/m of internal inductance at 8 GHz and a 55 ohm line, so the reactance is part of the fit. The failures met while fitting are in the channel design notes.

Far-end crosstalk has two sources that add in this stack. The Dk 3.5 film in the gaps makes the capacitive coupling (0.097) exceed the external inductive coupling (0.090). The mutual inductance also couples only the external inductance, while the self impedance includes the internal inductance and R, which is about 0.18 of wL at 8 GHz. The second term dominates, and it keeps the FEXT within -27 to -25.5 dB from 4 to 20 GHz (plot below). The crosstalk pulse is therefore close to a scaled copy of the aggressor's pulse rather than its derivative, and it peaks before the victim's main cursor.

![Insertion loss and FEXT](plots/channel_loss.png)

The plot is made by `benches/plot_channel.py` from the `channel_trace.txt` file of a bench run.

## Testbench

`benches/channel.sh` runs two ngspice decks and the measurement tool `babrx-meas`.

- The frequency deck gives S21 and the FEXT of each aggressor between 50 ohm ports with the pads excluded, the DC resistance of the victim from a 1 mA operating point, and the group delay. It also gives the transfer of the pulse path below for the inverse-FFT check.
- The pulse deck drives a one-UI pulse (62.5 ps at 50 %, 15 ps edges, 0 to VDD) behind 10 ohm plus 50 ohm x res_scale into the victim. Every line has a pad at each end and 50 ohm x res_scale to ground at the far end. The aggressors are driven in separate copies with the same pulse behind 50 ohm x res_scale. A third copy at DC gives the DC level.
- `babrx-meas cursors` reads the cursors at the peak and at whole UIs from it. `babrx-meas s21-pulse` builds the same pulse from the .ac transfer (20 MHz to 80 GHz) by inverse FFT and reports the largest difference over the window from 2 UI before to 8 UI after the peak, in percent of the main cursor.

The tool must be built first (`make meas`). The script fails when it is missing, when a deck does not reach its end marker, or when a measure is missing.

## Results

Bench `channel`, schematic. The channel rows are locked at tt only. The pulse figures change at the other corners through the pad's cap_scale, the resistors' res_scale and VDD, so ss_hot is listed too (ss_cold gives the same figures).

| figure | tt | ss_hot |
|---|---|---|
| loss_db (8 GHz, row 8.0 to 8.3) | 8.151 | 8.151 |
| loss_4g_db, loss_16g_db | 5.756, 12.533 | |
| fext_db (8 GHz, each aggressor, row -26.0 to -25.5) | -25.797 | -25.797 |
| rdc_ohm | 25.28 | |
| trace_delay_ps (group delay at 8 GHz), at 1 GHz | 183.9, 201.7 | |
| dc_level_mv | 258.7 | 254.4 |
| h0_mv, main_cursor | 174.9, 0.676 | 166.6, 0.655 |
| hm1_mv | 5.03 | 5.02 |
| h1_mv, h1_ratio | 31.99, 0.183 | 32.41, 0.195 |
| h2_mv .. h5_mv | 12.74, 7.16, 4.69, 3.31 | 13.49, 8.05, 5.50, 4.05 |
| peak_delay_ps (from the pulse's foot) | 242.9 | 244.0 |
| pulse_fft_error_pct | 0.23 | 0.24 |
| fext_peak_mv, one aggressor | 14.6 | 13.8 |
| fext_peak_offset_ps (against the victim's peak) | -36.2 | -34.0 |
| fext_worst_delay_ps (aggressor launch delay) | 36.3 | 34.0 |

The pulse path has a main cursor of 0.68 of the DC level at tt and 0.65 at ss, so it clears the 0.58 that the eye row needs. The bench takes about 40 CPU seconds.

## Eye budget

The budget is recomputed by hand from these cursors with the method of the plan. These are estimates, not simulations of the eye.

- Residual ISI is the sum of the magnitudes of hm2, hm1 and h2 to h8 (and h1 as well with the DFE off).
- Each aggressor closes the eye by the sum of the magnitudes of its crosstalk pulse at the victim's sampling instants. The sum is taken at the aggressor launch delay that maximises it, and both aggressors are counted at that delay.
- Noise and jitter close the eye by 2 x 7.9 x sqrt(2 mV^2 + (S x 0.6 ps)^2). S is the slope that the worst data pattern gives at the sampling instant, the sum of the pulse slope magnitudes at the peak plus whole UIs (2.1 mV/ps at tt, 2.0 at ss). The slope of the main cursor itself is zero at its peak.
- Residual offset, threshold step and lane skew take 14 mV.

| item, mV | planned, ss | estimate, tt | estimate, ss |
|---|---|---|---|
| main cursor less residual ISI | +125 | +137.4 | +124.4 |
| FEXT, two aggressors at their worst phase | -20 | -58.4 | -55.3 |
| noise and RJ at Q = 7.9 | -34 | -37.3 | -37.0 |
| offset, threshold step, skew | -14 | -14 | -14 |
| eye_dfe_on_estimate_mv (row 40) | 57 | 27.7 | 18.1 |
| eye_dfe_off_estimate_mv | | -4.3 | -14.3 |

The main cursor is as planned, but the crosstalk is almost three times the plan, so the DFE-on estimate is 18 mV at ss against the row's 40 mV. The plan assumed a derivative-shaped FEXT pulse. With the locked -26 dB at 8 GHz and a crosstalk curve that is flat over the data band, each aggressor adds a peak of about 14 mV and a tail of opposite sign. The eye row needs either less crosstalk at the slicer or the passive peaking of the plan, and the aggressor phase in the model should start from the worst delay above.

## Clock pair

A second trace instance carries the forwarded clock on conductors 0 (clkp) and 2 (clkn), with conductor 1 terminated to ground or left open. The two give the same result, and the differential loss is 7.98 dB at 8 GHz between 100 ohm differential ports. Conductor 1 picks up no crosstalk from a balanced pair because of the symmetry.
