decision loop, latch setup array

.subckt clock_driver in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=6
Nn out in vss vss nmos_lvt l=20n nfin=6
.ends clock_driver

* Same gate area as the demux data input.
.subckt demux_input in vdd vss
Np sink in vdd vdd pmos_lvt l=20n nfin=1
Nn sink in vss vss nmos_lvt l=20n nfin=1
.ends demux_input

* Same gate area as the demux clock input.
.subckt demux_clock in vdd vss
Np sink in vdd vdd pmos_lvt l=20n nfin=1
Nn sink in vss vss nmos_lvt l=20n nfin=1
.ends demux_clock

* About the drive of the select's 4-fin output stacks.
.subckt select_output in out vdd vss
Np out in vdd vdd pmos_slvt l=20n nfin=2
Nn out in vss vss nmos_slvt l=20n nfin=2
.ends select_output

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

