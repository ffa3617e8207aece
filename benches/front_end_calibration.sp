front end, calibration path of the plan without local decoupling
.include front_end_header.sp
.include front_end_netlist.sp

* INPUT AND LADDER OF THE PLAN
* The switches of rx_input without its decoupling capacitor, fed from a 50 uA ladder with no
* decoupling, so vref_mid has about 2.4 kohm of source resistance at ff.
.subckt plan_input pad cal vref_mid in vdd vss
.param aj=1.24e-15 pj=92e-9
Rterm pad vss {50*res_scale}
Npc cal_b cal vdd vdd pmos_slvt l=20n nfin=4 nf=2
Nnc cal_b cal vss vss nmos_slvt l=20n nfin=3 nf=2
Nsig in cal_b pad vss nmos_slvt l=20n nfin=4 nf=60 adej={240*aj} asej={240*aj} pdej={240*pj} psej={240*pj}
Ncal in cal vref_mid vss nmos_slvt l=20n nfin=4 nf=40 adej={160*aj} asej={160*aj} pdej={160*pj} psej={160*pj}
Cw1 in vss {0.15f*cap_scale*wire_scale}
.ends
.subckt plan_ladder vdd vss vref_mid vref_hi
Rtop vdd vref_hi {9.88k*res_scale}
Rhi vref_hi vref_mid {3.705k*res_scale}
Rlow vref_mid vss {3.705k*res_scale}
.ends

* SUPPLY AND REFERENCE
vlane vdd 0 {vdd}
Xladder vdd 0 vref_mid vref_hi plan_ladder
vcal cal 0 0

* LINE AT THE DATA MID-LEVEL
vline line 0 0.3
Rline line pad 50
Xpad pad 0 pad
Xinput pad cal vref_mid in vdd 0 plan_input

* SLICER GATES AND KICKBACK
Cslicers in 0 4f
ikick 0 in PWL(0 0 100p 0 105p 200u 110p 0)

.csparam supply = {vdd}

.control
tran 0.1p 300p
meas tran base_op find v(in) at=95p
meas tran peak_op max v(in) from=95p to=300p
let plan_op_bump_mv = 1000*(peak_op - base_op)
echo "plan_op_bump_mv = $&plan_op_bump_mv"

alter vcal dc = supply
tran 0.1p 300p
meas tran base_cal find v(in) at=95p
meas tran peak_cal max v(in) from=95p to=300p
meas tran tail_cal find v(in) at=160p
let plan_cal_bump_mv = 1000*(peak_cal - base_cal)
let plan_cal_tail_mv = 1000*(tail_cal - base_cal)
echo "plan_cal_bump_mv = $&plan_cal_bump_mv"
echo "plan_cal_tail_mv = $&plan_cal_tail_mv"
echo front_end_calibration_complete
.endc
.end
