# Doubled wire load notes

Failures met by `make -j1 wireload2x WIRELOAD_BENCHES="slicer clock_path" WIRELOAD_CORNERS="tt ss_hot"` on the schematic. All three are at ss_hot with wire_scale 2, and none is fixed yet.

- Bench slicer at ss_hot: the bench stopped on its own check with "rise_003: low phase of 76.7202 ps is longer than 75 ps", so latch_delay has no value at 2x. The bench's clock driver loads phi with 2 fF of clock wire, which doubles, and the slower edges stretch phi's low phase beyond the 75 ps that the clock path guarantees. The check keeps the slicer from being timed with more evaluation time than the lane gives it, so it must stay. The source's low time has to follow the wire load, or the driver must be sized for it, before the slicer can be timed at 2x.
- Bench clock_path at ss_hot: reset_phase is 27.15 ps against its 35 ps limit (38.82 ps at 1x). The odd lane clocks are low for 103.8 ps and the even ones for 86.2 ps, where 1x gives 86.5 and 83.4 ps. Evaluation and reset phase of the measured cycle add up to 130.9 ps on the odd lanes and 120.6 ps on the even ones, not the 125 ps period, so the measured cycle is not a steady one. The receiver's duty error at 780 ps is 0.002 ps, so the cause lies after the receiver (delay line, stretch or spine) and has not been found yet.
- Bench clock_path at ss_hot: delay_step is 3.067 ps against its 2 ps limit (1.583 ps at 1x), and delay_monotonic falls from 0.863 to 0.133 ps. The cause has not been looked into.
