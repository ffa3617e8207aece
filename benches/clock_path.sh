#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/cpu.sh"

: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
benches="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
cd "$SIGNOFF_DIR"

cat > .spiceinit <<EOF
set num_threads=1
osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi
EOF
cp "$SIGNOFF_HEADER" clock_path_header.sp
cp "$SIGNOFF_NETLIST" clock_path_cells.sp

fail() {
    echo "clock_path: $*" >&2
    exit 1
}

# WORD TIMING BUDGETS
# Constraints shared with the flow of the logic, never results of another testbench.
budget_file="$benches/../flow/word_budget.tcl"
[ -f "$budget_file" ] || fail "no word timing budgets at $budget_file"
budget() {
    awk -v name="$1" '
        $1 == "set" && $2 == name { found++; value = $3; fields = NF }
        END {
            if (found != 1 || fields != 3 || value !~ /^-?[0-9]+(\.[0-9]+)?$/) exit 1
            print value
        }
    ' "$budget_file"
}
lag_min=$(budget word_lag_min) || fail "word_lag_min is missing, repeated or not a number in $budget_file"
lag_max=$(budget word_lag_max) || fail "word_lag_max is missing, repeated or not a number in $budget_file"

# RUN THE DECKS
# Two at a time, each deck logs on its own.
run_deck() {
    cp "$benches/clock_path_$1.sp" .
    ngspice -b "clock_path_$1.sp" > "clock_path_$1.log" 2>&1 || echo "exit $?" >> "clock_path_$1.log"
}
run_deck chain &
chain_pid=$!
run_deck codes &
codes_pid=$!
wait "$chain_pid" "$codes_pid"
run_deck dividers

for deck in chain codes dividers; do
    upper=$(echo "$deck" | tr a-z A-Z)
    grep -q "^CLOCK_PATH_${upper}_DONE" "clock_path_$deck.log" || fail "$deck deck did not reach its end"
    if grep -Eq "^exit [0-9]|Error: measure|no such variable|could not be simulated" "clock_path_$deck.log"; then
        fail "$deck deck has a failed run or measure, see $SIGNOFF_DIR/clock_path_$deck.log"
    fi
done

# FIGURES
awk '
function num(x) { return x ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ }
function abs(x) { return x < 0 ? -x : x }
function bad(what) { print "clock_path: missing or bad " what > "/dev/stderr"; failed = 1 }

FILENAME ~ /chain/ && $1 == "FIGURE" {
    if (!num($3)) bad($2); else figure[$2] = $3
}
FILENAME ~ /chain/ && $1 == "LANE" {
    if (!num($4) || !num($5) || !num($6) || !num($7) || !num($8) || !num($9)) { bad("lane " $2 " " $3); next }
    phase = $2; lane = $3
    fall = $5 * 1e12
    eval_phase = ($6 - $5) * 1e12; reset_phase = ($7 - $6) * 1e12
    eval_next = ($8 - $7) * 1e12; reset_next = ($9 - $8) * 1e12

    # two cycles in a row must agree, or the lane clock has not settled
    if (abs(eval_next - eval_phase) > 0.5 || abs(reset_next - reset_phase) > 0.5 || abs(eval_phase + reset_phase - 125) > 0.5) {
        printf "clock_path: lane %s %s not settled: evaluation %.2f then %.2f ps, reset %.2f then %.2f ps\n", phase, lane, eval_phase, eval_next, reset_phase, reset_next > "/dev/stderr"
        failed = 1
    }
    if (eval_next < eval_phase) eval_phase = eval_next
    if (reset_next < reset_phase) reset_phase = reset_next

    if (lane == 0) insertion[phase] = fall - $4 * 1e12
    if (!(phase in first_fall) || fall < first_fall[phase]) first_fall[phase] = fall
    if (!(phase in last_fall) || fall > last_fall[phase]) last_fall[phase] = fall
    if (eval_min == "" || eval_phase < eval_min) eval_min = eval_phase
    if (reset_min == "" || reset_phase < reset_min) reset_min = reset_phase
    lanes++
}
FILENAME ~ /codes/ && $1 == "POINT" {
    if (!num($4) || !num($5)) { bad("code " $2); next }
    delay_clk[$2] = $4; delay_clkb[$2] = $5; skew_code[$2] = $3
    points++
}
FILENAME ~ /dividers/ && $1 == "FIGURE" {
    if (!num($3)) bad($2); else figure[$2] = $3
}
FILENAME ~ /dividers/ && $1 == "LAG" {
    if (!num($3) || !num($4)) { bad("lag at clk_core edge " $2); next }
    lag = ($4 - $3) * 1e12

    # the clk_word edge is searched from half a word period before the clk_core edge
    if (lag <= -250 || lag >= 250) { bad("lag at clk_core edge " $2 " (" lag " ps)"); next }
    if (lags == 0 || lag < lag_least) lag_least = lag
    if (lags == 0 || lag > lag_most) lag_most = lag
    lag_sum += lag
    lags++
}

END {
    if (lanes != 32) bad("lane phases (" lanes " of 32)")
    if (points != 8) bad("code points (" points " of 8)")
    if (lags != 3) bad("clk_core edges for the lag (" lags " of 3)")
    split("duty_error_ps duty_error_12mv_ps duty_error_per_mv_ps clock_power_mw clk_word_period_ps clk_word_high_ps clk_core_period_ps clk_core_high_ps word_phase_ps clk_word_fall_ps clk_word_rise_ps", names, " ")
    for (i in names) if (!(names[i] in figure)) bad(names[i])
    if (failed) exit 1

    # delay per code at carries 15, 31 and 63, clkb only where its skew code stays put
    range = delay_clk[127] - delay_clk[0]
    range_b = delay_clkb[127] - delay_clkb[0]
    step_max = -1e9; step_min = 1e9
    split("15 31 63", carries, " ")
    for (i in carries) {
        c = carries[i]
        s = delay_clk[c + 1] - delay_clk[c]; if (s > step_max) step_max = s; if (s < step_min) step_min = s
        if (skew_code[c] != skew_code[c + 1]) continue
        s = delay_clkb[c + 1] - delay_clkb[c]; if (s > step_max) step_max = s; if (s < step_min) step_min = s
    }

    # skew, with skew code 8 at codes 0, 63, 64 and 127 as the reference
    reference = 0
    split("0 63 64 127", plain, " ")
    path_mismatch = 0
    for (i in plain) {
        d = delay_clkb[plain[i]] - delay_clk[plain[i]]
        reference += d / 4
        if (d < 0) d = -d
        if (d > path_mismatch) path_mismatch = d
    }
    for (c in delay_clk) skew[skew_code[c]] = delay_clkb[c] - delay_clk[c] - reference
    skew_range = skew[15] - skew[0]
    skew_step_max = skew[9]; if (-skew[7] > skew_step_max) skew_step_max = -skew[7]

    printf "delay_range_ps = %.2f\n", (range < range_b ? range : range_b)
    printf "delay_step_avg_ps = %.3f\n", range / 127
    printf "delay_step_max_ps = %.3f\n", step_max
    printf "delay_step_min_ps = %.3f\n", step_min
    printf "delay_path_mismatch_ps = %.3f\n", path_mismatch
    printf "skew_range_ps = %.2f\n", skew_range
    printf "skew_step_ps = %.3f\n", skew_range / 15
    printf "skew_step_max_ps = %.3f\n", skew_step_max
    printf "duty_error_ps = %.3f\n", figure["duty_error_ps"]
    printf "duty_error_12mv_ps = %.3f\n", figure["duty_error_12mv_ps"]
    printf "duty_error_per_mv_ps = %.4f\n", figure["duty_error_per_mv_ps"]
    printf "eval_phase_min_ps = %.2f\n", eval_min
    printf "reset_phase_min_ps = %.2f\n", reset_min
    skew_even = last_fall["even"] - first_fall["even"]
    skew_odd = last_fall["odd"] - first_fall["odd"]
    printf "spine_skew_ps = %.3f\n", (skew_even > skew_odd ? skew_even : skew_odd)
    printf "insertion_delay_code0_ps = %.2f\n", insertion["even"]
    printf "insertion_delay_code0_odd_ps = %.2f\n", insertion["odd"]
    printf "insertion_delay_code64_ps = %.2f\n", insertion["even"] + delay_clk[64] - delay_clk[0]
    printf "insertion_delay_code64_odd_ps = %.2f\n", insertion["odd"] + delay_clkb[64] - delay_clkb[0]
    printf "clk_word_period_ps = %.2f\n", figure["clk_word_period_ps"]
    printf "clk_word_high_ps = %.2f\n", figure["clk_word_high_ps"]
    printf "clk_core_period_ps = %.2f\n", figure["clk_core_period_ps"]
    printf "clk_core_high_ps = %.2f\n", figure["clk_core_high_ps"]
    printf "clk_word_rise_ps = %.2f\n", figure["clk_word_rise_ps"]
    printf "clk_word_fall_ps = %.2f\n", figure["clk_word_fall_ps"]
    printf "word_phase_ps = %.2f\n", figure["word_phase_ps"]
    printf "word_lag_ps = %.2f\n", lag_sum / lags
    printf "word_lag_min_ps = %.2f\n", lag_least
    printf "word_lag_max_ps = %.2f\n", lag_most
    printf "word_lag_early_margin_ps = %.2f\n", lag_least - lag_min
    printf "word_lag_late_margin_ps = %.2f\n", lag_max - lag_most
    printf "clock_power_mw = %.3f\n", figure["clock_power_mw"]
}
' lag_min="$lag_min" lag_max="$lag_max" clock_path_chain.log clock_path_codes.log clock_path_dividers.log
