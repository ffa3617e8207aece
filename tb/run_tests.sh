#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."

params=${1:?usage: tb/run_tests.sh PARAMS}
work=build/tests/logic
rm -rf "$work"
mkdir -p "$work"
passed=0
failed=0

report() {
    if [ "$2" = 1 ]; then
        echo "pass $1: $3"
        passed=$((passed + 1))
    else
        echo "FAIL $1: $3"
        failed=$((failed + 1))
    fi
}

figure() {
    awk -v name="$1" '$1 == name && $2 == "=" {print $3}' "$2"
}

# RTL UNITS
if iverilog -g2012 -o "$work/unit.vvp" -s unit_tb tb/unit_tb.sv rtl/*.sv && vvp -n "$work/unit.vvp" > "$work/unit.log"; then
    grep -E '^(pass|FAIL) ' "$work/unit.log"
    read -r p _ f _ <<< "$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/unit.log" | tail -n 1)"
    if [ -n "${p:-}" ]; then
        passed=$((passed + p))
        failed=$((failed + f))
    else
        report unit_tb 0 "no summary line"
    fi
else
    report unit_tb 0 "Icarus failed to compile or run the unit testbench"
fi

# BAD INPUT
train=build/bin/babrx-train
run_train() {
    local name=$1
    shift
    "$train" "$@" > "$work/$name.out" 2> "$work/$name.err"
    echo $?
}

status=$(run_train missing_params "$work/none.txt" --delay-code 64 --skew-code 8 --lanes 2)
report train.missing_params "$([ "$status" = 2 ] && [ ! -s "$work/missing_params.out" ] && echo 1)" "exit $status, $(wc -l < "$work/missing_params.out") lines on stdout"

sed 's/^dac_tau_ns = .*/dac_tau_ns = eight/' "$params" > "$work/garbled.txt"
status=$(run_train garbled_params "$work/garbled.txt" --delay-code 64 --skew-code 8 --lanes 2)
report train.garbled_params "$([ "$status" = 2 ] && [ ! -s "$work/garbled_params.out" ] && echo 1)" "exit $status, $(head -c 100 "$work/garbled_params.err")"

status=$(run_train no_codes "$params" --lanes 2)
report train.no_codes "$([ "$status" = 2 ] && echo 1)" "exit $status without --delay-code and --skew-code"

status=$(run_train bad_slicer "$params" --delay-code 64 --skew-code 8 --lanes 2 --extra-offset 1:xh:90)
report train.bad_slicer "$([ "$status" = 2 ] && echo 1)" "exit $status for slicer xh"

status=$(run_train bad_code "$params" --delay-code 128 --skew-code 8 --lanes 2)
report train.bad_code "$([ "$status" = 2 ] && echo 1)" "exit $status for delay code 128"

# TWO LANES WITH A TRACE
status=$(run_train two_lanes "$params" --delay-code 64 --skew-code 8 --lanes 2 --trace "$work/trace.txt")
done_lanes=$(figure lanes_done "$work/two_lanes.out")
errors=$(figure check_errors "$work/two_lanes.out")
report train.two_lanes "$([ "$status" = 0 ] && [ "$done_lanes" = 2 ] && [ "$errors" = 0 ] && echo 1)" "exit $status, $done_lanes lanes done, $errors errors"
header=$(head -n 1 "$work/trace.txt" 2> /dev/null)
rows=$(awk 'NR > 1 && NF == 13' "$work/trace.txt" 2> /dev/null | wc -l)
report train.trace "$([ "$header" = "time_ns lane cal done fail threshold_eh threshold_el threshold_oh threshold_ol trim_eh trim_el trim_oh trim_ol" ] && [ "$rows" -gt 10 ] && echo 1)" "$rows rows under the header"

# LANE 0 ALONE
# The transistor lane takes the codes of lane 0 trained alone, which must be those that lane 0 gets
# beside other lanes, because its named seeds and noise do not depend on the lane count.
status=$(run_train lane_zero "$params" --delay-code 64 --skew-code 8 --lanes 1)
differ=0
for kind in threshold_code trim_bits; do
    for slicer in eh el oh ol; do
        [ "$(figure "${kind}_0_$slicer" "$work/lane_zero.out")" = "$(figure "${kind}_0_$slicer" "$work/two_lanes.out")" ] || differ=$((differ + 1))
    done
done
report train.lane_zero_alone "$([ "$status" = 0 ] && [ "$differ" = 0 ] && echo 1)" "exit $status, $differ of 8 codes differ from lane 0 of two lanes"

status=$(run_train lane_zero_plain "$params" --delay-code 64 --skew-code 8 --lanes 1 --no-mismatch)
moved=0
for slicer in eh el oh ol; do
    [ "$(figure "trim_bits_0_$slicer" "$work/lane_zero_plain.out")" = "$(figure "trim_bits_0_$slicer" "$work/lane_zero.out")" ] || moved=$((moved + 1))
done
report train.no_mismatch "$([ "$status" = 0 ] && [ "$moved" -gt 0 ] && echo 1)" "exit $status, $moved of 4 trims differ without the named seeds"

# SLOWEST LANE IN BOTH ORDERS
# A lane beyond the trim range fails early, so the training time must be the other lane's.
for slow in 0 1; do
    fast=$((1 - slow))
    status=$(run_train "order_$slow" "$params" --delay-code 64 --skew-code 8 --lanes 2 --extra-offset "$fast:eh:90")
    total=$(figure training_time_us "$work/order_$slow.out")
    slow_time=$(figure "lane_time_us_$slow" "$work/order_$slow.out")
    fast_time=$(figure "lane_time_us_$fast" "$work/order_$slow.out")
    ok=$(awk -v t="$total" -v s="$slow_time" -v f="$fast_time" 'BEGIN {print (t != "" && t == s && f < s) ? 1 : 0}')
    report "train.slowest_lane_$slow" "$([ "$status" = 0 ] && [ "$ok" = 1 ] && echo 1)" "training ${total} us, lane $slow ${slow_time} us, lane $fast ${fast_time} us"
done

# TESTBENCH INPUT
build/bin/logic-bench "$work/none.txt" > "$work/bench_missing.out" 2> "$work/bench_missing.err"
status=$?
report bench.missing_params "$([ "$status" = 2 ] && ! grep -q '^failures' "$work/bench_missing.out" && echo 1)" "exit $status"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
