front end, threshold DAC settling and reference kickback
.include front_end_header.sp
.include front_end_netlist.sp

* SUPPLIES
vladder vdd_ladder 0 {vdd}
vdac vdd 0 {vdd}

* LADDER AND FOUR DACS
Xladder vdd_ladder 0 vref_mid vref_hi vref_ladder
Xdac_a vref_hi step step step step step step step ref_a vdd 0 threshold_dac
Xdac_b vref_hi vdd 0 0 0 0 0 0 ref_b vdd 0 threshold_dac
Xdac_c vref_hi vdd 0 0 0 0 0 0 ref_c vdd 0 threshold_dac
Xdac_d vref_hi vdd 0 0 0 0 0 0 ref_d vdd 0 threshold_dac

* FULL-SCALE CODE STEPS
* Code 0 to 127 at 1 ns and back at 61 ns, then one slicer kickback of 0.5 fC at 115 ns.
vstep step 0 PWL(0 0 1n 0 1.02n {vdd} 61n {vdd} 61.02n 0)
Cslicer ref_a 0 1f
ikick 0 ref_a PWL(0 0 115n 0 115.005n 100u 115.01n 0)

.csparam supply = {vdd}

.control
tran 10p 121n 0 250p
meas tran high find v(ref_a) at=60n
meas tran low find v(ref_a) at=114n
meas tran top find v(vref_hi) at=60n
let tolerance = top/256
let level_up = high - tolerance
let level_down = low + tolerance
meas tran cross_up when v(ref_a)=$&level_up rise=last from=1n to=60n
meas tran cross_down when v(ref_a)=$&level_down fall=last from=61n to=114n
let settle_up = cross_up - 1n
let settle_down = cross_down - 61n
let dac_settle_ns = 1e9*settle_up
if settle_down > settle_up
  let dac_settle_ns = 1e9*settle_down
end
meas tran bump max v(ref_a) from=115n to=121n
let ref_bump_mv = 1000*(bump - low)
echo "dac_settle_ns = $&dac_settle_ns"
echo "ref_bump_mv = $&ref_bump_mv"
echo front_end_settle_complete
.endc
.end
