#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/cpu.sh"

: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${PDK_ROOT:?}"
cd "$SIGNOFF_DIR"
printf 'set num_threads=1\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' "$PDK_ROOT" > .spiceinit

period=125
low=90               # low phase at the clk pin, so the reset phase is the 35 ps that reset_phase allows
# The lane model takes its aperture and clock to q at the lane's own phases, which bench model and
# bench lane give here as SLICER_LOW_PS from their clock runs. The rows keep the shortest reset phase.
if [ -n "${SLICER_LOW_PS:-}" ]; then
  [[ $SLICER_LOW_PS =~ ^[0-9]+(\.[0-9]+)?$ ]] && awk "BEGIN { exit !($SLICER_LOW_PS >= 75 && $SLICER_LOW_PS <= 90) }" ||
    { echo "slicer: SLICER_LOW_PS must be a low phase of 75 to 90 ps, not '$SLICER_LOW_PS'" >&2; exit 1; }
  low=$SLICER_LOW_PS
fi
evaluation=75        # shortest evaluation phase that eval_phase allows
overdrive=0.020
refs=(0.03 0.15 0.27)
wide_span=0.120
wide_iterations=7
narrow_span=0.015
narrow_iterations=6
source_edge=133e-12  # second falling edge of the clock source, at its 50 % point
source_low=76e-12    # low time of the clock source, corrected below

fail() {
    echo "slicer: $*" >&2
    exit 1
}

calc() {
    awk "BEGIN { printf \"%.6g\", ($1) }"
}

# trim code (sign and magnitude) as the six trim nets, MSB first
trim_nets() {
    local code=$1 magnitude nets bit
    magnitude=${code#-}
    nets=vss
    [ "$code" -gt 0 ] && nets=vdd
    for bit in 4 3 2 1 0; do
        if (( (magnitude >> bit) & 1 )); then nets="$nets vdd"; else nets="$nets vss"; fi
    done
    echo "$nets"
}

# A run that stops on "timestep too small" is repeated with Gear integration, because a decision
# held near metastability by the search can stall the trapezoidal rule. One at ff_cold stalled
# with Gear too and ran at a 1 ps step limit, so that is the last try.
run_deck() {
    local deck=$1 log=${1%.sp}.log status=0
    ngspice -b "$deck" > "$log" 2>&1 || status=$?
    if grep -q 'Timestep too small' "$log"; then
        echo "slicer: $deck stalled, repeated with Gear integration" >&2
        sed -i 's/^\.options cshunt=1e-17$/.options cshunt=1e-17 method=gear/' "$deck"
        status=0
        ngspice -b "$deck" > "$log" 2>&1 || status=$?
    fi
    if grep -q 'Timestep too small' "$log"; then
        echo "slicer: $deck stalled with Gear, repeated at a 1 ps step" >&2
        sed -i 's/^\.tran 2p \([0-9]*p\)$/.tran 1p \1 0 1p/' "$deck"
        status=0
        ngspice -b "$deck" > "$log" 2>&1 || status=$?
    fi
    [ "$status" -eq 0 ] || fail "ngspice failed on $deck"
    grep -q '^end_of_run' "$log" || fail "$deck did not reach its end"
    ! grep -q 'Timestep too small' "$log" || fail "$deck stopped early"
}

# value printed as "name = number" in a log, failing when absent
read_figure() {
    local log=$1 name=$2 value
    value=$(awk -v n="$name" '$1 == n && $2 == "=" { v = $3 } END { print v }' "$log")
    [ -n "$value" ] || fail "$name missing from $log"
    echo "$value"
}

# COMMON PARTS
# Every deck makes one decision and then the measured one, because the first decision after
# the DC state misses the residue that each reset leaves on xa and xb. The input moves from
# 110 to 125 ps, once the first decision has settled and at least 15 ps before the measured edge.

# Phi comes from a copy of the lane buffer of clock_spine (24 rvt fins) loaded as in the lane:
# this slicer, the rest of lane_clock_load's gates on that phase and 2 fF of wire. Unlike the
# lane, the buffer's input is a source behind one lvt inverter instead of the spine's branch,
# and the other slicer, the decision latch and the demux are plain gate capacitance, without
# the drain swings of a real slicer.
clock_driver() {
    local tag=$1
    cat <<EOF
Vck_$tag cks_$tag 0 pulse({vdd} 0 2p 12p 12p $source_low ${period}p)
Rck_$tag cks_$tag ck1_$tag {100*res_scale}
Nck1p_$tag ck2_$tag ck1_$tag vdd vdd pmos_lvt l=20n nfin=4 nf=2
Nck1n_$tag ck2_$tag ck1_$tag vss vss nmos_lvt l=20n nfin=3 nf=2 ; edge into the lane buffer near the spine branch's
Nlanep_$tag phi_$tag ck2_$tag vdd vdd pmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj}
Nlanen_$tag phi_$tag ck2_$tag vss vss nmos_rvt l=20n nfin=24 adej={24*aj} asej={24*aj} pdej={24*pj} psej={24*pj} ; as Nlane_even0 of clock_spine
Nrestn_$tag vss phi_$tag vss vss nmos_slvt l=20n nfin=33 adej={33*aj} asej={33*aj} pdej={33*pj} psej={33*pj}
Nrestp_$tag vdd phi_$tag vdd vdd pmos_slvt l=20n nfin=37 adej={37*aj} asej={37*aj} pdej={37*pj} psej={37*pj} ; lane_clock_load less this slicer's 28 and 32 fins
Cw_ck2_$tag ck2_$tag vss {0.15f*cap_scale*wire_scale}
Cw_phi_$tag phi_$tag vss {2f*cap_scale*wire_scale}
EOF
}

# reference as the threshold DAC presents it, source resistance and decoupling at the gate
reference() {
    local tag=$1 level=$2
    cat <<EOF
Vref_$tag refs_$tag 0 $level
Rref_$tag refs_$tag ref_$tag {2.4k*res_scale}
Cref_$tag ref_$tag vss {200f*cap_scale}
EOF
}

# SR latch with q loaded like the data input of dfe_select (a 2-fin inverter) plus wire
latch_load() {
    local tag=$1
    cat <<EOF
Xsr_$tag outp_$tag outn_$tag q_$tag qb_$tag vdd vss sr_latch
Cw_outp_$tag outp_$tag vss {0.15f*cap_scale*wire_scale}
Cw_outn_$tag outn_$tag vss {0.15f*cap_scale*wire_scale}
Cw_q_$tag q_$tag vss {0.15f*cap_scale*wire_scale}
Nloadp_$tag load_$tag q_$tag vdd vdd pmos_lvt l=20n nfin=2 nf=1
Nloadn_$tag load_$tag q_$tag vss vss nmos_lvt l=20n nfin=2 nf=1
EOF
}

# Latch state before the first decision, equal to that decision. Every node of the SR latch and
# both slicer outputs are held at their reset values through the operating point, so the search
# starts from the state that the clock's reset phase gives.
previous() {
    local tag=$1 decision=$2 q=0 qb='{vdd}'
    if [ "$decision" = high ]; then q='{vdd}'; qb=0; fi
    echo ".ic v(q_$tag)=$q v(qb_$tag)=$qb v(xsr_$tag.set_b)={vdd} v(xsr_$tag.reset_b)={vdd} v(outp_$tag)=0 v(outn_$tag)=0"
}

# rshunt puts 1 Gohm from every node to ground, 0.7 nA at most against the microamps that
# switch here. Without it the operating point failed at ss_cold (singular matrix, then gmin and
# source stepping failed, and the transient start too), because the models' internal nodes leave
# the matrix singular at the first step.
deck_head() {
    cat <<EOF
$1
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhalf half 0 {vdd/2}
.param aj=1.24e-15 pj=92e-9
.options rshunt=1e9
.options cshunt=1e-17
EOF
}

# CLOCK CALIBRATION
# The driver's duty moves with the corner and the load on phi, so the source's low time is set,
# by secant steps on a short deck, to give the typical rising case exactly the 90 ps low phase
# at the clk pin, which leaves the shortest reset phase that the clock path may give.
calibration_deck() {
    deck_head "* slicer clock low phase at the clk pin"
    clock_driver cal
    reference cal 0.15
    echo "Vin_cal ins_cal 0 pwl(0 $(calc "0.15 - $overdrive") 110p $(calc "0.15 - $overdrive") 125p $(calc "0.15 + $overdrive"))"
    echo "Rin_cal ins_cal in_cal {50*res_scale}"
    echo "Xslicer_cal in_cal ref_cal phi_cal $(trim_nets 0) outp_cal outn_cal vdd vss slicer"
    latch_load cal
    previous cal low
    echo ".tran 2p 275p"
    echo ".control"
    echo "run"
    echo "meas tran fall_cal when v(phi_cal)=v(half) fall=2"
    echo "meas tran rise_cal when v(phi_cal)=v(half) rise=2"
    echo "let phase_cal = (rise_cal - fall_cal) * 1e12"
    echo "echo phase_cal = \$&phase_cal"
    echo "echo end_of_run"
    echo ".endc"
    echo ".end"
}

slope=1
for ((step = 0; step < 4; step++)); do
    calibration_deck > "slicer_clock_$step.sp"
    run_deck "slicer_clock_$step.sp"
    phase=$(read_figure "slicer_clock_$step.log" phase_cal)
    awk "BEGIN { d = $phase - $low; exit !(d <= 0.05 && d >= -0.05) }" && break
    if ((step > 0)); then
        slope=$(calc "($phase - $last_phase) / (($source_low - $last_low) * 1e12)")
        awk "BEGIN { exit !($slope > 0.5 && $slope < 2) }" || fail "low phase at the clk pin moves $slope ps a ps of source low time"
    fi
    last_phase=$phase
    last_low=$source_low
    source_low=$(calc "$source_low + ($low - $phase) / $slope * 1e-12")
done
awk "BEGIN { d = $phase - $low; exit !(d <= 0.05 && d >= -0.05) }" || fail "low phase at the clk pin is $phase ps after the calibration, not $low ps"

# OFFSET AND APERTURE SEARCH
# All cases are bisected together, each on its own slicer, and a case leaves the deck when
# its iterations are spent. An aperture case steps the input by 80 mV across the trip point
# and bisects the time of the step. The decision turns when three quarters (early) or one
# quarter (late) of the sampling weight lies after the step, so the two times bound the
# middle half of the aperture.
case_kinds=(offset offset offset offset early late)
case_refs=(0.15 0.15 0.15 0.15 0.15 0.15)
case_codes=(0 0 1 -1 0 0)
case_before=(low high low low low low)
lows=("-$narrow_span" "-$narrow_span" "-$narrow_span" "-$narrow_span" 5e-12 5e-12)
highs=("$narrow_span" "$narrow_span" "$narrow_span" "$narrow_span" 35e-12 35e-12)
case_iterations=("$narrow_iterations" "$narrow_iterations" "$narrow_iterations" "$narrow_iterations"
    "$narrow_iterations" "$narrow_iterations")
for level in "${refs[@]}"; do
    case_kinds+=(offset offset)
    case_refs+=("$level" "$level")
    case_codes+=(31 -31)
    case_before+=(high low)
    lows+=("-$wide_span" 0)
    highs+=(0 "$wide_span")
    case_iterations+=("$wide_iterations" "$wide_iterations")
done

# TRIM SWEEP
# With SLICER_TRIM_SWEEP set, every trim code at ref 0.15 V replaces the cases above and the
# bench stops after the search. This is not run at signoff.
if [ -n "${SLICER_TRIM_SWEEP:-}" ]; then
    wide_iterations=9
    case_kinds=()
    case_refs=()
    case_codes=()
    case_before=()
    lows=()
    highs=()
    case_iterations=()
    for ((code = -31; code <= 31; code++)); do
        case_kinds+=(offset)
        case_refs+=(0.15)
        case_codes+=("$code")
        case_before+=(low)
        if ((code > 0)); then
            lows+=("-$wide_span")
            highs+=(0.005)
        elif ((code < 0)); then
            lows+=(-0.005)
            highs+=("$wide_span")
        else
            lows+=("-$narrow_span")
            highs+=("$narrow_span")
        fi
        case_iterations+=("$wide_iterations")
    done
fi
cases=${#case_codes[@]}
first_lows=("${lows[@]}")
first_highs=("${highs[@]}")

for ((iteration = 0; iteration < narrow_iterations || iteration < wide_iterations; iteration++)); do
    deck=slicer_offset_$iteration.sp
    active=()
    for ((i = 0; i < cases; i++)); do
        if [ "$iteration" -lt "${case_iterations[i]}" ]; then active+=("$i"); fi
    done
    {
        deck_head "* slicer input offset search, iteration $iteration"
        for i in "${active[@]}"; do
            middle=$(calc "(${lows[i]} + ${highs[i]}) / 2")
            level=${case_refs[i]}
            case ${case_kinds[i]} in
                offset)
                    if [ "${case_before[i]}" = high ]; then
                        start=$(calc "$level + ${highs[i]} + 0.03")
                    else
                        start=$(calc "$level + ${lows[i]} - 0.03")
                    fi
                    input="0 $start 110p $start 125p $(calc "$level + $middle")"
                    ;;
                early | late)
                    if [ "${case_kinds[i]}" = early ]; then near=-0.06; far=0.02; else near=-0.02; far=0.06; fi
                    step=$(calc "$source_edge + $middle")
                    input="0 $(calc "$level - 0.06") 110p $(calc "$level - 0.06") 125p $(calc "$level + $near")"
                    input="$input $(calc "$step - 1e-12") $(calc "$level + $near") $(calc "$step + 1e-12") $(calc "$level + $far")"
                    ;;
            esac
            clock_driver "$i"
            reference "$i" "$level"
            echo "Vin_$i ins_$i 0 pwl($input)"
            echo "Rin_$i ins_$i in_$i {50*res_scale}"
            echo "Xslicer_$i in_$i ref_$i phi_$i $(trim_nets "${case_codes[i]}") outp_$i outn_$i vdd vss slicer"
            latch_load "$i"
            previous "$i" "${case_before[i]}"
        done
        echo ".tran 2p 205p"
        echo ".control"
        echo "run"
        for i in "${active[@]}"; do
            echo "meas tran strobe_$i when v(phi_$i)=v(half) fall=2"
            echo "let strobe_$i = strobe_$i + 40e-12"
            echo "meas tran p$i find v(outp_$i) at=\$&strobe_$i"
            echo "meas tran n$i find v(outn_$i) at=\$&strobe_$i"
            echo "let decision_$i = p$i - n$i"
            echo "echo decision_$i = \$&decision_$i"
            echo "echo strobe_$i = \$&strobe_$i"
        done
        echo "echo end_of_run"
        echo ".endc"
        echo ".end"
    } > "$deck"
    run_deck "$deck"
    for i in "${active[@]}"; do
        decision=$(read_figure "${deck%.sp}.log" "decision_$i")
        middle=$(calc "(${lows[i]} + ${highs[i]}) / 2")
        if [ "${case_kinds[i]}" = offset ] && awk "BEGIN { exit !($decision > 0) }"; then
            highs[i]=$middle
        elif [ "${case_kinds[i]}" != offset ] && awk "BEGIN { exit !($decision < 0) }"; then
            highs[i]=$middle
        else
            lows[i]=$middle
        fi
        if [ "${case_kinds[i]}" != offset ]; then
            pin_delay=$(calc "$(read_figure "${deck%.sp}.log" "strobe_$i") - 40e-12 - $source_edge")
        fi
    done
done

offsets=()
for ((i = 0; i < cases; i++)); do
    offset=$(calc "(${lows[i]} + ${highs[i]}) / 2")
    awk "BEGIN { exit !(${lows[i]} > ${first_lows[i]} && ${highs[i]} < ${first_highs[i]}) }" \
        || fail "case $i: offset at the edge of its search span"
    offsets+=("$offset")
done

# TRIM SWEEP RESULTS
if [ -n "${SLICER_TRIM_SWEEP:-}" ]; then
    monotonic=1
    largest=0
    smallest=1000
    for ((i = 0; i < cases; i++)); do
        echo "trim_offset_${case_codes[i]/-/minus}_mv = $(calc "${offsets[i]} * 1000")"
        if ((i > 0)); then
            step=$(calc "(${offsets[i - 1]} - ${offsets[i]}) * 1000")
            awk "BEGIN { exit !($step > 0) }" || monotonic=0
            largest=$(calc "$step > $largest ? $step : $largest")
            smallest=$(calc "$step < $smallest ? $step : $smallest")
        fi
    done
    echo "trim_monotonic = $monotonic"
    echo "trim_step_max_mv = $largest"
    echo "trim_step_min_mv = $smallest"
    exit 0
fi

# offset of a full-scale code at a ref level
full_offset() {
    local level=$1 code=$2 i
    for ((i = 0; i < cases; i++)); do
        if [ "${case_refs[i]}" = "$level" ] && [ "${case_codes[i]}" = "$code" ]; then
            echo "${offsets[i]}"
            return
        fi
    done
    fail "no case for ref $level code $code"
}

# DELAY AND KICKBACK
# The full-scale code loads the side that must win, and the input sits 20 mV beyond the
# trip point of that code, as in a slicer whose own offset the code cancels.
delay_tags=()
deck=slicer_delay.sp
{
    deck_head "* slicer clock to q with the previous decision opposite"
    for level in "${refs[@]}" typ; do
        for direction in rise fall; do
            tag=${direction}_${level/./}
            if [ "$level" = typ ]; then
                ref_level=0.15
                code=0
                trip=0
            else
                ref_level=$level
                if [ "$direction" = rise ]; then code=-31; else code=31; fi
                trip=$(full_offset "$level" "$code")
            fi
            if [ "$direction" = rise ]; then sign=1; before=low; else sign=-1; before=high; fi
            start=$(calc "$ref_level + $trip - $sign * $overdrive")
            end=$(calc "$ref_level + $trip + $sign * $overdrive")
            delay_tags+=("$tag")
            clock_driver "$tag"
            reference "$tag" "$ref_level"
            echo "Vin_$tag ins_$tag 0 pwl(0 $start 110p $start 125p $end)"
            echo "Rin_$tag ins_$tag in_$tag {50*res_scale}"
            echo "Xslicer_$tag in_$tag ref_$tag phi_$tag $(trim_nets "$code") outp_$tag outn_$tag vdd vss slicer"
            latch_load "$tag"
            previous "$tag" "$before"
        done
    done

    # kickback onto a 50 ohm input and a 2.4 kohm reference without decoupling
    clock_driver kick
    echo "Vref_kick refs_kick 0 0.15"
    echo "Rref_kick refs_kick ref_kick {2.4k*res_scale}"
    echo "Cw_ref_kick ref_kick vss {0.15f*cap_scale*wire_scale}"
    echo "Vin_kick ins_kick 0 $(calc "0.15 + $overdrive")"
    echo "Rin_kick ins_kick in_kick {50*res_scale}"
    echo "Xslicer_kick in_kick ref_kick phi_kick $(trim_nets 0) outp_kick outn_kick vdd vss slicer"
    latch_load kick
    previous kick low

    echo ".tran 2p 320p"
    echo ".control"
    echo "run"
    for tag in "${delay_tags[@]}"; do
        echo "meas tran clock_$tag when v(phi_$tag)=v(half) fall=2"
        echo "meas tran decided_$tag when v(q_$tag)=v(half) cross=1 td=120p"
        echo "let delay_$tag = (decided_$tag - clock_$tag) * 1e12"
        echo "echo delay_$tag = \$&delay_$tag"
        echo "meas tran low_$tag when v(phi_$tag)=v(half) rise=2"
        echo "let phase_$tag = (low_$tag - clock_$tag) * 1e12"
        echo "echo phase_$tag = \$&phase_$tag"
        echo "meas tran next_$tag when v(phi_$tag)=v(half) fall=3"
        echo "let reset_$tag = (next_$tag - low_$tag) * 1e12"
        echo "echo reset_$tag = \$&reset_$tag"
        echo "meas tran held_$tag find v(q_$tag) at=\$&next_$tag"
        echo "echo held_$tag = \$&held_$tag"
    done
    echo "meas tran half_level find v(half) at=1e-12"
    echo "echo half_level = \$&half_level"
    echo "meas tran kick_start when v(phi_kick)=v(half) fall=2"
    echo "meas tran kick_end when v(phi_kick)=v(half) rise=2"
    echo "meas tran kick_in integ i(Vin_kick) from=\$&kick_start to=\$&kick_end"
    echo "meas tran kick_ref integ i(Vref_kick) from=\$&kick_start to=\$&kick_end"
    echo "let kick_in = kick_in * 1e15"
    echo "let kick_ref = kick_ref * 1e15"
    echo "echo kick_in = \$&kick_in"
    echo "echo kick_ref = \$&kick_ref"
    echo "echo end_of_run"
    echo ".endc"
    echo ".end"
} > "$deck"
run_deck "$deck"
log=slicer_delay.log

# RESULTS
half=$(read_figure "$log" half_level)
worst=0
typical=0
shortest=$period
longest_reset=0
for tag in "${delay_tags[@]}"; do
    delay=$(read_figure "$log" "delay_$tag")
    phase=$(read_figure "$log" "phase_$tag")
    reset=$(read_figure "$log" "reset_$tag")
    awk "BEGIN { exit !($delay > 0 && $delay < $evaluation) }" || fail "$tag: q did not follow within $evaluation ps"
    awk "BEGIN { exit !($reset <= $period - $low + 0.5) }" || fail "$tag: reset phase of $reset ps is longer than $(calc "$period - $low") ps"
    held=$(read_figure "$log" "held_$tag")
    if [[ $tag == rise_* ]]; then
        awk "BEGIN { exit !($held > 1.6 * $half) }" || fail "$tag: q lost its decision in the reset phase"
    else
        awk "BEGIN { exit !($held < 0.4 * $half) }" || fail "$tag: q lost its decision in the reset phase"
    fi
    echo "clk_to_q_${tag}_ps = $delay"
    shortest=$(calc "$phase < $shortest ? $phase : $shortest")
    longest_reset=$(calc "$reset > $longest_reset ? $reset : $longest_reset")
    if [[ $tag == *_typ ]]; then
        typical=$(calc "$delay > $typical ? $delay : $typical")
    else
        worst=$(calc "$delay > $worst ? $delay : $worst")
    fi
done
echo "phi_low_ps = $shortest"
echo "phi_high_ps = $longest_reset"
echo "source_low_ps = $(calc "$source_low * 1e12")"

sampling=$(calc "((${offsets[4]} + ${offsets[5]}) / 2 - $pin_delay) * 1e12")
aperture=$(calc "(${offsets[5]} - ${offsets[4]}) * 1e12")
zero=$(calc "(${offsets[0]} + ${offsets[1]}) / 2")
hysteresis=$(calc "(${offsets[0]} - ${offsets[1]}) * 1000")
step=$(calc "(${offsets[3]} - ${offsets[2]}) / 2 * 1000")
range=1000
for level in "${refs[@]}"; do
    up=$(calc "($(full_offset "$level" -31) - $zero) * 1000")
    down=$(calc "($zero - $(full_offset "$level" 31)) * 1000")
    echo "trim_range_pos_${level/./}_mv = $up"
    echo "trim_range_neg_${level/./}_mv = $down"
    range=$(calc "$up < $range ? $up : $range")
    range=$(calc "$down < $range ? $down : $range")
done

kick_in=$(read_figure "$log" kick_in)
kick_ref=$(read_figure "$log" kick_ref)
kick=$(calc "${kick_in#-} > ${kick_ref#-} ? ${kick_in#-} : ${kick_ref#-}")

echo "offset_code0_mv = $(calc "$zero * 1000")"
echo "hysteresis_mv = $hysteresis"
echo "sampling_delay_ps = $sampling"
echo "aperture_ps = $aperture"
echo "trim_step_mv = $step"
echo "trim_range_mv = $range"
echo "kickback_in_fc = $kick_in"
echo "kickback_ref_fc = $kick_ref"
echo "kickback_fc = $kick"
echo "clk_to_q_typ_ps = $typical"
echo "clk_to_q_ps = $worst"
