# Transmitter and receiver front end

The front end holds the far-end data transmitter, which the lane testbench uses as its source, and the receiver parts of one lane up to the slicer gates: the input with its termination and calibration switch, the low-frequency shelf, the reference ladder and the four threshold DACs. All cells are schematic on ASAP7, built from the kit's FinFETs at L = 20 nm, resistors and capacitors.

| cell | ports | function |
|---|---|---|
| tx_mux | d_even d_odd clk clkb out vdd vss | retimed 2:1 mux, out follows d_even while clk is high and d_odd while clkb is high, non-inverting |
| tx_driver | in pad vdd vss | four-inverter chain, non-inverting, then 50 ohm x res_scale in series to pad |
| rx_input | pad cal vref_mid in vdd vss | 50 ohm x res_scale from pad to vss, pad to in while cal = 0, vref_mid to in while cal = 1 |
| rx_shelf | in out vdd vss | passive shelf, gain 0.75 at DC rising through a zero at 0.70 GHz to 0.96 at 8 GHz. out returns to 3/14 of vdd, so out equals in when in is at vref_mid |
| vref_ladder | vdd vss vref_mid vref_hi | vref_hi = 3/7 of vdd, vref_mid = 3/14 of vdd, decoupled |
| threshold_dac | vref_hi code6 code5 code4 code3 code2 code1 code0 ref vdd vss | ref = 3/7 x vdd x code / 128, so code 64 equals vref_mid, decoupled at the slicer gate. vref_hi is not used inside |

## Transmitter

tx_mux has a retiming latch for each input and a clocked select. Each latch is a clocked inverter with a clocked keeper. The even latch is transparent while clk is low and holds while clk is high, and the odd latch does the same on clkb. The select passes the even latch while clk is high and the odd latch while clkb is high into a node that is buffered by two inverters. The latch and the select each invert, so out has the polarity of the data, and so has pad after tx_driver.

The sources must meet the timing below. It comes from sweeps of the d_even edge against clk at tt and the four ss and ff corners, with the inputs driven through an inverter (scratch decks, not part of the bench). The latch closes 15 to 25 ps before the 50 % point of the clock edge, so a change at the edge itself is already held off.

| input | captured at | must be stable | launch it at | appears at out |
|---|---|---|---|---|
| d_even | rising edge of clk | from 30 ps before that edge until the edge | falling edge of clk, within +-25 ps | 14 to 24 ps after the rising edge of clk, for 62.5 ps |
| d_odd | rising edge of clkb | from 30 ps before that edge until the edge | rising edge of clk, within +-25 ps | 14 to 24 ps after the rising edge of clkb, for 62.5 ps |

tx_driver is four inverters of slvt devices with a taper of 4.6. The stages have 21, 96, 440 and 2,040 fins (pmos and nmos together), so the mux sees 21 fins. The last stage has 1,200 pmos and 840 nmos fins, which gives 8.3 ohm at ss_hot, the worst corner. With the 50 ohm series resistor the source is 56 ohm at tt. The same cell drives each leg of the forwarded clock.

## Receiver input

The termination is a 50 ohm resistor from pad to vss. The signal switch is an nmos of 264 lvt fins with its gate at vdd. Over the signal swing it is at worst 40 ohm at tt and 82 ohm at ss_cold, at the top of the swing. Its RC with the shelf and slicers behind it costs 0.085 dB at 8 GHz at worst. The calibration switch is a T of two nmos in series, 160 slvt fins on the in_raw side and 960 rvt fins on the vref_mid side, whose middle node a 16-fin lvt nmos grounds while cal is low. An inverter inside the cell makes cal_b for the signal switch and the ground of the T.

The signal switch is lvt because of its leakage in calibration. With the line held low, the open switch has its gate and source at 0 V and vref_mid on its drain, and the current it draws pulls vref_mid down through the ladder. The first switch had 240 slvt fins (55 ohm at worst), and it left the slicer input 5.7 mV below the code-64 threshold at ff_hot, which calibration would trim in as a false offset. An lvt fin leaks about a sixth as much. Each row below is one pair of runs, `signoff sim signoff/babrx.toml front_end --corner ff_hot` and `--corner ss_hot`, with Nsig changed in rx_input (schematic).

| signal switch | cal_code64_error_mv, ff_hot | rx_switch_ron_ohm, ss_hot | rx_pad_cap_ff, ss_hot | rx_switch_loss_db, ss_hot |
|---|---|---|---|---|
| 240 slvt fins (first design) | -5.66 | 55.1 | 41.7 | 0.076 |
| 240 lvt fins | -0.76 | 84.1 | 41.5 | 0.088 |
| 264 lvt fins (this design) | -0.85 | 76.6 | 43.9 | 0.085 |
| 288 lvt fins | -0.94 | 70.2 | 46.1 | 0.083 |
| 336 lvt fins | -1.12 | 60.2 | 50.5 | 0.078 |
| 480 rvt fins | 0.16 | 94.5 | 62.8 | 0.086 |
| 600 rvt fins | 0.16 | 75.9 | 73.0 | 0.075 |

The error falls about 3.8 uV for every lvt fin taken off, so a switch with the old 55 ohm at worst (about 390 lvt fins) would leave about 1.3 mV. rvt does not leak, but it needs 20 to 30 fF more at the pad for the same resistance. We took 264 lvt fins, which keeps the calibration level within 0.91 mV of code 64 at every corner (0.85 mV before the T calibration switch), against a trim step of about 2 mV. The cost is 2 fF more at the pad and 0.01 dB more loss at 8 GHz.

The calibration switch leaks in operation. The first design was a single nmos of 160 slvt fins between in_raw and vref_mid. With cal low its gate is at 0 V and its source is whichever side is lower, so while the line is low it drew from vref_mid through the ladder's 3.5 kohm, and more once the pad went below ground. By the model's cursors the pad dips about 30 mV below ground at the worst aggressor phase (Design review, DR18). vref_mid feeds nothing but the calibration switch, so the leak does not move a slicer's threshold in operation, but vref_mid no longer stood at the ladder's ratio and it followed the data. The T removes both. Its grounded middle node takes whatever the in_raw side leaks, and the rvt half that faces vref_mid leaks about a fortieth as much per fin as slvt with its gate and source at 0 V. Operating points of rx_input with the ladder and the shelf, cal low and the pad held at each level (scratch deck on the corners' cells):

| calibration switch, corner | vref_mid sag, pad at 0 V | pad at -15 mV | pad at -30 mV | pad at -50 mV | leak from vref_mid, pad at -30 mV |
|---|---|---|---|---|---|
| 160 slvt fins, ff_hot | 6.48 mV | 10.24 mV | 16.09 mV | 29.09 mV | 5.35 uA |
| 160 slvt fins, ss_hot | 3.74 mV | 5.92 mV | 9.34 mV | 17.04 mV | 2.30 uA |
| T, 160 slvt and 960 rvt fins, ff_hot | 0.79 mV | 0.81 mV | 0.82 mV | 0.84 mV | 0.27 uA |
| T, 160 slvt and 960 rvt fins, ss_hot | 0.44 mV | | 0.45 mV | | 0.11 uA |

The sag is 3/14 of vdd less vref_mid. The T's remaining sag is the rvt half's own leakage into the grounded node, and it no longer depends on the line. A T of two slvt halves of 320 fins drained 4.2 uA at ff_hot, twice the single switch, and an lvt half of 480 fins 1.0 uA. The threshold testbench reads vref_mid with the pad held down to 55 mV below ground (vref_mid_move_mv, Speculative threshold). In_raw keeps the 160 slvt fins of the single switch, so the pad capacitance and the signal switch's loss move by less than 0.1 fF and 0.003 dB. The T has 47 ohm at tt against 38 ohm for the single switch, which brings the calibration bump closer to the operation bump (16.6 against 16.4 mV at tt, 15.6 before) and lowers cal_isolation_db by 1.7 dB.

vref_mid is decoupled with 2 pF in this cell, next to the calibration switch. With the T at 47 ohm at tt, the output of rx_input has about the same impedance in both modes (the signal switch plus the pad side in operation, the calibration switch plus the capacitor in calibration). In the lane this output (in_raw in rx_lane) feeds the shelf, and the slicers sit on the shelf's output. The comparison with the plan below shows why the two modes must match.

## Shelf

The channel's skin-effect tail carries most of the residual ISI, while the far-end crosstalk is flat above 4 GHz and its pulse has no net area. rx_shelf attenuates the low frequencies ahead of the slicers, so it cuts the tail and leaves the crosstalk almost as it is. It is a series resistor with a bypass capacitor, followed by a shunt to 3/14 of vdd, and it has no transistor. Peaking above 4 GHz would raise the crosstalk and is not used.

| device | value | reason |
|---|---|---|
| Rseries | 3.15 kohm | with the 9.43 kohm shunt it sets the DC gain to 0.75, and with Cbypass the zero to 0.70 GHz |
| Cbypass | 72 fF | 24 times the slicer gates and wire on out (about 3 fF), so the gain at 8 GHz is 0.96 |
| Rup | 44 kohm, 11 units of 4 kohm | with Rdown, a shunt of 9.43 kohm to 3/14 of vdd |
| Rdown | 12 kohm, 3 units of 4 kohm | the ladder's ratio of 3 to 14 |

The shunt is split between vdd and vss in the ladder's ratio rather than returned to a divider of its own. Its Thevenin equivalent is 9.43 kohm to exactly 3/14 of vdd, and no node of the shelf is slow. A separate divider would need a decoupling capacitor to be stiff, and its tap would then move with the average of the data over tens of nanoseconds, which adds baseline wander and a start-up transient to every lane run. The split draws vdd / 56 kohm, which is the least static current for a DC-exact return of 9.43 kohm. A smaller current needs a larger shunt, hence a smaller Cbypass for the same zero, less gain at 8 GHz and a larger kickback bump.

In calibration rx_input connects in_raw to vref_mid. At that level the shunt carries no current, so the slicer input equals vref_mid as a ratio of resistors at every corner and spread, and offset calibration sees no false offset from the shelf. In operation the shelf's data current returns to vdd and vss, so no reference net carries it. The shelf loads in_raw with 12.6 kohm at DC, which lowers the termination by 0.4 %, and with about 5.7 kohm at 8 GHz, mostly the slicer gates seen through Cbypass.

The slicers' kickback now lands on the shelf's output. There it sees Cbypass into in_raw, which is held by a few tens of ohms in either mode, so the impedance is the same in calibration and in operation. The charge then drains through 2.36 kohm with a time constant of about 180 ps. A bump is therefore larger and lasts longer than it did at the bare input (16 mV and 9.6 mV 55 ps later for 1 fC at tt, against 6.1 and 0.3 mV). The part of the residue that depends on the decisions is 0.94 mV at tt and 0.55 mV at ss_hot with the slicer's doubled reset devices, 0.96 and 0.66 mV before (kick_decision_mv, all four slicers deciding ones against all deciding zeros). The model does not include it.

### Sizing

The sizes come from a statistical estimate of the DFE-on eye at 1e-15, made with a scratch script that is not part of the repository. It reads the victim and both crosstalk pulses of the channel bench at ss_hot (channel_pulse.txt, a one-UI pulse behind 10 ohm plus 50 ohm x res_scale), filters all three by the shelf's first-order transfer with 3 fF of load, and convolves the distributions of every residual cursor and crosstalk cursor with 2 mV rms noise and 0.6 ps rms RJ. h1 is removed by the DFE. The eye is read at the best sampling instant with both aggressors at their worst common phase. Without a shelf the script gives 46.8 mV, against 47 mV in the plan's estimate.

| shelf | R and C nominal, mV | R and C +15 %, mV | R and C -15 %, mV |
|---|---|---|---|
| none | 46.8 | | |
| gain 0.8 at DC, zero 1.0 GHz, 100 fF | 62.7 | 65.7 | 57.5 |
| gain 0.75 at DC, zero 0.70 GHz, 72 fF (rx_shelf) | 67.1 | 65.8 | 64.4 |

With the 3 fF load the plan's shelf gives less than the 67 mV of its ideal transfer, because the load lowers the gain above the pole to 0.97, so the shelf is only 0.82 deep. A sweep of the DC gain from 0.65 to 0.75 and of the zero from 0.7 to 1.0 GHz gave 60 to 69 mV, and the worst of the three spreads was highest at 0.75 and 0.70 GHz. For rx_shelf at nominal values the same script gives 112.5 mV without crosstalk and 80.5 mV with the aggressors in step with the victim. These are estimates for sizing. The model will give the row's figure.

### Response

Bench front_end, deck front_end_shelf.sp, on the schematic. The figures come from `signoff sim signoff/babrx.toml front_end --corner C`, one run a corner. The transfer is taken from in_raw to the slicer input with four slicers on it, two in reset and two evaluating. The zero and pole follow from one point at 1 GHz on a first-order shelf. The deck's figures are checked against closed-form answers on ideal stand-ins by tests/front_end_shelf.py.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| shelf_dc_gain, ratio | 0.7496 | 0.7496 | 0.7496 | 0.7496 | 0.7496 |
| shelf_zero_ghz | 0.701 | 0.527 | 0.531 | 0.962 | 0.971 |
| shelf_pole_ghz | 0.898 | 0.682 | 0.686 | 1.216 | 1.226 |
| shelf_gain_8g, ratio | 0.958 | 0.968 | 0.968 | 0.943 | 0.942 |
| shelf_current_ua, from vdd | 12.50 | 10.33 | 10.33 | 15.44 | 15.44 |
| cal_level_error_mv, slicer input less vref_mid in calibration, line low | 0.015 | 0.191 | 0.003 | 0.339 | 0.006 |
| cal_code64_error_mv, slicer input less code 64 in calibration, worst of line low and high | 0.15 | -0.41 | 0.16 | -0.91 | 0.13 |

The project row cal_level holds cal_level_error_mv within +-0.5 mV, a quarter of a trim step. The deck reads it as offset calibration has it, with cal high and the line held at 0 V through its 50 ohm x res_scale, and draws no test current. The open signal switch then leaks from in_raw into the pad, and the T must hold in_raw at vref_mid against it. The ideal source stands for the far-end driver. The driver's few ohms of nmos and the trace's DC resistance are left out, because at these currents they move the pad by microvolts.

The cal_level_error_mv rows below are from `signoff sim signoff/babrx.toml front_end --corner C` on commit 3631254, one run a corner, and on a copy of that tree with Ncal_ref's gate wired to vss by tests/faults/circuit_cal_reference_open.patch, on the schematic. The leak and the sag of vref_mid were read in a scratch copy of the shelf deck on each run's own cells, with a 0 V source in series with the signal switch. The other rows of the table above are those of the same runs to the digits shown.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| leak of the open signal switch into the pad, nA | 21.9 | 237 | 3.7 | 565 | 10.4 |
| vref_mid below 3/14 of vdd, mV | 0.063 | 0.795 | 0.012 | 1.402 | 0.025 |
| cal_level_error_mv | 0.015 | 0.191 | 0.003 | 0.339 | 0.006 |
| cal_level_error_mv, Ncal_ref's gate on vss | -0.218 | -2.714 | -0.042 | -4.773 | -0.088 |

With the T closed, in_raw stays within 17 uV of vref_mid and the leak is drawn from the ladder, so vref_mid sags. The shelf returns to 3/14 of vdd and not to vref_mid, so a quarter of the sag appears at the slicer input as a level above vref_mid, and this is the figure. It is largest at ff_hot, 0.34 mV against the row's 0.5 mV. With the reference half of the T open, only the shelf's 12.6 kohm holds in_raw. The leak pulls in_raw down by about the leak times that resistance, and three quarters of the drop reaches the slicer input. The row therefore catches an open half at ss_hot and ff_hot, where the open switch leaks most. At tt and the cold corners the leak is 22 nA or less, and the level stays within 0.22 mV, so there the row cannot tell an open half from a closed one. The same fault moves cal_code64_error_mv to -2.52 and -4.62 mV at the hot corners, and it shows at every corner in the kickback figures (cal_tail_mv 17.1 to 17.4 mV against 9.3 to 10.3 mV), which no row holds.

cal_code64_error_mv is largest at ff_hot because of the leakage of the open signal switch (see Receiver input), not because of the shelf.

The lane was run once at tt with the shelf (`signoff sim signoff/babrx.toml lane --corner tt`, transistors). For that run the lane script's data run was changed to pass through the shelf as well, a local change that is not in the repository. It gave 0 errors in 136 bits, eye_estimate_mv = 156.4, main_cursor_mv = 163.4 and h1_mv = 22.5. The lane script's data run alone, run separately at tt without the shelf, gives 146.2, 174.6 and 32.6 mV.

## Reference ladder

The ladder is 14 units of 1.5 kohm (8 above vref_hi, 3 between the taps, 3 below vref_mid), 21 kohm in all. It draws 33 uA at tt and 41 uA at ff, within the 50 uA budget. Nothing loads it at DC, so both taps are exact ratios of vdd. vref_hi and vref_mid each have 1 pF, and vref_mid has the further 2 pF in rx_input.

## Threshold DAC

Each DAC is a 7-bit R-2R ladder with R = 50 kohm. The legs are switched between vdd and vss by inverters, and a 37.5 kohm resistor from ref to vss scales the full-scale output to 3/7 of vdd. The output is therefore vref_hi x code / 128 and code 64 falls on vref_mid, both as resistor ratios, while the DAC takes no current from the ladder. The leg switches are sized by bit weight (175 ohm for bit 6, 350 ohm for bit 5, 700 ohm for bit 4 and 1.4 kohm for the rest) to keep the major carries within 0.1 LSB. The output resistance is 21 kohm, and a 200 fF capacitor at ref holds a 0.5 fC kickback to 2.5 mV and settles a full-scale step in 24 ns at tt and 32 ns at ss.

Each DAC draws 3.4 to 5.2 uA from vdd at mid-scale. A DAC has 28 transistors, 15 resistors and one capacitor, plus 20 wire loads.

## Results

All figures are from bench front_end (benches/front_end.sh) on the schematic, with rx_shelf in place, from `signoff sim signoff/babrx.toml front_end --corner C`, one run for each corner. The shelf's own figures are in its section above.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| tx_ron_ohm, worst of high and low | 5.99 | 8.29 | 7.05 | 5.55 | 4.85 |
| tx_output_high_mv into 50 ohm | 332 | 287 | 291 | 377 | 380 |
| tx_mux_delay_ps, clk to out | 17.7 | 23.7 | 21.7 | 15.9 | 14.4 |
| tx_far_delay_ps, clk to the end of a 50 ps line | 99.9 | 115.7 | 110.2 | 94.8 | 90.9 |
| tx_pattern_errors, 16 bits | 0 | 0 | 0 | 0 | 0 |
| tx_energy_pj_per_bit, mux and driver | 0.182 | 0.151 | 0.145 | 0.237 | 0.227 |
| rx_switch_ron_ohm, worst over 0 to 0.32 V | 39.7 | 76.6 | 81.6 | 27.3 | 23.9 |
| rx_switch_loss_db at 8 GHz, shelf on in_raw | 0.062 | 0.083 | 0.072 | 0.064 | 0.055 |
| rx_pad_cap_ff, added to the pad | 47.2 | 43.9 | 45.2 | 48.9 | 50.5 |
| cal_switch_ron_ohm | 46.9 | 68.7 | 60.7 | 40.6 | 35.3 |
| cal_isolation_db, pad to slicer input at 8 GHz | 63.0 | 58.9 | 61.1 | 63.7 | 65.8 |
| op_bump_mv, 1 fC on the slicer input | 16.4 | 16.2 | 15.7 | 17.9 | 17.7 |
| op_tail_mv, 55 ps later | 9.62 | 9.05 | 9.05 | 10.00 | 10.01 |
| cal_bump_mv, 1 fC on the slicer input | 16.6 | 17.3 | 16.4 | 17.8 | 17.3 |
| cal_tail_mv, 55 ps later | 9.87 | 9.27 | 9.28 | 10.28 | 10.29 |
| ladder_current_ua | 33.3 | 27.5 | 27.5 | 41.2 | 41.2 |
| vref_mid_mv | 150.0 | 142.5 | 142.5 | 157.5 | 157.5 |
| vref_hi_mv | 300.0 | 285.0 | 285.0 | 315.0 | 315.0 |
| dac_step_min_mv | 2.22 | 2.07 | 2.09 | 2.33 | 2.35 |
| dac_step_max_mv | 2.37 | 2.26 | 2.26 | 2.50 | 2.49 |
| dac_code64_error_mv, code 64 less vref_mid | -0.15 | -0.19 | -0.16 | -0.15 | -0.13 |
| dac_span_below_mv and dac_span_above_mv | 149.9, 147.5 | 142.3, 140.1 | 142.3, 140.1 | 157.3, 154.8 | 157.4, 154.9 |
| dac_cross_shift_mv | 0 | 0 | 0 | 0 | 0 |
| dac_settle_ns, full-scale step to 1/2 LSB | 23.9 | 31.6 | 31.5 | 17.3 | 17.3 |
| ref_bump_mv, 0.5 fC on ref | 2.49 | 2.16 | 2.16 | 2.92 | 2.92 |

The slicer input is the shelf's output, loaded by 4 fF for the slicer gates. The bumps and tails are equal in both modes within 7 %. cal_switch_ron_ohm takes off the part of the 20 uA test current that leaves through the shelf.

The DAC steps are measured on DAC a with the other three DACs connected at code 64. The cross shift is the range of DAC a at code 127 while the other three count from 0 to 127 together. It is zero because the DACs share nothing but the supply, which is ideal in the bench.

## Comparison with the plan

Both cases are run by `benches/front_end.sh --all`, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set to a work folder and to the header and cells of a signoff run of bench front_end. The plan's circuits are modelled inside the decks front_end_calibration.sp, front_end_kickback.sp and front_end_dac.sp. The figures below come from one such run at tt and one at ss_hot, on the schematic.

### Kickback during offset calibration

In the plan, calibration drove the slicer input from vref_mid through the ladder (about 2.4 kohm), while in operation the input sits about 25 ohm from the line. Kickback then moves the input far more during calibration, and the offset that calibration stores is partly false. We decoupled vref_mid at the switch and sized the calibration switch so that both paths look alike to a kickback.

The first rows inject 1 fC into the slicer input over 10 ps (two slicers firing together). The plan has no shelf, so its slicer input is the bare input net, while in this design it is the shelf's output. The last rows use four real slicers at code 64 (front_end_kickback.sp) and take the mean of in - ref over the first 15 ps of evaluation at the sixth falling edge of phi_even, once the shelf carries its steady residue. The difference between calibration and operation approximates the false offset that calibration stores.

| figure, mV | plan, tt | this design, tt | plan, ss_hot | this design, ss_hot |
|---|---|---|---|---|
| bump of the slicer input, operation | 6.11 | 16.4 | 7.43 | 16.2 |
| bump of the slicer input, calibration | 23.3 | 16.6 | 24.6 | 17.3 |
| residue 55 ps later, operation | | 9.62 | | 9.05 |
| residue 55 ps later, calibration | 15.2 | 9.87 | 16.6 | 9.27 |
| in - ref shift with real slicers, operation | -0.24 | 3.54 | -0.26 | 1.79 |
| in - ref shift with real slicers, calibration | 6.23 | 3.42 | 4.21 | 1.74 |
| difference, calibration less operation | 6.47 | -0.13 | 4.47 | -0.05 |

The case is fixed. The shelf makes the kickback larger and slower, but equally so in both modes, so the shift with real slicers is a systematic offset of 1.8 to 3.5 mV that calibration trims, and what calibration stores falsely is 0.13 mV at most, under a tenth of a trim step. The systematic part takes 3.5 mV of the 62 mV trim range. The figures are from runs with the T calibration switch and the slicer's doubled reset devices. Before both, the differences were -0.29 mV at tt and -0.14 mV at ss_hot. The slicer deck takes slicer.sp from circuits/, so it runs only with --all, and the whole of --all takes about 6 CPU minutes a corner.

### Four DACs on one ladder

In the plan each R-2R DAC switched its legs between vref_hi and vss. Its current from vref_hi then depends on its code, and with about 3.4 kohm behind vref_hi one DAC's code moves the others' thresholds. The deck front_end_dac.sp keeps our resistors, switch sizes and 200 fF but switches the legs to vref_hi and runs them from the plan's 50 uA ladder.

| figure | plan, tt | this design, tt | plan, ss_hot | this design, ss_hot |
|---|---|---|---|---|
| cross shift of DAC a at code 127, mV | 51.4 | 0 | 46.3 | 0 |
| smallest step, mV | -3.13 (code 112 to 113) | 2.22 | -2.83 (code 112 to 113) | 2.07 |
| largest step, mV | 7.74 | 2.37 | 7.14 | 2.26 |
| code 64 less vref_mid, mV | -2.72 | -0.15 | -2.33 | -0.19 |
| vref_hi with four DACs at code 64, mV | 280.7 | 300.0 | 257.3 | 285.0 |

The shift scales with 1/R. The review's estimate of 7 mV corresponds to a unit R near 390 kohm, for which the 45 ns settling would allow only about 15 fF at the slicer gate, so a 0.5 fC kickback would move ref by about 30 mV. A larger R therefore trades the shift for kickback. Switching the legs to the supply removes the DAC current from the ladder altogether and keeps code 64 on vref_mid as a resistor ratio. The case is fixed, within the 50 uA ladder budget, at 28 transistors a DAC.

## Integration notes

- vref_hi is not connected inside threshold_dac. The ladder still provides it, and it can be probed, but no DAC loads it.
- rx_input adds 44 to 51 fF at the pad (switches, shelf, slicer gates and wire), on top of the 120 fF of the pad cell.
- In rx_lane the output of rx_input is the net in_raw, and the slicers' net keeps the name in, so v(xlane.in) is the slicer input. A deck that builds the data path without rx_lane must place rx_shelf between rx_input and the slicers and probe the shelf's output.
- vref_mid carries 3 pF (2 pF in rx_input, 1 pF in the ladder) and has a time constant of about 10 ns at power-up.
- A transient with tx_driver beside a T line aborted at ff_cold with the trapezoidal integrator. Use method=gear.
- The off signal switch isolates the slicer input from the line by 62 dB or more at 8 GHz, so data on the line during calibration moves it by less than 0.3 mV.
- With the line low during calibration, the open signal switch still leaks from in_raw into the pad. It leaves the slicer input 0.85 mV below the code-64 threshold at ff_hot and 0.38 mV at ss_hot, and less at the other corners. With the line high the leakage is negligible.
