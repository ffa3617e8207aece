# Package channel

The data lane and its two aggressors run on three coupled lines of a fine-line build-up package. The victim is conductor 1 in the middle and the aggressors are conductors 0 and 2 on either side. The trace (`circuits/trace.sp`) is an RLGC ladder of only R, L, C and K elements, written by the generator `babrx-trace` from the cross-section below. A pad plus ESD model (`circuits/pad.sp`) is placed at each end of every line in the lane. The trace is package material, so it is the same at every die corner and carries no res_scale or cap_scale. The pad scales with cap_scale.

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

The stack, the length and the fit settings are kept in `channel/stack.txt`. The inductance and capacitance matrices come from a two-dimensional finite-difference solution of this cross-section on a 0.5 um grid, once with the films and once in vacuum. Both planes are grounded and each line is held at 1 V in turn. Side walls with zero normal flux are placed 60 um beyond the outer lines. The system is solved directly (banded Cholesky), so no iteration count enters the result.

- The charge on each line is the flux out of it, which gives the Maxwell capacitance matrix.
- The external inductance matrix is mu0 eps0 times the inverse of the capacitance matrix in vacuum.
- The dielectric loss of each line is the field energy of its own solution weighted by the Df of each cell. With the same Df in both films this is C tan(delta).

| per metre | value |
|---|---|
| L11, L00, L01, L02 (external) | 283.3, 284.2, 25.5, 2.77 nH |
| C11, C00, C01, C02 (Maxwell, magnitudes) | 129.7, 128.0, 12.6, 0.24 pF |
| coupling of adjacent lines, inductive / capacitive | 0.090 / 0.098 |
| DC resistance, 5 x 4 um at 1.72e-8 ohm m | 860 ohm |
| resistance at 8 GHz, target / ladder | 2,961 / 2,915 ohm |
| internal inductance at 8 GHz (ladder) | 46.8 nH |
| impedance, external L only / with internal L at 8 GHz | 46.7 / 50.5 ohm |
| delay, external L only | 6.06 ps/mm |

These figures are printed by the generator from the field solution and the fits. They are not simulated. On a 0.25 um grid L11 rises by 0.5 %, C11 falls by 0.5 % and C01 by 1 %, because the strip's edges sit on grid nodes and the fringing field is slightly overstated on the coarser grid. Moving the side walls out to 120 um changes no printed digit.

The line is 29.4 mm long, which sets the loss at 8 GHz to 8.18 dB. Its DC resistance is 25.3 ohm, so the far-end DC level is about 0.81 of a lossless line's.

## Ladder

The ladder has 60 sections of 0.49 mm, each 3.0 ps with the external inductance, and 1,430 elements in all. Every section holds a series L for each line, K elements between every pair of lines, a C from each line to the planes and a C between neighbours. The C between the outer lines (0.24 pF/m) is added to their C to the planes. The loss networks are lumped every four sections (12 ps), so their periodic ripple sits above 40 GHz.

- Skin effect is a series DC resistor followed by five R||L cells with corners at 0.05, 0.27, 1.41, 7.5 and 40 GHz. The cell resistances are fitted by linear least squares to Rdc + Rs(1 + j)sqrt(f) K(f) from 100 MHz to 30 GHz, at 40 points a decade, with every residual taken relative to its target. Rs is the strip's perimeter value raised by 1.3 for edge crowding and the plane return, and K(f) is the Hammerstad roughness factor with 0.4 um rms roughness. The reactance is fitted above 1 GHz only, because the sqrt(f) law overstates the internal inductance of a 4 um conductor below that. Its residuals carry a weight of 0.3 against those of the resistance, because K(f) on both parts is not the impedance of any R||L network, and the loss follows the resistance. The resistance is within 3.5 % of the target over the band and the reactance within 23 % above 1 GHz.
- Dielectric loss is three series R-C branches from each line to ground with relaxations at 0.5, 5.5 and 60 GHz, in parallel with the line capacitance. They are fitted to G = wC tan(delta) within 5.5 % from 1 to 30 GHz, and the shunt C is reduced so that the total capacitance is the solved value at 8 GHz.

An R-only skin fit gave 66 nH/m of internal inductance at 8 GHz and a 55 ohm line, so the reactance is part of the fit. The failures met while fitting are in the channel design notes.

Far-end crosstalk has two sources that add in this stack. The Dk 3.5 film in the gaps makes the capacitive coupling (0.098) exceed the external inductive coupling (0.090). The mutual inductance also couples only the external inductance, while the self impedance includes the internal inductance and R, which is about 0.18 of wL at 8 GHz. The second term dominates, and it keeps the FEXT within -27.1 to -25.6 dB from 4 to 20 GHz (plot below). The crosstalk pulse is therefore close to a scaled copy of the aggressor's pulse rather than its derivative, and it peaks before the victim's main cursor.

![Insertion loss and FEXT](plots/channel_loss.png)

`make datasheet` draws the plot from `channel_trace.txt` of bench channel at tt in the sign-off run that doc/datasheet.md names (datasheet/make_plots.py).

## Generator

`babrx-trace STACK NETLIST` reads the stack, solves the field, fits the loss networks and writes the netlist, then prints the figures of the cross-section table as `name = value` lines. It is plain C++17 under `channel/` and takes about 0.1 CPU second. `make trace-netlist` regenerates `circuits/trace.sp`, and the first line of that file says so. The output is the same on every run, because the solve is direct, the fits are linear and every value is printed with five significant digits (K factors with four decimals). The generator is built with -ffp-contract=off, so fused multiply-adds cannot change a digit on another host.

The stack file holds `key = value` lines and `#` comments. A missing, repeated or unknown key, a value that is not a number, a dimension that is not a whole number of grid steps or a value outside the ranges below is rejected with one message and exit code 2, and no netlist is written.

| input | range |
|---|---|
| line width | 5 to 15 um |
| Dk of each film | 3.0 to 3.5 |
| Df of each film | 0.005 to 0.02 |
| length | 10 to 50 mm |

`make test-trace` regenerates the netlist into build/ and compares it byte for byte with the committed one. It also tests the parts against known answers:

- a plate over two films, whose capacitance and energy-weighted loss are exact on the grid
- a zero-thickness stripline against Cohn's closed form, 2.0 % high on the 0.5 um grid (the error is first order in the grid) and within 0.3 % after extrapolation from 1 and 0.5 um
- a homogeneous stack, where L C = Dk / c^2, the mirror symmetry of the three lines, and Df times C for a uniform Df
- both fits on known networks, the worst error at either end of the band, and the error bounds on the real targets
- the netlist's element count, totals and series paths, and its number format
- garbled and missing stack files, in the library and at the command

## Testbench

`benches/channel.sh` runs two ngspice decks and the measurement tool `babrx-meas`.

- The frequency deck gives S21 and the FEXT of each aggressor between 50 ohm ports with the pads excluded, the DC resistance of the victim from a 1 mA operating point, and the group delay. It also gives the transfer of the pulse path below for the inverse-FFT check.
- The pulse deck drives a one-UI pulse (62.5 ps at 50 %, 15 ps edges, 0 to VDD) behind 10 ohm plus 50 ohm x res_scale into the victim. Every line has a pad at each end and 50 ohm x res_scale to ground at the far end. The aggressors are driven in separate copies with the same pulse behind 50 ohm x res_scale. A third copy at DC gives the DC level.
- `babrx-meas cursors` reads the cursors at the peak and at whole UIs from it. `babrx-meas s21-pulse` builds the same pulse from the .ac transfer (20 MHz to 80 GHz) by inverse FFT and reports the largest difference over the window from 2 UI before to 8 UI after the peak, in percent of the main cursor.

The tool must be built first (`make meas`). The script fails when it is missing, when a deck does not reach its end marker, or when a measure is missing.

## Results

Bench `channel`, schematic, on the netlist generated from `channel/stack.txt`, run with `signoff sim signoff/babrx.toml channel --corner tt` and with `--corner ss_hot`. The channel rows are locked at tt only. The pulse figures change at the other corners through the pad's cap_scale, the resistors' res_scale and VDD, so ss_hot is listed too.

| figure | tt | ss_hot |
|---|---|---|
| loss_db (8 GHz, row 8.0 to 8.3) | 8.184 | 8.184 |
| loss_4g_db, loss_16g_db | 5.735, 12.590 | |
| fext_db (8 GHz, each aggressor, row -26.0 to -25.5) | -25.805 | -25.805 |
| rdc_ohm | 25.28 | |
| trace_delay_ps (group delay at 8 GHz), at 1 GHz | 183.8, 201.3 | |
| dc_level_mv | 258.7 | 254.4 |
| h0_mv, main_cursor | 175.0, 0.676 | 166.7, 0.655 |
| hm1_mv | 5.11 | 5.09 |
| h1_mv, h1_ratio | 32.06, 0.183 | 32.49, 0.195 |
| h2_mv .. h5_mv | 12.42, 6.97, 4.62, 3.30 | 13.19, 7.86, 5.43, 4.04 |
| peak_delay_ps (from the pulse's foot) | 243.0 | 244.0 |
| pulse_fft_error_pct | 0.22 | 0.23 |
| fext_peak_mv, one aggressor | 14.5 | 13.8 |
| fext_peak_offset_ps (against the victim's peak) | -36.2 | -33.9 |
| fext_worst_delay_ps (aggressor launch delay) | 36.3 | 34.0 |

The pulse path has a main cursor of 0.68 of the DC level at tt and 0.655 at ss, so it clears the 0.58 that the eye row needs. The bench takes about 40 CPU seconds.

## Eye budget

Summed as peak distortion, the cursors above closed the DFE-on eye at 1e-15 to about 18 mV at ss, mainly from crosstalk, against the specification's 40 mV. That sum treats every cursor and both aggressors as lined up at once, which at 1e-15 is far too pessimistic for a crosstalk pulse with no net area. The eye is therefore taken statistically by the model (doc/model.md) from pulses measured through the whole receive path at the corner, and `rx_shelf` cuts the skin-effect tail that carries most of the residual ISI (doc/front_end.md). Peaking above 4 GHz would raise the crosstalk with the data, because the crosstalk is flat from 4 to 20 GHz, so it is not used. The channel bench no longer prints the peak-distortion estimate.

## Clock pair

A second trace instance carries the forwarded clock on conductors 0 (clkp) and 2 (clkn), with conductor 1 terminated to ground or left open. The two give the same result, and the differential loss is 7.98 dB at 8 GHz between 100 ohm differential ports. Conductor 1 picks up no crosstalk from a balanced pair because of the symmetry.
