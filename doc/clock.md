# Clock path

The forwarded 8 GHz clock is terminated and squared by clock_receiver, delayed by delay_line under a 7-bit code with a 4-bit skew between the phases, and spread to 16 lanes by clock_spine, which also divides it by 4 and 16. Every figure below is schematic, from the clock_path testbench.

## Ports

| Cell | Ports | Function |
|---|---|---|
| clock_receiver | inp inn clk clkb vdd vss | 50 ohm x res_scale from each leg to vss. clk is high while inp is above inn, clkb is its complement |
| delay_line | clk clkb code6 .. code0 skew3 .. skew0 clk_out clkb_out vdd vss | both phases delayed by the code, delay rises with code. Skew code 8 leaves the phases equal, a higher code delays clkb_out |
| clock_spine | clk clkb lane_clk0 .. lane_clk15 lane_clkb0 .. lane_clkb15 clk_word clk_core vdd vss | lane_clkN (phi_even) falls after the rising edge of clk and stays low for the evaluation phase, lane_clkbN (phi_odd) the same after clkb. clk_word is clk / 4, clk_core is clk / 16 |
| lane_clock_load | clk clkb vdd vss | gate area of one lane's clocked devices on each phase (61 NMOS and 69 PMOS fins) |

Code pins are logic levels. The delay line's PMOS caps sit on the code pins themselves, so the pins must be driven by logic, and a code change needs one clock period to settle.

## Receiver

A PMOS pair (lvt, 16 fins each, 0.24 mA tail at tt) with 1.5 kohm loads drives two self-biased inverters through 10 fF caps. Each inverter is biased at its own trip point by 20 kohm, so the slicing point follows neither the input common mode nor the pair's offset, and a second inverter and an 8-fin driver give full CMOS levels. Because of the coupling caps the 12 mV sigma offset of the input pair barely moves the edges (0.04 ps per mV or less).

We checked the input range with sine inputs behind 50 ohm at 0.08 V and 0.1 Vpp, 0.16 V and 0.15 Vpp, and 0.16 V and 0.3 Vpp. All three work at every corner. The smallest input at ss_cold settles slowest and is still 0.3 ps a period off after 0.75 ns.

With no input clock every receiver node sits at mid supply. A testbench must start clk and clkb at opposite rails with `.ic`, or the operating point fails.

## Delay line

Each phase runs through 7 pairs of loaded nodes with a restoring inverter after each pair. Loaded nodes are driven by 4-fin inverters and carry switched MOS caps, an slvt NMOS and an slvt PMOS of equal fins per bit. A set bit puts vss on the source and drain of the NMOS caps (through a code inverter) and vdd on those of the PMOS caps, so both turn on. Because each bit sits on both nodes of a pair, one rising and one falling, the duty of each phase hardly moves with the code.

| Bit | Units (fins of each type on each node of a pair) | Pairs |
|---|---|---|
| code6 | 70 | 1, 2, 3 |
| code5 | 34 | 4, 5 |
| code4 | 17 | 6 |
| code3, code2, code1, code0 | 8, 4, 2, 1 | 5, 6, 5, 6 |
| skew3 .. skew0 | 12, 6, 3, 1.5 | 7 |

One unit is about 0.55 ps at tt. Bits 6, 5 and 4 carry more than their binary weight because a bit on an early pair moves the delay less than the same fins on a late pair. The clk path carries the skew caps fixed at code 8, tied straight to the rails. On the clkb path the channel charge of the skew caps flows through the skew inverters on every edge, so these are sized well above what a static code needs (12, 6, 3 and 2 fins). With 3-fin inverters the clkb path was 0.31 to 0.36 ps faster than the clk path at skew code 8 (clock_path at tt, ss_hot and ff_hot), and it is now within 0.13 ps at every corner.

MOS caps were chosen over resistor-switched capacitors because their delay grows only 1.25 times from ff_cold to ss_hot, against about 2.6 times for a capacitor x cap_scale behind a switch. The line therefore needs no more than 86 ps at ss to reach 62.5 ps at ff_cold, and the step at the line's own output stays under 2 ps.

## Spine

Each phase is shaped once at the root and then buffered to the lanes, so every lane sees the same waveform.

- phi_even is low from the rising edge of clk to the rising edge of clkb plus a stretch, which gives half a period plus the stretch. phi_odd is the same with the phases swapped.
- The stretch is a 3.7 kohm resistor into 16 + 16 fins of slvt caps behind an 8-fin inverter. With 3.8 kohm, from clk to its stretched copy it was about 22 ps at ff_hot and 32 ps at ss_hot (a scratch copy of clock_path_chain.sp, wire_scale 1). The resistor and caps were chosen because that delay moves less over the corners than a gate delay, but scratch runs show gate delays still make up a good part of the stretch: lowering the resistor by 0.2 kohm moves the ff_hot evaluation phase by -0.5 ps and the ss_hot reset phase at doubled wire by +0.8 ps.
- A NAND2 (14-fin PMOS, 28-fin NMOS) forms each root, then a 56-fin trunk, four 40-fin branches and sixteen 24-fin lane inverters, with 2 fF on every clock net.
- The reset phase is the short pulse of the lane clock, and each stage of the tree narrows it by the difference of its rise and fall delays. The tree is sized so that this loss stays small when the wire loads double. The stretch is set so that the evaluation phase keeps about 2 ps over 75 ps at ff_hot, where it is shortest.
- The dividers are two Johnson rings of static transmission-gate flip-flops. The first ring is clocked from the spine's clk through a 4-fin inverter (div_clk), and an equal inverter hangs on clkb_n so that both phases see the same load. The second ring is clocked from the first ring's buffered output (core_ck, in step with clk_word), which keeps its clock gates off the first ring's state node. All four states of a 2-bit Johnson ring lie on its cycle, so each divides correctly from any start.
- clk_word's 4-fin buffer drives its 2 fF of wire, the word clock samplers of all 32 demuxes (2 slvt fins of each type a demux) and the logic's clock input. clk_core's 4-fin buffer drives its 2 fF and the logic's clock input. clk_word's buffer and the second ring's clock inverter (core_ck) both hang on word_an, so clk_core rises an inverter, a flip-flop and two more inverters after word_an, while clk_word rises one loaded inverter after it. The lag of clk_core is the difference, and it shrinks as clk_word's load grows.

The evaluation phase depends on the spacing of the rising edges of clk and clkb, so a skew code that corrects the receiver's duty error also evens out the two halves' evaluation phases.

## Results

All figures are from the clock_path testbench (schematic), at code 0 and skew code 8 unless stated, from the runs `signoff sim signoff/babrx.toml clock_path --corner CORNER` at each corner, with the final clock path (the larger spine tree, the 3.7 kohm stretch and one clock wire on each net between the blocks) and the word and core clocks loaded as in the lane. The input is a sine of 0.12 Vpp a leg around 0.15 V behind 50 ohm, each lane clock drives a lane_clock_load, and delays run from the input crossing to the 50 % point.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Delay range, code 0 to 127 (ps) | 74.8 | 85.9 | 80.9 | 69.0 | 74.4 |
| Mean step (ps) | 0.59 | 0.68 | 0.64 | 0.54 | 0.59 |
| Largest step at a carry (ps) | 1.44 | 1.58 | 1.51 | 1.39 | 1.48 |
| Smallest step at a carry (ps) | 1.09 | 0.96 | 1.25 | 0.88 | 1.03 |
| clk against clkb path at the same code (ps) | 0.09 | 0.11 | 0.10 | 0.13 | 0.11 |
| Skew range, code 0 to 15 (ps) | 12.3 | 14.2 | 13.4 | 11.3 | 12.2 |
| Largest skew step next to code 8 (ps) | 0.80 | 0.97 | 0.93 | 0.87 | 0.85 |
| Receiver duty error (ps) | -0.01 | 0.00 | 0.00 | 0.00 | 0.00 |
| Receiver duty error with 12 mV on one input device (ps) | -0.15 | 0.00 | -0.03 | -0.21 | -0.18 |
| Evaluation phase, least of 32 lane clocks (ps) | 78.5 | 82.4 | 82.0 | 77.1 | 76.5 |
| Reset phase, least of 32 lane clocks (ps) | 46.4 | 42.5 | 42.9 | 47.8 | 48.3 |
| Lane-to-lane skew (ps) | 0 | 0 | 0 | 0 | 0 |
| Insertion delay to lane_clk0, code 0 (ps) | 279 | 394 | 368 | 207 | 227 |
| Insertion delay to lane_clk0, code 64 (ps) | 317 | 438 | 409 | 242 | 264 |
| clk_word period (ps) | 500 | 500 | 500 | 500 | 500 |
| clk_core period (ps) | 2000 | 2000 | 2000 | 2000 | 2000 |
| Clock path supply power, 16 loads (mW) | 3.00 | 2.50 | 2.48 | 3.70 | 3.76 |

The phase, insertion delay and power rows come from reruns with the slicer's larger reset devices in lane_clock_load (61 NMOS fins a phase, 29 before). The other rows moved by at most one in their last shown digit.

Steps are measured at the carries of codes 15, 31 and 63 on both phases (clkb only where its skew code is unchanged) and the range at codes 0 and 127. The step rows (delay_step and delay_monotonic) are the rising edge at the delay line's output in the codes deck (clock_path_codes.sp), with the code pins on ideal sources and the line driven by bench inverters. In the whole clock path with the code pins driven by minimum-size logic inverters, the falling edge of the lane clock, which the slicers sample on, steps by more than 2 ps at the carry 63 to 64 at ss_cold (schematic, in whole clock path decks made outside the testbenches and not committed). The codes deck uses a 2 ps step limit, which moves a step by 0.05 ps or less against 1 ps. The insertion delay at code 64 adds the delay line's own code 64 against code 0 difference to the measured code 0 figure. The lane clocks are identical by construction, so the lane-to-lane skew is zero until the lanes load them differently. The power is the average over the last four periods of the run, after every node has settled, and includes the word and core clock loads.

### Doubled wire load

The same runs with `--at wire_scale=2` meet every row of the testbench at every corner (schematic). With the heavier lane_clock_load, ss_hot, ss_cold and ff_hot were rerun. The reset phase is 36.1 ps at ss_hot, 38.6 ps at ss_cold and 47.6 ps at ff_hot, the evaluation phase 88.7, 86.2 and 77.2 ps, and the power 2.81 and 4.13 mW at ss_hot and ff_hot. tt and ff_cold were run the same way later (`signoff sim signoff/babrx.toml clock_path --corner C --at wire_scale=2 -j 1`, 82 and 99 CPU seconds): every row met, with a reset phase of 45.02 and 47.15 ps, an evaluation phase of 79.86 and 77.69 ps, and word-lag margins of 19.43 / 55.56 ps and 10.70 / 64.30 ps (early / late). The table holds the earlier runs.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Evaluation phase, least of 32 lane clocks (ps) | 80.2 | 88.5 | 86.3 | 78.1 | 77.6 |
| Reset phase, least of 32 lane clocks (ps) | 44.7 | 36.3 | 38.5 | 46.8 | 47.3 |
| Delay range, code 0 to 127 (ps) | 75.2 | 82.9 | 80.5 | 69.2 | 74.8 |
| Largest step at a carry (ps) | 1.49 | 1.52 | 1.52 | 1.32 | 1.42 |
| Smallest step at a carry (ps) | 1.18 | 0.58 | 1.22 | 0.93 | 1.00 |
| clk_word period (ps) | 500 | 500 | 500 | 500 | 500 |
| Clock path supply power, 16 loads (mW) | 3.20 | 2.70 | 2.71 | 3.80 | 3.86 |

The testbench takes about 1.5 CPU minutes a corner.

### Word and core clocks

The logic captures the demux words on the rising edge of clk_word and runs on clk_core, which its constraints treat as a clock generated from clk_word with a lag of word_lag_min (5 ps) to word_lag_max (80 ps). The testbench holds the spine to the same budget, read from flow/word_budget.tcl at every run.

The lag runs from a rising edge of clk_word to the rising edge of clk_core that coincides with it, both at half supply at the spine's output pins. It is measured at three successive rising edges of clk_core, two full periods. Each is paired with the first rising edge of clk_word after a point half a word period before it, so a negative lag would be printed as negative. Both nets are loaded as in the lane module:

- clk_word: MOS gates of the same area as the word clock samplers of the 32 demuxes (64 slvt fins of each type), and 1 fF x cap_scale for the logic's clock input.
- clk_core: 1 fF x cap_scale for the logic's clock input.
- The spine holds the 2 fF of clock wire on each.

word_lag_ps is the mean of the three edges, and word_lag_min_ps and word_lag_max_ps, which agree with it within 0.01 ps at every corner, are the extremes. The early margin is the least lag less word_lag_min, and the late margin is word_lag_max less the largest lag (rows word_lag_early and word_lag_late, each at least 0 ps). The same runs as above, at wire_scale 1 and 2 (schematic), give these figures.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| word_lag_ps | 18.43 | 28.13 | 27.50 | 11.60 | 12.36 |
| word_lag_early_margin_ps (budget of 15 ps in these runs) | 3.42 | 13.13 | 12.50 | -3.40 | -2.64 |
| word_lag_late_margin_ps | 61.57 | 51.87 | 52.50 | 68.40 | 67.64 |
| word_lag_ps, doubled wire | 24.44 | 38.23 | 37.40 | 15.70 | 16.03 |
| word_lag_early_margin_ps, doubled wire (budget of 15 ps) | 9.43 | 23.22 | 22.40 | 0.70 | 1.03 |
| word_lag_late_margin_ps, doubled wire | 55.56 | 41.77 | 42.60 | 64.30 | 63.97 |
| clk_word rise, 20 to 80 % (ps) | 46.7 | 68.2 | 58.5 | 36.0 | 41.2 |
| clk_word fall, 80 to 20 % (ps) | 36.7 | 50.1 | 45.3 | 29.8 | 33.0 |
| clk_word falling edge after phi_even's, lane 0 (ps) | 35.7 | 53.1 | 48.6 | 26.7 | 29.1 |
| clk_word rise, doubled wire (ps) | 55.6 | 84.0 | 72.3 | 41.3 | 47.3 |
| clk_word fall, doubled wire (ps) | 43.8 | 61.9 | 56.1 | 34.2 | 37.9 |
| clk_word falling edge after phi_even's, doubled wire (ps) | 43.9 | 71.1 | 63.5 | 31.6 | 34.4 |

These runs held the lag to a lower end of 15 ps, and row word_lag_early was missed at ff_cold and ff_hot with the wire load as drawn. The lower end is now 5 ps, which the same lags meet by 6.60 ps at ff_cold, because the logic's timing does not rest on it (Clock path design notes, section Word clock lag). With both outputs open the lag was 28 ps at ff_cold (scratch copy of clock_path_dividers.sp, schematic), so the demux gates and the logic's input delay clk_word by about 16 ps there, while clk_core carries only its wire and one input. Doubling the wire slows clk_core more than clk_word, because its load is mostly wire, so the row is met at 2x. The fixes tried are in Clock path design notes, section Word clock lag.

The clk_word rows show the word clock as the demuxes see it. The edges take 30 to 84 ps, and the falling edge moves from 27 to 71 ps after phi_even's over the corners and wire loads.

## Testbench

benches/clock_path.sh runs three decks in the signoff folder and prints the figures above.

- clock_path_chain.sp runs the whole path at code 0 for 2 ns, with a second receiver that carries 12 mV on one input device. The receiver's coupling caps need up to 1.1 ns to settle (ss_cold with doubled wire load, in a scratch copy of the deck), so the lane clocks are measured on the edge that enters after 1120 ps. Each lane clock is measured over two cycles, and the testbench fails if the two differ by more than 0.5 ps or a cycle is not 125 ps within 0.5 ps.
- clock_path_codes.sp steps the delay line through eight code and skew pairs, one every 750 ps. Each pair is measured on the second rising edge after the change, because the first one trails an edge that crossed the line while its caps switched.
- clock_path_dividers.sp runs the spine alone for 250 ps of start and three periods of clk_core (6.4 ns), with clk_word and clk_core loaded as in the lane, and measures the divided clocks and the lag. Its input comes from bench inverters, which does not move the lag, because the lag starts at word_an, after the input.

The chain deck carries the same word and core clock loads and places clk_word's falling edge against lane_clk0. The testbench reads word_lag_min and word_lag_max from flow/word_budget.tcl, and fails when either is missing, given twice or not a number.

Every deck sets `.option rshunt=1e9`. Off MOS caps leave internal device nodes with no DC path, and without the shunt the operating point fails at some corners.
