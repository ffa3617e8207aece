# Front end design notes

- **Floating latch nodes in tx_mux** (front_end_tx.sp, tt). The first mux used bare clocked inverters as retiming latches. At the operating point one latch is always opaque, so its output floated, dynamic gmin stepping failed and only source stepping found a solution. Each latch now has a clocked keeper (six fins in all), and the operating point converges at once.
- **Transmitter transient aborted** (front_end_tx.sp, ff_cold). The run stopped at 0.99 ns with "timestep too small" on a data source branch, and the pattern check then failed on measures outside the run. The 2,040-fin output stage beside the T line upsets the trapezoidal integrator. The deck now sets method=gear, and all five corners finish. A deck that includes tx_driver with a T line will likely need the same option.
- **Static drivers swapped** (front_end_tx.sp, tt). The first on-resistance figure was 11.8 Mohm because the high and low drivers had their inputs the wrong way round for a non-inverting chain. The inputs were swapped.
- **Far-end delay from the wrong edge** (front_end_tx.sp, tt). tx_far_delay_ps came out at -25 ps, because the target crossing was searched from the same time as the trigger and found the previous bit. The target now starts after the trigger edge, and the delay is 100 ps.
- **Leg switches of equal size** (threshold_dac, t_dac.sp in scratch, tt). With 1.4 kohm in every leg, code 64 sat 1.4 mV below vref_mid and the smallest step was 1.04 mV at the major carry. The switch resistance now scales with bit weight (175 ohm for bit 6, 1.4 kohm for bits 3 to 0). Code 64 is 0.15 mV low and the smallest step is 2.22 mV.
- **Code sweep by operating points too slow** (front_end_ref.sp, tt and ss_cold). One operating point per code took 92 s at tt, because after every `alter` the BSIM-CMG model diverges from the old solution and dynamic gmin stepping needs about 360 iterations. Source stepping alone (noopiter) cut this to 28 s, but at ss_cold it failed at some codes and fell back to a transient operating point, which ran for minutes. A DC sweep with B-source bit decoders also failed to converge at code changes. The deck now counts the codes with pulse trains in two transient runs, with Cref set to 1 aF so that each code settles in 250 ps. At reltol=1e-4 the levels were off by up to 25 uV, so the deck uses 1e-5. The bench now takes 32 to 43 CPU seconds a corner.
- **Vectors lost between analyses** (front_end_ref.sp and front_end_rx.sp, tt). Figures made with `let` after one analysis were invisible after the next, and printing vectors from two plots prefixed their names. Loop state is now made before the first analysis, and every figure is written with echo.
- **Calibration switch too weak** (front_end_rx.sp, tt). With 120 fins (51 ohm) the kickback bump in calibration was 7.9 mV against 6.2 mV in operation. At 160 fins (38 ohm) the two are 6.13 and 6.10 mV.
