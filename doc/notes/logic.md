# Logic design notes

- babrx-train on the synthetic parameter file, first harness run: training took 11.9 us of link time, against about 8.5 us planned. The error-free span of each slicer was about 50 codes wide in 256-bit windows, and each code cost 40 ns (8 cycles of step settle, 4 of pipeline, 8 of window). The search now steps 2 codes at a time (search_step) and waits 4 cycles after a step, which gave 6.1 us with the trained codes within 1 code of the earlier ones.
- babrx-train, same run: the threshold search counted every error on its slicer's bits, including bits that followed a wrong decision of the other half. Such a bit was decided by the slicer chosen by the wrong decision, against the levels of the other previous bit. A bit that follows an error is now left out, so each slicer's count holds only its own errors.
- Quick Yosys synthesis of the sequencer: 468 cells, most of them in a 16-bit wait counter and a 12-bit timer compared against a time-out picked by the state. The timer is now 8 bits, loaded with the state's time-out on entry and counted down on a tick of 64 cycles, and the wait counter is 10 bits. The sequencer came to 359 cells.
- Icarus 13 compile of rtl/: a packed array parameter is not supported ("sorry"), so regs resets each time-out field on its own. A variable lane index followed by a constant slicer index into a packed three-dimensional port does not elaborate, so regs first selects the lane's word and then the slicer.
- Verilator lint of babrx_lane: an instance named checker is a syntax error, because checker is a SystemVerilog keyword. The same holds for a variable named matches in the unit testbench.
- Icarus unit testbench: vvp crashed at time 0 with a queue passed as a task argument, and a function may not take an inout argument. The error injection now uses fixed cycles, and the reference pattern is made by a task.
- Icarus unit testbench: after a pause of two cycles in the word stream the locked checker counted hundreds of errors. Its reference runs free once locked, so a slipped word stays an error until the next restart of the checker. The source now sends one word every cycle. The same holds on silicon: a word slip after training shows as a steady error count until a new start.
- Logic testbench, start written again while lane 0 calibrated oh (DR23): offset_cal's enable was state == CAL, which a start does not change, so oh's search ran on into eh's turn. The cal_start for eh came while offset_cal was still busy and was lost, and oh's done ended eh's calibration. All six lanes of the case ended with other codes than a clean run, and lane 5's eh trim came out 0x00 instead of 0x3f with its saturation flag lost. offset_cal is now disabled in the cycle of a start.
- Logic testbench with check_cycles 1023 (DR26): CHECK's time-out of 8 ticks ran out inside the window, so a check_cycles above about 480 failed every lane by time-out. CHECK's timer now stops while the window counts, so its time-out comes on top of the window. timeout_check now provokes its time-out in the settle wait, with settle_cycles 255 against 2 ticks.
- Icarus lane test of ALIGN (DR26): the checker kept running across a toggle of odd_first, while the core words of the toggle's cycle and the next were still in the old order and the third was mixed. With PRBS7 starting late in the first try, the checker locked on old-order words just after the toggle at 8 of 25 start offsets, and the lane went on with the odd half first. The sequencer now holds the checker cleared in the toggle's cycle and the two cycles after it.
- Static timing of the logic against the kit's slow Liberty (DR26): popcount of 32 error bits, 17-bit add and saturation in one clk_core cycle used about 95 % of the period before wires. The popcount is now registered and added a cycle later. The counter is then one cycle behind its word, so CHECK's window is two cycles longer than check_cycles and babrx-train and the testbench wait one more cycle before they read ERRORS. The window now counts exactly check_cycles words, where it counted one fewer before.
- Yosys synthesis of babrx_logic: 3,604 of 4,788 flip-flops had an asynchronous reset, among them the checker's 32-bit reference, the working registers of offset_cal and threshold_search and the sequencer's count and timer, which are all loaded before use. These now have no reset, which leaves 1,844 of 4,900 with one. The 112 added flip-flops are the registered popcount and one more count bit in each lane.
- Icarus 13: a constant select of a packed array in always_comb gives a "sorry" warning on every instance, so the sequencer unpacks the time-outs into named signals first.
- OpenROAD flow, lane alone at 45 % utilization on 4 cores with its pins on every edge: 15 minutes, 8 of them in detailed routing. The lane now takes 30 % and keeps to M2 to M5, which leaves M6 and up to the top.
- OpenROAD flow, top synthesis: read_slang took babrx_lane's local parameters as parameters of the blackbox from the lane's Liberty, and stopped ("does not have a parameter named FAIL"). The top now reads only babrx_logic.sv and regs.sv, and the lane's ports come from its Liberty abstract.
- OpenROAD flow, top placement: with the lanes 4 um from the die edge and the flow's default macro halo of 10 um, the port buffers of the edges had no free rows within reach, and detailed placement failed on 104 of them. The lanes now sit 14 um in from the edge with a halo of 4 um.
- OpenROAD flow, top with the lanes' pins on all four edges and regs reading every code and flag: global placement spent 9 minutes in routability passes and global routing found 331 mm of wire. The lanes now bring their settings and read word to the edge that faces regs and their controls to the edge that faces the die edge, each lane returns only the register word that the address selects, and the top's pins are placed by lane in the floorplan. That gave 185 mm.
- OpenROAD flow, top pin script: the floorplan stage does not pass IO_PLACER_H and IO_PLACER_V, so the script names M4 and M5 itself.
