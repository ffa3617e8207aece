front end, four R-2R DACs of the plan switching between vss and vref_hi on one ladder
.include front_end_header.sp
.include front_end_netlist.sp

* LADDER OF THE PLAN
* 50 uA at ff, so vref_hi has about 3.4 kohm of source resistance there.
.subckt plan_ladder vdd vss vref_mid vref_hi
Rtop vdd vref_hi {9.88k*res_scale}
Rhi vref_hi vref_mid {3.705k*res_scale}
Rlow vref_mid vss {3.705k*res_scale}
Chi vref_hi vss {1p*cap_scale}
Cmid vref_mid vss {1p*cap_scale}
.ends

* R-2R OF THE PLAN
* Same resistors, decoupling and switch resistance as threshold_dac, but each leg is switched
* between vref_hi and vss, so the DAC draws a code-dependent current from vref_hi.
.subckt plan_bit code leg vref_hi vdd vss nfup=4 nfdown=4 nfup_fingers=1 nfdown_fingers=1
.param aj=1.24e-15 pj=92e-9
Np bar code vdd vdd pmos_rvt l=20n nfin=2
Nn bar code vss vss nmos_rvt l=20n nfin=2
Nup leg code vref_hi vss nmos_slvt l=20n nfin={nfup} nf={nfup_fingers}
Ndown leg bar vss vss nmos_slvt l=20n nfin={nfdown} nf={nfdown_fingers}
.ends
.subckt plan_dac vref_hi code6 code5 code4 code3 code2 code1 code0 ref vdd vss
Xb6 code6 leg6 vref_hi vdd vss plan_bit nfup=4 nfup_fingers=12 nfdown=4 nfdown_fingers=9
Xb5 code5 leg5 vref_hi vdd vss plan_bit nfup=4 nfup_fingers=6 nfdown=3 nfdown_fingers=6
Xb4 code4 leg4 vref_hi vdd vss plan_bit nfup=4 nfup_fingers=3 nfdown=3 nfdown_fingers=3
Xb3 code3 leg3 vref_hi vdd vss plan_bit
Xb2 code2 leg2 vref_hi vdd vss plan_bit
Xb1 code1 leg1 vref_hi vdd vss plan_bit
Xb0 code0 leg0 vref_hi vdd vss plan_bit
Rleg6 leg6 ref {100k*res_scale}
Rser5 ref tap5 {50k*res_scale}
Rleg5 leg5 tap5 {100k*res_scale}
Rser4 tap5 tap4 {50k*res_scale}
Rleg4 leg4 tap4 {100k*res_scale}
Rser3 tap4 tap3 {50k*res_scale}
Rleg3 leg3 tap3 {100k*res_scale}
Rser2 tap3 tap2 {50k*res_scale}
Rleg2 leg2 tap2 {100k*res_scale}
Rser1 tap2 tap1 {50k*res_scale}
Rleg1 leg1 tap1 {100k*res_scale}
Rser0 tap1 tap0 {50k*res_scale}
Rleg0 leg0 tap0 {100k*res_scale}
Rterm tap0 vss {100k*res_scale}
Cref ref vss {200f*cap_scale}
.ends

* SUPPLIES
vladder vdd_ladder 0 {vdd}
vdac vdd 0 {vdd}

* LADDER AND FOUR DACS
Xladder vdd_ladder 0 vref_mid vref_hi plan_ladder
Xdac_a vref_hi a6 a5 a4 a3 a2 a1 a0 ref_a vdd 0 plan_dac
Xdac_b vref_hi o6 o5 o4 o3 o2 o1 o0 ref_b vdd 0 plan_dac
Xdac_c vref_hi o6 o5 o4 o3 o2 o1 o0 ref_c vdd 0 plan_dac
Xdac_d vref_hi o6 o5 o4 o3 o2 o1 o0 ref_d vdd 0 plan_dac
va6 a6 0 0
va5 a5 0 0
va4 a4 0 0
va3 a3 0 0
va2 a2 0 0
va1 a1 0 0
va0 a0 0 0
vo6 o6 0 {vdd}
vo5 o5 0 0
vo4 o4 0 0
vo3 o3 0 0
vo2 o2 0 0
vo1 o1 0 0
vo0 o0 0 0

.options noopiter gminsteps=0 srcsteps=1
.csparam supply = {vdd}

.control
let level = vector(128)
let code = 0
let weight = 0
let value = 0
let lowest = 1
let highest = 0
let plan_step_min_code = 0

op
let plan_ladder_current_ua = -1e6*i(vladder)
let plan_vref_hi_mv = 1000*v(vref_hi)
let plan_vref_mid_mv = 1000*v(vref_mid)
echo "plan_ladder_current_ua = $&plan_ladder_current_ua"
echo "plan_vref_hi_mv = $&plan_vref_hi_mv"
echo "plan_vref_mid_mv = $&plan_vref_mid_mv"

* code sweep of DAC a, the others at mid-scale
let code = 0
while code < 128
  let weight = 64
  foreach bit 6 5 4 3 2 1 0
    let value = supply*(floor(code/weight) % 2)
    alter va$bit dc = $&value
    let weight = weight/2
  end
  op
  let level[code] = v(ref_a)
  destroy $curplot
  let code = code + 1
end
let step = level[1,127] - level[0,126]
let plan_step_min_mv = 1000*minimum(step)
let plan_step_max_mv = 1000*maximum(step)
let plan_code64_error_mv = 1000*level[64] - plan_vref_mid_mv
let plan_step_min_code = 0
let code = 1
while code < 127
  if step[code] < step[plan_step_min_code]
    let plan_step_min_code = code
  end
  let code = code + 1
end
let plan_step_min_code = plan_step_min_code + 1
echo "plan_step_min_mv = $&plan_step_min_mv"
echo "plan_step_max_mv = $&plan_step_max_mv"
echo "plan_step_min_code = $&plan_step_min_code"
echo "plan_code64_error_mv = $&plan_code64_error_mv"

* DAC a at full scale while b, c and d sweep together
foreach bit 6 5 4 3 2 1 0
  alter va$bit dc = $&supply
end
let code = 0
while code < 128
  let weight = 64
  foreach bit 6 5 4 3 2 1 0
    let value = supply*(floor(code/weight) % 2)
    alter vo$bit dc = $&value
    let weight = weight/2
  end
  op
  if v(ref_a) < lowest
    let lowest = v(ref_a)
  end
  if v(ref_a) > highest
    let highest = v(ref_a)
  end
  destroy $curplot
  let code = code + 1
end
let plan_cross_shift_mv = 1000*(highest - lowest)
echo "plan_cross_shift_mv = $&plan_cross_shift_mv"
echo front_end_dac_complete
.endc
.end
