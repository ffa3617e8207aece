#!/usr/bin/env bash
# Development run of the lane testbench outside signoff, with behavioural stand-ins for the
# cells named in STAND_INS (comma-separated) and for any cell not yet in circuits/.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
corner=${CORNER:-tt}
work=${WORK:-/tmp/lane_dev/$corner}
rm -rf "$work"
mkdir -p "$work"

case $corner in
  tt) models=TT vdd=0.70 temp=25 scale=1.00 ;;
  ss_hot) models=SS vdd=0.665 temp=105 scale=1.15 ;;
  ss_cold) models=SS vdd=0.665 temp=0 scale=1.15 ;;
  ff_hot) models=FF vdd=0.735 temp=105 scale=0.85 ;;
  ff_cold) models=FF vdd=0.735 temp=0 scale=0.85 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

cat > "$work/header.spice" <<HDR
* $corner
.include $PDK_ROOT/asap7/models/ngspice/7nm_$models.pm
.temp $temp
.param vdd=$vdd
.param res_scale=$scale
.param cap_scale=$scale
.param wire_scale=1.0
HDR

stand_ins=${STAND_INS:-}
: > "$work/cells.spice"
for cell in tx_mux tx_driver trace pad rx_input vref_ladder threshold_dac slicer sr_latch \
    dfe_select decision_latch demux clock_receiver delay_line clock_spine lane_clock_load; do
  if [[ ",$stand_ins," == *",$cell,"* ]] || [ ! -f "$root/circuits/$cell.sp" ]; then
    [[ ",$stand_ins," == *",$cell,"* ]] || stand_ins="$stand_ins,$cell"
  else
    cat "$root/circuits/$cell.sp" >> "$work/cells.spice"
  fi
done
echo "stand-ins: ${stand_ins#,}" >&2

cd "$root"
SIGNOFF_DIR=$work SIGNOFF_HEADER=$work/header.spice SIGNOFF_NETLIST=$work/cells.spice \
  SIGNOFF_VDD=$vdd SIGNOFF_CORNER=$corner BABRX_STAND_INS=${stand_ins#,} \
  python3 benches/lane.py
