front end, receiver input
.include front_end_header.sp
.include front_end_netlist.sp

* SUPPLY AND REFERENCE
vlane vdd 0 {vdd}
Xladder vdd 0 vref_mid vref_hi vref_ladder
vcal cal 0 0

* LINE AT THE DATA MID-LEVEL
vline line 0 dc 0.3 ac 1
Rline line pad 50
Xpad pad 0 pad
Xinput pad cal vref_mid in_raw vdd 0 rx_input
Xshelf in_raw in vdd 0 rx_shelf
Cw_in_raw in_raw 0 {0.15f*cap_scale*wire_scale}

* SLICER GATES AND KICKBACK
* Two slicers firing together put 1 fC on the slicer input in 10 ps.
Cslicers in 0 4f
ikick 0 in PWL(0 0 100p 0 105p 200u 110p 0)
itest 0 in_raw 0

* PAD-SIDE CAPACITANCE PROBE
* A second input on its own ladder, so that its decoupling does not load vref_mid above.
vprobe probe_pad 0 dc 0.15 ac 1
Xprobe_ladder vdd 0 probe_mid probe_hi vref_ladder
Xprobe probe_pad 0 probe_mid probe_raw vdd 0 rx_input
Xprobe_shelf probe_raw probe_in vdd 0 rx_shelf
Cprobe_slicers probe_in 0 4f

* Part of each test current leaves through the shelf, so its share is read back and taken off.
.save all @r.xshelf.rseries[i]
.csparam supply = {vdd}

.control
* series switch at the top, middle and bottom of the signal range
set worst = 0
foreach level 0.64 0.32 0.0
  alter vline dc = $level
  dc itest 0 20u 20u
  let shelf_share = @r.xshelf.rseries[i]
  let ron = ((v(in_raw)[1] - v(pad)[1]) - (v(in_raw)[0] - v(pad)[0]))/(20u - shelf_share[1] + shelf_share[0])
  if ron > $worst
    set worst = $&ron
  end
end
let rx_switch_ron_ohm = $worst
echo "rx_switch_ron_ohm = $&rx_switch_ron_ohm"
alter vline dc = 0.3

* loss of the series switch at 8 GHz
ac lin 1 8e9 8e9
let rx_switch_loss_db = 20*log10(mag(v(pad))/mag(v(in_raw)))
let rx_pad_cap_ff = 1e15*imag(-i(vprobe))/(2*pi*8e9)
echo "rx_switch_loss_db = $&rx_switch_loss_db"
echo "rx_pad_cap_ff = $&rx_pad_cap_ff"

* kickback in operation
tran 0.1p 300p
meas tran base_op find v(in) at=95p
meas tran peak_op max v(in) from=95p to=300p
meas tran tail_op find v(in) at=160p
let op_bump_mv = 1000*(peak_op - base_op)
let op_tail_mv = 1000*(tail_op - base_op)
echo "op_bump_mv = $&op_bump_mv"
echo "op_tail_mv = $&op_tail_mv"

* kickback in calibration
alter vcal dc = $&supply
dc itest 0 20u 20u
let shelf_share = @r.xshelf.rseries[i]
let cal_switch_ron_ohm = ((v(in_raw)[1] - v(vref_mid)[1]) - (v(in_raw)[0] - v(vref_mid)[0]))/(20u - shelf_share[1] + shelf_share[0])
echo "cal_switch_ron_ohm = $&cal_switch_ron_ohm"

* data on the line leaking through the open series switch to the slicer input
ac lin 1 8e9 8e9
let cal_isolation_db = 20*log10(mag(v(pad))/mag(v(in)))
echo "cal_isolation_db = $&cal_isolation_db"

tran 0.1p 300p
meas tran base_cal find v(in) at=95p
meas tran peak_cal max v(in) from=95p to=300p
meas tran tail_cal find v(in) at=160p
let cal_bump_mv = 1000*(peak_cal - base_cal)
let cal_tail_mv = 1000*(tail_cal - base_cal)
echo "cal_bump_mv = $&cal_bump_mv"
echo "cal_tail_mv = $&cal_tail_mv"
echo front_end_rx_complete
.endc
.end
