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

Every figure below is from the schematic (no layout is drawn) and names the testbench and corner that made it. Runs were made with `signoff sim signoff/babrx.toml BENCH --corner CORNER` unless stated. No row of the model is met yet, because the model is not built.

RESULTS_TABLE

## Running

The lane at the typical corner (transistors, PRBS7 through the trace with both aggressors):

    make lane CORNER=tt

The tests of the measurement code:

    make test

`make blocks CORNER=ss_hot` runs the block testbenches at one corner. `.ci/run` builds everything, runs `make test` and then `signoff run` on each configuration in `signoff/`.

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and in CI, together with ngspice 45 and the ASAP7 kit under `$PDK_ROOT`. `signoff run signoff/babrx.toml` runs every testbench at the five locked corners and holds each figure to the specification's limits in `signoff/babrx.limits.toml`, an exact copy of the locked file. Its last line is the verdict, and only SIGNOFF PASS is signed off. Until the whole specification is built the verdict is SIGNOFF OPEN, with every open row, cell and fault listed in `signoff/pending` with its reason. CI prints that list.

## Status

The lane at tt is closed on transistors. The following are not built or not met yet, and each is in `signoff/pending`:

- The logic, the C++ model and training. The lane therefore prints `trained = 0`, and its codes come from its own calibration runs at the corner (absolute delays from the sources to the slicers' clock pins and input, cursors of the pulse at the slicer input). Offset trims are at code 0.
- The transistor lane runs without mismatch. The 12 mV sigma input-pair offsets from the named seeds are not applied yet.
- The offset and threshold testbenches through the slicer, the lane at the slow and fast corners, and the four planted faults.
- The eye budget recomputed from the channel's cursors gives about 18 mV at ss against the 40 mV row (doc/channel.md), mainly from far-end crosstalk. Passive RC peaking ahead of the slicers is the first attempt planned.

CI_TIME
