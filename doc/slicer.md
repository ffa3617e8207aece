# Slicer and SR latch

The slicer is a StrongARM comparator with a PMOS input pair and a PMOS tail to vdd, which suits the 0.03 to 0.30 V input common mode. Its clock is the active-low sample clock phi. While clk is high, NMOS devices hold xa, xb, outp and outn at ground. At the falling edge of clk the tail turns on, the input pair charges xa and xb, the cross-coupled pairs take over, and one output goes to vdd for the rest of the low phase. outp goes high when in is above ref.

The SR latch holds the decision while the slicer resets, so q is valid for 2 UI from the decision to the next one.

## Ports

| Cell | Port | Direction | Function |
|---|---|---|---|
| slicer | in | input | data, gate of the input device on the xa side |
| slicer | ref | input | threshold, gate of the input device on the xb side |
| slicer | clk | input | phi, evaluates while low, resets while high |
| slicer | trim5 | input | trim sign, static, 0 or vdd |
| slicer | trim4 .. trim0 | input | trim magnitude, binary, static, 0 or vdd |
| slicer | outp, outn | output | low in reset, outp high when in > ref |
| sr_latch | s, r | input | slicer outp and outn, both low holds |
| sr_latch | q, qb | output | q = 1 after s pulses, q = 0 after r pulses |

## Sizes

All devices have L = 20 nm.

| Device | Flavour | Fins | Reason |
|---|---|---|---|
| Ntail | pmos_slvt | 32 | drops less than 50 mV, so the pair keeps its overdrive at ref 0.27 V |
| Nin, Nref | pmos_slvt | 16 each | gm against the trim load on xa and xb, overdrive up to 0.30 V input |
| Ncross_pa, Ncross_pb | pmos_slvt | 4 each | take over from xa and xb early |
| Ncross_na, Ncross_nb | nmos_slvt | 2 each | pull the losing output down with little output load |
| Nreset_xa, Nreset_xb | nmos_slvt | 8 each (4 x 2) | empty xa, xb and the trim capacitors within a 35 ps high phase at ss |
| Nreset_outn, Nreset_outp | nmos_slvt | 6 each (2 x 3) | clear the outputs and latch inputs within a 35 ps high phase at ss with doubled wire, slvt so no residue carries a decision over |
| Nswitch bits 4 .. 0 | nmos_slvt | 6, 3, 1, 1, 1 | about 2 ps with their capacitor at ss |
| Ctrim bits 4 .. 0 | capacitor | 1.28, 0.68, 0.429, 0.236, 0.148 fF | binary weight after the bottom-plate parasitic, MSB raised for compression |
| trim decode | rvt | 1 each | static |
| sr_latch set_b, reset_b inverters | pmos_lvt 1, nmos_slvt 2 | 3 each | trip early on the rising slicer output |
| sr_latch q and qb drivers | pmos_slvt 3, nmos_slvt 2 | 5 each | drive the dfe_select input and wire |
| sr_latch keeper | rvt | 1 each | weak enough for the drivers to win at once |

The tail is twice the pair because the ref 0.27 V case with the trim capacitors on the winning side sets the latency. Larger input devices also lower the trim sensitivity on xa, which brings the LSB down to about 2 mV.

## Offset trim

Each of xa and xb carries five binary trim capacitors. The top plate of each capacitor sits on xa or xb, and an NMOS switch grounds its bottom plate. A switched-off capacitor only adds its small series combination with the bottom-plate parasitic, and a 1-fin switch alone is worth about 4 mV, so the switch is kept off the integrating node. Each side and bit has its own switch, driven by a decoded enable (a pass gate from trim_k selected by trim5, and a pull-down for the unused side). At code 0 every switch is off on both sides, so the two sides stay identical.

Capacitors on a side slow that side down, which moves the trip point toward the other input.

| trim5 | Capacitors on | Trip point moves | Use for a slicer whose trip point is |
|---|---|---|---|
| 1 | xa (in side) | down, about 2 mV a step | above ref |
| 0 | xb (ref side) | up, about 2 mV a step | below ref |

The step shrinks at high codes because the added capacitance lowers the sensitivity, and the MSB capacitor is raised to keep the code monotonic. The range also falls as the input common mode rises, because the overdrive of the pair shrinks.

A sweep of all 63 codes at ref 0.15 V (bench slicer with SLICER_TRIM_SWEEP=1, schematic, with the former 50 ps reset phase and half-size reset devices) found the code monotonic at tt and ss_cold. The largest step is at the MSB carry (code 15 to 16), and the smallest near full scale.

| Corner | Trip point at code -31 / 0 / +31 (mV) | Smallest step (mV) | Largest step (mV) |
|---|---|---|---|
| tt | +54.9 / -0.8 / -62.3 | 1.5 | 3.2 |
| ss_cold | +50.8 / -0.4 / -56.9 | 0.7 | 3.7 |

## Results

Every figure comes from bench slicer (benches/slicer.sh), schematic, run with `signoff sim signoff/babrx.toml slicer --corner X`, and for the last two columns with `--at wire_scale=2`. phi is 90 ps low and 35 ps high at the clk pin in every run.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | ss_hot, 2x wire | ss_cold, 2x wire |
|---|---|---|---|---|---|---|---|
| clk_to_q_ps, worst case (ps) | 28.8 | 41.3 | 41.1 | 21.9 | 20.5 | 46.3 | 45.9 |
| clk_to_q_typ_ps (ps) | 22.7 | 32.4 | 29.4 | 19.0 | 17.0 | 37.8 | 34.3 |
| trim_step_mv, one LSB at ref 0.15 V (mV) | 2.3 | 2.8 | 2.6 | 2.3 | 1.9 | 1.4 | 1.4 |
| trim range at ref 0.15 V, up / down (mV) | 59 / 66 | 62 / 69 | 56 / 65 | 59 / 66 | 53 / 60 | 47 / 51 | 44 / 48 |
| trim_range_mv, least over ref 0.03 to 0.27 V (mV) | 45.5 | 48.8 | 42.2 | 47.8 | 41.3 | 37.3 | 32.6 |
| offset_code0_mv (mV) | -0.9 | -0.5 | -0.5 | -1.4 | -1.4 | -0.2 | -0.2 |
| hysteresis_mv (mV) | -0.5 | 0.5 | 0.5 | -0.5 | -0.5 | 1.9 | 0.9 |
| sampling_delay_ps, after the clk edge (ps) | 4.6 | 6.0 | 6.3 | 3.3 | 3.4 | 6.4 | 6.8 |
| aperture_ps, middle half of the weight (ps) | 3.8 | 5.2 | 4.7 | 2.8 | 2.3 | 6.1 | 5.2 |
| kickback_in_fc, 50 ohm source (fC) | 0.37 | 0.30 | 0.30 | 0.47 | 0.44 | 0.29 | 0.30 |
| kickback_ref_fc, 2.4 kohm source (fC) | 0.41 | 0.34 | 0.33 | 0.54 | 0.52 | 0.33 | 0.33 |
| source_low_ps, calibrated (ps) | 76.5 | 75.7 | 76.0 | 76.7 | 76.8 | 74.7 | 75.3 |

Rows latch_delay (60 ps) and latch_delay_stretch (50 ps) hold at every corner and at both ss corners with doubled wire. The worst case is always the rising q at ref 0.27 V, with the capacitors on the ref side, and it ends at least 28 ps before the 75 ps evaluation phase that eval_phase guarantees. The decision is taken about 3 to 7 ps after the falling clk edge, over a window of 2 to 6 ps. The search resolution is 0.47 mV for the code-0, hysteresis and LSB cases and 0.94 mV for full-scale codes, so the LSB and hysteresis rows carry one or two steps of that resolution.

With doubled wire the reset phase is 35 ps at the pin, against the 36.1 ps (ss_hot) and 38.6 ps (ss_cold) that the clock path gives there. At ss_hot the trim range falls to 37.3 mV and the hysteresis rises to 1.9 mV. With 2 x 2 fins on the output reset devices the hysteresis there was 4.2 mV, and scratch runs of the bench at ss_hot with doubled wire showed where the residue sat: a third finger on the output reset devices brought it to 1.9 mV, and a third on the xa and xb reset devices only to 3.8 mV. At ss_cold with doubled wire the least range, at ref 0.27 V, is 32.6 mV. Both still cover the 30.3 mV that the worst named draw needs at ss_hot.

The bench takes 52 to 58 CPU seconds a corner on a shared machine, and 110 at ff_cold.

## How the bench measures

- phi comes from a copy of the lane buffer of clock_spine (24 rvt fins) behind a 100 ohm source and one lvt inverter. It is loaded as in the lane by the slicer under test, the rest of lane_clock_load on that phase as gate capacitance (33 NMOS and 37 PMOS slvt fins) and 2 fF of wire. Unlike the lane, the buffer's input comes from the bench inverter rather than the spine's branch, and the other slicer, the decision latch and the demux carry no drain swing.
- The driver's duty moves with the corner and the load, so each run first sets the source's low time by secant steps on a short deck, at most four runs of it, until the typical rising case is 90 ps low at the clk pin within 0.05 ps. That leaves the 35 ps reset phase that reset_phase allows. The other cases are then within 0.5 ps of it.
- in is driven through 50 ohm. ref is driven through 2.4 kohm with 200 fF at the gate, as the threshold DAC presents it.
- q is loaded by a 2-fin lvt inverter (the data input of dfe_select) and 0.15 fF. outp and outn carry 0.15 fF each.
- Every run makes one decision and then the measured one, because the first decision after the DC state misses the charge that each reset leaves on xa, xb and the trim capacitors. The input moves between 110 and 125 ps, once the first decision has settled and at least 15 ps before the measured edge.
- The operating point starts from defined latch states: q, qb, both internal nodes of the SR latch and both slicer outputs are held at their reset values through it. Every deck carries rshunt of 1 Gohm, without which the operating point failed at ss_cold.
- clk_to_q is measured from clk at vdd/2 to q at vdd/2, with the previous decision opposite and the input 20 mV beyond the trip point. For the worst case the full-scale code (31) puts the capacitors on the side that must win, and the trip point is the one that code gives, as in a slicer whose own offset the code cancels. This is checked at ref 0.03, 0.15 and 0.27 V and in both directions. clk_to_q_typ_ps uses code 0 at ref 0.15 V.
- The bench fails if q has not moved within 75 ps of the falling clk edge (the shortest evaluation phase that eval_phase allows), if q has lost its value at the end of the following reset, or if a reset phase exceeds 35.5 ps. It prints the shortest low phase (phi_low_ps), the longest high phase (phi_high_ps) and the calibrated source low time (source_low_ps).
- Offsets are found by bisection of the input, counted by iterations (6 for codes 0 and 1, 7 for full scale). The hysteresis is the code-0 trip point after a low decision less the one after a high decision.
- The aperture cases step the input by 80 mV across the trip point and bisect the step time (6 iterations over 30 ps). The decision turns when three quarters, or one quarter, of the sampling weight lies after the step. sampling_delay_ps is the middle of the two step times after the clk edge, and aperture_ps is their distance.
- Kickback is the charge from each input source, integrated over the low phase, with code 0 and in 20 mV above ref. It returns in the reset phase.
- A run that stops on "timestep too small" is repeated with Gear integration, and then at a 1 ps step limit. A run that does not reach its end marker, or a missing measure, fails the bench.

Setting SLICER_TRIM_SWEEP=1 makes the bench search all 63 codes at ref 0.15 V (9 iterations each), print each trip point and check that the code is monotonic. This takes 13 to 16 CPU minutes and is not part of signoff.

## Loads and counts

| Item | Value |
|---|---|
| Gates on clk | 60 fins, 32 pmos_slvt in the tail and 28 nmos_slvt in the reset devices |
| clk pin capacitance, tt | 1.5 fF in reset, 2.4 fF in evaluation |
| in and ref capacitance each, tt | 0.35 fF in reset, 1.05 fF after a decision |
| slicer | 53 transistors, 10 trim capacitors, 24 wire loads |
| sr_latch | 12 transistors, 2 wire loads |

The wire loads of the nets between blocks (in, ref, clk, outp, outn, q) belong to the level above, so the slicer has none on its ports. The pin capacitances come from an ac analysis of the slicer alone at 1 GHz, with the clock held high or low, made with the former 12 reset fins, so the clk pin is now larger.
