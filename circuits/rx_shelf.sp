.subckt rx_shelf in out vdd vss

* SERIES ARM
Rseries in out {3.15k*res_scale} ; DC gain 0.75 with the shunt, zero at 0.70 GHz with Cbypass
Cbypass in out {72f*cap_scale} ; 24 times the slicer gates and wire on out, so the gain above 4 GHz is 0.96

* SHUNT ARM
* The shunt is split between vdd and vss in the ladder's ratio, so it returns to 3/14 of vdd
* through 9.43 kohm and needs no node of its own. At the calibration level it carries no current,
* and out equals vref_mid.
Rup out vdd {44k*res_scale} ; 11 units of 4 kohm, 12.5 uA at tt
Rdown out vss {12k*res_scale} ; 3 units of 4 kohm
.ends
