clock path delay line codes
.include clock_path_header.sp
.include clock_path_cells.sp

* SUPPLY AND INPUT CLOCKS
Vdd vdd 0 {vdd}
Vclk src 0 pulse(0 {vdd} 0 10p 10p 52.5p 125p)
Vclkb srcb 0 pulse({vdd} 0 0 10p 10p 52.5p 125p)
Ndrv1_p clk_pre src vdd vdd pmos_rvt l=20n nfin=4
Ndrv1_n clk_pre src 0 0 nmos_rvt l=20n nfin=4
Ndrv2_p clk clk_pre vdd vdd pmos_rvt l=20n nfin=4 nf=2
Ndrv2_n clk clk_pre 0 0 nmos_rvt l=20n nfin=4 nf=2
Ndrv3_p clkb_pre srcb vdd vdd pmos_rvt l=20n nfin=4
Ndrv3_n clkb_pre srcb 0 0 nmos_rvt l=20n nfin=4
Ndrv4_p clkb clkb_pre vdd vdd pmos_rvt l=20n nfin=4 nf=2
Ndrv4_n clkb clkb_pre 0 0 nmos_rvt l=20n nfin=4 nf=2

* CODE SEQUENCE
* Output edges are counted from the start, which holds because every input edge comes out of the line.
* One code and skew pair every 750 ps. Each change lands 40 ps before a rising edge of clk, and the measured edges are the next rising edges of clk and clkb, a period later.
* The first edge after a change trails an edge that crossed the line while its caps switched. At ss_hot with doubled wire load it came out 2.6 ps late.
* The slot outlasts the longest insertion, so every measured edge sees one code along the whole line.
Vcode6 code6 0 pwl(0 0 4460p 0 4480p {vdd})
Vcode5 code5 0 pwl(0 0 2960p 0 2980p {vdd} 4460p {vdd} 4480p 0 5210p 0 5230p {vdd})
Vcode4 code4 0 pwl(0 0 1460p 0 1480p {vdd} 2960p {vdd} 2980p 0 3710p 0 3730p {vdd} 4460p {vdd} 4480p 0 5210p 0 5230p {vdd})
Vcode3 code3 0 pwl(0 0 710p 0 730p {vdd} 1460p {vdd} 1480p 0 2210p 0 2230p {vdd} 2960p {vdd} 2980p 0 3710p 0 3730p {vdd} 4460p {vdd} 4480p 0 5210p 0 5230p {vdd})
Vcode2 code2 0 pwl(0 0 710p 0 730p {vdd} 1460p {vdd} 1480p 0 2210p 0 2230p {vdd} 2960p {vdd} 2980p 0 3710p 0 3730p {vdd} 4460p {vdd} 4480p 0 5210p 0 5230p {vdd})
Vcode1 code1 0 pwl(0 0 710p 0 730p {vdd} 1460p {vdd} 1480p 0 2210p 0 2230p {vdd} 2960p {vdd} 2980p 0 3710p 0 3730p {vdd} 4460p {vdd} 4480p 0 5210p 0 5230p {vdd})
Vcode0 code0 0 pwl(0 0 710p 0 730p {vdd} 1460p {vdd} 1480p 0 2210p 0 2230p {vdd} 2960p {vdd} 2980p 0 3710p 0 3730p {vdd} 4460p {vdd} 4480p 0 5210p 0 5230p {vdd})
Vskew3 skew3 0 pwl(0 {vdd} 710p {vdd} 730p 0 1460p 0 1480p {vdd} 2210p {vdd} 2230p 0 2960p 0 2980p {vdd})
Vskew2 skew2 0 pwl(0 0 1460p 0 1480p {vdd} 2960p {vdd} 2980p 0)
Vskew1 skew1 0 pwl(0 0 1460p 0 1480p {vdd} 2960p {vdd} 2980p 0)
Vskew0 skew0 0 pwl(0 0 1460p 0 1480p {vdd} 3710p {vdd} 3730p 0)

* DELAY LINE
Xline clk clkb code6 code5 code4 code3 code2 code1 code0 skew3 skew2 skew1 skew0 clk_out clkb_out vdd 0 delay_line

* SPINE INPUT LOAD
* About the gate area of the spine's input gates.
Nload_clk_out_p load_clk_out clk_out vdd vdd pmos_rvt l=20n nfin=9 nf=2
Nload_clk_out_n load_clk_out clk_out 0 0 nmos_rvt l=20n nfin=9 nf=2
Nload_clkb_out_p load_clkb_out clkb_out vdd vdd pmos_rvt l=20n nfin=9 nf=2
Nload_clkb_out_n load_clkb_out clkb_out 0 0 nmos_rvt l=20n nfin=9 nf=2

* Off MOS capacitors leave internal device nodes without a DC path, so every node gets 1 G to ground for the operating point.
.option rshunt=1e9
* A 2 ps step limit keeps the deck near 30 CPU seconds. Against a 1 ps limit it moves each delay by about 0.5 ps and each step by 0.05 ps or less. At 4 ps the run stops on a too-small time step at ff_hot.
.tran 1p 6000p 0 2p

.control
run
let half = v(vdd)[0] / 2
meas tran in_clk0 when v(clk)=$&half rise=3
meas tran out_clk0 when v(clk_out)=$&half rise=3
meas tran in_clkb0 when v(clkb)=$&half rise=3
meas tran out_clkb0 when v(clkb_out)=$&half rise=3
let delay_clk0 = (out_clk0 - in_clk0) * 1e12
let delay_clkb0 = (out_clkb0 - in_clkb0) * 1e12
echo "POINT 0 8 $&delay_clk0 $&delay_clkb0"
meas tran in_clk1 when v(clk)=$&half rise=8
meas tran out_clk1 when v(clk_out)=$&half rise=8
meas tran in_clkb1 when v(clkb)=$&half rise=8
meas tran out_clkb1 when v(clkb_out)=$&half rise=8
let delay_clk1 = (out_clk1 - in_clk1) * 1e12
let delay_clkb1 = (out_clkb1 - in_clkb1) * 1e12
echo "POINT 15 0 $&delay_clk1 $&delay_clkb1"
meas tran in_clk2 when v(clk)=$&half rise=14
meas tran out_clk2 when v(clk_out)=$&half rise=14
meas tran in_clkb2 when v(clkb)=$&half rise=14
meas tran out_clkb2 when v(clkb_out)=$&half rise=14
let delay_clk2 = (out_clk2 - in_clk2) * 1e12
let delay_clkb2 = (out_clkb2 - in_clkb2) * 1e12
echo "POINT 16 15 $&delay_clk2 $&delay_clkb2"
meas tran in_clk3 when v(clk)=$&half rise=20
meas tran out_clk3 when v(clk_out)=$&half rise=20
meas tran in_clkb3 when v(clkb)=$&half rise=20
meas tran out_clkb3 when v(clkb_out)=$&half rise=20
let delay_clk3 = (out_clk3 - in_clk3) * 1e12
let delay_clkb3 = (out_clkb3 - in_clkb3) * 1e12
echo "POINT 31 7 $&delay_clk3 $&delay_clkb3"
meas tran in_clk4 when v(clk)=$&half rise=26
meas tran out_clk4 when v(clk_out)=$&half rise=26
meas tran in_clkb4 when v(clkb)=$&half rise=26
meas tran out_clkb4 when v(clkb_out)=$&half rise=26
let delay_clk4 = (out_clk4 - in_clk4) * 1e12
let delay_clkb4 = (out_clkb4 - in_clkb4) * 1e12
echo "POINT 32 9 $&delay_clk4 $&delay_clkb4"
meas tran in_clk5 when v(clk)=$&half rise=32
meas tran out_clk5 when v(clk_out)=$&half rise=32
meas tran in_clkb5 when v(clkb)=$&half rise=32
meas tran out_clkb5 when v(clkb_out)=$&half rise=32
let delay_clk5 = (out_clk5 - in_clk5) * 1e12
let delay_clkb5 = (out_clkb5 - in_clkb5) * 1e12
echo "POINT 63 8 $&delay_clk5 $&delay_clkb5"
meas tran in_clk6 when v(clk)=$&half rise=38
meas tran out_clk6 when v(clk_out)=$&half rise=38
meas tran in_clkb6 when v(clkb)=$&half rise=38
meas tran out_clkb6 when v(clkb_out)=$&half rise=38
let delay_clk6 = (out_clk6 - in_clk6) * 1e12
let delay_clkb6 = (out_clkb6 - in_clkb6) * 1e12
echo "POINT 64 8 $&delay_clk6 $&delay_clkb6"
meas tran in_clk7 when v(clk)=$&half rise=44
meas tran out_clk7 when v(clk_out)=$&half rise=44
meas tran in_clkb7 when v(clkb)=$&half rise=44
meas tran out_clkb7 when v(clkb_out)=$&half rise=44
let delay_clk7 = (out_clk7 - in_clk7) * 1e12
let delay_clkb7 = (out_clkb7 - in_clkb7) * 1e12
echo "POINT 127 8 $&delay_clk7 $&delay_clkb7"
echo "CLOCK_PATH_CODES_DONE"
.endc
.end
