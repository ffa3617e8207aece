# Back end design notes

- decision_loop clocked deck, tt: the transient stopped at its first point ("timestep too small, trouble with node phi_even"). The operating point did not converge because the dynamic demux nodes have no DC path. The deck first started from zero node voltages, and now sets `.options rshunt=1e10`, which converges at all five corners. The same failure occurs with the demux alone, so any deck that holds a demux needs the shunt or a start without an operating point.
- decision_loop clocked deck, tt: the first version took 14 CPU minutes (0.25 ps step, 128 bits, inverter drivers on every source, inverter loads on the outputs). Model evaluation is about 12 us a device and iteration. A 2 ps maximum step, 56 bits, resistor-fed slicer sources and capacitor loads brought the whole bench to 62 to 70 CPU seconds a corner.
- decision_loop setup deck, tt: with Gear integration the step collapsed on the latch clock at 165 ps. The decks use the default trapezoidal method.
- decision_loop clocked deck, tt: an alternating 1010 pattern held each half at a constant bit, so no data edges reached the latches. The pattern now starts with 1100 groups, in which each half's selected slicer changes at every bit.
- decision_loop ring deck, tt and ss_hot: the first loop (force pass gate, inverter for the select complement, pass-gate mux, clocked-inverter latch) took 38 ps a hop at tt. The mux waited for the complement of sel, and the clocked inverter alone took 12 ps. A pass-gate latch and an AOI22 complement gave 46 to 47 ps at ss_hot. The select was rebuilt so that it needs sel in true form only, which gave 38 to 49 ps at ss_hot.
- decision_loop clocked deck, tt, scratch SR latch: with 2-fin lvt data stacks in the select, out rose in 45 ps after d_high and d_low both rose, because the stacks also charged the latch that had just opened. The data inverters and stacks are 3-fin slvt.
- decision_loop clocked deck, ss_hot: word_errors = 4 with latch_errors = 0. With smaller data stacks the latch q settled 2 ps after phi fell, and the demux shifted one inverter delay after phi fell. The demux shift clock now lags phi by three gates, and the data stacks went back to 3-fin slvt.
- demux alone with clk_word swept, ff_cold and ss_hot: the C2MOS sampler with 1-fin lvt devices took clk_word 17 ps (ff_cold) to 35 ps (ss_hot) before phi rose, because its master stage was slow. With clk_word's falling edge 27 ps before phi_even's rising edge at ss_hot, the even sampler would have sat on the edge. The sampler has 2-fin slvt devices and runs on the delayed clock, which puts its sampling instant within 3 ps before phi rises at all five corners.
