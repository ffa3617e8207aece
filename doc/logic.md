# Receive logic

The logic takes each lane's demux word of 8 bits at clk_word (2 GHz), widens it to 32 bits at clk_core (500 MHz) and trains the lane from it. Training runs two loops for every slicer: offset calibration on the trim, then a data-aided search of the threshold code. Each lane has its own sequencer, so a lane that fails never holds up the other 15. The registers on clk_core hold the settings, the codes, the status and the delay and skew codes of the clock path; each lane keeps its own copy of the settings and its own registers, and regs the clock codes (section Registers). All of it is synthesisable SystemVerilog under rtl/, one module a file.

| Module | Function |
|---|---|
| babrx_logic | top: 16 lane units, regs, the reset synchronizer and the four read chains |
| lane_unit | one lane as the top places it: its copy of the settings, its time-out tick, babrx_lane and its place on the read chain |
| settings | the settings that all lanes share, one copy in each lane |
| babrx_lane | one lane: gearbox, checker, sequencer, offset_cal, threshold_search and the code registers |
| gearbox | 8 bits at clk_word to 32 bits at clk_core, with the order of the halves as an input |
| prbs_gen | parallel PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), 32 bits a cycle |
| prbs_check | self-seeding checker with lock flag, per-bit errors and a 16-bit saturating error counter one cycle behind the word |
| offset_cal | successive approximation of one slicer's trim from majority votes |
| threshold_search | error-free span of one slicer's threshold code, and its centre |
| sequencer | the training states of a lane, with a time-out on each working state |
| regs | the clock path codes and the read word |

## Clocks and reset

clk_core is clk_word divided by 4 in the clock spine, so every rising edge of clk_core follows a rising edge of clk_word, late by the spine's divider delay. The constraints of the flow (flow/constraint.sdc) state this as it is: clk_core is a clock generated from clk_word, divided by 4, with the lag as its source latency. Its budget, with the window of the demux words, is kept once in flow/word_budget.tcl:

| Budget | Value | Held on the analog side by |
|---|---|---|
| demux word stable before a rising clk_word edge at the logic's pins | 5 ps | bench decision_loop, row word_setup |
| demux word stable after that edge | 260 ps | bench decision_loop, row word_hold |
| clk_core's rising edge after the clk_word edge that it divides | 5 to 80 ps | bench clock_path, rows word_lag_early and word_lag_late |

In the constraints the demux words are input delays about clk_word (495 ps late, 260 ps early), and the register bus and the lane controls are timed against clk_core with 400 ps at each port. rst_n is a false path, because it is asserted asynchronously and released through the synchronizer.

The gearbox captures the demux word on the rising edge of clk_word and shifts it into a history of the last four demux words. A toggle flip-flop on clk_core, sampled on clk_word, tells the clk_word domain where each clk_core edge falls, and the history is copied into a holding register (word_hold) at the one clk_word edge before each clk_core edge. clk_core takes that register into its core word, and the halves of each demux word are then interleaved on clk_core by odd_first, which the sequencer sets while it aligns. Each core word therefore holds the four demux words completed by the clk_word edge before its clk_core edge, with bit 0 the earliest bit, as a core word sampled straight from the history would. Two paths cross between the clocks:

- the toggle from clk_core into clk_word. The clk_word edge that clk_core divides must take its old value and the next one its new value, so the lag at the lane's pins may run from about minus the toggle's clock-to-output delay to a clk_word period less it, less any difference of the lane's own trees.
- the holding register into the core word. It changes 500 ps before a clk_core edge and 1,500 ps after it, so a lag anywhere in the window above leaves it stable. The constraints say so with a multicycle hold of three clk_word periods on that path; its setup is the default one, 500 ps plus the lag.

The demux word is {qe3..qe0, qo3..qo0}, and which half holds the earlier bit of each pair depends on the phase of clk_word, hence odd_first. Since the interleave comes after the core word register, odd_first stays on clk_core. An earlier gearbox sampled the history straight on clk_core, whose hold against the same clk_word edge allowed a lag of only about 35 ps at ff and needed hundreds of hold buffers a lane for the budget's 80 ps, and which took odd_first into the clk_word domain with one clk_word period less the lag.

rst_n is asynchronous. It is asserted at once and released through two flip-flops on clk_core. Flip-flops that are always loaded before they are read carry no reset (section Flip-flops without reset).

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_word | in | 1 | 2 GHz word clock of the demux |
| clk_core | in | 1 | 500 MHz, clk_word divided by 4, rising 5 to 80 ps after clk_word |
| rst_n | in | 1 | asynchronous reset, active low |
| data | in | 16 x 8 | demux word of each lane, lane L in bits 8L+7 to 8L |
| cal | out | 16 | calibration switch of each lane's rx_input |
| force_even, value_even | out | 16 each | force the even select to one slicer (value 1 = eh) |
| force_odd, value_odd | out | 16 each | the same for the odd half (value 1 = oh) |
| threshold | out | 16 x 4 x 7 | threshold codes, slicers eh, el, oh, ol |
| trim | out | 16 x 4 x 6 | trim codes, bit 5 = sign (1 moves the trip point down) |
| delay_code | out | 7 | delay line code |
| skew_code | out | 4 | delay line skew code |
| lane_done, lane_fail | out | 16 each | training result of each lane |
| reg_address | in | 8 | register address |
| reg_write | in | 1 | write strobe, taken on the rising edge of clk_core |
| reg_write_data | in | 32 | write data |
| reg_read_data | out | 32 | registered read data of the address of the previous cycle |

Every output comes from flip-flops with a reset, so none is unknown after reset.

## Flip-flops without reset

A flip-flop carries the asynchronous reset only if its value can be used or seen before the logic loads it. States, flags, pulses, codes, the register block and every output keep the reset. The working registers below are loaded before their first use, so they have none.

| Module | Flip-flops without reset | Loaded |
|---|---|---|
| gearbox | captured byte, history, word_hold, core word (96), the toggle's sampling flip-flops and load (3) | the data on every clk_word edge, word_hold and the core word once a clk_core cycle, the toggle's samplers on every clk_word edge; the core toggle keeps its reset |
| prbs_gen | reference word (32) | by a reseed, which the checker makes on every cycle until it is seeded |
| prbs_check | clean-word count (2), popcount register (6) | the count while the checker is disabled, the popcount on every cycle (0 while unlocked) |
| offset_cal | vote count, ones, sign, magnitude, trial bit, first decision (24) | by the start of each slicer |
| threshold_search | direction, count, dirty flag, found flag, span edges, code (34), last bit and error of the previous word (2) | by the start of each slicer, the last two on every cycle |
| sequencer | count (11), timer (8) | on entry to each state, and IDLE uses neither |

offset_cal's trim and threshold_search's code reach the lane's code registers only while the engine is busy or signals done, and only a start makes it busy. The popcount register and the clean-word count are loaded while core reset is still held, because the synchronizer gives the logic two clk_core edges after rst_n is released. The counts are under Size.

## Training

A write of 1 to CONTROL.start trains every lane enabled in LANE_ENABLE. Each lane goes through the states below and ends in DONE or FAIL. A new start restarts a lane from any state and clears its flags. offset_cal and threshold_search are both disabled in the cycle of a start. A start during CAL therefore restarts the calibration at eh instead of leaving the previous slicer's calibration running into it (DR23). A start during SEARCH leaves the search idle by the time CAL sets every threshold to 64, so the code of the slicer being searched is not written onto eh's threshold in CAL's first cycle, where eh would be calibrated against it (DR27).

| State | Code | Action | Ends when | Time-out (reset value) |
|---|---|---|---|---|
| IDLE | 0 | waits for start | start | none |
| CAL | 1 | cal on, all thresholds at 64, trims at 0, DAC settle wait, then offset_cal on eh, el, oh, ol in turn | the fourth slicer is done | 16 ticks (2.05 us) |
| PRESET | 2 | cal off, thresholds to the presets, DAC settle wait | the wait ends | 2 ticks (256 ns) |
| ALIGN | 3 | checker on, tries odd_first = 0 and 1 for 32 cycles each in turn | the checker locks | 8 ticks (1.02 us) |
| SEARCH | 4 | threshold_search on eh, el, oh, ol in turn | the fourth slicer is done | 112 ticks (14.3 us) |
| CHECK | 5 | DAC settle wait, then counts the errors of check_cycles words | the window ends | 8 ticks (1.02 us) on top of the window |
| DONE | 6 | the checker keeps counting errors | start | none |
| FAIL | 7 | codes held, cal and force off | start | none |

A tick is 64 clk_core cycles (128 ns). The timer of a state is loaded with its time-out on entry, so a state times out between N and N + 1 ticks after it was entered. CHECK's timer stops while the window counts, so its time-out is counted on top of the window and CHECK can only time out in its settle wait. Any window that WINDOWS allows (check_cycles up to 1023) therefore fits (DR26). Every DAC settle wait lasts settle_cycles plus 4 cycles for the data pipeline.

### Offset calibration

With cal on, the slicer input sits at the calibration level, and the threshold at code 64 is Vref. Both selects are forced to the slicers of the kind under calibration (h or l), so the half of the calibrated slicer carries only its decisions. A vote adds the four decisions of that half in the first byte of each core word over vote_cycles cycles, after 4 cycles for the pipeline, and the majority is its result.

The first vote, at trim 0, sets the sign. A majority of ones means the trip point lies below the input, so the trim must move it up (sign 0), and a majority of zeros gives sign 1. The magnitude is then found from bit 4 down to bit 0. A trial bit is kept while the vote still agrees with the first one, so the result is the largest magnitude that does not flip the decision. If all five bits are kept, full scale has not flipped the decision and the slicer's saturation flag is set.

### Threshold presets

After calibration every threshold is preset, because at code 64 the DFE-off eye can be closed and the checker must lock on the DFE-on eye. The h slicers start at centre_code + h1_code and the l slicers at centre_code - h1_code, clipped to the DAC range. Both values come from the PRESET register, which software loads with what the model expects at the corner. The harness takes h1 as half the cursor of the previous bit at the even sampling instant of lane 0, and the centre as the code nearest the middle of the settled data levels. The centre is needed because Vref need not sit at the middle of the data (on the synthetic parameter file it is 23 mV above).

### Half order

ALIGN runs the checker with odd_first at 0. If it has not locked after 32 cycles, odd_first toggles and the checker gets another 32 cycles, and so on until it locks or the state times out.

odd_first is a register on clk_core and the halves are interleaved after the core word register, so only the core word of the toggle's own cycle is in the old order, and every word from the next cycle on is wholly in the new one. A lock taken from the toggle's word would reach the sequencer in the next cycle, when odd_first already has its new value, and the lane would go on with the order it had just left. The sequencer therefore holds the checker cleared in the cycle of each toggle (DR26).

The hold lasts three cycles, the toggle's cycle and the two after it, because the earlier gearbox, which interleaved the halves ahead of the core word, still gave one more word in the old order and then a mixed one. The present gearbox needs only the first of them, and the other two delay the lock after a toggle by 4 ns. The same decode also holds the checker for the first two cycles of ALIGN, which delays the first lock by another 4 ns. In the unit testbench's ALIGN case at 25 start offsets (Icarus, on copies of the logic with the present gearbox), a hold of the toggle's cycle alone gave 0 wrong locks and no hold at all gave 4 (offsets 105 to 108), against 8 (105 to 112) without a hold on the earlier gearbox.

### Threshold search

The search sweeps one slicer's code while its partner in the same half holds its preset or its trained code. It counts only the bits that this slicer decided, which are the bits of its half whose previous bit (the other half's decision) selected it. A bit that follows a wrong decision is left out, because the slicer then saw the levels of the other previous bit and the error belongs to the other slicer. A code is clean when none of these bits is in error over window_cycles core words (8 by default, 256 bits, so each 7-bit pattern of PRBS7 falls on both halves).

The sweep starts at the preset and walks down in steps of search_step codes until a code is not clean, then jumps above the preset and walks up the same way. The last clean codes are the edges of the span, and the code is set to their mean, rounded down. With a step of 2 each edge is known within one code, and the sweep takes half the time. If the preset itself is not clean, the search scans up from code 0 to find the first span. A scan that finds no clean code sets the slicer's search fail flag, and the code returns to the preset.

The first code of a slicer and the code after the jump wait settle_cycles, and a step waits step_settle_cycles, each with 4 more cycles for the pipeline. A settling lag of the DAC moves both edges outward by the same amount, so it does not move the centre.

### Check

CHECK waits settle_cycles plus 4 cycles after the last code change, clears the error counter and counts the errors of the next check_cycles words. The checker registers the popcount of each word and adds it to the counter a cycle later, because popcount, add and saturation in one cycle used about 95 % of the clk_core period at the slow corner before wires (DR26). The window is therefore 2 cycles longer than check_cycles, one for the clear and one for the registered popcount, so the decision sees the errors of exactly check_cycles words. A clear also empties the popcount register, and a read of ERRORS sees the errors up to two cycles before it.

### How a lane fails

A lane ends in FAIL for any of these reasons, and its status register says which:

- A working state times out. The time-out flag is set and fail_state names the state.
- Calibration ends with at least one saturated slicer. Its bit in cal_fail is set and fail_state is CAL. With CONTROL.continue_on_cal_fail set, the lane goes on with its trims at full scale instead, and ends in DONE with the flag still set.
- The search finds no clean code for a slicer. Its bit in search_fail is set and fail_state is SEARCH.
- The check window sees an error. check_fail is set and fail_state is CHECK.

A lane whose input is stuck at zero cannot lock, because the checker reseeds on an all-zero reference. It fails in CAL with every slicer saturated.

Once locked, the checker's reference runs free. A word that slips after training (a lost or repeated word in the data path) therefore shows as a steady error count until the next start.

## Registers

The bus runs on clk_core. A write takes effect on the rising edge where reg_write is high. reg_read_data is registered from reg_address on every rising edge and reading has no side effect. Unused addresses read 0.

The bus itself reaches every lane, and each lane (lane_unit) keeps its own copy of the shared settings (module settings), written by the same writes, and decodes its own lane registers against its lane number, which the top ties on its lane_id pins. Only the clock codes live in regs. Reads return along four chains of four lanes, headed by lanes 0, 4, 8 and 12. Each lane ORs its answer into the word from the lane before and passes it on, and regs registers the OR of the four chains' last words (lanes 3, 7, 11 and 15), so a read crosses at most four lanes within its clk_core cycle. The selected lane answers its own register, every lane puts its own bit into LANE_ENABLE and LANE_SUMMARY, and lane 0 answers the shared settings, whose copies are equal in every lane. So no setting, code or flag crosses the die: only the 42 wires of the bus and the chains' short hops from lane to lane do, which is what makes the hardened lane placeable 16 times with little wire between them (section Physical design). The register map and the cycle of every read and write are those of a single register block.

| Address | Register | Bits | Field | Reset | Access |
|---|---|---|---|---|---|
| 0x00 | CONTROL | 0 | start, trains the enabled lanes | 0 | write 1, reads 0 |
| | | 1 | prbs31, checker pattern (0 = PRBS7) | 0 | read/write |
| | | 2 | continue_on_cal_fail | 0 | read/write |
| 0x01 | LANE_ENABLE | 15:0 | lanes that start trains | 0xffff | read/write |
| 0x02 | CLOCK_CODES | 6:0 | delay_code | 64 | read/write |
| | | 11:8 | skew_code | 8 | read/write |
| 0x03 | PRESET | 5:0 | h1_code | 7 | read/write |
| | | 14:8 | centre_code | 64 | read/write |
| 0x04 | DAC_SETTLE | 7:0 | settle_cycles, after a jump of a threshold code | 23 (46 ns) | read/write |
| | | 15:8 | step_settle_cycles, after a search step | 4 | read/write |
| 0x05 | WINDOWS | 4:0 | vote_cycles, at least 1 | 16 | read/write |
| | | 15:8 | window_cycles of each search code, at least 1 | 8 | read/write |
| | | 25:16 | check_cycles of the CHECK state | 128 | read/write |
| | | 29:28 | search_step in codes, 0 counts as 1 | 2 | read/write |
| 0x06 | TIMEOUT_CAL | 7:0 | ticks | 16 | read/write |
| 0x07 | TIMEOUT_PRESET | 7:0 | ticks | 2 | read/write |
| 0x08 | TIMEOUT_ALIGN | 7:0 | ticks | 8 | read/write |
| 0x09 | TIMEOUT_SEARCH | 7:0 | ticks | 112 | read/write |
| 0x0a | TIMEOUT_CHECK | 7:0 | ticks, on top of the check window | 8 | read/write |
| 0x0b | LANE_SUMMARY | 15:0 | lane_done | 0 | read |
| | | 31:16 | lane_fail | 0 | read |
| 0x80 + 4L | THRESHOLD | 6:0, 14:8, 22:16, 30:24 | codes of eh, el, oh, ol | 64 each | read/write |
| 0x81 + 4L | TRIM | 5:0, 13:8, 21:16, 29:24 | codes of eh, el, oh, ol | 0 each | read/write |
| 0x82 + 4L | STATUS | 2:0 | state | 0 | read |
| | | 3 | checker locked | 0 | read |
| | | 4 | odd_first found by ALIGN | 0 | read |
| | | 7:5 | fail_state | 0 | read |
| | | 11:8 | cal_fail, one bit a slicer (bit 8 = eh) | 0 | read |
| | | 15:12 | search_fail, one bit a slicer | 0 | read |
| | | 16 | time-out | 0 | read |
| | | 17 | check_fail | 0 | read |
| 0x83 + 4L | ERRORS | 15:0 | bit errors counted while locked, saturating, one cycle behind the word | 0 | read, a write clears |

A write to THRESHOLD or TRIM overrides the lane's codes at once. Training writes the same registers, so an override should be made while the lane is idle, done, failed or left out of LANE_ENABLE. A start ignores a lane that is not enabled, and its codes stay as written.

## Training time

Figures from `make train` (babrx-train on tests/cases/model/params_tt.txt, the model's parameters from the block simulations at tt, delay code 42 and skew code 8 from the eye scan, 16 lanes with the named seeds). They come from the logic closed around the model, not from a simulation of the circuits. Lane 0:

| Part | Link time |
|---|---|
| CAL, settle wait and four slicers of six votes | 1.08 us |
| PRESET, ALIGN, SEARCH of four slicers and CHECK | 4.84 us |
| Whole training of lane 0 | 5.92 us |
| Whole training, slowest of 16 lanes | 6.05 us |

A lane whose odd half comes first spends one more try of 32 cycles (64 ns) in ALIGN. A vote costs 21 cycles (42 ns), and a search code 17 cycles (34 ns) after a step. The search dominates, and its time grows with the width of the error-free span of each slicer.

Every working state ends within its time-out plus one tick, and CHECK also takes its window of check_cycles plus 2 cycles. With the reset values a lane is therefore done or failed within 151 ticks and 130 cycles (19.6 us) of the start, below the specification's 20 us, whatever the data. A longer check window adds its own length to that bound.

## Size

A quick synthesis (`make logic-cells`, Yosys onto the kit's RVT cells at TT, no timing) gives the counts of the top, and the same synthesis with each module as its top gives the rest. Flat, the top merges the lanes' equal copies of the settings and of the tick counter into one, which the flow, placing a hardened lane 16 times, does not.

| Part | Cells | Flip-flops | Of which with reset |
|---|---|---|---|
| babrx_logic, 16 lanes, flat | 36,192 | 5,438 | 1,950 |
| lane_unit, one lane as the flow hardens it | 2,881 | 428 | 210 |
| of which settings | 540 | 97 | 97 |
| of which babrx_lane | 2,299 | 324 | 106 |
| of which prbs_check | 524 | 58 | 18 |
| of which threshold_search | 496 | 40 | 4 |
| of which sequencer | 390 | 44 | 25 |
| of which offset_cal | 176 | 28 | 4 |
| of which gearbox | 233 | 100 | 1 |
| regs | 189 | 43 | 43 |

The rest of babrx_lane (about 480 cells) is its code registers with their write selects and its register read word, and the rest of lane_unit (about 40 cells) its lane enable, tick counter, register decode and the OR into the read chain. 67 of the gearbox flip-flops run at 2 GHz. The settings keep their reset values, so in the flow each of the 16 lanes carries 210 flip-flops with reset, 97 of them its settings.

## Physical design

The logic goes through the kit's stock OpenROAD flow (platform asap7) by one script, flow/run.sh, which is bench flow in sign-off and `make flow` outside it. lane_unit is hardened once from flow/lane_unit/config.mk and placed 16 times in the top, babrx_logic, whose own cells are regs, the reset synchronizer and the OR of the four read chains. The lanes keep their settings and registers (section Registers), so the top's wires are the register bus, the two clocks, the reset, the chains' hops between neighbouring lanes and each lane's pins to the die edge beside it.

| Step | Lane | Top |
|---|---|---|
| Synthesis | slow corner, from the lane's RTL | slow corner, babrx_logic.sv and regs.sv, the lane from its Liberty abstract |
| Floorplan | 30 % utilization, square (39.4 um), placement density 0.45, M2 to M5 | sized from the lane: two rows of eight lanes 2 um apart and 3 um in from the die edge, 14 um between the rows for regs, the clock trees and the bus (335 x 99 um) |
| Pins | demux word and lane controls on the bottom edge; clocks, reset, bus, lane number and state on the top edge; read chain in on the left and out on the right at the same heights | each lane's word, controls and state on the die edge beside it, the clocks at the middle of the bottom edge, everything else on the left edge; no port buffers |
| Clock trees | the flow's | the flow's, buffered at most every 40 um |
| Repair | slow and fast corners, hold margin 10 ps | the same |
| Constraints | flow/lane_unit/constraint.sdc: lag widened to -46 to 187 ps, the demux window moved earlier by the top's tree (120 to 220 ps), bus and chain against lane_bus, a clock without pins that stands for clk_core at the lane's pins, with 560 ps from the bus and 240 ps from the chain's input to its output | flow/constraint.sdc, the budgets as stated above |

The lane is timed on its own, so its constraints widen what the top may give it. The lag widens from the budget's 5 to 80 ps by what the top's two clock trees add between the clocks at the lanes' pins, -21 to 77 ps in the routed top of the CI run of commit 9272833 (the clk_core tree less the clk_word tree, both corners, all 16 lanes), and by a margin of 30 ps on each side for the next placement of those trees, to -46 to 187 ps (flow/word_budget.tcl). The top's timing prints that spread in every run and checks at both corners that the budget plus the spread at each lane's pins stays inside the window (figure lane_clock_margin_ns, row flow_lane_clocks), so a margin of 30 ps there means the trees came out as the window assumed. The demux word's window is moved earlier at the lane's pins by the span that the top's clk_word tree may take (lane_word_tree_min and lane_word_tree_max in flow/word_budget.tcl), so the lane delays the word inside itself past its own tree, and the top's timing checks the whole path from the logic's pins. A read crosses at most four lanes within its clk_core cycle, and each lane is given a share of the cycle for its answer and for its hop; the top times the whole chain.

Each routed part is timed by flow/report.tcl at the slow and the fast corner, one corner a session, with the parasitics that the flow extracted and the same 5 % derate. The derate is read back from the timing itself: the worst register-to-register paths are timed again with the derate taken off, and the figure is what their delays gained or lost. Detailed-routing violations are counted from the router's own report of each part. The lane is also timed after its global routing, in the same way but on the global router's estimate of the wires, one parasitics file a corner, which flow/lane_unit/grt_parasitics.tcl writes after that step and which the step's timing repair used. That repair is the flow's last, because detailed routing repairs only antennas, so a lane that misses setup or hold there is not detail-routed: the flow stops and prints the slack that missed, read at that stage, under the row's name. The figure is then the global router's estimate of the wires and not the routed lane's, although rows flow_setup_slack and flow_hold_slack are worded as routed. Their text is locked, so the flow says it instead: it prints lane_stopped_at_global_route (1 when it stopped there) and names the estimate in its message. Bench flow prints the lane's slack after global routing in every run (lane_grt_slow_setup_slack_ns and so on), and for a routed lane the routed slack less that estimate at each corner and check (lane_grt_error_slow_hold_slack_ns and so on). In a clean sign-off run of commit c8497aa the routed lane had 14.0 ps more hold slack at the slow corner than the estimate (40.6 against 26.6 ps), 3.6 ps more setup slack at the slow corner (11.7 against 8.1 ps) and 4.3 ps less at the fast corner (94.1 against 98.4 ps). The CI run that the README records printed the same from bench flow, lane_grt_error_slow_setup_slack_ns 0.0036, lane_grt_error_slow_hold_slack_ns 0.0140, lane_grt_error_fast_setup_slack_ns -0.0043 and lane_grt_error_fast_hold_slack_ns 0.0018. The estimate was pessimistic for hold and for setup at the slow corner, the checks that the planted layout fault and a marginal lane miss. A lane that misses there by less than that spread might meet the row once routed, so such a failure is read as a lane without margin rather than as a routed miss, and lane_stopped_at_global_route says which of the two a failure is. The stop is taken without a margin of its own, because it saves the detailed routing of the lane and the whole top. A lane that misses a row is enough to fail it, so the top is then not built and the rows that the lane meets are left without a figure, which fails them too.

The figures below are from bench flow in the CI run on commit 141d631 (8 cores shared with the other benches), which took 23.2 minutes, 10.8 of them for the lane. The CI run on 9620d61, which the README records, gave the same figures in 22.3 minutes and 103.9 CPU-minutes (README, CI time). They are OpenROAD figures on the routed layout with the flow's own extraction.

| Figure | Lane, slow | Lane, fast | Top, slow | Top, fast |
|---|---|---|---|---|
| setup_slack_ns | 0.0117 | 0.0941 | 0.0316 | 0.0407 |
| hold_slack_ns | 0.0406 | 0.0196 | 0.0581 | 0.0239 |
| derate_late_pct, derate_early_pct | 5.000, 5.000 | 5.000, 5.000 | 5.000, 5.000 | 5.000, 5.000 |
| lane_clock_margin_ns | | | 0.0236 | 0.0321 |
| detailed-routing violations | 0 | | 0 | |

Every flow row is met. The lane's worst setup path is a read answer, from address[5] through the lane's decode and read mux to read_out[21], and its worst hold path the toggle from core_toggle to its sampling flip-flop at the fast corner. The top's worst setup path is a read from reg_address[0] along a chain into regs' read word, and its worst hold path the reset synchronizer at the fast corner. In the same run the top's trees spread from -18.9 to 56.3 ps at the lanes' pins at the fast corner and from -10.0 to 83.4 ps at the slow one, so the late end came 6.4 ps past the spread that the window allows for and the margin of 30 ps was 23.6 ps there. Detailed routing takes most of the time: 20.5 CPU-minutes (4.1 minutes) of the lane's flow and 68.0 CPU-minutes (9.0 minutes) of the top's, the top's first pass leaving 391 violations for the passes after it. For the top the time is spread over its supply grid, its bus and its pins rather than set by its area: a die a third smaller saved an eighth of the first pass and left three times the violations, pins four tracks apart on the lane, or on the lane and the top, left more violations, not fewer, and so did a strip 24 um tall or lanes 5 um from the die's edges (648 and 542 violations in the first pass, doc/notes/logic.md, attempts 3 to 6). Of the first pass's 391 violations, 253 lie in the strip and 111 at the die's bottom edge beside its pins. With this flow the 15 minutes planned were missed in that run (16.5 minutes), met in the release run (14.1 minutes, beside the doubled-wire study) and in the CI run on commit 0616444 (13.2 minutes), and missed in the CI run on 8ad156a (16.2 minutes). The flow's wall time thus moves across the plan between runs of one machine, and row flow_time stays open in signoff/pending with its best figure.

![Routed top](plots/flow_routed_top.png)

![Middle of the routed top](plots/flow_routed_top_middle.png)

The pictures are the routed top of the sign-off run that doc/datasheet.md names, drawn by flow/image.py, which bench flow runs on the top's GDS, and copied by `make datasheet`. They show the whole die, and 80 x 56 um at its middle with the strip between the rows of lanes. The cells show by their M1 and M2 (grey), the wires by M3 (blue), M4 (green), M5 (orange), M6 (red) and M7 (violet); the wide M5 and M6 stripes are the supply grid.

A planted fault (tests/faults/layout_lane_repair_skipped.patch) leaves the settings of a quick trial run in the lane's configuration, which skip the timing repair after the clock tree and after global routing. The demux word then reaches the gearbox's capture flip-flops before the hold of their clk_word edge, and row flow_hold_slack must fail. Bench flow on a patched copy of the flow as it now stands (4 cores, nothing else on them) stopped after the lane's global routing with hold slack of -0.0750 ns at the slow corner and -0.0216 ns at the fast one, both from data[2] to gearbox.captured[2], and setup slack of -0.0086 ns at the slow corner on the read chain's hop from read_in[15] to read_out[15], in 5.2 minutes and 8.2 CPU-minutes. The faults check of the CI run on 95a55be gave the same slacks in 6.5 CPU-minutes. Before the lane was timed after global routing, the same slip ran the lane's flow to its end and was caught there, at -0.0593 and -0.0149 ns of hold on the same path, in 12.2 minutes and 25.0 CPU-minutes on 4 cores, and 28.2 CPU-minutes in the CI run on commit 9620d61. The earlier fault, the fast corner left out of the lane's repair corners, gave +0.0073 ns of hold at the fast corner on a lane with the present window and no longer fails it (doc/notes/logic.md).

## Harness

tb/ closes the Verilated babrx_logic around one LaneModel a lane. In every clk_word cycle each lane's model decides 8 bits under the lane's current control outputs, and the word is captured on the next rising edge of clk_word. clk_core rises with every fourth rising edge of clk_word. The same code builds two programs:

- `babrx-train PARAMS --delay-code N --skew-code N [--extra-offset LANE:SLICER:MV] [--pattern prbs7|prbs31] [--aggressor-phase PS] [--trace FILE] [--lanes N] [--odd-first] [--seed N] [--no-mismatch]` programs the registers, trains and prints training_time_us, each lane's flags and codes (threshold_code_L_S, trim_code_L_S signed, trim_bits_L_S), and the errors of a 256-cycle PRBS check of every done lane. The trace has one row for each change of a lane's codes, cal, done or fail, against link time in ns. With `--no-mismatch` the lanes carry no named seed on their slicers or clock receiver, which the tests use. It exits 1 if a lane is still training after 100 us of link time, and 2 on a bad argument or parameter file.
- `logic-bench` is the self-checking testbench. It prints one line per check and `failures = N`.

The parameter file and the codes of the testbench and of `make train` are set once, in mk/logic.mk.

### Testbench cases

| Case | Stimulus | Checks |
|---|---|---|
| all_lanes | 16 lanes, named mismatch seeds, PRBS7, odd lanes with the odd half first | every lane done without a flag, half order found, zero errors in 1024 core words a lane, residual offset within the largest trim step plus 1 mV, trained codes within 4 codes of the model's statistical eye centres, training within 20 us |
| prbs31_worst_phase | PRBS31, aggressors at the worst common phase of lane 0 (DFE on) | every lane done without a flag, zero errors, training within 20 us |
| lane5_offset | +120 mV on slicer eh of lane 5 | lane 5 fails in CAL with only eh flagged and its trim at full scale down, within the CAL time-out. The other 15 lanes are done with zero errors, and training ends within 20 us |
| lane5_continue | the same on lanes 0 to 5, with continue_on_cal_fail | lane 5 done with its cal flag set and zero errors |
| dead_lane | lanes 0 and 1, lane 1 input at zero | lane 1 fails in CAL with all four cal flags and no lock, lane 0 done |
| restart_in_cal | lanes 0 to 5, +120 mV on eh of lane 5, start written again once lane 0 is in CAL with oh's trim set (after oh's sign vote) | every code, flag and state of the six lanes equal those of a clean run whose start is written at the same link time, so that both see the same noise from then on. Lane 5 ends with eh at 0x3f and its cal flag. Before the DR23 fix all six lanes differed: lane 5's eh trim ended 0x00 for 0x3f, its saturation flag was lost and the lane was done instead of failed, and the eh trims of lanes 1, 3 and 4 ended 0x00, 0x20 and 0x20 for 0x26, 0x06 and 0x01 |
| restart_in_preset | lanes 0 and 1, start written again once lane 0 is in PRESET | every code, flag and state of both lanes equal those of a clean run whose start is written at the same link time, and no threshold of a lane is away from 64 while its cal is on after the restart (also checked in restart_in_cal) |
| restart_in_align | lanes 0 and 1, start written again in lane 1's second ALIGN try (odd half first), while lane 0 searches eh | the same |
| restart_in_search | lanes 0 and 1, start written again once lane 0 searches ol (its threshold off the preset), while lane 1 searches oh at code 92 | the same. Before the DR27 fix both lanes began CAL with the code of their search on eh (thresholds 52 64 64 64 on lane 0 and 92 64 64 64 on lane 1) and both differed from the clean run: lane 0's eh trim ended 0x06 for 0x27, and lane 1 saturated eh (0x3f for 0x26) and failed in CAL instead of being done |
| restart_in_check | lanes 0 and 1, start written again once lane 1, the later lane, is in CHECK | the same |
| restart_in_done | lanes 0 and 1, start written again once both are done (the ordinary retry) | the same |
| restart_in_fail | lanes 0 and 1, +120 mV on eh of lane 1, start written again once lane 1 has failed in CAL and lane 0 is done | the same, so lane 1 fails in CAL again |
| check_1023 | lanes 0 and 1, check_cycles 1023 | both lanes done without a flag, half order found, zero errors. Before the DR26 fix both lanes failed in CHECK by time-out |
| timeout_cal, timeout_preset | settle_cycles 255 against a CAL time-out of 2 ticks, or a PRESET time-out of 1 tick | the lane fails by time-out in that state, after between N and N + 1 ticks |
| timeout_align | one lane's model sends PRBS31 to a PRBS7 checker | that lane times out in ALIGN, the other lane is done |
| timeout_search | window_cycles 255 against a SEARCH time-out of 8 ticks | time-out in SEARCH |
| timeout_check | settle_cycles 255 against a CHECK time-out of 2 ticks, with time-outs of 32 ticks in CAL and 8 in PRESET | time-out in CHECK. Its timer stops in the window, so the time-out is provoked in the settle wait ahead of it |
| reset | rst_n asserted while the lanes search, then a new start | outputs at their reset values during reset, then every lane done without a flag and zero errors |

`make test-logic` (tb/run_tests.sh) adds known-answer tests of the modules in Icarus and tests of the two command lines. The checker must count exactly 3 errors for 3 flipped bits of PRBS7 and PRBS31, and it must not lock on random words, on zeros or on PRBS7 in PRBS31 mode. The gearbox must keep the serial order with either half first, and lose it with the wrong setting. A second gearbox, whose clk_core lags the first one's by 0 to 0.95 clk_word periods, must give the same core words as the first at every lag (gearbox.lag_*); the gearbox before word_hold gave 0 of 16 equal words at every one of these lags. Offset calibration must give known trims for offsets of either sign and flag saturation on either side. The search must find known centres from presets below, inside and above the span and flag an empty span. A whole lane (babrx_lane) gets random data that turns into PRBS7 with the even half first late in ALIGN's first try, at each of 25 offsets (96 to 120 clk_word cycles after ALIGN is entered), and must leave ALIGN with the even half first at every offset. Before the DR26 fix, on the earlier gearbox, it locked on the odd half first at 8 offsets (105 to 112), where the lock came from old-order words just after the toggle. babrx-train must exit 2 on a missing or garbled parameter file or a bad option, and its training time must be the slower lane's in both orders. Lane 0 trained alone must get the same threshold and trim codes as lane 0 of a two-lane run, because bench lane gives the transistor lane the codes of lane 0 trained alone, and its trims must change with `--no-mismatch`.

A planted fault, tests/faults/logic_cal_sign.patch, takes the trim sign from the first vote uninverted. It must make the testbench fail, and signoff checks that it does.

The time-out cases stall a state through the stimulus (register settings or the data pattern), never through a switch in the RTL. The reset test (benches/reset.sh) runs in Icarus. Its clk_core rises with every fourth rising edge of clk_word, as in the clock spine (DR31). It drives a fixed rotating data pattern and counts output bits that are X or Z during reset, 20 cycles after it and 400 cycles after a start.

## Results

Benches `logic` and `reset`, run outside CI on the design as described here (`make logic`, `bash benches/logic.sh`, `bash benches/reset.sh`), and again with 0 failures and 0 unknown outputs in the CI run that the README describes under CI time, where rows logic_bench and logic_reset were met. The restart cases and the DR27 fix came after that CI run, so the count of checks, the CPU time and the unit tests below are from runs outside CI (`make logic`, `bash benches/logic.sh`, `make test-logic`), where the training and residual figures came out the same. The testbench runs the logic around the model on tests/cases/model/params_tt.txt (the parameters from the block simulations at tt), so these are model figures, not simulations of the circuits. The training and residual rows are from `signoff sim signoff/babrx.toml logic` on the parameter file of the model with edge responses and the slicer figures from lane 0's front end (delay code 42 and skew code 8), on the parameter file made after bench offset's model mode calibrated its clock (an earlier run on the file before it took 58 CPU seconds).

| Figure | Result | Run |
|---|---|---|
| Testbench checks failed | 0 of 80 (0 of 55 before the restart cases, also in CI) | bench logic |
| Training time, all lanes | 6.05 us | logic-bench, all_lanes |
| Training time, lane 5 with +120 mV on eh | 6.05 us (lane 5 failed in calibration after 1.08 us, time-out 2.05 us) | logic-bench, lane5_offset |
| Training time, PRBS31 at the worst phase (22.46 ps) | 5.68 us | logic-bench, prbs31_worst_phase |
| Worst residual offset after trim, 16 lanes | 2.52 mV (lane 4 oh) | logic-bench, all_lanes |
| Unknown output bits after reset | 0 | bench reset |
| CPU time of the testbench | 86 s (64 s before the restart cases, same machine) | logic-bench, one run each |
| Unit and command-line tests | 43 passed, 0 failed | `make test-logic` |

