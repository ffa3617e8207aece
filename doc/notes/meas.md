# Measurement notes

## Format of ngspice 45

We ran a small RC deck with `ngspice -b` (.ac and .tran, `wr_singlescale` and `wr_vecnames` set) to see what `wrdata` writes. The header holds one name for every column. A complex vector of an .ac plot is written as two adjacent columns under the same name, real part first, and a real vector of the same plot (`mag(v(out))`, `vp(out)`) as one column. The reader takes exactly this. Without `wr_singlescale` the scale repeats before every vector, and without `wr_vecnames` the first line is numbers, so both are refused with a message that names the missing option.

## RC reference case

`tests/cases/meas/rc_pulse.sp` is a 50 ohm and 0.4 pF low-pass (tau = 20 ps) driven by a 0.3 V, 62.5 ps pulse with 10 ps edges. Its ac source is 2 V, so the test of the scale factor sees the same factor of 2 as S21 of a 50 ohm system. The IFFT pulse from its .ac data (40 points a decade up to 400 GHz) and the ngspice transient agree within 0.18 % of the main cursor, and both main cursors lie within 1 mV of the closed form (0.2831 V at 63.1 ps after the launch).

## Faults planted on a copy

Each of these was applied to a scratch copy of `meas/src`, never to the project, and made at least one test fail:

- delivered power taken as +v*i
- rising crossings detected on falling edges
- IFFT pulse scaled by 2
- rise time taken as twice its value in the pulse spectrum
- ties of the minimum given to the later value
- margin sign reversed
- baseline left in the post-cursors
- reference added instead of subtracted in `resample`, and the delayed copy added or taken later
- scale left out of `resample`
- the next bit instead of the previous one picking the DFE threshold, and high and low swapped
- the phase mean of `edges` doubled, its spread taken one-sided, its window end ignored, and its origin added
- a PRBS tap one off, and PRBS9 on x^9 + x^4 + 1 (also a maximal sequence, so only the known first bits catch it)
- the transfer conjugated in `convolve`, its output doubled, and its record start left at the first sample
- the odd edge of `edge-sum` timed from its own bit, and the fall of `steps` not taken from the rise's held level

A step of `steps` left at its level to the end of its pulse, without the delayed copy that returns it to zero, was not caught. The zeros after the pulse in the FFT record return it to zero anyway, only abruptly, and the ringing of that return lies more than 1 ns past the output span.

## Failures met

- `cursors` on the RC transient with eight post-cursors ran past the 600 ps record and failed with a bare time. The failure now names the span of the cursors and the span of the data.
- `bits_no_match_still_reported` counted other than 320 bits because the first synthetic word clock, built from the phase within a word, was wrong near the word boundaries. The clock is now the upper envelope of one ramped pulse per word.
- Every margin test failed at first because the synthetic half-rate clock toggled before the first bit, which added samples against bits that were never sent. The clock is now held low until the first bit.
- `margin_aperture` expected the weak bit 35 ps into its 40 ps edge when the sampling point is 25 ps early. The right figure is 26.25 ps (the edge starts 20 ps before the boundary), and the test now uses it.

- The first `edges` test clock was built with the minimum of its two ramps instead of the maximum, so it never rose again after a falling edge and every window found the wrong edges. The test clock now takes the larger of the falling and the rising ramp.
- `prbs` on the PRBS9 polynomial x^9 + x^4 + 1 passed the period and balance tests, because that polynomial is primitive too. The test now checks the first 15 bits of PRBS9 and the first 21 of PRBS11, where the first one after the seed tells the taps apart.
- `convolve` was first checked on `rc_tran.txt` with its source added as a column, which broke the existing test that this file holds no v(in). The RC deck now writes the source and the output to `rc_source.txt` as well.
- `margin --from` with a fixed offset compared the first instant inside the span with the pattern bit of the first instant of the record. The offset counts from the first instant kept, as after `--skip`, so the test aligns instead.

## Open points

- Besides the RC case, `s21-pulse` was run on the output of the channel testbench at tt (4000 linear points from 20 MHz to 80 GHz). The pulses agreed within 0.23 % of the main cursor, the peaks within 0.1 ps, and no phase warning was given. A channel with a longer delay needs an .ac grid fine enough that the phase moves less than a quarter turn between points, and the command warns on stderr when it does not.
- `worst` prints the name of the worst value as `worst_name = NAME`, which is not a number. A bench that passes its output straight to signoff should forward only the value line.
- Measurement tool, first run of the toggles cases: two cases expected 40 crossings of the pattern 1101 0010 in 64 UI and got 48, because the pattern changes 6 times a turn, counting the change into the next turn, not 5. The expectation was wrong, not the count; the cases now expect 48.
- Bench lane, aggressor count (DR20): the aggressors' 50 ohm sources drive the trace's near ends to about 0.43 V of 0.7 V at tt (an ngspice run of one source into the trace, outside the tree), so a level of half the supply there would never be crossed and would count every aggressor flat. The count uses a quarter of the supply.
