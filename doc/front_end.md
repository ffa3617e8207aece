# Transmitter and receiver front end

The front end holds the far-end data transmitter, which the lane testbench uses as its source, and the receiver parts of one lane up to the slicer gates: the input with its termination and calibration switch, the reference ladder and the four threshold DACs. All cells are schematic on ASAP7, built from the kit's FinFETs at L = 20 nm, resistors and capacitors.

| cell | ports | function |
|---|---|---|
| tx_mux | d_even d_odd clk clkb out vdd vss | retimed 2:1 mux, out follows d_even while clk is high and d_odd while clkb is high, non-inverting |
| tx_driver | in pad vdd vss | four-inverter chain, non-inverting, then 50 ohm x res_scale in series to pad |
| rx_input | pad cal vref_mid in vdd vss | 50 ohm x res_scale from pad to vss, pad to in while cal = 0, vref_mid to in while cal = 1 |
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

The termination is a 50 ohm resistor from pad to vss. The signal switch is an nmos of 240 slvt fins with its gate at vdd. It is 23 ohm at tt with the input at Vref and 55 ohm at ss_hot at the top of the swing. Its RC with the slicer load costs 0.05 dB at 8 GHz at worst, so we kept it at this size rather than double it for 25 ohm at every point, which would add about 20 fF to the pad. The calibration switch is an nmos of 160 slvt fins from vref_mid, and an inverter inside the cell makes the gate of the signal switch from cal.

vref_mid is decoupled with 2 pF in this cell, next to the calibration switch. With the switch sized to 38 ohm, a kickback on in sees about the same impedance in both modes (the signal switch plus the pad side in operation, the calibration switch plus the capacitor in calibration). The review case below shows why.

## Reference ladder

The ladder is 14 units of 1.5 kohm (8 above vref_hi, 3 between the taps, 3 below vref_mid), 21 kohm in all. It draws 33 uA at tt and 41 uA at ff, within the 50 uA budget. Nothing loads it at DC, so both taps are exact ratios of vdd. vref_hi and vref_mid each have 1 pF, and vref_mid has the further 2 pF in rx_input.

## Threshold DAC

Each DAC is a 7-bit R-2R ladder with R = 50 kohm. The legs are switched between vdd and vss by inverters, and a 37.5 kohm resistor from ref to vss scales the full-scale output to 3/7 of vdd. The output is therefore vref_hi x code / 128 and code 64 falls on vref_mid, both as resistor ratios, while the DAC takes no current from the ladder. The leg switches are sized by bit weight (175 ohm for bit 6, 350 ohm for bit 5, 700 ohm for bit 4 and 1.4 kohm for the rest) to keep the major carries within 0.1 LSB. The output resistance is 21 kohm, and a 200 fF capacitor at ref holds a 0.5 fC kickback to 2.5 mV and settles a full-scale step in 24 ns at tt and 32 ns at ss.

Each DAC draws 3.4 to 5.2 uA from vdd at mid-scale. A DAC has 28 transistors, 15 resistors and one capacitor, plus 20 wire loads.

## Results

All figures are from bench front_end (benches/front_end.sh) on the schematic, one run for each corner.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| tx_ron_ohm, worst of high and low | 5.99 | 8.29 | 7.05 | 5.55 | 4.85 |
| tx_output_high_mv into 50 ohm | 332 | 287 | 291 | 377 | 380 |
| tx_mux_delay_ps, clk to out | 17.7 | 23.7 | 21.7 | 15.9 | 14.4 |
| tx_far_delay_ps, clk to the end of a 50 ps line | 99.9 | 115.7 | 110.2 | 94.8 | 90.9 |
| tx_pattern_errors, 16 bits | 0 | 0 | 0 | 0 | 0 |
| tx_energy_pj_per_bit, mux and driver | 0.182 | 0.151 | 0.145 | 0.237 | 0.227 |
| rx_switch_ron_ohm, worst over 0 to 0.32 V | 32.7 | 55.5 | 51.9 | 25.4 | 22.0 |
| rx_switch_loss_db at 8 GHz | 0.039 | 0.051 | 0.043 | 0.043 | 0.037 |
| rx_pad_cap_ff, added to the pad | 45.1 | 42.0 | 43.2 | 46.9 | 48.3 |
| cal_switch_ron_ohm | 38.6 | 56.0 | 49.0 | 33.7 | 29.3 |
| cal_isolation_db, pad to in at 8 GHz | 65.8 | 62.0 | 64.1 | 67.0 | 68.3 |
| op_bump_mv, 1 fC on in | 6.10 | 7.42 | 6.81 | 5.81 | 5.41 |
| cal_bump_mv, 1 fC on in | 6.13 | 8.01 | 7.15 | 5.65 | 5.02 |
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

The DAC steps are measured on DAC a with the other three DACs connected at code 64. The cross shift is the range of DAC a at code 127 while the other three count from 0 to 127 together. It is zero because the DACs share nothing but the supply, which is ideal in the bench.

## Review cases

Both cases are run by `benches/front_end.sh --review` with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set as signoff sets them. The plan's circuits are modelled inside the review decks, and the figures below come from runs at tt and ss_hot.

### Kickback during offset calibration

In the plan, calibration drove the slicer input from vref_mid through the ladder (about 2.4 kohm), while in operation the input sits about 25 ohm from the line. Kickback then moves the input far more during calibration, and the offset that calibration stores is partly false. We decoupled vref_mid at the switch and sized the calibration switch so that both paths look alike to a kickback.

The first rows inject 1 fC into in over 10 ps (two slicers firing together). The last rows use four real slicers at code 64 (front_end_review_slicer.sp) and take the mean of in - ref over the first 15 ps of evaluation. The difference between calibration and operation approximates the false offset that calibration stores.

| figure, mV | plan, tt | this design, tt | plan, ss_hot | this design, ss_hot |
|---|---|---|---|---|
| bump of in, operation | 6.11 | 6.10 | 7.43 | 7.42 |
| bump of in, calibration | 23.3 | 6.13 | 24.6 | 8.01 |
| residue 55 ps later, calibration | 15.2 | 0.33 | 16.6 | 0.28 |
| in - ref shift with real slicers, operation | 0.43 | 0.43 | 0.30 | 0.30 |
| in - ref shift with real slicers, calibration | 8.24 | 0.11 | 5.75 | 0.10 |
| difference, calibration less operation | 7.81 | -0.32 | 5.45 | -0.20 |

The case is fixed. What remains is a tenth of a trim step (about 2 mV). The slicer deck takes slicer.sp from circuits/, so it runs only in review mode.

### Four DACs on one ladder

In the plan each R-2R DAC switched its legs between vref_hi and vss. Its current from vref_hi then depends on its code, and with about 3.4 kohm behind vref_hi one DAC's code moves the others' thresholds. The review deck (front_end_review_dac.sp) keeps our resistors, switch sizes and 200 fF but switches the legs to vref_hi and runs them from the plan's 50 uA ladder.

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
- rx_input adds 42 to 48 fF at the pad (switches, slicer gates and wire), on top of the 120 fF of the pad cell.
- vref_mid carries 3 pF (2 pF in rx_input, 1 pF in the ladder) and has a time constant of about 10 ns at power-up.
- A transient with tx_driver beside a T line aborted at ff_cold with the trapezoidal integrator. Use method=gear.
- The off signal switch isolates in from the line by 62 dB or more at 8 GHz, so data on the line during calibration moves in by less than 0.3 mV.
