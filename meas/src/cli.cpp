#include "babrx/cli.hpp"

#include <cmath>
#include <optional>

#include "babrx/command.hpp"
#include "babrx/error.hpp"
#include "babrx/measure.hpp"
#include "babrx/number.hpp"
#include "babrx/pattern.hpp"

namespace babrx {

namespace {

// HELP TEXT
const char* const usage_text =
    "usage: babrx-meas SUBCOMMAND [options] ...\n"
    "       babrx-meas SUBCOMMAND --help\n"
    "\n"
    "Subcommands:\n"
    "  cursors     cursors of a single-bit pulse response\n"
    "  s21-pulse   pulse response from .ac data by IFFT, compared with a transient pulse\n"
    "  bits        recover a lane's data at the word clock and count errors\n"
    "  energy      energy and average power of supplies over a window\n"
    "  worst       the worst of named values\n"
    "  margin      least sampling margin of a slicer input against its threshold\n"
    "  agreement   a model's decision margins against measured ones, bit by bit\n"
    "  edges       crossing times of a column, and their phase modulo a period\n"
    "  toggles     how many of some columns cross a level often within a window\n"
    "  resample    a column, less a reference, on a uniform time grid\n"
    "  prbs        a PRBS bit file of a given order and length\n"
    "  convolve    a transient waveform through an .ac transfer function\n"
    "  steps       rising and falling step responses of both halves through an .ac transfer\n"
    "  edge-sum    a bit pattern's waveform as the sum of its edges' step responses\n"
    "\n"
    "Inputs are ngspice wrdata files written with wr_singlescale and wr_vecnames set.\n"
    "Figures are printed as 'name = number' lines in SI units unless the name ends\n"
    "in a unit (_mv, _pj, _mw, _pct). Numbers on the command line may carry a SPICE\n"
    "scale suffix (62.5p, 350m, 8g). Column names are matched without regard to case\n"
    "and must be quoted in the shell when they hold parentheses.\n"
    "Any failure prints a message on stderr, no figures, and exits with code 2.\n";

const char* const cursors_help =
    "usage: babrx-meas cursors FILE --column NAME --ui T --launch T\n"
    "                          (--baseline V | --baseline-time T) [--pre N] [--post N]\n"
    "\n"
    "Takes the column as a single-bit pulse response. The main cursor is the largest\n"
    "excursion from the baseline after the launch time, refined by a parabola through\n"
    "the three samples around it. The other cursors are read at the peak time plus or\n"
    "minus whole UIs by linear interpolation. The baseline is removed from every cursor.\n"
    "\n"
    "  --column NAME        pulse column of a transient file\n"
    "  --ui T               unit interval in s\n"
    "  --launch T           the peak is searched from this time on\n"
    "  --baseline V         baseline level in V\n"
    "  --baseline-time T    or read the baseline from the column at this time\n"
    "  --pre N              precursors to print (default 2)\n"
    "  --post N             postcursors to print (default 8)\n"
    "\n"
    "Prints peak_time, h0, hm1 .. hmN, h1 .. hN.\n"
    "Example:\n"
    "  babrx-meas cursors pulse.txt --column 'v(far1)' --ui 62.5p --launch 1n --baseline 0\n";

const char* const s21_pulse_help =
    "usage: babrx-meas s21-pulse ACFILE --column NAME --scale K --amplitude V --width T\n"
    "                            --rise T [--reference NAME] [--launch T] [--fmax F]\n"
    "                            [--step T] [--duration T] [--write FILE]\n"
    "                            [--tran FILE --tran-column NAME\n"
    "                             (--baseline V | --baseline-time T) [--ui T]\n"
    "                             [--window-pre N] [--window-post N]]\n"
    "\n"
    "Builds the response of H(f) = K * column / reference to a trapezoidal pulse by\n"
    "inverse FFT. The column (and the reference) must be complex vectors of an .ac run,\n"
    "which ngspice writes as two adjacent columns of one name. H is the far-end voltage\n"
    "over the source's open-circuit voltage, so S21 of a 50 ohm system needs K = 0.5\n"
    "(Vfar/Vsrc = S21/2), and a ratio v(far)/v(src) needs K = 1. H is interpolated in\n"
    "magnitude and unwrapped phase onto a uniform grid up to fmax and is zero above it.\n"
    "A grid without a DC point takes the magnitude of its lowest frequency as the DC\n"
    "value. A warning is printed when the phase moves more than a quarter turn between\n"
    "two points, because the grid is then too coarse for the channel's delay.\n"
    "\n"
    "With --tran the two pulses are aligned by their peaks, and pulse_error_pct is the\n"
    "largest absolute difference over the window, at the transient's own time points,\n"
    "as a percentage of the transient's main cursor.\n"
    "\n"
    "  --column NAME        complex transfer column of the .ac file\n"
    "  --reference NAME     complex column to divide by, e.g. the source voltage\n"
    "  --scale K            factor applied to the column, required\n"
    "  --amplitude V        pulse amplitude\n"
    "  --width T            pulse width between the 50 % points (one UI)\n"
    "  --rise T             0 to 100 % rise time, equal to the fall time\n"
    "  --launch T           foot of the pulse's rising edge, also where the search for\n"
    "                       the transient's peak starts (default 0)\n"
    "  --fmax F             highest frequency used (default the last of the file)\n"
    "  --step T             IFFT time step (default 0.25p)\n"
    "  --duration T         IFFT record, rounded up to a power of two of steps (default 20n)\n"
    "  --write FILE         write the IFFT pulse as a wrdata file (columns time, pulse)\n"
    "  --tran FILE          transient file holding the simulated pulse\n"
    "  --tran-column NAME   its pulse column\n"
    "  --baseline V         baseline level of the transient pulse\n"
    "  --baseline-time T    or read the baseline from the transient at this time\n"
    "  --ui T               UI of the comparison window (default the width)\n"
    "  --window-pre N       window start in UI before the peak (default 2)\n"
    "  --window-post N      window end in UI after the peak (default 8)\n"
    "\n"
    "Prints h0_ifft and peak_time_ifft, and with --tran also h0_tran, peak_time_tran\n"
    "and pulse_error_pct.\n"
    "Example:\n"
    "  babrx-meas s21-pulse ac.txt --column h --scale 1 --amplitude 0.3 --width 62.5p \\\n"
    "      --rise 10p --launch 1n --tran tran.txt --tran-column 'v(far1)' --baseline 0\n";

const char* const bits_help =
    "usage: babrx-meas bits FILE --clock NAME --clock-threshold V --data NAME ...\n"
    "                       --threshold V [--edge rise|fall] [--delay T]\n"
    "                       [--skip-words N] [--pattern BITFILE] [--min-bits N]\n"
    "\n"
    "Samples every data column at each clock crossing (linearly interpolated) plus the\n"
    "delay, and appends the bits in the order the --data options are given. The stream\n"
    "is compared with every rotation of the sent pattern, and the errors of the best\n"
    "rotation are printed however many there are. The sent pattern is PRBS7\n"
    "(x^7 + x^6 + 1, a[n] = a[n-6] xor a[n-7], period 127, starting from seven ones)\n"
    "unless a bit file is given. A bit file holds 0 and 1 characters, whitespace is\n"
    "ignored, and it is taken as one period of a repeating pattern.\n"
    "\n"
    "  --clock NAME          word clock column (clk_word)\n"
    "  --clock-threshold V   its threshold, normally vdd/2\n"
    "  --edge rise|fall      capture edge (default rise)\n"
    "  --delay T             sample this long after the crossing (default 0)\n"
    "  --data NAME           data column, repeated in serial order within a word\n"
    "  --threshold V         logic threshold of the data columns\n"
    "  --skip-words N        leading words left out while the lane settles (default 0)\n"
    "  --pattern BITFILE     sent bits instead of PRBS7\n"
    "  --min-bits N          fewer recovered bits is a failure (default 127)\n"
    "\n"
    "Prints errors, bits (bits compared), offset (received bit i is compared with\n"
    "pattern bit offset + i, modulo the period) and words.\n"
    "Example:\n"
    "  babrx-meas bits lane.txt --clock 'v(clk_word)' --clock-threshold 0.35 \\\n"
    "      --data 'v(q0e)' --data 'v(q0o)' --data 'v(q1e)' --data 'v(q1o)' \\\n"
    "      --data 'v(q2e)' --data 'v(q2o)' --data 'v(q3e)' --data 'v(q3o)' \\\n"
    "      --threshold 0.35 --skip-words 4\n";

const char* const energy_help =
    "usage: babrx-meas energy FILE --supply NAME:VOLTAGE:CURRENT ... [--from T] [--to T]\n"
    "                         [--bit-period T | --bit-count N]\n"
    "\n"
    "Integrates the power each supply delivers, -v*i, over the window by the trapezoid\n"
    "rule. The current column is ngspice's i(vsource), which is positive flowing into\n"
    "the source's + terminal. VOLTAGE is a column name or a fixed voltage.\n"
    "\n"
    "  --supply NAME:VOLTAGE:CURRENT   repeated for each supply, NAME in [A-Za-z0-9_]\n"
    "  --from T, --to T                window (default the whole file)\n"
    "  --bit-period T                  bits in the window are its length over T\n"
    "  --bit-count N                   or a given number of bits\n"
    "\n"
    "Prints NAME_pj and NAME_mw for every supply and total_pj and total_mw, and with\n"
    "a bit period or count also NAME_pj_per_bit and total_pj_per_bit.\n"
    "Example:\n"
    "  babrx-meas energy lane.txt --supply 'lane:v(vdd_lane):i(vlane)' \\\n"
    "      --supply 'clk:0.7:i(vclk)' --from 20n --to 84n --bit-period 62.5p\n";

const char* const worst_help =
    "usage: babrx-meas worst --by abs|min|max [--label NAME] NAME=VALUE ...\n"
    "\n"
    "Picks the value of largest magnitude (abs), the smallest (min) or the largest\n"
    "(max). A tie goes to the earlier value.\n"
    "\n"
    "  --by abs|min|max    rule\n"
    "  --label NAME        name of the printed figure (default worst)\n"
    "\n"
    "Prints LABEL = value and LABEL_name = the name of the worst value. The second line\n"
    "holds a name, not a number.\n"
    "Example:\n"
    "  babrx-meas worst --by abs --label offset_worst_mv eh=1.2 el=-2.5 oh=0.4 ol=2.1\n";

const char* const margin_help =
    "usage: babrx-meas margin FILE --column NAME\n"
    "                         (--threshold NAME|V | --threshold-high NAME|V\n"
    "                          --threshold-low NAME|V) --clock NAME\n"
    "                         --clock-threshold V [--edge rise|fall] [--aperture T]\n"
    "                         [--skip N] [--from T] [--to T] [--pattern BITFILE]\n"
    "                         [--offset N] [--stride N] [--align] [--no-wrap]\n"
    "                         [--min-samples N] [--decisions FILE [--slicer-names H,L]]\n"
    "                         [--kick-lead T --kick LEVEL:KICK ...]\n"
    "\n"
    "Samples the slicer input and its threshold at each clock crossing plus the\n"
    "aperture offset, and takes (v_in - threshold) * sign(bit) with bit 1 as +1 and\n"
    "bit 0 as -1. Sample k (counted after the skipped ones) is checked against\n"
    "pattern bit (offset + stride * k) modulo the period, so a half-rate slicer\n"
    "uses --stride 2. The pattern is PRBS7 as in bits unless a bit file is given.\n"
    "With --align the offset with the fewest wrong-side samples is used instead.\n"
    "With a high and a low threshold, the one in use is picked by the sent bit\n"
    "before the sampled one (pattern bit offset + stride * k - 1), high after a 1\n"
    "and low after a 0, as a loop-unrolled DFE picks its slicer.\n"
    "With --no-wrap the bit file is the sent sequence itself rather than one period:\n"
    "bit offset + stride * k must lie inside it, the bit before its first is 0, and\n"
    "--align fails when two offsets give the fewest wrong-side samples.\n"
    "With --kick-lead and --kick, which go together, the input read T before each\n"
    "clock crossing is the level at which the kick table is looked up, and the kick\n"
    "found there is taken off that instant's input before the alignment, the errors\n"
    "and the margins. The table is interpolated linearly and held at its end values\n"
    "beyond its range.\n"
    "\n"
    "  --column NAME          slicer input column\n"
    "  --threshold NAME|V     threshold column or fixed level\n"
    "  --threshold-high NAME|V  threshold after a sent 1\n"
    "  --threshold-low NAME|V   threshold after a sent 0\n"
    "  --clock NAME           sampling clock column\n"
    "  --clock-threshold V    its threshold\n"
    "  --edge rise|fall       sampling edge (default rise)\n"
    "  --aperture T           offset added to each crossing (default 0)\n"
    "  --skip N               leading instants left out (default 0)\n"
    "  --from T, --to T       instants outside this span left out, after the skip\n"
    "  --pattern BITFILE      sent bits instead of PRBS7\n"
    "  --offset N             pattern bit of the first instant (default 0)\n"
    "  --stride N             pattern bits per instant (default 1)\n"
    "  --align                search the offset\n"
    "  --no-wrap              the pattern does not repeat\n"
    "  --min-samples N        fewer instants is a failure (default 1)\n"
    "  --decisions FILE       write each instant's bit, slicer and margin in mV\n"
    "  --slicer-names H,L     slicer names in FILE, high then low (default high,low),\n"
    "                         or one name with a single threshold (default slicer)\n"
    "  --kick-lead T          lead of the level read before each clock crossing\n"
    "  --kick LEVEL:KICK      a point of the slicers' own kick (V) against the input\n"
    "                         level (V), measured with the input held at DC, repeated\n"
    "                         for at least two points in order of rising level\n"
    "\n"
    "Prints margin_mv, margin_time, margin_bit, samples, errors (samples with a\n"
    "negative margin) and offset. With a kick table it also prints kick_mv, the mean\n"
    "kick taken off, kick_read_mv, the mean of the input at the instant less the input\n"
    "at the lead, for comparison, and margin_read_mv, the least margin of the input\n"
    "as read.\n"
    "Example:\n"
    "  babrx-meas margin lane.txt --column 'v(in)' --threshold 'v(ref_eh)' \\\n"
    "      --clock 'v(lane_clk0)' --clock-threshold 0.35 --edge fall --aperture 5p \\\n"
    "      --skip 8 --stride 2 --align\n";

const char* const agreement_help =
    "usage: babrx-meas agreement --reference FILE [--reference FILE ...] --model FILE\n"
    "                            --slicers NAME,NAME,... [--pairs N] [--pattern FILE]\n"
    "\n"
    "Reads decision files (one decision a line: BIT SLICER MARGIN_MV, # comments),\n"
    "as margin --decisions writes them, and pairs each reference decision with the\n"
    "model's decision of the same sent bit. It fails when a reference bit has no\n"
    "model decision, when the two sides name different slicers for a bit, when the\n"
    "model decides a bit between the reference's first and last that the reference\n"
    "does not, when a bit is decided twice on one side, and when the pairs are not N.\n"
    "Model decisions outside the reference's bits are left out.\n"
    "\n"
    "  --reference FILE     measured decisions, one file or one a half\n"
    "  --model FILE         the model's decisions\n"
    "  --slicers LIST       slicer names, the index of each printed as its number\n"
    "  --pairs N            the number of decisions the window holds\n"
    "  --pattern FILE       the sent bits, bit 0 first, which the decisions number\n"
    "\n"
    "Prints pairs, reference_margin_mv, reference_bit, reference_slicer (least\n"
    "reference margin), model_margin_mv, model_bit, model_slicer (least model margin),\n"
    "model_at_reference_mv, reference_at_model_mv, error_at_reference_pct and\n"
    "error_at_model_pct (|model - reference| / |reference| at each of the two least\n"
    "decisions), error_pct (the larger), and difference_max_mv, difference_max_bit,\n"
    "difference_max_slicer (largest |model - reference| over the pairs). Ties keep the\n"
    "lower bit. With --pattern it also prints zeros and ones (decisions of each sent\n"
    "value), zeros_gap_mv and ones_gap_mv (mean model - reference over each),\n"
    "offset_error_mv (half of zeros less ones, positive where the model's input lies\n"
    "low) and eye_error_mv (their mean, positive where the model's eye is larger).\n"
    "Example:\n"
    "  babrx-meas agreement --reference even.dec --reference odd.dec --model model.dec \\\n"
    "      --slicers eh,el,oh,ol --pairs 128\n";

const char* const edges_help =
    "usage: babrx-meas edges FILE --column NAME --threshold V [--edge rise|fall]\n"
    "                        [--window LABEL:FROM:TO ...] [--period T [--origin T]]\n"
    "\n"
    "Finds the crossings of the column through the threshold, linearly interpolated,\n"
    "in each window [FROM, TO) or over the whole record. With a period, the phase of\n"
    "each edge is (t - origin) modulo the period. The phases of a window are unwrapped\n"
    "about its first edge and averaged, so a window may straddle the wrap.\n"
    "A window without an edge, or one outside the data, is a failure.\n"
    "\n"
    "  --column NAME           column\n"
    "  --threshold V           crossing level\n"
    "  --edge rise|fall        direction (default rise)\n"
    "  --window LABEL:FROM:TO  a window, repeated (default the whole record, label edges)\n"
    "  --period T              period of the phase\n"
    "  --origin T              time of phase zero (default 0)\n"
    "\n"
    "Prints LABEL_count, LABEL_first and LABEL_last for each window, and with a period\n"
    "also LABEL_phase (in [0, period)) and LABEL_spread (largest less smallest phase).\n"
    "Example:\n"
    "  babrx-meas edges clock.txt --column 'v(lane_clk0)' --threshold 0.35 --edge fall \\\n"
    "      --window code0:1.5n:1.9n --window code1:1.9n:2.3n --period 125p --origin 100p\n";

const char* const toggles_help =
    "usage: babrx-meas toggles FILE --column NAME [--column NAME ...] --threshold V\n"
    "                          --from T --to T [--min-edges N]\n"
    "\n"
    "Counts the crossings of each column through the threshold, rising and falling,\n"
    "linearly interpolated, within [FROM, TO), and the columns that cross at least N\n"
    "times there (default 1). A column that crosses fewer times is flat, which is a\n"
    "figure and not a failure. A window outside the data is a failure.\n"
    "\n"
    "  --column NAME   column, repeated\n"
    "  --threshold V   crossing level\n"
    "  --from T        start of the window\n"
    "  --to T          end of the window\n"
    "  --min-edges N   crossings that make a column toggling (default 1)\n"
    "\n"
    "Prints toggling and flat (how many columns), and edges_K, the crossings of the\n"
    "K-th column given, from 0.\n"
    "Example:\n"
    "  babrx-meas toggles lane.txt --column 'v(agg0_near)' --column 'v(agg2_near)' \\\n"
    "      --threshold 0.175 --from 2n --to 10.5n --min-edges 34\n";

const char* const resample_help =
    "usage: babrx-meas resample FILE --column NAME [--reference NAME] --from T --to T\n"
    "                           --step T [--difference T] [--scale K] [--label NAME]\n"
    "                           [--write FILE]\n"
    "\n"
    "Samples column minus reference by linear interpolation at from + k * step, up to\n"
    "and including to. With --difference D each value has the same quantity at D\n"
    "earlier taken off, which turns a step response into the response to a pulse of\n"
    "width D. Every value is then multiplied by the scale. Any instant outside the\n"
    "data is a failure.\n"
    "\n"
    "  --column NAME       column\n"
    "  --reference NAME    column subtracted at every instant\n"
    "  --from T, --to T    first and last instant\n"
    "  --step T            spacing\n"
    "  --difference T      delay of the subtracted copy\n"
    "  --scale K           factor, e.g. 1000 for mV (default 1)\n"
    "  --label NAME        name of the printed values (default values)\n"
    "  --write FILE        also write a wrdata file with columns time and LABEL\n"
    "\n"
    "Prints LABEL = v0 v1 ... on one line, which is the only line of the tool that holds\n"
    "more than one number, and LABEL_count.\n"
    "Example:\n"
    "  babrx-meas resample pulses.txt --column 'v(xeven.in)' --reference 'v(xquiet.in)' \\\n"
    "      --from 1.7n --to 6.7n --step 1.25p --scale 1000 --label pulse_even_mv\n";

const char* const prbs_help =
    "usage: babrx-meas prbs --order N --count N --write FILE\n"
    "\n"
    "Writes count bits of the PRBS of the given order to a bit file, 64 bits a line.\n"
    "The polynomial is x^order + x^tap + 1 with a[n] = a[n-tap] xor a[n-order],\n"
    "starting from order ones, for orders 7, 9, 11, 15, 23 and 31 with taps 6, 5, 9,\n"
    "14, 18 and 28. Order 7 is the sequence that bits and margin compare with.\n"
    "\n"
    "  --order N     7, 9, 11, 15, 23 or 31\n"
    "  --count N     bits to write, at least 1\n"
    "  --write FILE  bit file\n"
    "\n"
    "Prints bits, ones and period.\n"
    "Example:\n"
    "  babrx-meas prbs --order 9 --count 400 --write aggressor0.bits\n";

const char* const convolve_help =
    "usage: babrx-meas convolve TRANFILE --column NAME [--reference NAME] --from T --to T\n"
    "                           --ac ACFILE --ac-column NAME [--ac-reference NAME]\n"
    "                           [--ac-scale K] [--fmax F] --out-from T --out-to T\n"
    "                           --out-step T [--scale K] [--step T] [--duration T]\n"
    "                           [--label NAME] [--write FILE]\n"
    "\n"
    "Takes column minus reference of the transient file between from and to, zero\n"
    "outside, sampled at the IFFT step, and passes it through H(f) = K * ac-column /\n"
    "ac-reference from the .ac file by FFT, product and inverse FFT. H is taken as in\n"
    "s21-pulse (magnitude and unwrapped phase interpolated, zero above fmax, the lowest\n"
    "frequency standing in for DC). The output keeps the time base of the input and is\n"
    "sampled from out-from to out-to. The record must hold the input and the output\n"
    "span, and the response must have died out before its end, which --duration sets.\n"
    "\n"
    "  --column NAME        input column of the transient file\n"
    "  --reference NAME     column subtracted from it\n"
    "  --from T, --to T     input window\n"
    "  --ac FILE            .ac file of the transfer\n"
    "  --ac-column NAME     its complex column\n"
    "  --ac-reference NAME  complex column to divide by\n"
    "  --ac-scale K         factor of H (default 1)\n"
    "  --fmax F             highest frequency used (default the last of the file)\n"
    "  --out-from T, --out-to T, --out-step T   output instants\n"
    "  --scale K            factor of the output, e.g. 1000 for mV (default 1)\n"
    "  --step T             IFFT step (default 0.25p)\n"
    "  --duration T         IFFT record, rounded up to a power of two of steps (default 20n)\n"
    "  --label NAME         name of the printed values (default values)\n"
    "  --write FILE         also write a wrdata file with columns time and LABEL\n"
    "\n"
    "Prints LABEL = v0 v1 ... on one line, LABEL_count, and LABEL_input_end_pct, the\n"
    "input's last sample in percent of its largest, which tells how much the window\n"
    "cut off. A warning is printed when the phase of H moves more than a quarter turn\n"
    "between two points.\n"
    "Example:\n"
    "  babrx-meas convolve tx.txt --column 'v(tx_pad_even)' --reference 'v(tx_pad_quiet)' \\\n"
    "      --from 0.5n --to 2.5n --ac channel.txt --ac-column 'v(xfront.in)' \\\n"
    "      --ac-reference 'v(tx_pad)' --out-from 0.5n --out-to 5.5n --out-step 1.25p \\\n"
    "      --scale 1000 --label pulse_even_mv\n";

const char* const steps_help =
    "usage: babrx-meas steps TRANFILE --even NAME --odd NAME --reference NAME\n"
    "                        --from T --rise-at T --split T --fall-at T --to T\n"
    "                        --ac ACFILE --ac-column NAME [--ac-reference NAME]\n"
    "                        [--ac-scale K] [--fmax F] --out-from T --out-to T\n"
    "                        --out-step T [--settle T] [--scale K] [--step T]\n"
    "                        [--duration T] [--label NAME] [--write FILE]\n"
    "\n"
    "Each of the columns --even and --odd, less the reference, holds one rise at\n"
    "--rise-at and one fall at --fall-at. The input from --from to --split is the rise,\n"
    "held at its value at --split after it, and the input from --split to --to less\n"
    "that value is the fall. Each is passed through H(f) = K * ac-column / ac-reference\n"
    "as in convolve, held at its last value and taken back to zero by a delayed copy\n"
    "of itself after the output span, so that the record sees a finite pulse. The\n"
    "outputs are sampled from each edge time plus --out-from to plus --out-to.\n"
    "\n"
    "  --even NAME, --odd NAME   the copies whose edges fall on an even and an odd bit\n"
    "  --rise-at T, --fall-at T  time origins of the rise and fall records\n"
    "  --split T            end of the rise's input, before the fall starts\n"
    "  --settle T           span before --split over which the rise's move is reported\n"
    "                       (default 100p)\n"
    "  --settled V          static level of column less reference after a long run,\n"
    "                       against which the rise at --split is read\n"
    "  --duration T         IFFT record, rounded up to a power of two of steps (default 40n)\n"
    "  --write FILE         also write a wrdata file with columns time, rise_even,\n"
    "                       rise_odd, fall_even and fall_odd, time from the edge\n"
    "  other options as in convolve\n"
    "\n"
    "Prints LABEL_rise_even, LABEL_rise_odd, LABEL_fall_even and LABEL_fall_odd as\n"
    "lines of values, LABEL_count, LABEL_settle_pct (the rise's largest move over the\n"
    "settle span) and LABEL_end_pct (the largest input left at --to), both in percent\n"
    "of the rise's level at --split. With --settled it also prints LABEL_split_error_pct,\n"
    "the rise at --split less V in percent of V, the larger of the two halves with its\n"
    "sign, which tells whether the run before the fall was long enough for a slow tail.\n";

const char* const edge_sum_help =
    "usage: babrx-meas edge-sum STEPFILE --pattern FILE --ui T --base V --out-from T\n"
    "                           --out-to T --out-step T [--scale K] [--label NAME]\n"
    "\n"
    "Sums the step responses of a steps --write file over the bits of a pattern file:\n"
    "base plus, for every bit that differs from the one before, the rise (0 to 1) or\n"
    "the fall (1 to 0) of its half, from bit n's edge at n UI (even n) or (n - 1) UI\n"
    "(odd n, whose records are timed from the even bit before). Bits before the first\n"
    "are 0, and each record holds its last value after its end. Output times are from\n"
    "bit 0's edge.\n"
    "\n"
    "Prints LABEL = v0 v1 ... and LABEL_count.\n";

// ARGUMENTS
class Arguments : public CommandLine {
public:
    Arguments(const std::vector<std::string>& args, const std::vector<OptionSpec>& specs)
        : CommandLine(args, specs, make_error<MeasError>)
    {
    }

    double number(const std::string& name) const { return parse_number(text(name), "--" + name); }

    double number_or(const std::string& name, double fallback) const
    {
        return has(name) ? number(name) : fallback;
    }

    std::optional<double> maybe_number(const std::string& name) const
    {
        if (!has(name)) return std::nullopt;
        return number(name);
    }

    std::size_t count_or(const std::string& name, std::size_t fallback) const
    {
        if (!has(name)) return fallback;
        return static_cast<std::size_t>(parse_count(text(name), "--" + name));
    }

    std::string single_file() const
    {
        if (positional.size() != 1)
            throw MeasError("exactly one input file is needed, " +
                            std::to_string(positional.size()) + " given");
        return positional.front();
    }
};

Edge parse_edge(const std::string& text)
{
    if (text == "rise") return Edge::rise;
    if (text == "fall") return Edge::fall;
    throw MeasError("--edge must be rise or fall, not '" + text + "'");
}

Baseline parse_baseline(const Arguments& arguments)
{
    Baseline baseline;
    baseline.level = arguments.maybe_number("baseline");
    baseline.time = arguments.maybe_number("baseline-time");
    if (!baseline.level && !baseline.time) throw MeasError("--baseline or --baseline-time is required");
    if (baseline.level && baseline.time) throw MeasError("give --baseline or --baseline-time, not both");
    return baseline;
}

std::vector<int> sent_pattern(const Arguments& arguments)
{
    return arguments.has("pattern") ? read_bit_file(arguments.text("pattern")) : prbs7();
}

std::vector<std::string> split_names(const std::string& text, const std::string& what)
{
    std::vector<std::string> names;
    std::size_t start = 0;
    while (true) {
        const std::size_t comma = text.find(',', start);
        const std::string name = text.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
        if (name.empty()) throw MeasError(what + " '" + text + "' holds an empty name");
        for (const std::string& earlier : names)
            if (earlier == name) throw MeasError(what + " names " + name + " twice");
        names.push_back(name);
        if (comma == std::string::npos) break;
        start = comma + 1;
    }
    return names;
}

// Values of one figure line, separated by spaces.
std::string number_line(const std::vector<double>& values)
{
    std::string line;
    for (double value : values) {
        if (!line.empty()) line += ' ';
        line += format_number(value);
    }
    return line;
}

// The options of the channel transfer and the output span, shared by convolve and steps.
std::vector<OptionSpec> with_channel_options(std::vector<OptionSpec> specs)
{
    for (const char* name : {"ac", "ac-column", "ac-reference", "ac-scale", "fmax", "duration", "out-from", "out-to",
                             "out-step", "scale", "step", "label", "write"})
        specs.push_back({name, true, false});
    return specs;
}

template <class Settings>
void read_channel_options(const Arguments& arguments, Settings& settings, double duration)
{
    settings.ac_column = arguments.text("ac-column");
    settings.ac_reference = arguments.text_or("ac-reference", "");
    settings.ac_scale = arguments.number_or("ac-scale", 1.0);
    settings.fmax = arguments.maybe_number("fmax");
    settings.duration = arguments.number_or("duration", duration);
    settings.out_from = arguments.number("out-from");
    settings.out_to = arguments.number("out-to");
    settings.out_step = arguments.number("out-step");
    settings.scale = arguments.number_or("scale", 1.0);
}

void warn_phase(std::ostream& err, double largest_phase_step, const Table& ac)
{
    if (largest_phase_step > 0.5 * M_PI)
        err << "warning: the phase moves " << format_number(largest_phase_step) << " rad between two points of "
            << ac.source() << ", refine the .ac grid\n";
}

void add(Figures& figures, const std::string& name, double value)
{
    figures.emplace_back(name, format_number(value));
}

void add_count(Figures& figures, const std::string& name, std::size_t value)
{
    figures.emplace_back(name, std::to_string(value));
}

// SUBCOMMANDS
Figures run_cursors(const std::vector<std::string>& args, std::ostream&)
{
    const Arguments arguments(args, {{"column", true, false}, {"ui", true, false},
                                     {"launch", true, false}, {"baseline", true, false},
                                     {"baseline-time", true, false}, {"pre", true, false},
                                     {"post", true, false}});
    CursorSettings settings;
    settings.column = arguments.text("column");
    settings.ui = arguments.number("ui");
    settings.launch = arguments.number("launch");
    settings.baseline = parse_baseline(arguments);
    settings.pre = static_cast<int>(arguments.count_or("pre", 2));
    settings.post = static_cast<int>(arguments.count_or("post", 8));
    const Table table = Table::read(arguments.single_file());

    const Cursors cursors = pulse_cursors(table, settings);
    Figures figures;
    add(figures, "peak_time", cursors.peak_time);
    add(figures, "h0", cursors.h0);
    for (std::size_t k = 0; k < cursors.pre.size(); ++k)
        add(figures, "hm" + std::to_string(k + 1), cursors.pre[k]);
    for (std::size_t k = 0; k < cursors.post.size(); ++k)
        add(figures, "h" + std::to_string(k + 1), cursors.post[k]);
    return figures;
}

Figures run_s21_pulse(const std::vector<std::string>& args, std::ostream& err)
{
    const Arguments arguments(
        args, {{"column", true, false},      {"reference", true, false},  {"scale", true, false},
               {"amplitude", true, false},   {"width", true, false},      {"rise", true, false},
               {"launch", true, false},      {"fmax", true, false},       {"step", true, false},
               {"duration", true, false},    {"write", true, false},      {"tran", true, false},
               {"tran-column", true, false}, {"baseline", true, false},   {"baseline-time", true, false},
               {"ui", true, false},          {"window-pre", true, false}, {"window-post", true, false}});

    Trapezoid pulse;
    pulse.amplitude = arguments.number("amplitude");
    pulse.width = arguments.number("width");
    pulse.rise = arguments.number("rise");
    pulse.start = arguments.number_or("launch", 0.0);
    const double scale = arguments.number("scale");
    const Table ac = Table::read(arguments.single_file());
    const Transfer transfer =
        transfer_from_table(ac, arguments.text("column"), arguments.text_or("reference", ""), scale);

    IfftGrid grid;
    grid.fmax = arguments.number_or("fmax", transfer.fmax());
    grid.step = arguments.number_or("step", 0.25e-12);
    grid.duration = arguments.number_or("duration", 20e-9);
    const Waveform ifft = pulse_response(transfer, pulse, grid);

    Figures figures;
    if (arguments.has("tran")) {
        const Table tran = Table::read(arguments.text("tran"));
        tran.require_scale("time");
        const std::vector<double>& value = tran.real(arguments.text("tran-column"));
        const double baseline = baseline_level(tran.scale(), value, parse_baseline(arguments));
        const PulseComparison comparison = compare_pulses(
            ifft, tran.scale(), value, baseline, pulse.start, arguments.number_or("ui", pulse.width),
            arguments.number_or("window-pre", 2.0), arguments.number_or("window-post", 8.0));
        add(figures, "h0_ifft", comparison.h0_ifft);
        add(figures, "peak_time_ifft", comparison.peak_time_ifft);
        add(figures, "h0_tran", comparison.h0_tran);
        add(figures, "peak_time_tran", comparison.peak_time_tran);
        add(figures, "pulse_error_pct", comparison.error_pct);
    } else {
        for (const char* name : {"tran-column", "baseline", "baseline-time", "ui", "window-pre", "window-post"})
            if (arguments.has(name)) throw MeasError(std::string("--") + name + " needs --tran");
        const Peak peak = find_peak(ifft.time, ifft.value, 0.0, ifft.time.front(), ifft.time.back());
        add(figures, "h0_ifft", peak.value);
        add(figures, "peak_time_ifft", peak.time);
    }

    if (transfer.largest_phase_step() > 0.5 * M_PI)
        err << "warning: the phase moves " << format_number(transfer.largest_phase_step())
            << " rad between two points of " << ac.source() << ", refine the .ac grid\n";
    if (arguments.has("write"))
        write_wrdata(arguments.text("write"), {{"time", &ifft.time}, {"pulse", &ifft.value}});
    return figures;
}

Figures run_bits(const std::vector<std::string>& args, std::ostream&)
{
    const Arguments arguments(args, {{"clock", true, false}, {"clock-threshold", true, false},
                                     {"edge", true, false}, {"delay", true, false},
                                     {"data", true, true}, {"threshold", true, false},
                                     {"skip-words", true, false}, {"pattern", true, false},
                                     {"min-bits", true, false}});
    BitsSettings settings;
    settings.clock = arguments.text("clock");
    settings.clock_threshold = arguments.number("clock-threshold");
    settings.edge = parse_edge(arguments.text_or("edge", "rise"));
    settings.delay = arguments.number_or("delay", 0.0);
    settings.data = arguments.all("data");
    if (settings.data.empty()) throw MeasError("--data is required");
    settings.threshold = arguments.number("threshold");
    settings.skip_words = arguments.count_or("skip-words", 0);
    settings.min_bits = arguments.count_or("min-bits", 127);
    settings.pattern = sent_pattern(arguments);
    const Table table = Table::read(arguments.single_file());

    const BitsResult result = check_bits(table, settings);
    Figures figures;
    add_count(figures, "errors", result.errors);
    add_count(figures, "bits", result.bits);
    add_count(figures, "offset", result.offset);
    add_count(figures, "words", result.words);
    return figures;
}

Figures run_energy(const std::vector<std::string>& args, std::ostream&)
{
    const Arguments arguments(args, {{"supply", true, true}, {"from", true, false},
                                     {"to", true, false}, {"bit-period", true, false},
                                     {"bit-count", true, false}});
    EnergySettings settings;
    for (const std::string& text : arguments.all("supply")) settings.supplies.push_back(parse_supply(text));
    if (settings.supplies.empty()) throw MeasError("--supply is required");
    settings.from = arguments.maybe_number("from");
    settings.to = arguments.maybe_number("to");
    settings.bit_period = arguments.maybe_number("bit-period");
    if (arguments.has("bit-count"))
        settings.bit_count = static_cast<double>(arguments.count_or("bit-count", 0));
    const Table table = Table::read(arguments.single_file());

    const EnergyResult result = supply_energy(table, settings);
    Figures figures;
    double total = 0.0;
    for (const SupplyEnergy& supply : result.supplies) {
        add(figures, supply.name + "_pj", supply.energy * 1e12);
        add(figures, supply.name + "_mw", supply.power * 1e3);
        if (result.bits) add(figures, supply.name + "_pj_per_bit", supply.energy * 1e12 / *result.bits);
        total += supply.energy;
    }
    add(figures, "total_pj", total * 1e12);
    add(figures, "total_mw", total / (result.to - result.from) * 1e3);
    if (result.bits) add(figures, "total_pj_per_bit", total * 1e12 / *result.bits);
    return figures;
}

Figures run_worst(const std::vector<std::string>& args, std::ostream&)
{
    const Arguments arguments(args, {{"by", true, false}, {"label", true, false}});
    const std::string by = arguments.text("by");
    WorstBy rule;
    if (by == "abs") rule = WorstBy::magnitude;
    else if (by == "min") rule = WorstBy::minimum;
    else if (by == "max") rule = WorstBy::maximum;
    else throw MeasError("--by must be abs, min or max, not '" + by + "'");
    const std::string label = arguments.text_or("label", "worst");

    std::vector<Named> values;
    for (const std::string& text : arguments.positional) values.push_back(parse_named(text));
    const Named worst = pick_worst(values, rule);
    Figures figures;
    add(figures, label, worst.value);
    figures.emplace_back(label + "_name", worst.name);
    return figures;
}

Figures run_margin(const std::vector<std::string>& args, std::ostream&)
{
    const Arguments arguments(args, {{"column", true, false}, {"threshold", true, false},
                                     {"threshold-high", true, false}, {"threshold-low", true, false},
                                     {"clock", true, false}, {"clock-threshold", true, false},
                                     {"edge", true, false}, {"aperture", true, false},
                                     {"skip", true, false}, {"pattern", true, false},
                                     {"offset", true, false}, {"stride", true, false},
                                     {"align", false, false}, {"min-samples", true, false},
                                     {"from", true, false}, {"to", true, false},
                                     {"no-wrap", false, false}, {"decisions", true, false},
                                     {"slicer-names", true, false}, {"kick-lead", true, false},
                                     {"kick", true, true}});
    MarginSettings settings;
    settings.column = arguments.text("column");
    if (arguments.has("threshold-high") || arguments.has("threshold-low")) {
        if (arguments.has("threshold")) throw MeasError("give --threshold or --threshold-high and --threshold-low, not both");
        settings.threshold_high = parse_level(arguments.text("threshold-high"), "--threshold-high");
        settings.threshold_low = parse_level(arguments.text("threshold-low"), "--threshold-low");
    } else {
        const Level threshold = parse_level(arguments.text("threshold"), "--threshold");
        settings.threshold_column = threshold.column;
        settings.threshold = threshold.value;
    }
    settings.clock = arguments.text("clock");
    settings.clock_threshold = arguments.number("clock-threshold");
    settings.edge = parse_edge(arguments.text_or("edge", "rise"));
    settings.aperture = arguments.number_or("aperture", 0.0);
    settings.skip = arguments.count_or("skip", 0);
    settings.from = arguments.maybe_number("from");
    settings.to = arguments.maybe_number("to");
    settings.pattern = sent_pattern(arguments);
    settings.offset = arguments.count_or("offset", 0);
    settings.stride = arguments.count_or("stride", 1);
    settings.align = arguments.has("align");
    if (settings.align && arguments.has("offset")) throw MeasError("give --offset or --align, not both");
    settings.wrap = !arguments.has("no-wrap");
    settings.min_samples = arguments.count_or("min-samples", 1);
    settings.kick_lead = arguments.maybe_number("kick-lead");
    if (settings.kick_lead && *settings.kick_lead <= 0.0) throw MeasError("--kick-lead must be positive");
    for (const std::string& text : arguments.all("kick")) settings.kick_table.push_back(parse_kick_point(text, "--kick"));
    if (arguments.has("kick") && !settings.kick_lead) throw MeasError("--kick goes with --kick-lead");
    if (settings.kick_lead && !arguments.has("kick")) throw MeasError("--kick-lead needs a kick table from --kick");
    if (settings.kick_lead) check_kick_table(settings.kick_table, "--kick");
    const bool dfe = settings.threshold_high.has_value();
    const std::vector<std::string> names =
        split_names(arguments.text_or("slicer-names", dfe ? "high,low" : "slicer"), "--slicer-names");
    if (names.size() != (dfe ? 2u : 1u))
        throw MeasError(std::string("--slicer-names needs ") + (dfe ? "two names, high then low" : "one name"));
    if (arguments.has("slicer-names") && !arguments.has("decisions"))
        throw MeasError("--slicer-names goes with --decisions");
    const Table table = Table::read(arguments.single_file());

    const MarginResult result = sampling_margin(table, settings);
    if (arguments.has("decisions")) {
        std::vector<DecisionMargin> decisions;
        for (const SampledDecision& sampled : result.decisions)
            decisions.push_back({static_cast<long>(sampled.bit), names[sampled.low ? 1 : 0], sampled.margin * 1e3});
        write_decisions(arguments.text("decisions"), decisions);
    }
    Figures figures;
    add(figures, "margin_mv", result.margin * 1e3);
    add(figures, "margin_time", result.time);
    add_count(figures, "margin_bit", result.decisions[result.index].bit);
    add_count(figures, "samples", result.samples);
    add_count(figures, "errors", result.errors);
    add_count(figures, "offset", result.offset);
    if (settings.kick_lead) {
        add(figures, "kick_mv", result.kick * 1e3);
        add(figures, "kick_read_mv", result.kick_read * 1e3);
        add(figures, "margin_read_mv", result.margin_read * 1e3);
    }
    return figures;
}

Figures run_agreement(const std::vector<std::string>& args, std::ostream&)
{
    const Arguments arguments(args, {{"reference", true, true}, {"model", true, false},
                                     {"slicers", true, false}, {"pairs", true, false}, {"pattern", true, false}});
    if (!arguments.positional.empty()) throw MeasError("files go with --reference and --model");
    if (!arguments.has("reference")) throw MeasError("--reference is required");
    std::vector<DecisionMargin> reference;
    for (const std::string& path : arguments.all("reference")) {
        const std::vector<DecisionMargin> read = read_decisions(path);
        reference.insert(reference.end(), read.begin(), read.end());
    }
    const std::vector<DecisionMargin> model = read_decisions(arguments.text("model"));
    const std::vector<std::string> slicers = split_names(arguments.text("slicers"), "--slicers");
    std::optional<std::size_t> pairs;
    if (arguments.has("pairs")) pairs = arguments.count_or("pairs", 0);

    const Agreement agreement = compare_decisions(reference, model, slicers, pairs);
    Figures figures;
    add_count(figures, "pairs", agreement.pairs);
    add(figures, "reference_margin_mv", agreement.reference_least.reference_mv);
    add_count(figures, "reference_bit", agreement.reference_least.bit);
    add_count(figures, "reference_slicer", agreement.reference_least.slicer);
    add(figures, "model_margin_mv", agreement.model_least.model_mv);
    add_count(figures, "model_bit", agreement.model_least.bit);
    add_count(figures, "model_slicer", agreement.model_least.slicer);
    add(figures, "model_at_reference_mv", agreement.reference_least.model_mv);
    add(figures, "reference_at_model_mv", agreement.model_least.reference_mv);
    add(figures, "error_at_reference_pct", agreement.error_at_reference_pct);
    add(figures, "error_at_model_pct", agreement.error_at_model_pct);
    add(figures, "error_pct", std::max(agreement.error_at_reference_pct, agreement.error_at_model_pct));
    add(figures, "difference_max_mv", std::fabs(agreement.largest.difference_mv()));
    add_count(figures, "difference_max_bit", agreement.largest.bit);
    add_count(figures, "difference_max_slicer", agreement.largest.slicer);
    if (arguments.has("pattern")) {
        const InputErrors errors = input_errors(agreement.paired, read_bit_file(arguments.text("pattern")));
        add_count(figures, "zeros", errors.zeros);
        add_count(figures, "ones", errors.ones);
        add(figures, "zeros_gap_mv", errors.zeros_gap_mv);
        add(figures, "ones_gap_mv", errors.ones_gap_mv);
        add(figures, "offset_error_mv", errors.offset_mv());
        add(figures, "eye_error_mv", errors.eye_mv());
    }
    return figures;
}

EdgeWindow parse_window(const std::string& text)
{
    const std::size_t first = text.find(':');
    const std::size_t second = first == std::string::npos ? first : text.find(':', first + 1);
    if (first == 0 || second == std::string::npos || text.find(':', second + 1) != std::string::npos)
        throw MeasError("--window '" + text + "' is not LABEL:FROM:TO");
    EdgeWindow window;
    window.label = text.substr(0, first);
    window.from = parse_number(text.substr(first + 1, second - first - 1), "--window " + window.label);
    window.to = parse_number(text.substr(second + 1), "--window " + window.label);
    return window;
}

Figures run_edges(const std::vector<std::string>& args, std::ostream&)
{
    const Arguments arguments(args, {{"column", true, false}, {"threshold", true, false},
                                     {"edge", true, false}, {"window", true, true},
                                     {"period", true, false}, {"origin", true, false}});
    EdgeSettings settings;
    settings.column = arguments.text("column");
    settings.threshold = arguments.number("threshold");
    settings.edge = parse_edge(arguments.text_or("edge", "rise"));
    for (const std::string& text : arguments.all("window")) {
        settings.windows.push_back(parse_window(text));
        for (std::size_t i = 0; i + 1 < settings.windows.size(); ++i)
            if (settings.windows[i].label == settings.windows.back().label)
                throw MeasError("window label " + settings.windows.back().label + " is given twice");
    }
    settings.period = arguments.maybe_number("period");
    if (arguments.has("origin") && !settings.period) throw MeasError("--origin needs --period");
    settings.origin = arguments.number_or("origin", 0.0);
    const Table table = Table::read(arguments.single_file());

    Figures figures;
    for (const EdgeSummary& summary : edge_times(table, settings)) {
        add_count(figures, summary.label + "_count", summary.count);
        add(figures, summary.label + "_first", summary.first);
        add(figures, summary.label + "_last", summary.last);
        if (settings.period) {
            add(figures, summary.label + "_phase", summary.phase);
            add(figures, summary.label + "_spread", summary.spread);
        }
    }
    return figures;
}

Figures run_toggles(const std::vector<std::string>& args, std::ostream&)
{
    const Arguments arguments(args, {{"column", true, true}, {"threshold", true, false}, {"from", true, false},
                                     {"to", true, false}, {"min-edges", true, false}});
    ToggleSettings settings;
    settings.columns = arguments.all("column");
    settings.threshold = arguments.number("threshold");
    settings.from = arguments.number("from");
    settings.to = arguments.number("to");
    settings.min_edges = arguments.count_or("min-edges", 1);
    const Table table = Table::read(arguments.single_file());

    const ToggleCount count = count_toggles(table, settings);
    Figures figures;
    add_count(figures, "toggling", count.toggling);
    add_count(figures, "flat", count.edges.size() - count.toggling);
    for (std::size_t k = 0; k < count.edges.size(); ++k)
        add_count(figures, "edges_" + std::to_string(k), count.edges[k]);
    return figures;
}

Figures run_resample(const std::vector<std::string>& args, std::ostream&)
{
    const Arguments arguments(args, {{"column", true, false}, {"reference", true, false},
                                     {"from", true, false}, {"to", true, false},
                                     {"step", true, false}, {"difference", true, false},
                                     {"scale", true, false}, {"label", true, false},
                                     {"write", true, false}});
    ResampleSettings settings;
    settings.column = arguments.text("column");
    settings.reference = arguments.text_or("reference", "");
    settings.from = arguments.number("from");
    settings.to = arguments.number("to");
    settings.step = arguments.number("step");
    settings.difference = arguments.maybe_number("difference");
    settings.scale = arguments.number_or("scale", 1.0);
    const std::string label = arguments.text_or("label", "values");
    const Table table = Table::read(arguments.single_file());

    const Waveform result = resample(table, settings);
    if (arguments.has("write"))
        write_wrdata(arguments.text("write"), {{"time", &result.time}, {label, &result.value}});
    Figures figures;
    figures.emplace_back(label, number_line(result.value));
    add_count(figures, label + "_count", result.value.size());
    return figures;
}

Figures run_prbs(const std::vector<std::string>& args, std::ostream&)
{
    const Arguments arguments(args, {{"order", true, false}, {"count", true, false}, {"write", true, false}});
    if (!arguments.positional.empty()) throw MeasError("prbs takes no input file");
    const long order = parse_count(arguments.text("order"), "--order");
    const std::size_t count = arguments.count_or("count", 0);
    if (count == 0) throw MeasError("--count must be at least 1");
    if (order > 31) throw MeasError("PRBS order " + std::to_string(order) + " is not one of 7, 9, 11, 15, 23, 31");
    const std::vector<int> bits = prbs(static_cast<int>(order), count);
    write_bit_file(arguments.text("write"), bits);

    std::size_t ones = 0;
    for (int bit : bits) ones += static_cast<std::size_t>(bit);
    Figures figures;
    add_count(figures, "bits", bits.size());
    add_count(figures, "ones", ones);
    add_count(figures, "period", prbs_period(static_cast<int>(order)));
    return figures;
}

Figures run_convolve(const std::vector<std::string>& args, std::ostream& err)
{
    const Arguments arguments(args, with_channel_options({{"column", true, false}, {"reference", true, false},
                                                          {"from", true, false}, {"to", true, false}}));
    ConvolveSettings settings;
    settings.input.column = arguments.text("column");
    settings.input.reference = arguments.text_or("reference", "");
    settings.input.from = arguments.number("from");
    settings.input.to = arguments.number("to");
    settings.input.step = arguments.number_or("step", 0.25e-12);
    read_channel_options(arguments, settings, 20e-9);
    const std::string label = arguments.text_or("label", "values");
    const Table tran = Table::read(arguments.single_file());
    tran.require_scale("time");
    const Table ac = Table::read(arguments.text("ac"));

    const Convolved result = convolve(tran, ac, settings);
    warn_phase(err, result.largest_phase_step, ac);
    if (arguments.has("write"))
        write_wrdata(arguments.text("write"), {{"time", &result.output.time}, {label, &result.output.value}});
    Figures figures;
    figures.emplace_back(label, number_line(result.output.value));
    add_count(figures, label + "_count", result.output.value.size());
    add(figures, label + "_input_end_pct",
        result.input_peak > 0.0 ? 100.0 * std::fabs(result.input_end) / result.input_peak : 0.0);
    return figures;
}

Figures run_steps(const std::vector<std::string>& args, std::ostream& err)
{
    const Arguments arguments(
        args, with_channel_options({{"even", true, false}, {"odd", true, false}, {"reference", true, false},
                                    {"from", true, false}, {"rise-at", true, false}, {"split", true, false},
                                    {"fall-at", true, false}, {"to", true, false}, {"settle", true, false},
                                    {"settled", true, false}}));
    StepSettings settings;
    settings.column = {arguments.text("even"), arguments.text("odd")};
    settings.reference = arguments.text("reference");
    settings.from = arguments.number("from");
    settings.rise_at = arguments.number("rise-at");
    settings.split = arguments.number("split");
    settings.fall_at = arguments.number("fall-at");
    settings.to = arguments.number("to");
    settings.settle = arguments.number_or("settle", 100e-12);
    if (arguments.has("settled")) settings.settled = arguments.number("settled");
    settings.step = arguments.number_or("step", 0.25e-12);
    read_channel_options(arguments, settings, 40e-9);
    const std::string label = arguments.text_or("label", "steps");
    const Table tran = Table::read(arguments.single_file());
    tran.require_scale("time");
    const Table ac = Table::read(arguments.text("ac"));

    const Steps result = edge_steps(tran, ac, settings);
    warn_phase(err, result.largest_phase_step, ac);
    const EdgeRecords& records = result.records;
    const std::vector<std::pair<std::string, const std::vector<double>*>> named = {
        {"rise_even", &records.rise[0]}, {"rise_odd", &records.rise[1]},
        {"fall_even", &records.fall[0]}, {"fall_odd", &records.fall[1]}};
    if (arguments.has("write")) {
        std::vector<double> time;
        for (std::size_t k = 0; k < records.rise[0].size(); ++k)
            time.push_back(records.start + static_cast<double>(k) * records.step);
        std::vector<Column> columns{{"time", &time}};
        for (const auto& [name, values] : named) columns.push_back({name, values});
        write_wrdata(arguments.text("write"), columns);
    }
    Figures figures;
    for (const auto& [name, values] : named) figures.emplace_back(label + "_" + name, number_line(*values));
    add_count(figures, label + "_count", records.rise[0].size());
    add(figures, label + "_settle_pct", result.settle_pct);
    add(figures, label + "_end_pct", result.end_pct);
    if (settings.settled) add(figures, label + "_split_error_pct", result.split_error_pct);
    return figures;
}

Figures run_edge_sum(const std::vector<std::string>& args, std::ostream&)
{
    const Arguments arguments(args, {{"pattern", true, false}, {"ui", true, false},      {"base", true, false},
                                     {"out-from", true, false}, {"out-to", true, false}, {"out-step", true, false},
                                     {"scale", true, false},   {"label", true, false}});
    const Table table = Table::read(arguments.single_file());
    table.require_scale("time");
    const std::vector<double>& time = table.scale();
    EdgeRecords records;
    records.start = time.front();
    records.step = time.size() > 1 ? (time.back() - time.front()) / static_cast<double>(time.size() - 1) : 0.0;
    for (std::size_t k = 1; k < time.size(); ++k)
        if (std::fabs(time[k] - (records.start + static_cast<double>(k) * records.step)) > 1e-3 * records.step)
            throw MeasError(table.source() + ": the step records are not on a uniform time grid");
    records.rise = {table.real("rise_even"), table.real("rise_odd")};
    records.fall = {table.real("fall_even"), table.real("fall_odd")};
    const std::vector<int> bits = read_bit_file(arguments.text("pattern"));
    const double ui = arguments.number("ui");
    const double base = arguments.number("base");
    const double from = arguments.number("out-from");
    const double to = arguments.number("out-to");
    const double step = arguments.number("out-step");
    const double scale = arguments.number_or("scale", 1.0);
    if (!(step > 0.0) || !(to > from)) throw MeasError("the output span must be positive with a positive step");
    const std::string label = arguments.text_or("label", "level");

    std::vector<double> levels;
    const std::size_t count = static_cast<std::size_t>(std::floor((to - from) / step + 1e-6)) + 1;
    for (std::size_t k = 0; k < count; ++k)
        levels.push_back(scale * edge_sum(records, bits, ui, base, from + static_cast<double>(k) * step));
    Figures figures;
    figures.emplace_back(label, number_line(levels));
    add_count(figures, label + "_count", count);
    return figures;
}

const std::vector<Subcommand> subcommands = {
    {"cursors", cursors_help, run_cursors},  {"s21-pulse", s21_pulse_help, run_s21_pulse},
    {"bits", bits_help, run_bits},           {"energy", energy_help, run_energy},
    {"worst", worst_help, run_worst},        {"margin", margin_help, run_margin},
    {"agreement", agreement_help, run_agreement},
    {"edges", edges_help, run_edges},        {"toggles", toggles_help, run_toggles},
    {"resample", resample_help, run_resample},
    {"prbs", prbs_help, run_prbs},           {"convolve", convolve_help, run_convolve},
    {"steps", steps_help, run_steps},        {"edge-sum", edge_sum_help, run_edge_sum},
};

}  // namespace

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    return run_subcommand("babrx-meas", usage_text, subcommands, args, out, err);
}

}  // namespace babrx
