front end, reference ladder and threshold DACs
.include front_end_header.sp
.include front_end_netlist.sp

* SUPPLIES
vladder vdd_ladder 0 {vdd}
vdac vdd 0 {vdd}

* LADDER AND FOUR DACS
* DAC a is observed. DACs b, c and d share one set of code sources.
Xladder vdd_ladder 0 vref_mid vref_hi vref_ladder
Xdac_a vref_hi a6 a5 a4 a3 a2 a1 a0 ref_a vdd 0 threshold_dac
Xdac_b vref_hi o6 o5 o4 o3 o2 o1 o0 ref_b vdd 0 threshold_dac
Xdac_c vref_hi o6 o5 o4 o3 o2 o1 o0 ref_c vdd 0 threshold_dac
Xdac_d vref_hi o6 o5 o4 o3 o2 o1 o0 ref_d vdd 0 threshold_dac

* CODE SOURCES
* Pulse trains count 0 to 127, one code every 250 ps.
.param hold=250p edge=20p
va0 a0 0 PULSE(0 {vdd} {hold} {edge} {edge} {hold-edge} {2*hold})
va1 a1 0 PULSE(0 {vdd} {2*hold} {edge} {edge} {2*hold-edge} {4*hold})
va2 a2 0 PULSE(0 {vdd} {4*hold} {edge} {edge} {4*hold-edge} {8*hold})
va3 a3 0 PULSE(0 {vdd} {8*hold} {edge} {edge} {8*hold-edge} {16*hold})
va4 a4 0 PULSE(0 {vdd} {16*hold} {edge} {edge} {16*hold-edge} {32*hold})
va5 a5 0 PULSE(0 {vdd} {32*hold} {edge} {edge} {32*hold-edge} {64*hold})
va6 a6 0 PULSE(0 {vdd} {64*hold} {edge} {edge} {64*hold-edge} {128*hold})
vo6 o6 0 {vdd}
vo5 o5 0 0
vo4 o4 0 0
vo3 o3 0 0
vo2 o2 0 0
vo1 o1 0 0
vo0 o0 0 0

* The default reltol leaves the code levels up to 25 uV off, about 1 % of a step.
.options reltol=1e-5
.csparam supply = {vdd}

.control
let level = vector(128)
let code = 0
let tsample = 0
let lowest = 1
let highest = 0
let ladder_current_ua = 0
let vref_mid_mv = 0
let vref_hi_mv = 0
let dac_current_ua = 0

* reference levels, all DACs at mid-scale
op
let ladder_current_ua = -1e6*i(vladder)
let vref_mid_mv = 1000*v(vref_mid)
let vref_hi_mv = 1000*v(vref_hi)
let dac_current_ua = -1e6*i(vdac)/4
echo "ladder_current_ua = $&ladder_current_ua"
echo "vref_mid_mv = $&vref_mid_mv"
echo "vref_hi_mv = $&vref_hi_mv"
echo "dac_current_ua = $&dac_current_ua"

* The output capacitors are made negligible for the code sweeps, which then settle in a
* few ps a code. Settling with the real capacitor is measured in front_end_settle.sp.
alter c.xdac_a.cref capacitance=1e-18
alter c.xdac_b.cref capacitance=1e-18
alter c.xdac_c.cref capacitance=1e-18
alter c.xdac_d.cref capacitance=1e-18

* code sweep of DAC a
tran 5p 32000p 0 60p
let code = 0
while code < 128
  let tsample = 250p*code + 245p
  meas tran sample find v(ref_a) at=$&tsample
  let level[code] = sample
  let code = code + 1
end
let step = level[1,127] - level[0,126]
let dac_step_min_mv = 1000*minimum(step)
let dac_step_max_mv = 1000*maximum(step)
let dac_code64_error_mv = 1000*level[64] - vref_mid_mv
let dac_span_below_mv = 1000*(level[64] - level[0])
let dac_span_above_mv = 1000*(level[127] - level[64])
echo "dac_step_min_mv = $&dac_step_min_mv"
echo "dac_step_max_mv = $&dac_step_max_mv"
echo "dac_code64_error_mv = $&dac_code64_error_mv"
echo "dac_span_below_mv = $&dac_span_below_mv"
echo "dac_span_above_mv = $&dac_span_above_mv"

* DAC a at full scale while b, c and d count together
foreach bit 0 1 2 3 4 5 6
  alter va$bit pulse = [ $&supply $&supply 0 1p 1p 1n 2n ]
end
let period = 250p
foreach bit 0 1 2 3 4 5 6
  let width = period - 20p
  let repeat = 2*period
  alter vo$bit pulse = [ 0 $&supply $&period 20p 20p $&width $&repeat ]
  let period = 2*period
end
tran 5p 32000p 0 60p
let code = 0
while code < 128
  let tsample = 250p*code + 245p
  meas tran sample find v(ref_a) at=$&tsample
  if sample < lowest
    let lowest = sample
  end
  if sample > highest
    let highest = sample
  end
  let code = code + 1
end
let dac_cross_shift_mv = 1000*(highest - lowest)
echo "dac_cross_shift_mv = $&dac_cross_shift_mv"
echo front_end_ref_complete
.endc
.end
