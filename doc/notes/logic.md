# Logic design notes

- babrx-train on the synthetic parameter file, first harness run: training took 11.9 us of link time, against about 8.5 us planned. The error-free span of each slicer was about 50 codes wide in 256-bit windows, and each code cost 40 ns (8 cycles of step settle, 4 of pipeline, 8 of window). The search now steps 2 codes at a time (search_step) and waits 4 cycles after a step, which gave 6.1 us with the trained codes within 1 code of the earlier ones.
- babrx-train, same run: the threshold search counted every error on its slicer's bits, including bits that followed a wrong decision of the other half. Such a bit was decided by the slicer chosen by the wrong decision, against the levels of the other previous bit. A bit that follows an error is now left out, so each slicer's count holds only its own errors.
- Quick Yosys synthesis of the sequencer: 468 cells, most of them in a 16-bit wait counter and a 12-bit timer compared against a time-out picked by the state. The timer is now 8 bits, loaded with the state's time-out on entry and counted down on a tick of 64 cycles, and the wait counter is 10 bits. The sequencer came to 359 cells.
- Icarus 13 compile of rtl/: a packed array parameter is not supported ("sorry"), so regs resets each time-out field on its own. A variable lane index followed by a constant slicer index into a packed three-dimensional port does not elaborate, so regs first selects the lane's word and then the slicer.
- Verilator lint of babrx_lane: an instance named checker is a syntax error, because checker is a SystemVerilog keyword. The same holds for a variable named matches in the unit testbench.
- Icarus unit testbench: vvp crashed at time 0 with a queue passed as a task argument, and a function may not take an inout argument. The error injection now uses fixed cycles, and the reference pattern is made by a task.
- Icarus unit testbench: after a pause of two cycles in the word stream the locked checker counted hundreds of errors. Its reference runs free once locked, so a slipped word stays an error until the next restart of the checker. The source now sends one word every cycle. The same holds on silicon: a word slip after training shows as a steady error count until a new start.
