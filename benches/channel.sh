#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/cpu.sh"

: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${PDK_ROOT:?}"
root=$(cd "$(dirname "$0")/.." && pwd)
meas="$root/build/bin/babrx-meas"
if [ ! -x "$meas" ]; then
    echo "channel: $meas is missing, build it with make meas" >&2
    exit 1
fi
cd "$SIGNOFF_DIR"

ui=62.5e-12
launch=50e-12
swing=${SIGNOFF_VDD:-0.7}

printf 'set num_threads=1\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' "$PDK_ROOT" > .spiceinit

# FREQUENCY DECK
cat > channel_ac.sp <<EOF
* channel, S-parameters of the trace and transfer of the pulse path
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* victim driven, 50 ohm ports
Vins ins 0 dc 0 ac 1
Rins ins i1 50
Ri0 i0 0 50
Ri2 i2 0 50
Rio0 io0 0 50
Rio1 io1 0 50
Rio2 io2 0 50
Xins i0 i1 i2 io0 io1 io2 trace

* aggressor 0 driven
Vfx0 fx0 0 dc 0 ac 1
Rfx0 fx0 a0 50
Ra1 a1 0 50
Ra2 a2 0 50
Rao0 ao0 0 50
Rao1 ao1 0 50
Rao2 ao2 0 50
Xfx0 a0 a1 a2 ao0 ao1 ao2 trace

* aggressor 2 driven
Vfx2 fx2 0 dc 0 ac 1
Rfx2 fx2 b2 50
Rb0 b0 0 50
Rb1 b1 0 50
Rbo0 bo0 0 50
Rbo1 bo1 0 50
Rbo2 bo2 0 50
Xfx2 b0 b1 b2 bo0 bo1 bo2 trace

* DC resistance of the victim
Idc 0 d1 dc 1m
Vdc do1 0 dc 0
Rd0 d0 0 50
Rd2 d2 0 50
Rdo0 do0 0 50
Rdo2 do2 0 50
Xdc d0 d1 d2 do0 do1 do2 trace

* pulse path as in the transient deck
Vpath psrc 0 dc 0 ac 1
Rpath psrc pn1 {10+50*res_scale}
Xpadn1 pn1 0 pad
Xpado1 po1 0 pad
Rpo1 po1 0 {50*res_scale}
Rpn0 pn0 0 {50*res_scale}
Rpn2 pn2 0 {50*res_scale}
Rpo0 po0 0 {50*res_scale}
Rpo2 po2 0 {50*res_scale}
Xpath pn0 pn1 pn2 po0 po1 po2 trace

.control
set wr_singlescale
set wr_vecnames
op
let rdc_ohm = v(d1)/1e-3
echo "rdc_ohm = \$&rdc_ohm"
ac lin 4000 20meg 80g
let s21 = db(2*v(io1))
let fext0 = db(2*v(ao1))
let fext2 = db(2*v(bo1))
let gdelay = -deriv(cph(v(io1)))/(2*pi)
meas ac loss_4g find s21 at=4g
meas ac loss_8g find s21 at=8g
meas ac loss_16g find s21 at=16g
meas ac fext0_8g find fext0 at=8g
meas ac fext2_8g find fext2 at=8g
meas ac delay_8g find gdelay at=8g
meas ac delay_1g find gdelay at=1g
echo "loss_db = \$&loss_8g"
echo "loss_4g_db = \$&loss_4g"
echo "loss_16g_db = \$&loss_16g"
echo "fext0_db = \$&fext0_8g"
echo "fext2_db = \$&fext2_8g"
echo "delay_8g = \$&delay_8g"
echo "delay_1g = \$&delay_1g"
wrdata channel_path.txt v(po1) v(psrc)
wrdata channel_trace.txt s21 fext0 fext2
echo "channel_ac_end"
.endc
.end
EOF

# PULSE DECK
pulse="pulse(0 $swing $launch 15p 15p 47.5p 1)"
cat > channel_pulse.sp <<EOF
* channel, pulse and crosstalk responses through pads
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.subckt link src0 src1 src2 out0 out1 out2
* The series and termination resistors follow res_scale like those of tx_driver and rx_input.
Rs0 src0 n0 {50*res_scale}
Rs1 src1 n1 {10+50*res_scale}
Rs2 src2 n2 {50*res_scale}
Xpn0 n0 0 pad
Xpn1 n1 0 pad
Xpn2 n2 0 pad
Xline n0 n1 n2 out0 out1 out2 trace
Xpo0 out0 0 pad
Xpo1 out1 0 pad
Xpo2 out2 0 pad
Rt0 out0 0 {50*res_scale}
Rt1 out1 0 {50*res_scale}
Rt2 out2 0 {50*res_scale}
.ends

* VICTIM PULSE
Vvic vic 0 $pulse
Xvic 0 vic 0 v0 vfar v2 link

* DC LEVEL
Vlevel level 0 dc $swing
Xlevel 0 level 0 l0 lfar l2 link

* AGGRESSOR PULSES
Vagg0 agg0 0 $pulse
Xagg0 agg0 0 0 g0 xfar0 g2 link
Vagg2 agg2 0 $pulse
Xagg2 0 0 agg2 h0 xfar2 h2 link

.control
set wr_singlescale
set wr_vecnames
tran 0.25p 1.6n 0 0.25p
meas tran dc_level find v(lfar) at=1n
echo "dc_level = \$&dc_level"
wrdata channel_pulse.txt v(vfar) v(xfar0) v(xfar2) v(vic)
echo "channel_pulse_end"
.endc
.end
EOF

# RUN BOTH DECKS
ngspice -b channel_ac.sp > channel_ac.log 2>&1 &
ac_job=$!
ngspice -b channel_pulse.sp > channel_pulse.log 2>&1 &
pulse_job=$!
status=0
wait $ac_job || status=1
wait $pulse_job || status=1
for run in channel_ac channel_pulse; do
    if ! grep -q "^${run}_end" $run.log; then
        echo "channel: $run did not reach its end" >&2
        status=1
    fi
done
if [ $status -ne 0 ]; then
    exit 1
fi

figure() {
    local value
    value=$(awk -v name="$2" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$1")
    if ! [[ "$value" =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]]; then
        echo "channel: $2 missing or failed in $1" >&2
        exit 1
    fi
    echo "$value"
}

# FREQUENCY FIGURES
rdc=$(figure channel_ac.log rdc_ohm)
loss_8g=$(figure channel_ac.log loss_db)
loss_4g=$(figure channel_ac.log loss_4g_db)
loss_16g=$(figure channel_ac.log loss_16g_db)
fext0=$(figure channel_ac.log fext0_db)
fext2=$(figure channel_ac.log fext2_db)
delay_8g=$(figure channel_ac.log delay_8g)
delay_1g=$(figure channel_ac.log delay_1g)
dc_level=$(figure channel_pulse.log dc_level)

# CURSORS
"$meas" cursors channel_pulse.txt --column 'v(vfar)' --ui $ui --launch $launch \
    --baseline 0 --pre 2 --post 8 > cursors.txt
"$meas" cursors channel_pulse.txt --column 'v(xfar0)' --ui $ui --launch $launch \
    --baseline 0 --pre 2 --post 8 > fext0_cursors.txt
"$meas" cursors channel_pulse.txt --column 'v(xfar2)' --ui $ui --launch $launch \
    --baseline 0 --pre 2 --post 8 > fext2_cursors.txt
"$meas" s21-pulse channel_path.txt --column 'v(po1)' --reference 'v(psrc)' --scale 1 \
    --amplitude $swing --width $ui --rise 15p --launch $launch --step 0.25p --duration 20n \
    --tran channel_pulse.txt --tran-column 'v(vfar)' --baseline 0 --ui $ui \
    --window-pre 2 --window-post 8 > s21_pulse.txt 2> s21_pulse.log

h0=$(figure cursors.txt h0)
peak=$(figure cursors.txt peak_time)
hm1=$(figure cursors.txt hm1)
hm2=$(figure cursors.txt hm2)
h=()
for k in 1 2 3 4 5 6 7 8; do
    h[$k]=$(figure cursors.txt h$k)
done
fext0_peak=$(figure fext0_cursors.txt h0)
fext0_time=$(figure fext0_cursors.txt peak_time)
fext2_peak=$(figure fext2_cursors.txt h0)
pulse_error=$(figure s21_pulse.txt pulse_error_pct)

# WORST AGGRESSOR PHASE AND SLOPE
# An aggressor closes the eye by the sum of its pulse magnitudes at the victim's sampling
# instants. The sum is maximised over the aggressor's launch delay in 0.25 ps steps.
read -r fext0_worst fext2_worst fext_phase slope < <(awk -v peak="$peak" -v ui="$ui" '
    NR == 1 { for (i = 1; i <= NF; i++) column[tolower($i)] = i; next }
    {
        n++
        time[n] = $1
        victim[n] = $(column["v(vfar)"])
        agg0[n] = $(column["v(xfar0)"])
        agg2[n] = $(column["v(xfar2)"])
    }
    function at(wave, t,    lo, hi, mid, f) {
        if (t <= time[1] || t >= time[n]) return 0
        lo = 1; hi = n
        while (hi - lo > 1) { mid = int((lo + hi) / 2); if (time[mid] <= t) lo = mid; else hi = mid }
        f = (t - time[lo]) / (time[hi] - time[lo])
        if (wave == 0) return agg0[lo] + f * (agg0[hi] - agg0[lo])
        if (wave == 2) return agg2[lo] + f * (agg2[hi] - agg2[lo])
        return victim[lo] + f * (victim[hi] - victim[lo])
    }
    END {
        for (step = 0; step < 250; step++) {
            shift = step * ui / 250
            sum0 = 0; sum2 = 0
            for (k = -12; k <= 12; k++) {
                t = peak + shift + k * ui
                v0 = at(0, t); v2 = at(2, t)
                sum0 += (v0 < 0 ? -v0 : v0); sum2 += (v2 < 0 ? -v2 : v2)
            }
            if (sum0 > best0) { best0 = sum0; phase = shift }
            if (sum2 > best2) best2 = sum2
        }
        dt = 0.5e-12
        for (k = -2; k <= 8; k++) {
            if (k == 0) continue
            d = (at(1, peak + k * ui + dt) - at(1, peak + k * ui - dt)) / (2 * dt)
            total += (d < 0 ? -d : d)
        }
        printf "%.6g %.6g %.6g %.6g\n", best0, best2, phase, total
    }' channel_pulse.txt)
if [ -z "${slope:-}" ]; then
    echo "channel: crosstalk phase search failed" >&2
    exit 1
fi

# FIGURES
awk -v rdc="$rdc" -v l8="$loss_8g" -v l4="$loss_4g" -v l16="$loss_16g" \
    -v f0="$fext0" -v f2="$fext2" -v d8="$delay_8g" -v d1="$delay_1g" \
    -v dc="$dc_level" -v h0="$h0" -v peak="$peak" -v hm1="$hm1" -v hm2="$hm2" \
    -v hs="${h[1]} ${h[2]} ${h[3]} ${h[4]} ${h[5]} ${h[6]} ${h[7]} ${h[8]}" \
    -v x0="$fext0_peak" -v x2="$fext2_peak" -v xt="$fext0_time" \
    -v w0="$fext0_worst" -v w2="$fext2_worst" -v xphase="$fext_phase" -v slope="$slope" \
    -v err="$pulse_error" -v launch="$launch" -v ui="$ui" '
    function abs(x) { return x < 0 ? -x : x }
    BEGIN {
        split(hs, h, " ")
        printf "loss_db = %.3f\n", -l8
        printf "loss_4g_db = %.3f\n", -l4
        printf "loss_16g_db = %.3f\n", -l16
        printf "fext0_db = %.3f\n", f0
        printf "fext2_db = %.3f\n", f2
        # Once for each aggressor, so the row holds both ends of its window on each
        printf "fext_db = %.3f\n", f0
        printf "fext_db = %.3f\n", f2
        printf "rdc_ohm = %.3f\n", rdc
        printf "trace_delay_ps = %.2f\n", d8 * 1e12
        printf "trace_delay_1g_ps = %.2f\n", d1 * 1e12

        printf "dc_level_mv = %.2f\n", dc * 1e3
        printf "h0_mv = %.2f\n", h0 * 1e3
        printf "main_cursor = %.4f\n", h0 / dc
        printf "hm2_mv = %.2f\n", hm2 * 1e3
        printf "hm1_mv = %.2f\n", hm1 * 1e3
        for (k = 1; k <= 8; k++) printf "h%d_mv = %.2f\n", k, h[k] * 1e3
        printf "hm1_ratio = %.4f\n", hm1 / h0
        printf "h1_ratio = %.4f\n", h[1] / h0
        printf "h2_ratio = %.4f\n", h[2] / h0
        printf "peak_delay_ps = %.2f\n", (peak - launch) * 1e12
        printf "pulse_fft_error_pct = %.3f\n", err

        printf "fext_peak_mv = %.2f\n", (abs(x0) > abs(x2) ? x0 : x2) * 1e3
        printf "fext_peak_offset_ps = %.2f\n", (xt - peak) * 1e12
        printf "fext_worst_delay_ps = %.2f\n", (xphase > 0 ? ui - xphase : 0) * 1e12
        printf "fext_closure_mv = %.2f\n", (w0 + w2) * 1e3
        printf "pulse_slope_mv_per_ps = %.3f\n", slope * 1e-12 * 1e3
    }'
