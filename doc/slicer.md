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
| Nreset_xa, Nreset_xb | nmos_slvt | 4 each | empty xa, xb and the trim capacitors within the 50 ps high phase |
| Nreset_outn, Nreset_outp | nmos_slvt | 2 each | clear the outputs fully, lvt left 1.9 mV of hysteresis at ss_hot |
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

A sweep of all 63 codes at ref 0.15 V (bench slicer with SLICER_TRIM_SWEEP=1, schematic) found the code monotonic at tt and ss_cold. The largest step is at the MSB carry (code 15 to 16), and the smallest near full scale.

| Corner | Trip point at code -31 / 0 / +31 (mV) | Smallest step (mV) | Largest step (mV) |
|---|---|---|---|
| tt | +54.9 / -0.8 / -62.3 | 1.5 | 3.2 |
| ss_cold | +50.8 / -0.4 / -56.9 | 0.7 | 3.7 |

## Results

Every figure comes from bench slicer (benches/slicer.sh), schematic, run with `signoff sim signoff/babrx.toml slicer --corner X`.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| clk_to_q_ps, worst case (ps) | 27.4 | 38.0 | 39.0 | 20.5 | 19.5 |
| clk_to_q_typ_ps (ps) | 21.6 | 30.4 | 28.2 | 17.8 | 16.1 |
| trim_step_mv, one LSB at ref 0.15 V (mV) | 2.1 | 2.6 | 2.3 | 2.1 | 2.1 |
| trim range at ref 0.15 V, up / down (mV) | 55 / 61 | 48 / 50 | 50 / 56 | 55 / 60 | 51 / 56 |
| trim_range_mv, least over ref 0.03 to 0.27 V (mV) | 45 | 42 | 40 | 46 | 42 |
| offset_code0_mv (mV) | -0.5 | -0.2 | -0.2 | -0.9 | -1.2 |
| hysteresis_mv (mV) | -0.5 | 0.9 | 0.0 | -0.5 | -0.9 |
| sampling_delay_ps, after the clk edge (ps) | 4.1 | 4.5 | 5.8 | 2.5 | 2.9 |
| aperture_ps, middle half of the weight (ps) | 3.8 | 6.1 | 5.2 | 3.3 | 2.8 |
| kickback_in_fc, 50 ohm source (fC) | 0.35 | 0.29 | 0.30 | 0.44 | 0.45 |
| kickback_ref_fc, 2.4 kohm source (fC) | 0.40 | 0.32 | 0.32 | 0.51 | 0.51 |

The table predates the calibration of phi's low phase. At ss_hot it was rerun with the calibration (`signoff sim signoff/babrx.toml slicer --corner ss_hot -j 1`), and no figure moved in its last shown digit. The other corners were not rerun. Rows latch_delay (60 ps) and latch_delay_stretch (50 ps) hold at ss_hot and ss_cold. The worst case is always the rising q at ref 0.27 V, with the capacitors on the ref side, and it ends at least 35 ps before the 75 ps low phase does. The decision is taken about 3 to 6 ps after the falling clk edge, over a window of 3 to 6 ps. The search resolution is 0.47 mV for the code-0, hysteresis and LSB cases and 0.94 mV for full-scale codes.

## How the bench measures

- Phi is driven from a pulse source through 100 ohm and two lvt inverters (3/2 and 6/4 fins) with 2 fF of wire. The driver's duty moves with the load on phi (1.7 ps at ss_hot with the wire loads doubled), so each run first sets the source's low time by secant steps on a short deck, at most four runs of it, until the typical rising case is 75 ps low at the clk pin within 0.05 ps. The other cases are then 75 ps low within 0.5 ps, and 50 ps high.
- in is driven through 50 ohm. ref is driven through 2.4 kohm with 200 fF at the gate, as the threshold DAC presents it.
- q is loaded by a 2-fin lvt inverter (the data input of dfe_select) and 0.15 fF. outp and outn carry 0.15 fF each.
- Every run makes one decision and then the measured one, because the first decision after the DC state misses the charge that each reset leaves on xa, xb and the trim capacitors. The input moves between 100 and 115 ps, in the high phase before the measured edge.
- clk_to_q is measured from clk at vdd/2 to q at vdd/2, with the previous decision opposite and the input 20 mV beyond the trip point. For the worst case the full-scale code (31) puts the capacitors on the side that must win, and the trip point is the one that code gives, as in a slicer whose own offset the code cancels. This is checked at ref 0.03, 0.15 and 0.27 V and in both directions. clk_to_q_typ_ps uses code 0 at ref 0.15 V.
- The bench fails if q has not moved before clk rises, if q does not hold its value 45 ps into the following reset, or if the low phase exceeds 75.5 ps.
- Offsets are found by bisection of the input, counted by iterations (6 for codes 0 and 1, 7 for full scale). The hysteresis is the code-0 trip point after a low decision less the one after a high decision.
- The aperture cases step the input by 80 mV across the trip point and bisect the step time (6 iterations over 30 ps). The decision turns when three quarters, or one quarter, of the sampling weight lies after the step. sampling_delay_ps is the middle of the two step times after the clk edge, and aperture_ps is their distance.
- Kickback is the charge from each input source, integrated over the low phase, with code 0 and in 20 mV above ref. It returns in the reset phase.
- A run that stops on "timestep too small" is repeated once with Gear integration. A run that does not reach its end marker, or a missing measure, fails the bench.
- The bench takes 50 to 70 CPU seconds a corner on a shared machine.

Setting SLICER_TRIM_SWEEP=1 makes the bench search all 63 codes at ref 0.15 V (9 iterations each), print each trip point and check that the code is monotonic. This takes 13 to 16 CPU minutes and is not part of signoff.

## Loads and counts

| Item | Value |
|---|---|
| Gates on clk | 44 fins, 32 pmos_slvt in the tail and 12 nmos_slvt in the reset devices |
| clk pin capacitance, tt | 1.5 fF in reset, 2.4 fF in evaluation |
| in and ref capacitance each, tt | 0.35 fF in reset, 1.05 fF after a decision |
| slicer | 53 transistors, 10 trim capacitors, 24 wire loads |
| sr_latch | 12 transistors, 2 wire loads |

The wire loads of the nets between blocks (in, ref, clk, outp, outn, q) belong to the level above, so the slicer has none on its ports. The pin capacitances come from an ac analysis of the slicer alone at 1 GHz, with the clock held high or low.
