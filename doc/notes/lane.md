# Lane testbench notes

Failures met while closing the lane testbench, in the order they were met.

- Behavioural lane (dev/run_lane.sh with every cell a stand-in, tt): the PRBS7 generator shifted the wrong way and gave a sequence of the wrong period, so no rotation matched. The generator now shifts left with a[n] = a[n-6] xor a[n-7], the same recurrence as babrx-meas, and its period and balance were checked (64 ones in 127).
- Behavioural lane, tt: the even source changed in the middle of the clock's low phase after its own high phase, so every even bit left one UI after its odd partner and the pairs arrived swapped (43 errors at the slicer input). Even data now changes in the low phase before the high phase that passes it.
- Behavioural lane, tt: 36 errors at the demux with none at the slicer input. Which half holds the earlier bit of each pair within a word depends on the word clock's phase against the sample clocks. The script now checks both orders, reports the better one as the errors, and prints the other count beside it (errors_other_order), as the logic's word aligner will choose.
- Behavioural lane, tt: 2 errors from unknown states in the stand-in slicer, whose outputs were gated by the same edge that updated its flip-flop. The stand-in now gates with a clock delayed by 3 ps. This concerned the stand-in only.
- Behavioural clock path with transmission-line delays stalled ngspice (timestep too small). The stand-in delay line and pulse shaper now use XSPICE digital delays.
