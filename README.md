# babrx

babrx is the receive slice of a 16-lane die-to-die PHY on an organic package. Each lane carries 16 Gb/s NRZ, single-ended, over an 8 dB package trace, beside a forwarded 8 GHz differential clock. The lane samples with a half-rate, loop-unrolled one-tap DFE of four PMOS-input StrongARM slicers with capacitive offset trim and resistive threshold DACs, and each half demultiplexes its decisions 1:4, so the logic receives 8 bits at 2 GHz a lane. The process is ASAP7 at 0.7 V, 0 to 105 °C, pre-layout on the kit's predictive models. The channels are the project's own models, and no compliance with a standard is claimed.

## Block diagram

```
far-end die (testbench)           package                 babrx lane (one of 16)
PRBS7 even/odd -> tx_mux -> tx_driver -> trace, victim -> pad -> rx_input -> 4 x slicer -> 4 x sr_latch
              aggressors x2 (50 ohm) -> trace, coupled                          -> 2 x dfe_select -> 2 x decision_latch
                                                                                -> 2 x demux 1:4 -> 8 bits at 2 GHz
                                                    vref_ladder -> 4 x threshold_dac -> slicer references
8 GHz clock -> 2 x tx_driver -> trace pair -> pads -> clock_receiver -> delay_line -> clock_spine
                                                      (16 lane sample clocks, clk_word /4, clk_core /16)
```

Each leaf block is one hand-written subcircuit in `circuits/`, with the reason for each size beside the device. `circuits/rx_lane.sp` and `circuits/clock_path.sp` are the levels above, which the lane testbench includes. The interfaces, the timing of the sample clocks and the design of each group are described in `doc/`:

| Note | Contents |
|---|---|
| doc/channel.md | trace cross-section, RLGC fit, cursors, recomputed eye budget |
| doc/front_end.md | transmitter, receiver input, Vref ladder, threshold DAC |
| doc/slicer.md | StrongARM slicer, offset trim, SR latch |
| doc/backend.md | DFE select, decision latch, demux, loop timing |
| doc/clock.md | clock receiver, delay line, spine and dividers |
| doc/lane.md | lane testbench, its calibration runs and energy accounting |
| doc/design_review.rst | findings of the design review and what covers each |
| doc/notes/ | design failures met, each with its cause and fix |

## Results

Every figure below is from the schematic (no layout is drawn), from one run of `.ci/run` (which runs `signoff run signoff/babrx.toml`) on a clean clone, made just before this table was written. Only documents changed after that run. Limits are the specification's, or for the project's own rows the plan's budgets.

| Figure | Result | Limit | Testbench and corner |
|---|---|---|---|
| PRBS7 errors, transistor lane, both aggressors | 0 in 136 bits at tt, 0 in 128 to 136 bits at ss_hot, ss_cold, ff_hot and ff_cold | 0 in 127 or more | lane, every corner |
| Codes trained by the logic on the model | no (`trained = 0`), codes from the lane's own calibration runs | yes | lane, open |
| Energy, module accounting (16 lanes and the shared clock path) | 0.232 pJ/bit | 0.6 (stretch 0.45) | lane, tt |
| Energy with the whole clock path charged to one lane | 0.795 pJ/bit | reported | lane, tt |
| Transistors in the lane run, CPU time of the bench | 1,195 and 776 s (648 to 909 s at the other corners) | plan: about 1,000 and 360 s | lane, tt |
| Trace loss at 8 GHz, pads excluded | 8.151 dB | 8.0 to 8.3 | channel, tt |
| Far-end crosstalk at 8 GHz, each aggressor | -25.80 dB | -26.0 to -25.5 | channel, tt |
| Main cursor and h1 over the DC level | 0.676 and 0.183 | main cursor about 0.58 or more (plan) | channel, tt |
| Pulse against the FFT of S21 | 0.23 % of the main cursor | | channel, tt |
| DFE-on eye at 1e-15, hand estimate from the cursors | 27.7 mV at tt, 18.1 mV at ss | 40 mV (row is the model's, open) | channel, tt and ss (doc/channel.md) |
| Clock edge to SR latch output at 20 mV | 39.0 ps (38.0 ps at ss_hot) | 60 ps (stretch 50 ps) | slicer, ss_cold |
| 1 UI loop slack, select and decision latch | 13.9 ps | 0 or more | decision_loop, ss_hot |
| 2 UI capture slack | 34.4 ps | 0 or more | decision_loop, ss_hot |
| Demux word outputs around the rising edge of clk_word | 56.2 ps before, 320.8 ps after | 0 or more | decision_loop, ss_hot and ff_cold |
| Slicer evaluation phase, worst lane | 77.3 ps | 75 ps or more | clock_path, ff_hot |
| Delay line range | 69.0 ps | 62.5 ps or more | clock_path, ff_cold |
| Delay line step, largest at the measured carries | 1.58 ps | 2 ps or less | clock_path, ss_hot |
| Threshold DAC step, other three DACs connected | 2.07 to 2.35 mV, no move from the other codes | monotonic, 1 mV cross move or less | front_end, ss_hot to ff_cold |
| Input bump from 1 fC of kickback, calibration and operation | 6.13 and 6.10 mV | | front_end, tt |

The lane runs without mismatch, so its zero errors say nothing yet about the named seeds. A run of 128 to 136 bits proves no low error rate, and ngspice's devices are silent in transient.

## Running

The lane at the typical corner (transistors, PRBS7 through the trace with both aggressors):

    make lane CORNER=tt

The tests of the measurement code:

    make test

`make blocks CORNER=ss_hot` runs the block testbenches at one corner. The plots in `doc/plots` are made by `benches/plot_channel.py` and `benches/plot_lane_eye.py`, which need matplotlib and are not part of CI. `.ci/run` builds everything, runs `make test` and then `signoff run` on each configuration in `signoff/`.

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and in CI, together with ngspice 45 and the ASAP7 kit under `$PDK_ROOT`. `signoff run signoff/babrx.toml` runs every testbench at the five locked corners and holds each figure to the specification's limits in `signoff/babrx.limits.toml`, an exact copy of the locked file. Its last line is the verdict, and only SIGNOFF PASS is signed off. Until the whole specification is built the verdict is SIGNOFF OPEN, with every open row, cell and fault listed in `signoff/pending` with its reason. CI prints that list.

## Status

The lane is closed on transistors at all five corners, without mismatch. The following are not built or not met yet, and each is in `signoff/pending`:

- The logic, the C++ model and training. The lane therefore prints `trained = 0`, and its codes come from its own calibration runs at the corner (absolute delays from the sources to the slicers' clock pins and input, cursors of the pulse at the slicer input). Offset trims are at code 0.
- The transistor lane runs without mismatch. The 12 mV sigma input-pair offsets from the named seeds are not applied yet.
- The offset and threshold testbenches through the slicer, `make model`, `make train`, `make wireload2x`, `make datasheet`, and the four planted faults.
- The eye budget recomputed from the channel's cursors gives about 18 mV at ss against the 40 mV row (doc/channel.md), mainly from far-end crosstalk. Passive RC peaking ahead of the slicers is the first attempt planned.

## CI time

The whole of `.ci/run` took 1,075 s (about 18 minutes) on 8 cores in the run above, of which the spec check of `signoff run` took 988 s. The five lane runs dominate it, one a corner in parallel.
