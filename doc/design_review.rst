Design review
=============

The plan was reviewed before design by reviewers who had no part in it and worked from the
specification and the plan alone, by reading and calculation. A second review of the plan added
cases R1 to R3. Once the lane was built, the changed eye method was reviewed again by rerunning the
statistical estimate on the channel testbench's pulse files, which added DR13 to DR16. A third
review read the landed circuits, testbenches, logic and model against the specification and ran
short checks on copies (the slicer at shorter reset phases, operating points of the front end, a
synthesis and static timing of the logic, a restart in simulation and an independent statistical
eye), which added DR17 to DR26. A fourth review read the restructured logic, the flow, their
testbenches and documents and simulated a restart on a copy of the lane, which added DR27 to DR31.
A fifth review read the slicer at its own reset phase, the model's slicer figures and kick, the
calibration level and the flow's early stop against the waveforms of a clean sign-off run of
commit c8497aa, with one rerun of the model's slicer figures at ss_hot on a copy, which added DR32
to DR35. A sixth review read the model's input against the transistor lane, the trims row, the
calibration level's load and the datasheet against the waveforms of a clean sign-off run of commit
e711b22, with reruns on copies and a doubled-wire study of the same commit, which added DR36 to
DR43.
Each finding below has the failing case as it was shown, its severity, the fix that was taken (or the reason for none) and the testbench or run that covers it. Where the covering part
is not built yet, the finding is held open in ``signoff/pending`` under the key named in the last
column.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A DFE loop through decision flip-flops at ss takes about 72 ps (flip-flop 42 to 45 ps, select,
       setup, skew) against a 62.5 ps UI.
     - serious
     - The decision is held in a latch that is transparent only in its own half's reset phase, so
       the loop is select plus latch D to Q.
     - Bench ``decision_loop`` prints ``capture_slack_ps`` and ``loop_slack_ps`` with real loads,
       held by the rows ``decision_capture_slack`` and ``decision_loop_slack`` at every corner.
       The lane at every corner with lane 0's named seeds (row ``prbs_errors``).
   * - DR2
     - The slicer at 20 mV with full-scale trim on the weaker side takes about 66 ps at ss_cold,
       longer than a 62.5 ps evaluation phase, so the SR latch keeps the old bit.
     - serious
     - Each lane buffer stretches the evaluation (low) phase of the sample clock to 75 ps or more.
       The latency row is measured under those conditions.
     - Bench ``slicer`` (row ``latch_delay`` at ss_hot and ss_cold). Bench ``clock_path`` prints
       ``eval_phase_min_ps``, held by the row ``eval_phase`` at every corner.
   * - DR3
     - With a main cursor of 0.50 and h1 of 0.15 the DFE-on eye at 1e-15 is 4 to 45 mV against 40 mV.
     - serious
     - The channel bench runs first, and the eye budget is recomputed from its cursors before slicer
       design. The trace's physics is fixed, so its loss is not shaped to suit the receiver.
     - Bench ``channel`` prints the cursors. Summed as peak distortion they close the eye to
       18 mV at ss, mainly from crosstalk, so the eye is taken statistically by the model (bench
       ``model``, row ``eye_height`` at ss_hot and ss_cold). Passive peaking above 4 GHz is no
       remedy for this channel, because the crosstalk is flat above 4 GHz and peaking raises it
       with the data. A low-frequency shelf is (DR15).
   * - DR4
     - At checker lock every threshold sits at Vref, where the DFE-off eye can be closed, so the lane
       times out. During a sweep the partner slicer at Vref adds errors.
     - serious
     - After offset calibration every threshold is preset to Vref plus or minus the expected h1, and
       each slicer is swept while its partner holds its preset.
     - Logic testbench case ``prbs31_worst_phase`` (row ``logic_bench``), and the training of 16
       lanes on the model at every corner in bench ``model`` (row ``training_time``).
   * - DR5
     - A 6-bit delay line spanning 62.5 ps at ff_cold steps 2.1 to 3.0 ps at ss.
     - serious
     - 7-bit code.
     - Bench ``clock_path`` prints ``delay_range_ps`` and ``delay_step_max_ps``, held by the rows
       ``delay_range`` at ff_cold and ``delay_step`` at ss_hot and ss_cold.
   * - DR6
     - If the lane beyond the trim range is one of the named seeds, rows 2 and 6 take its residual and
       its untrained eye and fail.
     - serious
     - A separate model and logic run with a stated 90 mV extra offset on one slicer of lane 5. The
       named seeds stay as drawn.
     - Logic testbench case ``lane5_offset`` (row ``logic_bench``), and the second training run of
       bench ``model`` at every corner, whose time row ``training_time`` holds when it is the
       slower. In that run the 90 mV adds to lane 5's own eh seed (-24 mV), because set against it
       the lane came within 3 mV of the trim range's end with R and C at +15 % on fast devices, and
       inside it at ff_cold so crossed (Crossed corners). Project row ``lane5_beyond_trim`` holds
       the lane's calibration fail flag at every corner. Bench ``offset`` prints the trim range
       left after the worst named draw (``headroom_mv``, 20.7 mV at ff_cold, the least, in the
       wire-load run at 1x). With the wire loads doubled (``make wireload2x``, Doubled wire load)
       it falls to 9.8 mV at ss_hot, the least, and lane 0's four slicers still meet offset_after_trim.
   * - DR7
     - A 12 mV offset on the clock receiver's pair moves each crossing about 1.5 ps at tt and 3 ps of
       duty error a sigma at ss, against a 2 ps budget.
     - serious
     - A skew code moves clkb against clk, set from the duty error at the corner and seed. The
       receiver is AC coupled after its pair, which removes most of the offset's effect.
     - Bench ``clock_path`` prints ``duty_error_ps`` without and with a 12 mV offset on the pair.
       Bench ``model`` measures the odd edge's move per mV of pair offset at the slicers and applies
       the clock receiver's named seed before its eye scan sets the skew code. The transistor lane
       carries that seed on the receiver's pair, held by ``prbs_errors`` and ``model_agreement``.
   * - DR8
     - String DACs and full replica clock loads make the lane 2,000 to 2,600 devices, about
       10 CPU minutes a corner.
     - serious
     - R-2R threshold DAC of about 30 devices, replica clock loads of equal gate area, aggressor phase
       swept in the model only.
     - The lane prints ``devices`` and ``cpu_seconds``, reported in the README.
   * - DR9
     - The model knows the delay per code but not the 55 to 125 ps of fixed insertion delay, so its
       code lands anywhere within a UI on transistors.
     - serious
     - The lane script measures the absolute delays from the common sources to the slicers' clock pin
       and input at the corner, and the code is chosen from absolute phase.
     - The clock run of ``benches/link.py`` at every corner gives the model the absolute phase of
       lane 0's sample clocks per code, and the model's eye scan sets the codes. Rows
       ``prbs_errors`` and ``model_agreement`` at every corner.
   * - DR10
     - A range of plus or minus 160 mV about Vref needs a tap below ground.
     - minor
     - The DAC spans vss to 2 x Vref, with code 64 exactly Vref.
     - Bench ``front_end`` prints the DAC span and code 64 error. Bench ``threshold`` gives the
       threshold per code through the transistor slicer behind ``rx_input`` and ``rx_shelf``, with
       the other three DACs varied, held by the rows ``threshold_range_high``,
       ``threshold_range_low``, ``threshold_step_max`` and ``threshold_step_min`` at ss_hot and
       ss_cold. Planted fault ``fault_circuit_row`` (a 2R leg of the DAC entered as R) fails
       ``threshold_step_max``.
   * - DR11
     - Charging the whole clock path to one lane gives about 1.0 pJ/bit, which fails row 5 under that
       reading.
     - minor
     - Row 5 is the module's energy, 16 lanes and their shared clock path over 256 Gb/s. The one-lane
       figure is reported beside it.
     - The lane prints ``energy_pj_per_bit`` and ``energy_one_lane_pj_per_bit`` (row ``energy``).
   * - DR12
     - CI recounted at 31 to 35 minutes on 8 cores, over the 30-minute aim.
     - minor
     - Lean lane, aggressor sweep in the model only.
     - CI time recorded in the README.
   * - R1
     - Calibration drives the slicers from the ladder's 2.4 kohm, so a 1 fC kickback jumps the input
       net by 23 mV and 15 mV is left at the decision, stored as false offset.
     - serious
     - 2 pF on ``vref_mid`` inside the receiver input and a calibration switch of about 38 ohm (a T
       of 47 ohm at tt since DR18), so both modes present about the same impedance.
     - Bench ``front_end`` prints ``cal_bump_mv`` and ``op_bump_mv`` at the slicer input, behind
       ``rx_shelf`` (16.6 and 16.4 mV for 1 fC at tt, within 1.1 mV of each other at every corner).
       Bench ``offset`` calibrates four real slicers through this path and prints the kickback
       residue of both modes (``residue_cal_mv`` and ``residue_op_mv``, 0.06 to 0.40 mV apart) and
       ``after_trim_mv`` (row ``offset_after_trim``). With the line low, the open signal switch
       leaked enough to pull ``vref_mid`` down in calibration (5.7 mV at the slicer input at
       ff_hot). The switch is now lvt, and ``cal_code64_error_mv`` is 0.91 mV at ff_hot.
   * - R2
     - No timing is defined between the demux's word outputs, the word clock and the routed logic, so
       bits can be captured a word early at some corners.
     - serious
     - The capture edge is the rising edge of ``clk_word``. The demux changes its outputs in the half
       period after the falling edge, whatever the word clock's phase.
     - Bench ``decision_loop`` prints ``word_setup_ps`` and ``word_hold_ps``, held by the rows
       ``word_setup`` and ``word_hold``. Their use as input delays of the flow is not built
       (``word_timing_flow``).
   * - R3
     - Four R-2R DACs on one weak ladder move each other's thresholds (simulated 51 mV) and step
       backwards within one DAC (-3.1 mV at code 112 to 113).
     - serious
     - The DAC's legs switch between the rails and a resistor to vss sets the 3/7 scale, so the
       ladder carries no DAC current.
     - Bench ``front_end`` prints ``dac_cross_shift_mv`` (0) and ``dac_step_min_mv`` (2.07 mV at
       ss_hot), held by the rows ``dac_cross_shift`` and ``dac_monotonic``.
   * - DR13
     - The aggressors are bench sources whose phase nothing ties to the victim. Taken as neighbour
       lanes within 10 ps of the victim, the ss eye gained about 10 mV from that assumption (56
       against 47 mV at their worst common phase).
     - serious
     - Row ``eye_height`` holds the worst lane with both aggressors at their worst common phase,
       swept over one UI. The eye with the aggressors launched in step is printed beside it.
     - Bench ``model`` prints ``eye_height_mv`` (row ``eye_height`` at ss_hot and ss_cold) and
       ``eye_height_in_step_mv``.
   * - DR14
     - One delay code serves all 16 lanes, so a lane's own clock skew is also its sampling error. A
       lane launched 10 ps late and sampled 13 ps early gives 39.8 mV at ss.
     - serious
     - The model reads each lane at its own sampling instant, with the spine skew measured at the
       corner and one code pair for all lanes. The far end launches all lanes in step, and the
       launch skew that the module tolerates is printed.
     - Bench ``model`` prints the eye of each lane and ``launch_skew_tolerance_ps``.
   * - DR15
     - Passive shaping had been dropped because the crosstalk is flat, but the crosstalk pulse has
       no net area. A low-frequency shelf (0.8 at DC, zero at 1 GHz) lifts the worst-phase ss eye
       from 47 to 67 mV, and 65 to 69 mV with the zero moved 15 % either way. Peaking above 4 GHz
       drops it to 23 mV.
     - serious
     - ``rx_shelf``, a passive shelf of kit-spread R and C between ``rx_input`` and the slicers,
       returned to its own divider at the Vref ratio so that the reference nets carry no data
       current and calibration sees no false offset.
     - Bench ``front_end`` prints the shelf's DC gain, zero and gain at 8 GHz at every corner.
       Bench ``model`` at ss_hot and ss_cold (R and C +15 %) and at the ff corners (-15 %). The
       lane at every corner (row ``prbs_errors``).
   * - DR16
     - The eye scan had been listed as a remedy for the eye row, but the eye height does not depend
       on where the thresholds sit. Re-centring the phase gains about 1 mV.
     - minor
     - Removed from the remedies. The eye scan still sets the delay and skew codes for margin.
     - None needed.
   * - DR17
     - The slicer's reset devices were sized for a 50 ps reset phase, and the slicer, offset and
       threshold testbenches clock it with about 50 ps, while the clock path gives 42.3 ps at ss_hot
       and the row ``reset_phase`` allows 35 ps. At ss_hot the trim range falls from 48 to 27 mV at
       42 ps, and at 35 ps the trim works backwards with 11 mV of hysteresis.
     - serious
     - Larger reset devices, and every testbench that holds a slicer row clocks it at the shortest
       reset phase that ``reset_phase`` allows.
     - Larger reset devices (4 x 2 fins on xa and xb, 2 x 3 on the outputs) and lane_clock_load
       with them. Benches ``slicer``, ``offset`` and ``threshold`` clock the slicer 35 ps high from
       a copy of the lane buffer, loaded as in the lane, and bench ``slicer`` prints the trim range
       and hysteresis there (least trim range 48.8 mV at ss_hot and 42.2 mV at ss_cold, hysteresis
       0.5 mV, ``signoff sim signoff/babrx.toml slicer --corner C``). ``slicer`` at every corner and
       at both ss corners with doubled wire, ``offset`` at ss_hot and ss_cold, and ``threshold`` at
       ss_hot meet their rows, and ``clock_path`` with the heavier lane_clock_load at every corner.
       The same benches at ss_hot and ff_hot with the wire loads at 1x and 2x in ``make wireload2x``
       (Doubled wire load), and every slicer row at every corner in the CI run that the README
       records.
   * - DR18
     - The threshold rows are read against vref_mid in each code's own slot. For the lowest codes
       the pad is driven below ground, the open calibration switch drains vref_mid by up to 29 mV,
       and the smallest step (0.94 mV at ss_hot) is the reference moving, not the DAC.
     - serious
     - The calibration switch of ``rx_input`` is a T whose middle node is grounded while cal is
       low, with an rvt half toward vref_mid, and bench ``threshold`` refers every threshold to
       vref_mid at rest (line at 0 V, cal low).
     - Bench ``threshold`` prints ``vref_mid_move_mv``, vref_mid in the code slots less rest, with
       the pad down to 55 mV below ground (-0.05 mV at ff_hot). step_min_mv lies within 0.023 mV
       of the DAC's own smallest step at all five corners (2.085 against 2.076 mV at ss_hot, 2.346
       against 2.323 mV at ff_hot), and at ss_hot with the wire doubled (2.080 mV, ``signoff sim
       signoff/babrx.toml threshold --corner ss_hot --at wire_scale=2``, with the lane-buffer clock
       of DR17). Bench ``front_end`` meets ``cal_level``, ``dac_cross_shift`` and
       ``dac_monotonic`` at all five corners.
   * - DR19
     - The model's slicer offset, trim step and range come from the slicer testbench's 50 ohm setup,
       not from the lane's front end, so at tt the model trains lane 0's trims to 7, 3, 4, 9 where
       transistor calibration picks 5, 1, 2, 9.
     - serious
     - The model's slicer figures measured through rx_input, rx_shelf and the threshold DAC at code
       64, clocked as in the lane.
     - Bench ``model`` (and the block simulations of bench ``lane``) run ``benches/offset.py model``
       on lane 0's front end in calibration, and take the aperture and clock to q alone from bench
       ``slicer``. Lane 0's trims on the model against bench ``offset`` on transistors, on the
       tree as it stands: 7, 3, 4, -9 against 6, 2, 3, -9 steps down at tt and 6, 3, 4, -8 against
       6, 2, 3, -7 at ss_hot, none more than one step apart (Lane model, Trims against the
       transistor calibration). Runs: benches ``model`` and ``offset`` of the CI run that the README
       records.
   * - DR20
     - The row ``prbs_aggressors`` reads a printed constant, so a flat aggressor would pass.
     - serious
     - The lane testbench counts the aggressors that toggle in the compared window from their
       waveforms.
     - Bench ``lane`` counts the aggressors whose own waveforms at their end of the trace cross a
       quarter of the supply at least once every 4 UI of the compared words (``babrx-meas
       toggles``), and prints each one's crossings (``aggressor0_edges``, ``aggressor2_edges``).
       The measurement tool's case ``toggles_one_flat_aggressor`` counts 1 of a switching and a flat
       aggressor (``make test``). Row ``prbs_aggressors`` in the CI run that the README records.
   * - DR21
     - The model sums isolated-bit pulses, but the transmitter's edges differ, so a one inside a
       run of ones sits about 5.5 mV low at tt and the trained thresholds move by about 2.4 mV.
     - serious
     - Double-edge response of the transmitter through the channel in the lane model, the replay and
       the statistical eye.
     - The model adds a rising or falling step of each half at every change of the bits, from a run
       of ones on each half through the channel (``babrx-meas steps``), and the eye carries the
       victim over pairs of adjacent bits. Bench ``model`` sums the steps over long runs
       (``babrx-meas edge-sum``) against the static levels: within 0.61 % at tt, 0.58 % at ss_hot
       and 0.93 % at ff_hot, the most (``step_sum_high_error_pct``, CI run that the README
       records). Tests ``eye_unequal_edges_closed_form``,
       ``replay_unequal_edges``, ``lane_unequal_edges`` and ``edge_sum_pattern_with_runs``.
   * - DR22
     - ``model_agreement`` compares the least margins of the two sides, found independently, which
       may be different decisions.
     - serious
     - Each side names the bit and slicer of its least margin, and the row takes the larger error of
       the two cross readings. The transistor side takes the slicers' own kick on the input off
       before its margins, because calibration trims it with the offset that both margins leave
       out.
     - Bench ``lane`` writes every decision's margin on both sides, ``babrx-meas agreement`` pairs
       them by bit (128 pairs required) and prints both cross readings, the larger as
       ``margin_error_pct``, and the largest difference over all decisions. Read so, the row was
       missed with the pulse model (25.13 % at tt) and with the edge responses (23.26 % at tt,
       24.56 % at ss_hot, 26.75 % at ff_hot); the transistor input carried a kick of 4 to 10 mV at
       the sampling instant that the trim cancels. With the kick taken off (``babrx-meas margin
       --kick-lead``, test ``margin_kickback_taken_off``), the same waveforms gave 3.31, 1.69 and
       4.33 % (Lane testbench notes). Row ``model_agreement`` at every corner in the CI run that
       the README records.
   * - DR23
     - A start during CAL does not restart offset_cal, because its enable stays high while the
       sequencer re-enters CAL. With a start repeated during oh's calibration, eh's trim ends 0x20
       in place of 0x1F and its saturation flag is lost.
     - serious
     - offset_cal is disabled in the cycle of a start.
     - Logic testbench case ``restart_in_cal``: every code and flag of lanes 0 to 5 must equal a
       clean run's. On the old logic all six lanes differed (doc/logic.md, Testbench cases).
   * - DR24
     - clk_core lags clk_word by the spine's divider delay, which no constraint stated. At ff, a lag
       beyond about 35 ps at the word flops takes the current byte into the core word.
     - serious
     - clk_core is a generated clock of clk_word in the flow's constraints, with the lag budget
       (5 to 80 ps) as its source latency, and the demux words are input delays within a window of
       5 ps before to 260 ps after each clk_word edge. The gearbox hands its word to clk_core
       through a register loaded on the clk_word edge before each clk_core edge, so the lane works
       for lags of about minus a flip-flop's delay to most of a clk_word period; it is hardened for
       -70 to 210 ps, and the top checks that window at every lane's pins. Bench ``clock_path``
       holds the spine's lag and bench ``decision_loop`` the demux window to the same budgets.
     - Bench ``flow`` (rows ``flow_setup_slack``, ``flow_hold_slack`` and ``flow_lane_clocks`` at
       the slow and fast corners). Bench ``clock_path`` (rows ``word_lag_early`` and
       ``word_lag_late``) and bench ``decision_loop`` (rows ``word_setup`` and ``word_hold``) at
       every corner. Unit tests ``gearbox.lag_*``: a second gearbox whose clk_core lags by 0 to
       0.95 clk_word periods must give the same words (the old gearbox gave 0 of 16 at every lag).
       The planted fault ``fault_layout`` repairs the lane at the slow corner alone and must fail
       ``flow_hold_slack``. The first whole run of the flow missed ``flow_setup_slack`` and
       ``flow_lane_clocks``; the second attempt (doc/notes/logic.md) is the design described
       here.
   * - DR25
     - The 16-lane logic is about 39,000 cells flat after synthesis at the slow corner, so the
       stock flow would take 45 to 75 minutes on 8 cores, twice with the layout fault.
     - serious
     - The lane (lane_unit) is hardened once and placed 16 times. Each lane keeps its own copy of
       the settings and its own registers and returns reads along a chain of four lanes, so only
       the register bus, the clocks and the chains' short hops cross the top.
     - Bench ``flow`` prints its wall time (``flow_minutes``, and ``lane_flow_minutes`` for the
       lane), which the README records with the CI run. Most of it is detailed routing of the
       lane and the top. After six attempts (doc/notes/logic.md) the flow took 16.5 minutes in the
       CI run on e0ac0d6, then 14.1 in the release run, 13.2 in the CI run on 0616444 and 16.2 in
       the CI run on 8ad156a with the same flow. It moves across the 15 minutes planned between
       runs, and flow_time stays in signoff/pending with its best figure (README, CI time).
   * - DR26
     - CHECK's time-out of 8 ticks is shorter than the longest check window that the registers
       allow, so any check_cycles over about 480 fails every lane. ALIGN can take a lock from words
       of the old half order still in the pipeline. prbs_check's error count (popcount, add,
       saturate) uses about 95 % of the clk_core period at ss before wires.
     - minor
     - CHECK's timer stops while the window counts, so its time-out comes on top of the window. The
       checker is held cleared in the cycle of each toggle of the half order and the two cycles
       after. The popcount is registered and added a cycle later.
     - Logic testbench case ``check_1023`` (both lanes failed in CHECK by time-out on the old
       logic). Unit test ``babrx_lane.align_after_toggle`` (8 of 25 start offsets locked on the
       wrong half order on the old logic). Bench ``flow``, row ``flow_setup_slack``.
   * - DR27
     - A start during SEARCH leaves threshold_search enabled in the cycle of the start, so in the
       next cycle its last code overwrites the code 64 that load_cal_codes writes, at slicer 0, and
       eh is calibrated against that code. On a copy of babrx_lane in Icarus with PRBS7, a start
       repeated during eh's search began CAL with thresholds 71 64 64 64 and calibrated eh at 71,
       and one during ol's search began with 56 64 64 64.
     - serious
     - threshold_search is disabled in the cycle of a start, as offset_cal is (DR23).
     - Logic testbench cases ``restart_in_preset``, ``restart_in_align``, ``restart_in_search``,
       ``restart_in_check``, ``restart_in_done`` and ``restart_in_fail`` (row ``logic_bench``):
       every code, flag and state must equal a clean run's, and CAL must see every threshold at
       64. On the old logic ``restart_in_search`` failed both, with CAL beginning at 52 64 64 64 on
       lane 0 and 92 64 64 64 on lane 1, and lane 1 failing in CAL (Receive logic, Testbench
       cases). The other five passed there.
   * - DR28
     - The lane's clk_core lag window was moved from -50 to 250 ps to -70 to 210 ps so that the
       planted layout fault (the fast corner left out of the lane's repair) would fail, a design
       made weaker for a fault's sake. The late end, the side that the top's clk_core tree uses,
       lost 40 ps, and the figure quoted for the fault came from read budgets no longer in use.
     - serious
     - The window is the budget's 5 to 80 ps widened by the top's measured tree spread at the
       lanes' pins (-21 to 77 ps, CI run of commit 9272833) and 30 ps on each side, -46 to 187 ps,
       with the reason in flow/word_budget.tcl. The top's timing prints the spread in every run.
       The fault is now a slip that fails the present lane: the lane's timing repair skipped after
       the clock tree and after global routing.
     - Row ``flow_lane_clocks`` (bench ``flow``), and ``fault_layout`` in the faults check. The
       patched lane, run on a copy, gave hold slack of -0.0593 ns (slow) and -0.0149 ns (fast) from
       data[2] to gearbox.captured[2]; the old fault gave +0.0073 ns on the lane with the new
       window and no longer fails it (doc/notes/logic.md).
   * - DR29
     - The description of ALIGN's hold-off follows the earlier gearbox, with words of the old
       order and a mixed word after a toggle. With the halves interleaved after the core word
       register, only the word of the toggle's own cycle is in the old order.
     - minor
     - The text now gives the present pipeline: the checker is held cleared for three cycles, of
       which only the toggle's own is needed, and a hold of that cycle alone or none at all gave 0
       and 4 wrong locks of 25 in the unit testbench on copies.
     - Unit test ``babrx_lane.align_after_toggle``, the ALIGN case at 25 start offsets
       (``make test-logic``): 0 of 25 locked on the wrong half order.
   * - DR30
     - The description of the registers has two read chains of eight lanes, while babrx_logic has
       four chains of four.
     - minor
     - The text now gives four chains of four lanes, headed by lanes 0, 4, 8 and 12, whose last
       words regs ORs.
     - None needed, the text was mended.
   * - DR31
     - The reset test raises clk_core on a falling edge of clk_word, half a clk_word period behind
       the clock spine.
     - minor
     - clk_core rises with every fourth rising edge of clk_word, as in the unit testbench.
     - Bench ``reset`` (row ``logic_reset``): 0 unknown output bits during reset, after it and after
       a start.
   * - DR32
     - The model's slicer figures were measured with the slicer clocked at the row's shortest reset
       phase (35 ps), while the lane's clock path gives 42.5 to 48.3 ps, and its trim was a straight
       line from the first step to the full range. Lane 0's trims trained on the model were one code
       or more beyond offset_cal's on transistors in 14 of 20 cases and never short of them (ff_hot:
       7, 3, 4, 8 against 5, 2, 3, 8). At ss_hot, rerun at 42.5 ps, the offset moved from -1.04 to
       -2.04 mV and the range from 65.1 to 70.5 mV.
     - serious
     - The model mode of the offset testbench is clocked with each half's high phase from the same
       bench's clock run, and measures the move of the trim at magnitudes 1, 2, 4, 8, 16 and 31 in
       each direction, which the model interpolates. The slicer rows stay at 35 ps. After training,
       bench model sets lane 0's trims on the transistor slicers with lane 0's named seeds at the
       lane's phases and reads what they leave.
     - Row ``model_trims`` (bench ``model``, every corner, at most 1 code). In the CI run on
       commit e0ac0d6 the largest difference was 0 at tt, ff_hot and ff_cold and 1 at ss_hot and
       ss_cold (Lane model, Trims against the transistor calibration).
       The model's tests check the interpolated curve on a known table in both directions.
   * - DR33
     - The kick taken off the transistor margin was the mean, over 64 data samples of each half, of
       the input at the instant less the input 4 ps before the clock's crossing. Each sample carried
       the data's own slope, so the mean was uncertain by 0.4 to 0.75 mV, and the kick falls from
       7.6 mV at a 60 mV input to 5.4 mV at 220 mV. The 4 ps lead missed 0.3 to 0.5 mV at ss.
     - minor
     - Each half's kick is read on a quiet line at the lane's phases, at five input levels, as in -
       ref at the instant less in - ref at rest (``offset.py kick``), and ``babrx-meas margin
       --kick`` takes off at each instant the kick at its input level.
     - Row ``model_agreement`` (bench ``lane``) at every corner, and the meas tests of the kick
       table. In the CI run on commit e0ac0d6 the row was met at 10.10 to 18.60 % (ss_hot the
       highest), against 1.09 to 5.66 % with the former reading. The model's margins exceed the
       transistor's more on zeros than on ones, an offset of 1.6 to 3.7 mV between the two inputs
       that was not run apart (doc/lane.md, Results).
   * - DR34
     - Row ``cal_level`` could not fail for a broken T switch: the front end deck held the pad, the
       shelf's return and vref_mid at one level, so the slicer input equalled vref_mid whether or
       not the reference half of the T conducted.
     - serious
     - The level is read with 100 nA drawn from the switch side of the shelf, less than the open
       signal switch draws into a low line at the hot corners (0.20 µA at ss_hot, 0.47 µA at
       ff_hot). A closed T holds the level and an open one lets it fall across the shelf's return.
     - Row ``cal_level`` and ``fault_circuit_cal_reference`` (Ncal_ref's gate on vss, on a copy):
       0.057 to 0.087 mV on the product and -0.81 to -1.24 mV on the patched copy at the five
       corners (``signoff sim`` runs, doc/front_end.md). The faults check of the CI run on commit
       e0ac0d6 caught the fault.
   * - DR35
     - The flow stops the lane after global routing when it misses there, and reports the global
       router's estimate under a row worded as routed, although the estimate differed from the
       routed lane by -4.3 to +14.0 ps in the sign-off run of commit c8497aa.
     - minor
     - The locked rows' text cannot change, so the flow prints whether the lane stopped at global
       routing (lane_stopped_at_global_route) and names the estimate in its message, and for a
       routed lane prints the routed slack less the estimate at each corner and check
       (lane_grt_error_*). doc/logic.md gives the measured spread and reads a stop by less than
       it as a lane without margin.
     - Bench ``flow`` and ``fault_layout`` in the faults check.
   * - DR36
     - The model's victim and aggressor transfers were taken with all four slicers held in reset,
       while in the lane each half evaluates for longer than the 62.5 ps between halves, so both
       halves load the input at a sampling instant. Their evaluating load takes the transfer from
       2 to 8 GHz to 0.962 to 0.968 of the reset case, and the model's eye was 2.1 to 2.7 mV larger
       than the transistor lane's.
     - serious
     - The channel's .ac run holds both sample clocks low, so all four slicers evaluate. A clocked
       transient of the front end with data less a quiet copy, at four clock phases at tt and
       ss_hot, matched this load within 0.32 to 0.59 mV rms at the sampling instants against 1.1
       to 1.2 mV for the reset load (doc/lane.md, Slicer load in the channel run).
     - Row ``model_eye_error`` (bench ``lane``, every corner), and ``model_agreement``.
   * - DR37
     - The model's slicer input averaged 2.3 to 2.5 mV below the transistor lane's at the same
       decisions, because the transmitter deck's 24-bit runs and 1.5 ns records cut off the drive
       node's 10 ns tail, so every rise and fall pair of the model carried the tail of a 24-bit
       pulse.
     - serious
     - Runs of 160 ones and 10 ns records, the IFFT record four times the transmitter's record, and
       12 ns edge records. The bench fails when the rise at the split misses the static drive step
       by more than 0.02 % or the fall leaves more than 0.02 % (``babrx-meas steps --settled``),
       and when the held edges miss the static levels by more than 1 mV.
     - Row ``model_offset_error`` (bench ``lane``, every corner). The steps test on a step with a
       slow tail (``steps_split_against_the_settled_level``).
   * - DR38
     - Row ``model_trims`` held at most one code against offset_cal's truncated code, so a model
       whose trims were all one code high passed at tt, ff_hot and ff_cold.
     - serious
     - Row ``model_trim_bias`` holds the mean over lane 0's four slicers of the trained code less
       the unrounded code that the transistor slicer needs, signed toward the code's direction,
       within -1 to 0 codes. ``model_trims`` stays as it was.
     - Bench ``model`` at every corner. Two patched copies with every trim one code high and one
       code low miss the row at tt (+0.41 and -1.54), and the product meets it (-0.57),
       doc/notes/model.md.
   * - DR39
     - The quiet deck of the kick table was not settled: the references drifted by -0.10 to -0.86
       mV over its staircase and the input still moved 0.1 to 0.3 mV a period in the periods read.
     - minor
     - Each level runs twice with the line held, and the run that is read starts the references
       at their clocked steady state. The job fails when the input moves more than 0.05 mV a
       period at a read. The transistor lane's references start at the same steady state.
     - The kick job of bench ``lane`` (kick_input_move_mv, kick_reference_distance_mv), the drift
       before and after in doc/notes/offset.md, and ``model_agreement``.
   * - DR40
     - Row ``cal_level`` drew 100 nA from the shelf's switch side, while the open signal switch
       leaks 3.8 to 22 nA at tt and the cold corners, so the planted open reference half failed
       there only through the bench's current.
     - minor
     - The level is read with the line held low through 50 ohm, as in calibration, with no test
       current. The planted fault then fails at ss_hot and ff_hot (-2.71 and -4.77 mV).
     - Row ``cal_level`` and ``fault_circuit_cal_reference``.
   * - DR41
     - The datasheet's model eye and training plots and the eye height of their captions were
       recomputed by the present build, and the run's commit was taken from the tree's HEAD.
     - minor
     - Bench ``model`` writes the eye contour, the bathtub and lane 0's training trace and records
       its commit and changed files (sources.txt). The generator reads these and refuses a tree
       whose run inputs differ from the recorded commit.
     - The datasheet generator's tests (tests/datasheet_generator.py), among them a docs-only
       commit after the run.
   * - DR42
     - With the wire loads doubled at ss_hot, offset_cal's search on the transistor slicers left eh
       at 5.80 mV after trim (trim 7 from 15.29 mV), two codes short, against 2.01 mV at 1x.
     - minor
     - A measurement fault of the offset testbench: each vote run started from an operating point
       without the kickback residue, so the input fell through the slicer's 1.9 mV hysteresis from
       above and every vote turned where a slicer that has just decided high turns. Each vote now
       warms up at the codes of the vote before, as in the lane. The trim's carries that doubled
       bottom-plate wire leaves are the margin explained in doc/offset.md.
     - Bench ``offset`` at ss_hot with doubled wire (1.96 mV after trim), ``make wireload2x``
       reduced to offset and model at ss_hot and ff_cold (doc/wireload.md).
   * - DR43
     - With the wire loads doubled at ff_cold, row ``model_trims`` read 2 codes and the model's
       first trim step 1.22 mV against 2.16 mV at 1x.
     - minor
     - The first step of 1.3 to 1.4 mV is real: doubled bottom-plate wire in series with each trim
       capacitor takes more from the small ones, as runs with that wire alone at 1x show. The miss
       came from the model's straight lines between codes 1, 2, 4, 8, 16 and 31 across the large
       steps at the carries. The model mode now measures codes 1, 3, 4, 7, 8, 15, 16 and 31 on
       finer grids.
     - Row ``model_trims`` at ff_cold with doubled wire (1 code), the offset testbench's tests of a
       trim with large carries, ``make wireload2x`` reduced as above.
   * - P1
     - The delay_step text and doc/clock.md omitted that the step is the line's own output on
       ideal code drive, not the sampling edge.
     - minor
     - They and the README say so.
     - Bench ``clock_path``; no row changes.
