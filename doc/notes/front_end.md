# Front end design notes

- **Floating latch nodes in tx_mux** (front_end_tx.sp, tt). The first mux used bare clocked inverters as retiming latches. At the operating point one latch is always opaque, so its output floated, dynamic gmin stepping failed and only source stepping found a solution. Each latch now has a clocked keeper (six fins in all), and the operating point converges at once.
- **Transmitter transient aborted** (front_end_tx.sp, ff_cold). The run stopped at 0.99 ns with "timestep too small" on a data source branch, and the pattern check then failed on measures outside the run. The 2,040-fin output stage beside the T line upsets the trapezoidal integrator. The deck now sets method=gear, and all five corners finish. A deck that includes tx_driver with a T line will likely need the same option.
- **Static drivers swapped** (front_end_tx.sp, tt). The first on-resistance figure was 11.8 Mohm because the high and low drivers had their inputs the wrong way round for a non-inverting chain. The inputs were swapped.
- **Far-end delay from the wrong edge** (front_end_tx.sp, tt). tx_far_delay_ps came out at -25 ps, because the target crossing was searched from the same time as the trigger and found the previous bit. The target now starts after the trigger edge, and the delay is 100 ps.
- **Leg switches of equal size** (threshold_dac, t_dac.sp in scratch, tt). With 1.4 kohm in every leg, code 64 sat 1.4 mV below vref_mid and the smallest step was 1.04 mV at the major carry. The switch resistance now scales with bit weight (175 ohm for bit 6, 1.4 kohm for bits 3 to 0). Code 64 is 0.15 mV low and the smallest step is 2.22 mV.
- **Code sweep by operating points too slow** (front_end_ref.sp, tt and ss_cold). One operating point per code took 92 s at tt, because after every `alter` the BSIM-CMG model diverges from the old solution and dynamic gmin stepping needs about 360 iterations. Source stepping alone (noopiter) cut this to 28 s, but at ss_cold it failed at some codes and fell back to a transient operating point, which ran for minutes. A DC sweep with B-source bit decoders also failed to converge at code changes. The deck now counts the codes with pulse trains in two transient runs, with Cref set to 1 aF so that each code settles in 250 ps. At reltol=1e-4 the levels were off by up to 25 uV, so the deck uses 1e-5. The bench now takes 32 to 43 CPU seconds a corner.
- **Vectors lost between analyses** (front_end_ref.sp and front_end_rx.sp, tt). Figures made with `let` after one analysis were invisible after the next, and printing vectors from two plots prefixed their names. Loop state is now made before the first analysis, and every figure is written with echo.
- **Calibration switch too weak** (front_end_rx.sp, tt). With 120 fins (51 ohm) the kickback bump in calibration was 7.9 mV against 6.2 mV in operation. At 160 fins (38 ohm) the two are 6.13 and 6.10 mV.
- **Shelf of the plan flattened by the slicer load** (sizing estimate on the channel bench's ss_hot pulse, scratch script). With 3 fF of slicer gates and wire on its output, a shelf of 0.8 at DC with its zero at 1 GHz and 100 fF of bypass gave a worst-phase eye of 62.7 mV instead of 67 mV, and 57.5 mV with R and C at -15 %. The load lowers the gain above the pole to 0.97, so the shelf is only 0.82 deep against its own high-frequency gain. The shelf now has a DC gain of 0.75 and its zero at 0.70 GHz, which gives 64.4 to 67.1 mV over the spread.
- **Switch resistance read through the shelf** (front_end_rx.sp, tt). With the shelf on in_raw, cal_switch_ron_ohm read 29.3 ohm instead of 38.6 ohm. The 3.5 kohm of the ladder behind vref_mid let the shelf's 12.6 kohm take 22 % of the test current. The deck now reads the shelf's share from its series resistor and takes it off the test current, which gives 37.6 ohm. The rest of the difference is bias, since vref_mid now rises by 55 mV under the test current instead of 70 mV.
- **Figures lost between AC analyses** (front_end_shelf.sp, tt). shelf_zero_ghz printed empty, because shelf_dc_gain was made after the first AC analysis and is not seen from the second. It is now made before the first analysis, as in the other decks.
- **Calibration level pulled down by switch leakage** (front_end_shelf.sp, ss_hot and ff_hot). With the line low during calibration, the open signal switch (240 slvt fins at Vgs = 0 with 0.15 V across) leaks about 2.2 uA from in_raw into the pad at ff_hot. The leakage pulls vref_mid 7.7 mV low through the ladder's 3.5 kohm, and the slicer input ends 5.7 mV below the code-64 threshold (3.2 mV at ss_hot, under 0.3 mV at the other corners). Without the shelf it would be the full 7.7 mV. The shelf itself returns exactly to 3/14 of vdd, so cal_level_error_mv is now read with the pad at vref_mid, and cal_code64_error_mv reports the leakage case. The signal switch is now 264 lvt fins, which leaves 0.85 mV at ff_hot and 0.38 mV at ss_hot, for 2 fF more at the pad and 82 ohm instead of 55 ohm at worst (Transmitter and receiver front end, Receiver input). With the pad above in_raw the switch's source is on the in_raw side at Vgs = -0.15 V, and vref_mid moves by only 0.07 mV at ff_hot.
- **Calibration level read with the pad at twice vref_mid** (front_end_shelf.sp, found by tests/front_end_shelf.py on ideal stand-ins). The line was set to 6/7 of vdd, so the pad sat at 0.3 V instead of vref_mid, and the stand-in case read 12.4 mV against 0. On the real cells the figure still came out under 0.02 mV, because the open switch barely leaks with its pad side high, so only the test showed it. The line is now set to 3/7 of vdd, and the figure is under 2e-5 mV at every corner.
- **Calibration switch leaking in operation** (operating points of rx_input with the ladder and shelf in a scratch deck, ff_hot and ss_hot). The single calibration switch of 160 slvt fins sits between in_raw and vref_mid with its gate at 0 V while cal is low. With the line low its source is in_raw, so it drew 2.2 uA from vref_mid with the pad at 0 V and 5.4 uA with the pad 30 mV below ground, which the line reaches at the worst aggressor phase. vref_mid sagged 6.5 and 16.1 mV at ff_hot and followed the data. The switch is now a T whose middle node is grounded while cal is low: 160 slvt fins on the in_raw side, so that the pad sees the same load, and 960 rvt fins on the vref_mid side, which leak 0.27 uA into the grounded node at ff_hot whatever the line does. A T of two slvt halves of 320 fins drained 4.2 uA whatever the line did, since its vref_mid half has twice the fins and always sees 0 V on its source, and an lvt half of 480 fins drained 1.0 uA. The T has 47 ohm at tt against 38 ohm, which leaves the kickback bumps of the two modes within 7 % (Transmitter and receiver front end, Receiver input).
- **Calibration level blind to the T switch** (fifth design review, front_end_shelf.sp). The row read the slicer input with the pad, the shelf's return and vref_mid at one level, so an open reference half of the T left it at vref_mid. Read with the line held low instead (scratch decks on each corner's cells), a copy with Ncal_ref's gate on vss failed only at ss_hot (-2.71 mV) and ff_hot (-4.77 mV) and passed at tt, ss_cold and ff_cold (-0.22, -0.04 and -0.09 mV), because the open signal switch leaks enough to pull the level only when hot. The deck then drew 100 nA from in_raw with the pad at vref_mid, so that the patched copy failed at every corner, but at tt and the cold corners it failed only through that test current, since the open signal switch draws 4 to 22 nA there (Design review, DR40). The deck now reads the level with the line low and no test current, as offset calibration has it, and the patched copy fails at ss_hot and ff_hot (-2.71 and -4.77 mV), where the switch draws 236 and 562 nA (Transmitter and receiver front end, Shelf, Response).
