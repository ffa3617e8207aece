# Lane testbench

The lane testbench (`benches/lane.py`, bench `lane`) carries PRBS7 from the far-end transmitter through the coupled trace, with both aggressors switching, into one transistor lane and out of its two demuxes, and compares the recovered bits with those sent. Every block of the data and clock path is the transistor subcircuit of `circuits/`. The script refuses a cell that holds a behavioural or ideal element (B, A, E, G, F, H, S or W lines).

## Sources and loads

- The far-end clock is a 0 to VDD pulse source at 8 GHz with 15 ps edges behind 50 ohm. It clocks the transmitter's mux and feeds the two clock drivers of the forwarded clock.
- PRBS7 (x^7 + x^6 + 1) is split into even and odd bits, each a PWL source with 15 ps edges behind 50 ohm into `tx_mux`. Even bits change at the falling edge of the far-end clock and odd bits at its rising edge, as the mux's retiming latches require.
- The two aggressors are PRBS9 and PRBS11 at 16 Gb/s, 0 to VDD with 15 ps edges behind 50 ohm, terminated in 50 ohm at the far end. Their edges are placed so that the peak of their far-end crosstalk falls on the victim's sampling instants.
- The forwarded clock runs on conductors 0 and 2 of a second trace instance, with conductor 1 terminated at both ends.
- Lane 0's sample clocks drive the lane. Lane clocks 1 to 15 each drive a `lane_clock_load`, transistors whose gate area equals a lane's clocked gates (98 fins a phase).
- Four supplies, all at VDD, separate the far-end data transmitter (`vdd_txd`), the far-end clock transmitter (`vdd_txc`), the lane (`vdd_lane`, which also feeds the replica loads) and the clock path (`vdd_clk`).

## Codes

The logic that will train the codes is not built, so the script sets them from two calibration runs at the same corner before the lane run.

- Data run: an isolated bit through the transmitter, the trace and the receiver input, loaded by four slicers in reset, against a quiet copy of the same path, so their difference holds no start-up tail. A third copy gives the crosstalk of one aggressor edge. From the pulse the script picks the sampling delay after the bit's launch that opens the DFE-on eye widest, and places each threshold at the centre of its conditional eye. The code is 64 plus the distance from `vref_mid` over one DAC step (vref_hi / 128).
- Clock runs: the absolute delay from the far-end clock source to the falling edge of lane 0's sample clocks at delay codes 0, 64 and 127. The delay code whose interpolated phase is nearest to the sampling delay, modulo one UI, is used. The skew code stays at 8.

Both halves see the same thresholds. Trims are at code 0. Which half holds the earlier bit of each pair within a word depends on the word clock's phase, so both orders are compared and the better is reported, with the other count beside it (`errors_other_order`), as the logic's word aligner will choose.

## Start-up

The demux's dynamic nodes and the clock path's MOS capacitors leave no operating point at some corners, so the lane run starts from the supplies (uic). The slow reference nets (vref_mid, vref_hi and the four DAC outputs) start at their settled values from the data run, and the receiver's outputs at opposite rails. The comparison starts 2 ns into the run, once the clock path and the demux pipeline have settled at every corner.

## Figures

| Figure | Meaning |
|---|---|
| errors, bits | bit errors and bits compared in the 16 words after the first 2 ns (at least 127) |
| aggressors | aggressors switching during the run |
| trained | 1 when the codes come from training on the model; 0 now |
| energy_pj_per_bit | the module's energy, (16 (P_txd + P_lane) + P_clk + P_txc) / (16 x 16 Gb/s), over the same 16 words |
| energy_one_lane_pj_per_bit | the same with the whole clock path and clock transmitter charged to one lane |
| devices, cpu_seconds | transistors in the lane run (replica loads included) and the CPU time of all runs of the bench |
| delay_code, threshold_code_* | codes used |
| eye_estimate_mv, main_cursor_mv, h1_mv, fext_peak_mv | from the data run, without noise or crosstalk in the eye |

The sampling margin for the model-agreement row is not printed yet, because the model is not built.
