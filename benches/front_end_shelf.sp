front end, shelf between the receiver input and the slicers
.include front_end_header.sp
.include front_end_netlist.sp
.include front_end_slicer.sp

* SUPPLIES AND REFERENCES
vlane vdd 0 {vdd}
vshelf vdd_shelf 0 {vdd}
Xladder vdd 0 vref_mid vref_hi vref_ladder
Xdac vref_hi vdd 0 0 0 0 0 0 ref64 vdd 0 threshold_dac
vcal cal 0 0

* LINE, INPUT AND SHELF
vline line 0 dc 0.3 ac 1
Rline line pad {50*res_scale}
Xpad pad 0 pad
Xinput pad cal vref_mid in_raw vdd 0 rx_input
Xshelf in_raw in vdd_shelf 0 rx_shelf
Cw_in_raw in_raw 0 {0.15f*cap_scale*wire_scale}
Cw_in in 0 {0.15f*cap_scale*wire_scale}

* SLICER GATES
* One half evaluates while the other resets, so two slicers are held at each clock level. The
* evaluating pair has its reference at vss, so that the latch rests away from its balance point.
Xs_eh in vref_mid vdd 0 0 0 0 0 0 eh_p eh_n vdd 0 slicer
Xs_el in vref_mid vdd 0 0 0 0 0 0 el_p el_n vdd 0 slicer
Xs_oh in 0 0 0 0 0 0 0 0 oh_p oh_n vdd 0 slicer
Xs_ol in 0 0 0 0 0 0 0 0 ol_p ol_n vdd 0 slicer

.csparam supply = {vdd}

.control
let worst = 0
let error = 0
let level = 0
let shelf_dc_gain = 0
let pole_term = 0
let zero_term = 0

* transfer from the input switch to the slicer gates
ac lin 1 1e6 1e6
let shelf_dc_gain = mag(v(in)/v(in_raw))
echo "shelf_dc_gain = $&shelf_dc_gain"

* The zero follows from one point on a first-order shelf, H = k (1 + jf/fz) / (1 + jf/fp).
ac lin 1 1e9 1e9
let ratio = v(in)/v(in_raw)
let pole_term = real((real(ratio) - shelf_dc_gain)/imag(ratio))
let zero_term = real((imag(ratio) + pole_term*real(ratio))/shelf_dc_gain)
let shelf_zero_ghz = 1/zero_term
let shelf_pole_ghz = 1/pole_term
echo "shelf_zero_ghz = $&shelf_zero_ghz"
echo "shelf_pole_ghz = $&shelf_pole_ghz"

ac lin 1 8e9 8e9
let shelf_gain_8g = mag(v(in)/v(in_raw))
echo "shelf_gain_8g = $&shelf_gain_8g"

* Static current in calibration, with the pad at vref_mid
alter vcal dc = $&supply
let level = supply*3/7
alter vline dc = $&level
op
let shelf_current_ua = -1e6*i(vshelf)
echo "shelf_current_ua = $&shelf_current_ua"

* Slicer level in calibration, line low
* The line is held at 0 V through its 50 ohm, as in offset calibration, so the open signal switch
* leaks from in_raw into the pad and the T must hold in_raw at vref_mid. With the T's reference half
* open only the shelf's 12.6 kohm return holds it. The leak is large only at the hot corners, so an
* open T shows only there.
alter vline dc = 0
op
let cal_level_error_mv = 1000*(v(in) - v(vref_mid))
echo "cal_level_error_mv = $&cal_level_error_mv"

* The slicer level against the code-64 threshold, worst of the line held low and high. With the
* line low the open signal switch leaks from vref_mid into the pad.
foreach line_level 0 0.6
  alter vline dc = $line_level
  op
  let error = 1000*(v(in) - v(ref64))
  if abs(error) >= abs(worst)
    let worst = error
  end
end
let cal_code64_error_mv = worst
echo "cal_code64_error_mv = $&cal_code64_error_mv"
echo front_end_shelf_complete
.endc
.end
