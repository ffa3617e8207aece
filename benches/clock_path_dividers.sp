clock path dividers
.include clock_path_header.sp
.include clock_path_cells.sp

* SUPPLY AND INPUT CLOCKS
Vdd vdd 0 {vdd}
Vclk src 0 pulse(0 {vdd} 0 10p 10p 52.5p 125p)
Vclkb srcb 0 pulse({vdd} 0 0 10p 10p 52.5p 125p)
Ndrv1_p clk src_n vdd vdd pmos_rvt l=20n nfin=4
Ndrv1_n clk src_n 0 0 nmos_rvt l=20n nfin=4
Ndrv2_p src_n src vdd vdd pmos_rvt l=20n nfin=2
Ndrv2_n src_n src 0 0 nmos_rvt l=20n nfin=2
Ndrv3_p clkb srcb_n vdd vdd pmos_rvt l=20n nfin=4
Ndrv3_n clkb srcb_n 0 0 nmos_rvt l=20n nfin=4
Ndrv4_p srcb_n srcb vdd vdd pmos_rvt l=20n nfin=2
Ndrv4_n srcb_n srcb 0 0 nmos_rvt l=20n nfin=2

* SPINE
* The lane outputs are left open. The dividers take their clock from the spine's input, so no lane load reaches them.
Xspine clk clkb lane_clk0 lane_clk1 lane_clk2 lane_clk3 lane_clk4 lane_clk5 lane_clk6 lane_clk7 lane_clk8 lane_clk9 lane_clk10 lane_clk11 lane_clk12 lane_clk13 lane_clk14 lane_clk15
+ lane_clkb0 lane_clkb1 lane_clkb2 lane_clkb3 lane_clkb4 lane_clkb5 lane_clkb6 lane_clkb7 lane_clkb8 lane_clkb9 lane_clkb10 lane_clkb11 lane_clkb12 lane_clkb13 lane_clkb14 lane_clkb15
+ clk_word clk_core vdd 0 clock_spine

* WORD AND CORE CLOCK LOADS
* clk_word drives the word clock sampler of all 32 demuxes, 2 slvt fins of each type a demux, here as gates of equal area.
* The logic's clock input on each net is one buffer input of about 1 fF. The spine holds the 2 fF of clock wire.
Nword_gates_n 0 clk_word 0 0 nmos_slvt l=20n nfin=64
Nword_gates_p vdd clk_word vdd vdd pmos_slvt l=20n nfin=64
Cword_logic clk_word 0 {1f*cap_scale}
Ccore_logic clk_core 0 {1f*cap_scale}

* Off MOS capacitors leave internal device nodes without a DC path, so every node gets 1 G to ground for the operating point.
.option rshunt=1e9
* 250 ps of start and three periods of clk_core
.tran 1p 6400p 0 5p

.control
run
let half = v(vdd)[0] / 2

* periods and duty
meas tran word_first when v(clk_word)=$&half rise=1 td=100p
meas tran word_second when v(clk_word)=$&half rise=1 td=$&word_first
meas tran word_fall when v(clk_word)=$&half fall=1 td=$&word_first
meas tran core_first when v(clk_core)=$&half rise=1 td=100p
meas tran core_second when v(clk_core)=$&half rise=1 td=$&core_first
meas tran core_fall when v(clk_core)=$&half fall=1 td=$&core_first
let word_period = (word_second - word_first) * 1e12
let word_high = (word_fall - word_first) * 1e12
let core_period = (core_second - core_first) * 1e12
let core_high = (core_fall - core_first) * 1e12
echo "FIGURE clk_word_period_ps $&word_period"
echo "FIGURE clk_word_high_ps $&word_high"
echo "FIGURE clk_core_period_ps $&core_period"
echo "FIGURE clk_core_high_ps $&core_high"

* lag of clk_core
* Each rising edge of clk_core is paired with the first rising edge of clk_word after a point half a word period before it, so a negative lag shows as negative.
meas tran lag_core1 when v(clk_core)=$&half rise=1 td=250p
meas tran lag_core2 when v(clk_core)=$&half rise=2 td=250p
meas tran lag_core3 when v(clk_core)=$&half rise=3 td=250p
let lag_from1 = lag_core1 - 250p
let lag_from2 = lag_core2 - 250p
let lag_from3 = lag_core3 - 250p
meas tran lag_word1 when v(clk_word)=$&half rise=1 td=$&lag_from1
meas tran lag_word2 when v(clk_word)=$&half rise=1 td=$&lag_from2
meas tran lag_word3 when v(clk_word)=$&half rise=1 td=$&lag_from3
echo "LAG 1 $&lag_word1 $&lag_core1"
echo "LAG 2 $&lag_word2 $&lag_core2"
echo "LAG 3 $&lag_word3 $&lag_core3"
echo "CLOCK_PATH_DIVIDERS_DONE"
.endc
.end
