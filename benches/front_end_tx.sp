front end, transmitter
.include front_end_header.sp
.include front_end_netlist.sp

.subckt bench_inverter a y vdd vss
Np y a vdd vdd pmos_slvt l=20n nfin=8
Nn y a vss vss nmos_slvt l=20n nfin=6
.ends

* SUPPLIES
vtx vdd_tx 0 {vdd}
vstatic vdd_static 0 {vdd}
vclk vdd_clk 0 {vdd}

* CLOCK AND DATA SOURCES
* Sources are inverted by their buffers. Four warm-up periods send even = 1 and odd = 0 for the
* delay measurement, then d_even changes at clk falling edges and d_odd at clk rising edges.
Vck ck_src 0 PULSE({vdd} 0 100p 15p 15p 47.5p 125p)
Vckb ckb_src 0 PULSE(0 {vdd} 100p 15p 15p 47.5p 125p)
Xck ck_src clk vdd_clk 0 bench_inverter
Xckb ckb_src clkb vdd_clk 0 bench_inverter
Vde de_src 0 PWL(0 0 530p 0 545p {vdd} 655p {vdd} 670p 0 780p 0 795p 0 905p 0 920p {vdd} 1030p {vdd} 1045p 0 1155p 0 1170p 0 1280p 0 1295p {vdd} 1405p {vdd} 1420p {vdd})
Vdo do_src 0 PWL(0 {vdd} 592.5p {vdd} 607.5p 0 717.5p 0 732.5p {vdd} 842.5p {vdd} 857.5p {vdd} 967.5p {vdd} 982.5p {vdd} 1092.5p {vdd} 1107.5p 0 1217.5p 0 1232.5p {vdd} 1342.5p {vdd} 1357.5p 0 1467.5p 0 1482.5p 0)
Xde de_src d_even vdd_clk 0 bench_inverter
Xdo do_src d_odd vdd_clk 0 bench_inverter

* DATA TRANSMITTER INTO THE LINE
Xmux d_even d_odd clk clkb mux_out vdd_tx 0 tx_mux
Xdriver mux_out pad vdd_tx 0 tx_driver
Xpad pad 0 pad
Tline pad 0 far 0 z0=50 td=50p
Rfar far 0 50
Xpad_far far 0 pad

* STATIC DRIVERS FOR ON-RESISTANCE
Xhigh vdd_static pad_high vdd_static 0 tx_driver
Rload_high pad_high 0 50
Xlow 0 pad_low vdd_static 0 tx_driver
Rload_low pad_low low_return 50
vlow low_return 0 {vdd}

* Gear integration, because the trapezoidal rule aborts at ff_cold with this output stage
* beside the T line.
.options method=gear
.csparam supply = {vdd}

.control
op
let current_high = v(pad_high)/50
let current_low = (supply - v(pad_low))/50
let ron_high = (supply - v(xhigh.drive))/current_high
let ron_low = v(xlow.drive)/current_low
if ron_high > ron_low
  let tx_ron_ohm = ron_high
else
  let tx_ron_ohm = ron_low
end
let tx_ron_high_ohm = ron_high
let tx_ron_low_ohm = ron_low
let tx_output_high_mv = v(pad_high)*1000
echo "tx_ron_ohm = $&tx_ron_ohm"
echo "tx_ron_high_ohm = $&tx_ron_high_ohm"
echo "tx_ron_low_ohm = $&tx_ron_low_ohm"
echo "tx_output_high_mv = $&tx_output_high_mv"

tran 0.5p 1750p
* delays of the warm-up edges, even (clk) and odd (clkb) phases
let half = supply/2
meas tran delay_even trig v(clk) val=$&half td=320p rise=1 targ v(mux_out) val=$&half td=320p rise=1
meas tran delay_odd trig v(clkb) val=$&half td=320p rise=1 targ v(mux_out) val=$&half td=320p fall=1
meas tran delay_far trig v(clk) val=$&half td=320p rise=1 targ v(far) val=0.16 td=370p rise=1
let tx_mux_delay_ps = 1e12*delay_even
if delay_odd > delay_even
  let tx_mux_delay_ps = 1e12*delay_odd
end
let tx_far_delay_ps = 1e12*delay_far
echo "tx_mux_delay_ps = $&tx_mux_delay_ps"
echo "tx_far_delay_ps = $&tx_far_delay_ps"

* pattern check at the far end, mid-UI after the measured delay
compose bit_pattern values 0 1 1 0 1 0 0 0 1 1 1 0 0 1 0 1
let errors = 0
let bit = 0
while bit < 16
  let edge = 600p + 62.5p*bit
  let tsample = edge + delay_far + 31p
  let expect = bit_pattern[bit]
  meas tran sample find v(far) at=$&tsample
  if (sample > 0.16) ne expect
    let errors = errors + 1
  end
  let bit = bit + 1
end
let tx_pattern_errors = errors
meas tran tx_power avg i(vtx) from=600p to=1600p
let tx_energy_pj_per_bit = -supply*tx_power/16e9*1e12
echo "tx_pattern_errors = $&tx_pattern_errors"
echo "tx_energy_pj_per_bit = $&tx_energy_pj_per_bit"
echo front_end_tx_complete
.endc
.end
