# babrx-meas

`babrx-meas` reads the waveforms that the testbenches write with ngspice and reduces them to the figures that signoff judges. The library under `meas/src` does the work, `meas/tools/babrx_meas.cpp` is the command, and `make meas` builds both into `build/bin`. It is plain C++17 with no libraries beyond the standard one.

    babrx-meas SUBCOMMAND FILE [options]
    babrx-meas SUBCOMMAND --help

Every subcommand prints its figures as `name = number` lines on stdout, in SI units unless the name ends in a unit (`_mv`, `_pj`, `_mw`, `_pct`). Numbers on the command line may carry a SPICE scale suffix (`62.5p`, `350m`, `8g`). Column names are matched without regard to case and must be quoted in the shell, since they hold parentheses.

## Input format

The input is an ngspice `wrdata` file written with both options set:

    set wr_singlescale
    set wr_vecnames
    wrdata lane.txt v(clk_word) v(q0e) i(vlane)

The first line names the columns, and the first column is the scale (`time` or `frequency`). Each following line is one row of numbers separated by whitespace. In an .ac plot, ngspice 45 writes a complex vector as two adjacent columns under the same name (real, then imaginary) and a real vector such as `mag(v(out))` as one column. Commands that need a transfer function take the complex pair.

The reader is strict. An empty file, a file without data rows, a first line of numbers, a repeated scale column, a missing column, a short or long row, a field that is not a number, a NaN or infinity, and a scale that goes backwards are all failures. A failure prints one message on stderr, prints no figure, and exits with code 2. Blank lines are skipped.

## Subcommands

| subcommand | measures | figures |
|---|---|---|
| `cursors` | single-bit pulse response of one column | `peak_time`, `h0`, `hm1`, `hm2`, `h1` .. `h8` |
| `s21-pulse` | pulse response from .ac data by IFFT, against a transient pulse | `h0_ifft`, `peak_time_ifft`, `h0_tran`, `peak_time_tran`, `pulse_error_pct` |
| `bits` | data recovered at the word clock, against PRBS7 or a bit file | `errors`, `bits`, `offset`, `words` |
| `energy` | energy and average power of each supply over a window | `NAME_pj`, `NAME_mw`, `NAME_pj_per_bit`, `total_pj`, `total_mw`, `total_pj_per_bit` |
| `worst` | worst of named values by magnitude, minimum or maximum | `worst`, `worst_name` |
| `margin` | least sampling margin of a slicer input against its threshold, or against the DFE threshold that the previous bit picks | `margin_mv`, `margin_time`, `margin_bit`, `samples`, `errors`, `offset`, and with a kick table `kick_mv`, `kick_read_mv` and `margin_read_mv` |
| `agreement` | a model's margins against measured ones at the same decisions, paired by sent bit | `pairs`, `reference_margin_mv`, `reference_bit`, `reference_slicer`, `model_margin_mv`, `model_bit`, `model_slicer`, `model_at_reference_mv`, `reference_at_model_mv`, `error_at_reference_pct`, `error_at_model_pct`, `error_pct`, `difference_max_mv`, `difference_max_bit`, `difference_max_slicer` |
| `edges` | crossing times of a column in windows, and their phase modulo a period | `LABEL_count`, `LABEL_first`, `LABEL_last`, `LABEL_phase`, `LABEL_spread` |
| `resample` | a column less a reference on a uniform grid, optionally less itself one delay earlier | `LABEL` (a list), `LABEL_count` |
| `convolve` | a transient waveform through the transfer function of an .ac file | `LABEL` (a list), `LABEL_count`, `LABEL_input_end_pct` |
| `steps` | rising and falling step responses of an even and an odd copy through the transfer function of an .ac file | `LABEL_rise_even`, `LABEL_rise_odd`, `LABEL_fall_even`, `LABEL_fall_odd` (lists), `LABEL_count`, `LABEL_settle_pct`, `LABEL_end_pct` |
| `edge-sum` | a bit pattern's waveform as the base plus the step response of every change of its bits | `LABEL` (a list), `LABEL_count` |
| `prbs` | a bit file of a PRBS of order 7, 9, 11, 15, 23 or 31 | `bits`, `ones`, `period` |

The counts of cursors are set by `--pre` and `--post`, and the `_pj_per_bit` figures appear only with `--bit-period` or `--bit-count`. Note that `worst_name` holds a name, not a number, and `--label` renames both lines. `resample`, `convolve`, `steps` and `edge-sum` print their samples as one line a record, `LABEL = v0 v1 ...`, which are the only lines of the tool with more than one number. The first three can also write them as a wrdata file.

### Conventions

- The main cursor is the largest excursion from the baseline after the launch time, refined by a parabola through three samples. Other cursors are read at whole UIs from it by linear interpolation, with the baseline removed.
- `s21-pulse` uses H(f) = K x column / reference, where H is the far-end voltage over the source's open-circuit voltage. The scale K is always given. S21 of a 50 ohm system needs K = 0.5, and a ratio v(far)/v(src) needs K = 1. H is interpolated in magnitude and unwrapped phase, and a grid without a DC point takes the magnitude of its lowest frequency at DC. The trapezoid's width is measured between the 50 % points and its rise time from 0 to 100 %, as in an ngspice `pulse` source with `pw` = width - rise.
- `pulse_error_pct` is the largest absolute difference between the two pulses, aligned by their peaks, over the window from `--window-pre` UI before to `--window-post` UI after the peak. It is taken at the transient's own time points and given as a percentage of the transient's main cursor.
- PRBS7 is x^7 + x^6 + 1 with a[n] = a[n-6] xor a[n-7], period 127, starting from seven ones. This is the usual shift register with feedback from stages 6 and 7. Received bit i is compared with pattern bit (offset + i) modulo the period, and every rotation is tried. The error count of the best rotation is printed even when it is large.
- A bit file holds `0` and `1` characters, and whitespace is ignored. It is taken as one period of a repeating pattern, except by `margin --no-wrap`.
- A supply delivers -v x i, because ngspice's i(vsource) is positive flowing into the source's + terminal.
- In `margin`, bit 1 counts as +1 and bit 0 as -1. Sample k after the skipped ones is checked against pattern bit (offset + stride x k), so a half-rate slicer uses `--stride 2`. With `--threshold-high` and `--threshold-low` the threshold of sample k is the high one when pattern bit (offset + stride x k - 1) is 1 and the low one otherwise, as the select of a loop-unrolled DFE picks its slicer.
- `margin --no-wrap` takes the bit file as the sent sequence itself. Sample k decides bit offset + stride x k of the file, which must lie inside it, and the bit before the first is 0. `--align` then tries only the offsets that keep every sample inside the file, and fails when two of them share the fewest errors, because the bits could then be numbered two ways. A file longer than the compared bits plus one pattern period has such a tie.
- `margin --kick-lead T --kick LEVEL:KICK ...` takes the slicers' own kick off the input. The table comes from a separate run with the input held at DC levels and gives the kick against the input level, both in volts, in at least two points whose levels increase strictly in the order given. The input T before each clock crossing is that sample's level, and the kick that the table gives there is subtracted from the sample before the alignment, the errors and the margins. The table is interpolated linearly and held at its end values beyond its range. `kick_mv` is the mean subtracted and `margin_read_mv` the least margin without the subtraction. `kick_read_mv` is the mean of the input at the sample less the input at the lead, printed for comparison only, because it also holds the line's own move over the lead and the aperture. The two options go together. A single point, levels out of order, a point without a colon and a value that is not a finite number all fail. Test `margin_kickback_taken_off` puts a bump of 8 mV at the low level and 4 mV at the high level on every sampled edge of a known waveform. With the matching table it must give the margins without the bump, the mean bump as both `kick_mv` and `kick_read_mv`, and with the kicks swapped between the levels every margin lower by the known amount. `margin_kick_table_interpolates` and `margin_kick_table_held_beyond_ends` check levels between the points and beyond the ends.
- `margin --decisions FILE` writes each sample as a line `BIT SLICER MARGIN_MV`, with the slicer named by `--slicer-names` (high then low), after a `#` comment line. `agreement` reads these files and the model's, which have the same form.
- `agreement` pairs every reference decision with the model's of the same bit and fails on a bit missing from the model, on a model bit between the reference's first and last bits that the reference lacks, on a bit with two slicers or decided twice, on an unknown slicer name and on a pair count other than `--pairs`. Model decisions outside the reference's bits are left out. The two errors are abs(model - reference) / abs(reference) at the least reference margin and at the least model margin, `error_pct` is the larger, and a zero reference margin there fails. Slicers are printed as their index in `--slicers`. Ties keep the lower bit.
- `edges` unwraps the phases of a window about its first edge before it averages them, so a window whose edges straddle the wrap still gives one phase. The spread is the largest less the smallest unwrapped phase, which shows a window that holds edges of two settings.
- `resample` with `--difference D` gives y(t) - y(t - D), the response to a pulse of width D made from a step response.
- `convolve` samples the input at the IFFT step between its window's ends and takes it as zero outside, multiplies its spectrum by H(f) taken as in `s21-pulse`, and keeps the input's time base. The record starts one sixteenth of its length before the input. `LABEL_input_end_pct` is the input's last sample in percent of its largest, which shows how much the window cut off.
- `steps` takes each copy less the reference between `--from` and `--to`. The part before `--split` is the rise, held at its value at the split, and the rest less that value is the fall. Each is passed through H(f) as in `convolve` as a step: held at its last value and brought back to zero by a copy of itself delayed 1 ns beyond the last output instant, so the FFT sees a finite pulse. The outputs are read from each edge's time (`--rise-at`, `--fall-at`) plus `--out-from` to plus `--out-to`. `LABEL_settle_pct` is the rise's largest move over `--settle` before the split, and `LABEL_end_pct` the largest input left at `--to`, both in percent of the rise's level.
- `edge-sum` reads the columns `rise_even`, `rise_odd`, `fall_even` and `fall_odd` of a `steps --write` file, on a uniform grid timed from the edge. Bit n of the pattern file changes at n UI for even n and at (n - 1) UI for odd n, whose records are timed from the even bit before. Bits before the pattern are 0, and a record holds its last value after its end.
- `prbs` uses a[n] = a[n-tap] xor a[n-order] with taps 6, 5, 9, 14, 18 and 28 for orders 7, 9, 11, 15, 23 and 31, starting from order ones. Order 7 gives the sequence that `bits` and `margin` compare with. A sequence that starts with the first bit computed from a register of ones is the same sequence with its first order bits left out.

## Examples

    babrx-meas cursors pulse.txt --column 'v(far1)' --ui 62.5p --launch 1n --baseline 0

    babrx-meas s21-pulse ac.txt --column 'v(far1)' --reference 'v(near1)' --scale 1 \
        --amplitude 0.3 --width 62.5p --rise 10p --launch 1n \
        --tran tran.txt --tran-column 'v(far1)' --baseline 0 --write ifft.txt

    babrx-meas bits lane.txt --clock 'v(clk_word)' --clock-threshold 0.35 \
        --data 'v(q0e)' --data 'v(q0o)' --data 'v(q1e)' --data 'v(q1o)' \
        --data 'v(q2e)' --data 'v(q2o)' --data 'v(q3e)' --data 'v(q3o)' \
        --threshold 0.35 --skip-words 4

    babrx-meas energy lane.txt --supply 'lane:v(vdd_lane):i(vlane)' \
        --supply 'clk:0.7:i(vclk)' --from 20n --to 84n --bit-period 62.5p

    babrx-meas worst --by abs --label offset_worst_mv eh=1.2 el=-2.5 oh=0.4 ol=2.1

    babrx-meas margin lane.txt --column 'v(in)' --threshold 'v(ref_eh)' \
        --clock 'v(lane_clk0)' --clock-threshold 0.35 --edge fall --aperture 5p \
        --skip 8 --stride 2 --align

    babrx-meas margin lane.txt --column 'v(xlane.in)' --threshold-high 'v(xlane.ref_eh)' \
        --threshold-low 'v(xlane.ref_el)' --clock 'v(lane_clk0)' --clock-threshold 0.35 \
        --edge fall --aperture 4p --from 2n --to 10n --stride 2 --align \
        --pattern victim.bits --no-wrap --decisions margin_eh.dec --slicer-names eh,el \
        --kick-lead 4p --kick 0.1:8m --kick 0.3:5m

    babrx-meas agreement --reference margin_eh.dec --reference margin_oh.dec \
        --model model.dec --slicers eh,el,oh,ol --pairs 128

    babrx-meas edges clock.txt --column 'v(lane_clk0)' --threshold 0.35 --edge fall \
        --window settled:1.6n:1.98n --period 125p --origin 100p

    babrx-meas resample aggressor.txt --column 'v(in)' --from 0 --to 2n --step 1.25p \
        --difference 62.5p --scale 1000 --label fext0_mv

    babrx-meas convolve transmitter.txt --column 'v(drive_even)' --reference 'v(drive_quiet)' \
        --from 0.475n --to 2.1n --ac channel.txt --ac-column 'v(in)' --ac-reference 'v(drive)' \
        --out-from 0.538n --out-to 6.538n --out-step 1.25p --scale 1000 --label pulse_even_mv

    babrx-meas steps transmitter.txt --even 'v(drive_even)' --odd 'v(drive_odd)' \
        --reference 'v(drive_quiet)' --from 0.475n --rise-at 0.6n --split 1.975n --fall-at 2.1n \
        --to 3.6n --ac channel.txt --ac-column 'v(in)' --ac-reference 'v(drive)' --out-from -62.5p \
        --out-to 5.9375n --out-step 1.25p --scale 1000 --duration 24n --label edge --write edges.txt

    babrx-meas edge-sum edges.txt --pattern runs.txt --ui 62.5p --base 38.0 --out-from 0 \
        --out-to 26n --out-step 1.25p --label level

    babrx-meas prbs --order 9 --count 400 --write aggressor0.bits

The file written by `--write` is itself a wrdata file (columns `time` and `pulse`), so `cursors` can read it.

## Tests

`make test` copies `tests/cases/meas` to `build/cases/meas`, runs `rc_pulse.sp` there with ngspice to make `rc_ac.txt`, `rc_tran.txt` and `rc_source.txt`, and runs `build/bin/meas-tests build/cases/meas`. Each test prints one line, and the run ends with `N passed, N failed` and a non-zero exit when any failed. Every measurement is tested against a signal with a known answer, tight enough to catch a factor of 2, a swapped edge or a swapped sign. The RC case comes from `rc_pulse.sp` (tau = 20 ps) and is also checked against the closed-form pulse response, and `convolve` must turn its source waveform into its transient output through its .ac transfer. `steps` must give each copy's rise and fall through a pure delay and gain, with a fall that overshoots, and the rise through a 100 ps low pass against the same filter run in time. `edge-sum` must give known levels for known unequal steps over a pattern with runs on both halves, which a swapped edge or half would miss. The garbled files there must each fail.
