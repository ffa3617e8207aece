#!/usr/bin/env bash
set -u
source "$(dirname "${BASH_SOURCE[0]}")/cpu.sh"

: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
bench_dir=$(cd "$(dirname "$0")" && pwd)
pdk_root=${PDK_ROOT:-/opt/pdk}

# DECKS AND FIGURES
# --all adds the decks with real slicers and those that model the plan's input and DACs. They
# take several CPU minutes, so signoff runs without them.
decks="tx ref rx settle shelf"
case ${1:-} in
  "") ;;
  --all) decks="$decks calibration kickback dac" ;;
  *) echo "front_end: unknown option $1" >&2; exit 2 ;;
esac
declare -A figures=(
  [tx]="tx_ron_ohm tx_ron_high_ohm tx_ron_low_ohm tx_output_high_mv tx_mux_delay_ps tx_far_delay_ps tx_pattern_errors tx_energy_pj_per_bit"
  [rx]="rx_switch_ron_ohm rx_switch_loss_db rx_pad_cap_ff op_bump_mv op_tail_mv cal_switch_ron_ohm cal_isolation_db cal_bump_mv cal_tail_mv"
  [ref]="ladder_current_ua vref_mid_mv vref_hi_mv dac_current_ua dac_step_min_mv dac_step_max_mv dac_code64_error_mv dac_span_below_mv dac_span_above_mv dac_cross_shift_mv"
  [settle]="dac_settle_ns ref_bump_mv"
  [shelf]="shelf_dc_gain shelf_zero_ghz shelf_pole_ghz shelf_gain_8g shelf_current_ua cal_level_error_mv cal_code64_error_mv"
  [calibration]="plan_op_bump_mv plan_cal_bump_mv plan_cal_tail_mv"
  [kickback]="slicer_op_shift_mv slicer_cal_shift_mv kick_decision_mv plan_slicer_op_shift_mv plan_slicer_cal_shift_mv"
  [dac]="plan_ladder_current_ua plan_vref_hi_mv plan_vref_mid_mv plan_step_min_mv plan_step_max_mv plan_step_min_code plan_code64_error_mv plan_cross_shift_mv"
)

# WORK FOLDER
mkdir -p "$SIGNOFF_DIR"
cd "$SIGNOFF_DIR" || exit 1
printf 'set num_threads=1\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' "$pdk_root" > .spiceinit
printf '.include %s\n' "$SIGNOFF_HEADER" > front_end_header.sp
printf '.include %s\n' "$SIGNOFF_NETLIST" > front_end_netlist.sp
printf '.include %s\n' "$bench_dir/../circuits/slicer.sp" > front_end_slicer.sp

# SIMULATIONS, TWO AT A TIME
run_deck() {
  cp "$bench_dir/front_end_$1.sp" .
  ngspice -b "front_end_$1.sp" > "front_end_$1.log" 2> "front_end_$1.err"
}
set -- $decks
while (( $# > 0 )); do
  run_deck "$1" & first=$!
  second=
  if (( $# > 1 )); then
    run_deck "$2" & second=$!
  fi
  wait $first $second
  shift $(( $# > 1 ? 2 : 1 ))
done

# CHECKS AND FIGURES
# ngspice can exit 0 after an aborted analysis, so every log must reach its marker and hold
# each figure once as a plain number.
status=0
number='^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$'
trouble='^error|failed!|aborted|timestep too small'
for deck in $decks; do
  log=front_end_$deck.log
  if ! grep -q "^front_end_${deck}_complete" "$log"; then
    echo "front_end: $deck deck did not reach its end" >&2
    status=1
  fi
  if grep -E -i -q "$trouble" "$log" "front_end_$deck.err"; then
    echo "front_end: $deck deck reports an error or a failed measure" >&2
    grep -E -i -h "$trouble" "$log" "front_end_$deck.err" | head -5 >&2
    status=1
  fi
  for name in ${figures[$deck]}; do
    value=$(awk -v n="$name" '$1 == n && $2 == "=" { v = $3; count++ } END { if (count == 1) print v }' "$log")
    if [[ ! $value =~ $number ]]; then
      echo "front_end: $name missing or repeated in the $deck deck" >&2
      status=1
      continue
    fi
    echo "$name = $value"
  done
done
exit $status
