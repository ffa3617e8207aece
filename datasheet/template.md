# babrx datasheet

babrx is the receive slice of a 16-lane die-to-die PHY on an organic package. Each lane carries 16 Gb/s NRZ, single-ended, over an 8 dB package trace beside a forwarded 8 GHz differential clock, and samples with a half-rate, loop-unrolled one-tap DFE of four PMOS-input StrongARM slicers with offset trim. The logic trains each lane's trims and thresholds by itself. The process is ASAP7 at 0.7 V ±5 %, 0 to 105 °C, pre-layout on the kit's predictive models.

Every figure below, except those under Wire load, is from one sign-off run, {{RUN}}. A figure marked schematic comes from ngspice on the transistor schematics with estimated wire loads, one marked model from the C++ lane model with parameters from block simulations at the same corner, and one marked model and schematic compares the two. One marked flow comes from OpenROAD's timing of the routed logic with its own extraction, and one marked RTL simulation from the logic's testbenches.

## Block diagram

{{BLOCK_DIAGRAM}}

## Operating conditions

{{CORNERS}}

The channels are the project's own coupled RLGC models, and no compliance with a standard is claimed.

## Lane ports

One lane is the subcircuit rx_lane (circuits/rx_lane.sp), and the clock path, shared by the 16 lanes, is clock_path (circuits/clock_path.sp).

| Port | Direction | Function |
|---|---|---|
| pad | in | lane input at the package pad, terminated 50 ohm to ground inside |
| cal | in | calibration, connects the slicers' input to vref_mid in place of the pad |
| force_even, value_even | in | force the even select to one slicer (value 1 = eh) |
| force_odd, value_odd | in | the same for the odd half (value 1 = oh) |
| phi_even, phi_odd | in | sample clocks of the two halves, lane_clkN and lane_clkbN of clock_path |
| clk_word | in | 2 GHz word clock of the demux, from clock_path |
| ceh6..ceh0, cel6..cel0, coh6..coh0, col6..col0 | in | threshold codes of slicers eh, el, oh and ol |
| teh5..teh0, tel5..tel0, toh5..toh0, tol5..tol0 | in | trim codes, bit 5 the sign |
| qe3..qe0, qo3..qo0 | out | demux outputs of the even and odd halves, 8 bits at 2 GHz |
| vdd, vss | supply | 0.7 V ±5 % |

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | forwarded 8 GHz clock pair, terminated 50 ohm to ground on each leg |
| code6..code0 | in | delay line code |
| skew3..skew0 | in | skew between the two phases, 8 leaves them equal |
| lane_clk0..lane_clk15, lane_clkb0..lane_clkb15 | out | sample clocks of each lane, phi_even and phi_odd |
| clk_word, clk_core | out | 2 GHz and 500 MHz clocks of the logic |
| vdd, vss | supply | 0.7 V ±5 % |

## Logic ports

The logic is babrx_logic (rtl/babrx_logic.sv), 16 lanes and their registers.

{{LOGIC_PORTS}}

## Registers

{{REGISTERS}}

## Results

Each cell is the figure that sign-off judged at that corner, and an empty cell is a corner where the row is not held. A stretch row gates nothing, and a reported row has no limit.

{{SPEC_ROWS}}

The logic's rows have one figure each. The flow times the routed logic at its slow and fast corners in one run, and the RTL simulations have no analog corner.

{{SPEC_LOGIC}}

The transistor lane compares {{BITS}} bits of PRBS7 at each corner. So short a run proves no low error rate, and ngspice's devices carry no noise in a transient. The eye heights are estimates of the model at 1e-15, with 0.6 ps rms random jitter and 2 mV rms noise.

### Project rows

These rows hold the budgets of the design and its review, where the testbenches above measure them.

{{PROJECT_ROWS}}

{{PROJECT_LOGIC}}

## Energy

Energy per bit at the typical corner, from the transistor lane with both aggressors switching (schematic). The clock path and the clock's transmitter are shared by the 16 lanes, so a sixteenth of each is a lane's.

{{ENERGY}}

## Wire load

Every wire load of the schematics is an estimate, 0.15 fF on local nets and 2 fF on clock nets. A study outside sign-off reruns the benches with all of them doubled and records how each row's margin moves (doc/wireload.md). Wire load is not a corner, so these are findings, not rows. Of its figures, eye_height and training_time come from the model, model_agreement and model_trims compare the model with the schematic, and the others come from the schematic. The note's Status section names the tree that its last run was made on, and the run is, in that note's words:

{{WIRELOAD}}

## Plots

{{PLOTS}}

## Not covered

- No analog block is laid out, so no figure above carries layout parasitics beyond the estimated wire loads, and the logic's layout is that of the stock flow on the kit's cells.
- The kit's models are predictive, not those of a foundry.
- A short transistor run proves no low error rate. The error rates are the model's estimates under the noise and jitter stated with them.
- Mismatch is the named offsets of fixed seeds on the slicers and the clock receiver, not a Monte Carlo run of every device.
