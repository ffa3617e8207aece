# Slicer design notes

Failures met while designing the slicer, the SR latch and their testbench, in the order they were met. Early runs used scratch decks built like the offset and delay decks of benches/slicer.sh, with a hand-made corner header.

- First trim (a bit switch and a sign switch in series from xa to a capacitor), offset search at tt: code 1 moved the trip point by 6.3 mV and code 2 by 7.6 mV, so the code was not monotonic. The on-state channel and junctions of a 1-fin switch on xa are worth about 4 mV by themselves. The capacitors now sit on xa and the switches on their bottom plates.
- Coupling capacitors behind the same two-switch chain, offset search at tt: codes 1, 2 and 4 all gave 3.8 mV. The sign switch alone changed what the off chains coupled onto xa, so the offset followed the sign bit and not the code. Each side and bit now has a single switch driven from a decoded enable.
- MOS capacitors on xa with decoded enables on their source and drain, offset search at tt: code 15 gave more offset than code 16. The large devices drew their channel charge through the 1-fin pass gates of the decoder and lost weight. This scheme was dropped.
- slicer_delay.sp at tt and ss_hot: with the previous decision opposite, q changed on the conditioning decision, before the measured edge. The first decision after the DC state missed the charge that a 50 ps reset leaves on xa, xb and the trim capacitors, so the trip point found from the DC state was off by more than 20 mV at ref 0.03 V. The xa and xb reset devices went from 2-fin lvt to 4-fin slvt, and the offset search now reads the second decision of each run.
- Offset search at ss_cold with a NOR latch: the code-0 offset was -10 mV. The NOR latch loaded outn with 6 fins and outp with 4. Both latch inputs now see the same gates.
- slicer_delay.sp at ss_cold with the first sizing (8-fin input devices, 16-fin tail, lvt cross PMOS, 1:1 latch input inverters): clk_to_q_ps was 64 ps, at ref 0.27 V with the capacitors on outp's side. Integration took 29 ps and the latch 19 ps. The input devices went to 16 fins, the tail to 32 fins, the cross PMOS to slvt and the latch input inverters were skewed toward an early fall, which gave 38.6 ps.
- Bench at ss_cold: phi's low phase at the pin measured 75.5 ps and failed its own check. The source low time went from 64 ps to 63.5 ps.
- Bench at tt, ss_cold: 64 to 91 CPU seconds a corner. The searches now drop cases whose iterations are spent, search full-scale codes on one side of zero only, and run at a 2 ps step. It now takes 50 to 70 CPU seconds a corner on a shared machine.
- Bench at ss_hot: hysteresis of 1.9 mV between a previous high and a previous low decision. The 2-fin lvt output reset left outp or outn above ground at the next edge. The output reset devices are now slvt, which gave 0.5 mV or less.
- slicer_delay.sp at tt: the hold check found no value of q after the measure named q_rise_003, because a measure result shadows the node voltage of the same name. The measure is now named decided_rise_003.
- slicer_offset_0.sp at ff_cold: "timestep too small" at a latch node near a near-metastable decision, first with a 3 ps step and then once at 2 ps. Every deck now carries cshunt of 0.01 fF, and a stalled run is repeated once with Gear integration.
- Bench at ss_hot with wire_scale 2: the bench stopped on its own check, "rise_003: low phase of 76.7202 ps is longer than 75 ps". The check is right, since the slicer must not be timed with more evaluation time than the clock path guarantees. The fault was the driver, whose duty moves with the doubled 2 fF on phi, and which at 2x also answers a 1.5 ps shorter source low time with a 2 ps shorter low phase at the pin. Fix: each run sets the source's low time by secant steps on a one-slicer deck until the typical case is 75 ps low within 0.05 ps (three runs at ss_hot, 2x). The hold check, 45 ps into the reset after a 24 ps driver delay, then fell past the end of the 275 ps run, so the delay deck now runs to 300 ps. latch_delay at ss_hot is 38.0 ps at 1x and 42.0 ps at 2x.
- slicer_offset_5.sp inside benches lane and model, ff_cold: a search decision near metastability stalled the run with "timestep too small" at node set_b of the SR latch, with the trapezoidal rule and again with Gear, so the CI run lost both benches at that corner. The same deck runs to its end at a 1 ps step limit with either method. Fix: a run that stalls with Gear is repeated once more at a 1 ps step limit.
- Slicer bench on copies, ss_hot, with phi 35 ps high at the clk pin (the least that reset_phase allows, against the 50 ps that the bench gave): the trim worked backwards at ref 0.15 V and the code-0 trip point moved by 11 mV with the previous decision. The reset devices were sized for 50 ps, so xa, xb, the trim capacitors and the outputs still held charge at the next falling edge. Fix: Nreset_xa and Nreset_xb went to 4 fins x 2 and Nreset_outn and Nreset_outp to 2 fins x 2, lane_clock_load took the added gate fins, and the slicer, offset and threshold benches now clock the slicers 35 ps high from a copy of the lane buffer loaded as in the lane. At ss_hot this gave 48.8 mV of trim range and 1.4 mV of hysteresis, but with doubled wire the hysteresis was 4.2 mV and lane 0's worst offset after trim 6.9 mV. A third finger on the output reset devices (2 fins x 3) brought the hysteresis to 0.5 mV at ss_hot and 1.9 mV with doubled wire, for 8 more gate fins a phase, and clock_path gives 42.5 ps of reset at ss_hot (36.1 ps with doubled wire).
- Slicer bench at ss_cold with those reset devices: the transient's operating point failed (singular matrix, then gmin and source stepping and the transient start failed), also with Gear and a 1 ps step. The first singular pivot is always at an internal node of a transistor model (the #t or #di nodes), and only q and qb of the ten SR latches were held at their start values, the rest of each latch being left to the search from zero. Holding set_b, reset_b and both slicer outputs at their reset values as well made that deck converge, but the same failure came back at ss_cold with doubled wire. Fix: every deck of the bench carries rshunt of 1 Gohm (0.7 nA at most per node) besides the held latch nodes. Both failing decks then reach their ends, and the decisions of the first moved in the fourth digit.
