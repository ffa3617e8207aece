#!/usr/bin/env bash
set -uo pipefail
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
source "$root/benches/cpu.sh"
work="${SIGNOFF_DIR:-$root/build/flow}"
work="$(mkdir -p "$work" && cd "$work" && pwd)"

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "the OpenROAD flow scripts are missing (FLOW_HOME)"
for tool in openroad yosys klayout; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done
python="${PYTHON_EXE:-python3}"
"$python" -c "import klayout.lay" 2>/dev/null || fail "$python has no klayout module"

export BABRX_FLOW_DIR="$root/flow"
export BABRX_RTL_DIR="$root/rtl"
export WORK_HOME="$work/orfs"
export BABRX_LANE_RESULTS="$WORK_HOME/results/asap7/lane_unit/base"
lane_config="$BABRX_FLOW_DIR/lane_unit/config.mk"
top_results="$WORK_HOME/results/asap7/babrx_logic/base"
# Yosys's abc hangs with TERM unset or dumb, or with a long TMPDIR.
export TERM=xterm TMPDIR=/tmp
# Sign-off gives each testbench one thread through OMP_NUM_THREADS, which nproc obeys. The flow
# takes every core of the machine unless FLOW_CORES says otherwise.
export NUM_CORES="${FLOW_CORES:-$(nproc --all)}"
rm -rf "$WORK_HOME" "$work/figures.txt" "$work/figures_grt.txt"
start=$(date +%s)

orfs() {
    make -f "$FLOW_HOME/Makefile" "$@"
}

# The Liberty of each corner, as the flow's own lists give it.
libraries() {
    local config="$BABRX_FLOW_DIR/config.mk"
    [ "$1" = lane ] && config="$lane_config"
    orfs -s DESIGN_CONFIG="$config" "print-$2" | sed -n "s/^$2: //p"
}

# Timing of one part at both corners into the file $4: after detailed routing (stage final) on the
# extracted parasitics, or after global routing (stage grt) on the router's estimate of each corner,
# which the timing repair of that step used.
timing() {
    local part=$1 results=$2 stage=$3 figures=$4 corner libs log db sdc spef
    for corner in slow fast; do
        libs="$(libraries "$part" "$(echo "$corner" | tr a-z A-Z)_LIB_FILES")"
        [ -n "$libs" ] || fail "no Liberty files for the $part at the $corner corner"
        if [ "$stage" = grt ]; then
            db="$results/5_1_grt.odb" sdc="$results/5_1_grt.sdc" spef="$results/5_1_grt_$corner.spef"
            log="$work/timing_${part}_grt_$corner.log"
        else
            db="$results/6_final.odb" sdc="$results/6_final.sdc" spef="$results/6_final.spef"
            log="$work/timing_${part}_$corner.log"
        fi
        [ -f "$spef" ] || fail "the parasitics of the $part at stage $stage are missing ($spef)"
        BABRX_REPORT_LIBS="$libs" BABRX_REPORT_DB="$db" BABRX_REPORT_SDC="$sdc" BABRX_REPORT_SPEF="$spef" \
            BABRX_REPORT_PART="$part" BABRX_REPORT_CORNER="$corner" \
            openroad -no_init -exit "$BABRX_FLOW_DIR/report.tcl" > "$log" 2>&1 ||
            fail "timing of the $part at the $corner corner failed, see $log"
        grep -qx "FLOW $part $corner done" "$log" || fail "timing of the $part at the $corner corner did not finish, see $log"
        grep '^FLOW ' "$log" | grep -v ' done$' >> "$figures"
    done
}

# Timing of one routed part at both corners, and its detailed-routing violations.
judge() {
    local part=$1 results=$2 reports=$3
    timing "$part" "$results" final "$work/figures.txt"
    # The detailed router writes every violation left after its last iteration to this report.
    [ -f "$reports/5_route_drc.rpt" ] || fail "the detailed router's report of the $part is missing"
    echo "FLOW $part route violations $(grep -c 'violation type' "$reports/5_route_drc.rpt")" >> "$work/figures.txt"
}

# CPU seconds of each stage of one part, from the flow's log of each of its steps
stage_cpu() {
    local part=$1 design=$2 logs
    logs=("$WORK_HOME/logs/asap7/$design/base/"*.log)
    [ -f "${logs[0]}" ] || fail "the flow's logs of the $part are missing"
    awk -v part="$part" '
        FNR == 1 { step = FILENAME; sub(/.*\//, "", step) }
        /^Elapsed time:/ && match($0, /user [0-9.]+ sys [0-9.]+/) {
            split(substr($0, RSTART, RLENGTH), fields, " ")
            stage = step ~ /^1_/ ? "synthesis" : step ~ /^2_/ ? "floorplan" : step ~ /^3_/ ? "placement" : \
                step ~ /^4_/ ? "clock_trees" : step ~ /^5_1_/ ? "global_routing" : \
                step ~ /^5_2_/ ? "detailed_routing" : "finishing"
            total[stage] += fields[2] + fields[4]
            found++
        }
        END {
            if (!found) exit 1
            for (stage in total) printf "%s_cpu_%s_s = %.1f\n", part, stage, total[stage]
        }' "${logs[@]}" | sort || fail "the flow's logs of the $part give no CPU time"
}

# LANE
# The lane is timed after its global routing, whose timing repair is the flow's last: detailed
# routing repairs only antennas. A lane that misses setup or hold there is not detail-routed, and
# the flow stops with the slack that it missed, read at that stage. That slack is the global
# router's estimate, not the routed lane's, and a routed lane prints how far the two differ.
orfs DESIGN_CONFIG="$lane_config" grt > "$work/lane.log" 2>&1 ||
    fail "the lane's flow up to global routing failed, see $work/lane.log"
timing lane "$BABRX_LANE_RESULTS" grt "$work/figures_grt.txt"
awk '$1 == "FLOW" && $4 ~ /slack_ns$/ { printf "lane_grt_%s_%s = %s\n", $3, $4, $5 }' "$work/figures_grt.txt"
stopped=$(awk '$1 == "FLOW" && $4 ~ /slack_ns$/ && $5 < 0 { missed = 1 } END { print missed ? 1 : 0 }' "$work/figures_grt.txt")
echo "lane_stopped_at_global_route = $stopped"
if [ "$stopped" = 1 ]; then
    echo "flow: the lane misses its timing after global routing, so it is not detail-routed and the top is not built;" \
        "the slack printed is the global router's estimate" >&2
    awk 'function low(name, value) { if (!(name in figure) || value < figure[name]) figure[name] = value }
        $1 == "FLOW" && $4 ~ /slack_ns$/ { low($4, $5) }
        END {
            if (figure["setup_slack_ns"] < 0) printf "setup_slack_ns = %.4f\n", figure["setup_slack_ns"]
            if (figure["hold_slack_ns"] < 0) printf "hold_slack_ns = %.4f\n", figure["hold_slack_ns"]
        }' "$work/figures_grt.txt"
    stage_cpu lane lane_unit
    exit 0
fi
orfs DESIGN_CONFIG="$lane_config" >> "$work/lane.log" 2>&1 ||
    fail "the lane's flow failed, see $work/lane.log"
orfs DESIGN_CONFIG="$lane_config" generate_abstract >> "$work/lane.log" 2>&1 ||
    fail "the lane's abstract failed, see $work/lane.log"
lane_minutes=$(awk -v start="$start" -v now="$(date +%s)" 'BEGIN { printf "%.1f", (now - start) / 60 }')
judge lane "$BABRX_LANE_RESULTS" "$WORK_HOME/reports/asap7/lane_unit/base"
# routed slack less the global router's estimate, each corner and check
awk 'FNR == NR { if ($1 == "FLOW" && $4 ~ /slack_ns$/) estimate[$3 " " $4] = $5; next }
    $1 == "FLOW" && $2 == "lane" && ($3 " " $4) in estimate {
        printf "lane_grt_error_%s_%s = %.4f\n", $3, $4, $5 - estimate[$3 " " $4]
        found++
    }
    END { if (found != 4) exit 1 }' "$work/figures_grt.txt" "$work/figures.txt" ||
    fail "the lane's slack after global routing and after detailed routing do not pair"

# TOP WITH 16 LANES
# The die is sized from the hardened lane: two rows of eight lanes BABRX_LANE_GAP apart and
# BABRX_LANE_EDGE from the die's edges, with a strip of middle_um between the rows for regs, the
# clock trees and the register bus.
read -r lane_width lane_height < <(awk '$1 == "SIZE" && $3 == "BY" { print $2, $4 + 0; exit }' \
    "$BABRX_LANE_RESULTS/lane_unit.lef")
[ -n "${lane_height:-}" ] || fail "the lane's abstract gives no size"
export BABRX_LANE_WIDTH="$lane_width" BABRX_LANE_EDGE=3 BABRX_LANE_GAP=2
middle_um=14
read -r die_width die_height core_width core_height < <(awk -v w="$lane_width" -v h="$lane_height" \
    -v e="$BABRX_LANE_EDGE" -v g="$BABRX_LANE_GAP" -v m="$middle_um" 'BEGIN {
        width = 2 * e + 8 * w + 7 * g
        height = 2 * e + 2 * h + m
        printf "%.3f %.3f %.3f %.3f\n", width, height, width - 2, height - 2
    }')
export BABRX_DIE_AREA="0 0 $die_width $die_height"
export BABRX_CORE_AREA="2 2 $core_width $core_height"
echo "flow: top die $die_width x $die_height um for a lane of $lane_width x $lane_height um" >&2
# A lane that misses a row fails it for the top too, so the top is then not built and its own
# figures are left out, which fails their rows.
top_built=0
if awk '$1 == "FLOW" && (($4 ~ /slack_ns$/ && $5 < 0) || ($3 == "route" && $5 > 0)) { missed = 1 } END { exit missed ? 0 : 1 }' "$work/figures.txt"; then
    echo "flow: the lane misses a row, so the top is not built" >&2
else
    orfs DESIGN_CONFIG="$BABRX_FLOW_DIR/config.mk" > "$work/top.log" 2>&1 ||
        fail "the top's flow failed, see $work/top.log"
    judge top "$top_results" "$WORK_HOME/reports/asap7/babrx_logic/base"
    "$python" "$BABRX_FLOW_DIR/image.py" "$top_results/6_final.gds" "$work/routed_top.png" ||
        fail "the images of the routed top were not made"
    top_built=1
fi
flow_minutes=$(awk -v start="$start" -v now="$(date +%s)" 'BEGIN { printf "%.1f", (now - start) / 60 }')

# FIGURES
# Each row takes the worse of the lane and the top at both corners.
awk -v top_built="$top_built" -v lane_minutes="$lane_minutes" -v flow_minutes="$flow_minutes" '
function low(name, value) { if (!(name in figure) || value < figure[name]) figure[name] = value }
$1 == "FLOW" && $3 ~ /^(slow|fast)$/ {
    printf "%s_%s_%s = %s\n", $2, $3, $4, $5
    if ($4 ~ /^derate_/) low("derate_pct", $5)
    else low($4, $5)
    timed[$2]++
}
$1 == "FLOW" && $3 == "route" {
    printf "%s_route_violations = %d\n", $2, $5
    violations += $5
    routed[$2]++
}
END {
    if (timed["lane"] != 8 || routed["lane"] != 1 || (top_built && (timed["top"] != 10 || routed["top"] != 1))) {
        print "flow: figures are missing from the timing or routing reports" > "/dev/stderr"
        exit 1
    }
    printf "lane_flow_minutes = %s\n", lane_minutes
    printf "flow_minutes = %s\n", flow_minutes
    # Without the top, only the rows that the lane misses on its own are printed, each with the
    # figure of the lane, which the top can only make worse.
    if (!top_built) {
        if (figure["setup_slack_ns"] < 0) printf "setup_slack_ns = %.4f\n", figure["setup_slack_ns"]
        if (figure["hold_slack_ns"] < 0) printf "hold_slack_ns = %.4f\n", figure["hold_slack_ns"]
        if (violations > 0) printf "route_violations = %d\n", violations
        exit 0
    }
    printf "setup_slack_ns = %.4f\n", figure["setup_slack_ns"]
    printf "hold_slack_ns = %.4f\n", figure["hold_slack_ns"]
    printf "route_violations = %d\n", violations
    printf "derate_pct = %.3f\n", figure["derate_pct"]
    printf "lane_clock_margin_ns = %.4f\n", figure["lane_clock_margin_ns"]
}' "$work/figures.txt" || fail "figures are missing"

# CPU TIME BY STAGE
stage_cpu lane lane_unit
[ "$top_built" = 1 ] && stage_cpu top babrx_logic
exit 0
