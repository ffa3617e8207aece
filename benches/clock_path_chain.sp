clock path receiver to lane clocks
.include clock_path_header.sp
.include clock_path_cells.sp

* FORWARDED CLOCK
* A sine of 0.12 Vpp a leg around 0.15 V behind 50 ohm, the far-end clock after the 8 dB trace. It starts at its mean, which keeps the receiver's start-up short.
Vtx_p tx_p 0 sin(0.3 0.12 8g)
Vtx_n tx_n 0 sin(0.3 -0.12 8g)
Rtx_p tx_p inp 50
Rtx_n tx_n inn 50
Vtx_op tx_op 0 sin(0.3 0.12 8g)
Vtx_on tx_on 0 sin(0.3 -0.12 8g)
Rtx_op tx_op inp_offset 50
Rtx_on tx_on inn_offset 50

* CLOCK PATH
Vclk vdd_clk 0 {vdd}
Vcode_lo code_lo 0 0
Vcode_hi code_hi 0 {vdd}
Xreceiver inp inn rx_clk rx_clkb vdd_clk 0 clock_receiver
Xline rx_clk rx_clkb code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_lo dl_clk dl_clkb vdd_clk 0 delay_line
Xspine dl_clk dl_clkb lane_clk0 lane_clk1 lane_clk2 lane_clk3 lane_clk4 lane_clk5 lane_clk6 lane_clk7 lane_clk8 lane_clk9 lane_clk10 lane_clk11 lane_clk12 lane_clk13 lane_clk14 lane_clk15 lane_clkb0 lane_clkb1 lane_clkb2 lane_clkb3 lane_clkb4 lane_clkb5 lane_clkb6 lane_clkb7 lane_clkb8 lane_clkb9 lane_clkb10 lane_clkb11 lane_clkb12 lane_clkb13 lane_clkb14 lane_clkb15 clk_word clk_core vdd_clk 0 clock_spine
Xload0 lane_clk0 lane_clkb0 vdd_clk 0 lane_clock_load
Xload1 lane_clk1 lane_clkb1 vdd_clk 0 lane_clock_load
Xload2 lane_clk2 lane_clkb2 vdd_clk 0 lane_clock_load
Xload3 lane_clk3 lane_clkb3 vdd_clk 0 lane_clock_load
Xload4 lane_clk4 lane_clkb4 vdd_clk 0 lane_clock_load
Xload5 lane_clk5 lane_clkb5 vdd_clk 0 lane_clock_load
Xload6 lane_clk6 lane_clkb6 vdd_clk 0 lane_clock_load
Xload7 lane_clk7 lane_clkb7 vdd_clk 0 lane_clock_load
Xload8 lane_clk8 lane_clkb8 vdd_clk 0 lane_clock_load
Xload9 lane_clk9 lane_clkb9 vdd_clk 0 lane_clock_load
Xload10 lane_clk10 lane_clkb10 vdd_clk 0 lane_clock_load
Xload11 lane_clk11 lane_clkb11 vdd_clk 0 lane_clock_load
Xload12 lane_clk12 lane_clkb12 vdd_clk 0 lane_clock_load
Xload13 lane_clk13 lane_clkb13 vdd_clk 0 lane_clock_load
Xload14 lane_clk14 lane_clkb14 vdd_clk 0 lane_clock_load
Xload15 lane_clk15 lane_clkb15 vdd_clk 0 lane_clock_load

* WORD AND CORE CLOCK LOADS
* clk_word drives the word clock sampler of all 32 demuxes, 2 slvt fins of each type a demux, here as gates of equal area.
* The logic's clock input on each net is one buffer input of about 1 fF. The spine holds the 2 fF of clock wire.
Nword_gates_n 0 clk_word 0 0 nmos_slvt l=20n nfin=64
Nword_gates_p vdd_clk clk_word vdd_clk vdd_clk pmos_slvt l=20n nfin=64
Cword_logic clk_word 0 {1f*cap_scale}
Ccore_logic clk_core 0 {1f*cap_scale}

* RECEIVER WITH INPUT OFFSET
* A second receiver on its own source and supply, loaded like the delay line input, carries a 12 mV threshold shift on one input device.
Vrx_offset vdd_offset 0 {vdd}
Xreceiver_offset inp_offset inn_offset offset_clk offset_clkb vdd_offset 0 clock_receiver
Nload_offset_clk_p load_offset_clk offset_clk vdd_offset vdd_offset pmos_rvt l=20n nfin=2
Nload_offset_clk_n load_offset_clk offset_clk 0 0 nmos_rvt l=20n nfin=2
Nload_offset_clkb_p load_offset_clkb offset_clkb vdd_offset vdd_offset pmos_rvt l=20n nfin=2
Nload_offset_clkb_n load_offset_clkb offset_clkb 0 0 nmos_rvt l=20n nfin=2

* Off MOS capacitors leave internal device nodes without a DC path, so every node gets 1 G to ground for the operating point.
.option rshunt=1e9
* The receiver is AC coupled and self-biased, so with no clock its outputs sit at mid supply. The operating point starts them at opposite rails instead.
.ic v(rx_clk)=0 v(rx_clkb)={vdd} v(offset_clk)=0 v(offset_clkb)={vdd}
.tran 1p 2000p 0 2p

.control
alter @n.xreceiver_offset.npp[delvtrand]=0.012
run
let half = v(vdd_clk)[0] / 2

* edges
* The receiver's coupling caps need up to 1.1 ns to settle at ss_cold with doubled wire load, so the measured edge enters after 1120 ps.
* The insertion delay is longer than a period, so the edge is followed tap by tap, each hop shorter than a period.
meas tran in_even when v(inp)=v(inn) rise=1 td=1120p
meas tran in_odd when v(inn)=v(inp) rise=1 td=$&in_even
meas tran even_rx when v(rx_clk)=$&half rise=1 td=$&in_even
meas tran even_tap2 when v(xline.a2r)=$&half rise=1 td=$&even_rx
meas tran even_tap4 when v(xline.a4r)=$&half rise=1 td=$&even_tap2
meas tran even_tap6 when v(xline.a6r)=$&half rise=1 td=$&even_tap4
meas tran even_dl when v(dl_clk)=$&half rise=1 td=$&even_tap6
meas tran odd_rx when v(rx_clkb)=$&half rise=1 td=$&in_odd
meas tran odd_tap2 when v(xline.b2r)=$&half rise=1 td=$&odd_rx
meas tran odd_tap4 when v(xline.b4r)=$&half rise=1 td=$&odd_tap2
meas tran odd_tap6 when v(xline.b6r)=$&half rise=1 td=$&odd_tap4
meas tran odd_dl when v(dl_clkb)=$&half rise=1 td=$&odd_tap6

* receiver duty, late in the run once the coupling caps have settled
meas tran rx_rise when v(rx_clk)=$&half rise=1 td=1400p
meas tran rx_rise_b when v(rx_clkb)=$&half rise=1 td=$&rx_rise
meas tran rx_rise_next when v(rx_clk)=$&half rise=1 td=$&rx_rise_b
meas tran offset_rise when v(offset_clk)=$&half rise=1 td=1400p
meas tran offset_rise_b when v(offset_clkb)=$&half rise=1 td=$&offset_rise
meas tran offset_rise_next when v(offset_clk)=$&half rise=1 td=$&offset_rise_b
let duty_error = (rx_rise_b - rx_rise - (rx_rise_next - rx_rise) / 2) * 1e12
let duty_error_offset = (offset_rise_b - offset_rise - (offset_rise_next - offset_rise) / 2) * 1e12
echo "FIGURE duty_error_ps $&duty_error"
let duty_error_per_mv = (duty_error_offset - duty_error) / 12
echo "FIGURE duty_error_12mv_ps $&duty_error_offset"
echo "FIGURE duty_error_per_mv_ps $&duty_error_per_mv"

* lane phases, two cycles a lane
meas tran fall_even0 when v(lane_clk0)=$&half fall=1 td=$&even_dl
meas tran rise_even0 when v(lane_clk0)=$&half rise=1 td=$&fall_even0
meas tran next_even0 when v(lane_clk0)=$&half fall=1 td=$&rise_even0
meas tran rise2_even0 when v(lane_clk0)=$&half rise=1 td=$&next_even0
meas tran next2_even0 when v(lane_clk0)=$&half fall=1 td=$&rise2_even0
echo "LANE even 0 $&in_even $&fall_even0 $&rise_even0 $&next_even0 $&rise2_even0 $&next2_even0"
meas tran fall_even1 when v(lane_clk1)=$&half fall=1 td=$&even_dl
meas tran rise_even1 when v(lane_clk1)=$&half rise=1 td=$&fall_even1
meas tran next_even1 when v(lane_clk1)=$&half fall=1 td=$&rise_even1
meas tran rise2_even1 when v(lane_clk1)=$&half rise=1 td=$&next_even1
meas tran next2_even1 when v(lane_clk1)=$&half fall=1 td=$&rise2_even1
echo "LANE even 1 $&in_even $&fall_even1 $&rise_even1 $&next_even1 $&rise2_even1 $&next2_even1"
meas tran fall_even2 when v(lane_clk2)=$&half fall=1 td=$&even_dl
meas tran rise_even2 when v(lane_clk2)=$&half rise=1 td=$&fall_even2
meas tran next_even2 when v(lane_clk2)=$&half fall=1 td=$&rise_even2
meas tran rise2_even2 when v(lane_clk2)=$&half rise=1 td=$&next_even2
meas tran next2_even2 when v(lane_clk2)=$&half fall=1 td=$&rise2_even2
echo "LANE even 2 $&in_even $&fall_even2 $&rise_even2 $&next_even2 $&rise2_even2 $&next2_even2"
meas tran fall_even3 when v(lane_clk3)=$&half fall=1 td=$&even_dl
meas tran rise_even3 when v(lane_clk3)=$&half rise=1 td=$&fall_even3
meas tran next_even3 when v(lane_clk3)=$&half fall=1 td=$&rise_even3
meas tran rise2_even3 when v(lane_clk3)=$&half rise=1 td=$&next_even3
meas tran next2_even3 when v(lane_clk3)=$&half fall=1 td=$&rise2_even3
echo "LANE even 3 $&in_even $&fall_even3 $&rise_even3 $&next_even3 $&rise2_even3 $&next2_even3"
meas tran fall_even4 when v(lane_clk4)=$&half fall=1 td=$&even_dl
meas tran rise_even4 when v(lane_clk4)=$&half rise=1 td=$&fall_even4
meas tran next_even4 when v(lane_clk4)=$&half fall=1 td=$&rise_even4
meas tran rise2_even4 when v(lane_clk4)=$&half rise=1 td=$&next_even4
meas tran next2_even4 when v(lane_clk4)=$&half fall=1 td=$&rise2_even4
echo "LANE even 4 $&in_even $&fall_even4 $&rise_even4 $&next_even4 $&rise2_even4 $&next2_even4"
meas tran fall_even5 when v(lane_clk5)=$&half fall=1 td=$&even_dl
meas tran rise_even5 when v(lane_clk5)=$&half rise=1 td=$&fall_even5
meas tran next_even5 when v(lane_clk5)=$&half fall=1 td=$&rise_even5
meas tran rise2_even5 when v(lane_clk5)=$&half rise=1 td=$&next_even5
meas tran next2_even5 when v(lane_clk5)=$&half fall=1 td=$&rise2_even5
echo "LANE even 5 $&in_even $&fall_even5 $&rise_even5 $&next_even5 $&rise2_even5 $&next2_even5"
meas tran fall_even6 when v(lane_clk6)=$&half fall=1 td=$&even_dl
meas tran rise_even6 when v(lane_clk6)=$&half rise=1 td=$&fall_even6
meas tran next_even6 when v(lane_clk6)=$&half fall=1 td=$&rise_even6
meas tran rise2_even6 when v(lane_clk6)=$&half rise=1 td=$&next_even6
meas tran next2_even6 when v(lane_clk6)=$&half fall=1 td=$&rise2_even6
echo "LANE even 6 $&in_even $&fall_even6 $&rise_even6 $&next_even6 $&rise2_even6 $&next2_even6"
meas tran fall_even7 when v(lane_clk7)=$&half fall=1 td=$&even_dl
meas tran rise_even7 when v(lane_clk7)=$&half rise=1 td=$&fall_even7
meas tran next_even7 when v(lane_clk7)=$&half fall=1 td=$&rise_even7
meas tran rise2_even7 when v(lane_clk7)=$&half rise=1 td=$&next_even7
meas tran next2_even7 when v(lane_clk7)=$&half fall=1 td=$&rise2_even7
echo "LANE even 7 $&in_even $&fall_even7 $&rise_even7 $&next_even7 $&rise2_even7 $&next2_even7"
meas tran fall_even8 when v(lane_clk8)=$&half fall=1 td=$&even_dl
meas tran rise_even8 when v(lane_clk8)=$&half rise=1 td=$&fall_even8
meas tran next_even8 when v(lane_clk8)=$&half fall=1 td=$&rise_even8
meas tran rise2_even8 when v(lane_clk8)=$&half rise=1 td=$&next_even8
meas tran next2_even8 when v(lane_clk8)=$&half fall=1 td=$&rise2_even8
echo "LANE even 8 $&in_even $&fall_even8 $&rise_even8 $&next_even8 $&rise2_even8 $&next2_even8"
meas tran fall_even9 when v(lane_clk9)=$&half fall=1 td=$&even_dl
meas tran rise_even9 when v(lane_clk9)=$&half rise=1 td=$&fall_even9
meas tran next_even9 when v(lane_clk9)=$&half fall=1 td=$&rise_even9
meas tran rise2_even9 when v(lane_clk9)=$&half rise=1 td=$&next_even9
meas tran next2_even9 when v(lane_clk9)=$&half fall=1 td=$&rise2_even9
echo "LANE even 9 $&in_even $&fall_even9 $&rise_even9 $&next_even9 $&rise2_even9 $&next2_even9"
meas tran fall_even10 when v(lane_clk10)=$&half fall=1 td=$&even_dl
meas tran rise_even10 when v(lane_clk10)=$&half rise=1 td=$&fall_even10
meas tran next_even10 when v(lane_clk10)=$&half fall=1 td=$&rise_even10
meas tran rise2_even10 when v(lane_clk10)=$&half rise=1 td=$&next_even10
meas tran next2_even10 when v(lane_clk10)=$&half fall=1 td=$&rise2_even10
echo "LANE even 10 $&in_even $&fall_even10 $&rise_even10 $&next_even10 $&rise2_even10 $&next2_even10"
meas tran fall_even11 when v(lane_clk11)=$&half fall=1 td=$&even_dl
meas tran rise_even11 when v(lane_clk11)=$&half rise=1 td=$&fall_even11
meas tran next_even11 when v(lane_clk11)=$&half fall=1 td=$&rise_even11
meas tran rise2_even11 when v(lane_clk11)=$&half rise=1 td=$&next_even11
meas tran next2_even11 when v(lane_clk11)=$&half fall=1 td=$&rise2_even11
echo "LANE even 11 $&in_even $&fall_even11 $&rise_even11 $&next_even11 $&rise2_even11 $&next2_even11"
meas tran fall_even12 when v(lane_clk12)=$&half fall=1 td=$&even_dl
meas tran rise_even12 when v(lane_clk12)=$&half rise=1 td=$&fall_even12
meas tran next_even12 when v(lane_clk12)=$&half fall=1 td=$&rise_even12
meas tran rise2_even12 when v(lane_clk12)=$&half rise=1 td=$&next_even12
meas tran next2_even12 when v(lane_clk12)=$&half fall=1 td=$&rise2_even12
echo "LANE even 12 $&in_even $&fall_even12 $&rise_even12 $&next_even12 $&rise2_even12 $&next2_even12"
meas tran fall_even13 when v(lane_clk13)=$&half fall=1 td=$&even_dl
meas tran rise_even13 when v(lane_clk13)=$&half rise=1 td=$&fall_even13
meas tran next_even13 when v(lane_clk13)=$&half fall=1 td=$&rise_even13
meas tran rise2_even13 when v(lane_clk13)=$&half rise=1 td=$&next_even13
meas tran next2_even13 when v(lane_clk13)=$&half fall=1 td=$&rise2_even13
echo "LANE even 13 $&in_even $&fall_even13 $&rise_even13 $&next_even13 $&rise2_even13 $&next2_even13"
meas tran fall_even14 when v(lane_clk14)=$&half fall=1 td=$&even_dl
meas tran rise_even14 when v(lane_clk14)=$&half rise=1 td=$&fall_even14
meas tran next_even14 when v(lane_clk14)=$&half fall=1 td=$&rise_even14
meas tran rise2_even14 when v(lane_clk14)=$&half rise=1 td=$&next_even14
meas tran next2_even14 when v(lane_clk14)=$&half fall=1 td=$&rise2_even14
echo "LANE even 14 $&in_even $&fall_even14 $&rise_even14 $&next_even14 $&rise2_even14 $&next2_even14"
meas tran fall_even15 when v(lane_clk15)=$&half fall=1 td=$&even_dl
meas tran rise_even15 when v(lane_clk15)=$&half rise=1 td=$&fall_even15
meas tran next_even15 when v(lane_clk15)=$&half fall=1 td=$&rise_even15
meas tran rise2_even15 when v(lane_clk15)=$&half rise=1 td=$&next_even15
meas tran next2_even15 when v(lane_clk15)=$&half fall=1 td=$&rise2_even15
echo "LANE even 15 $&in_even $&fall_even15 $&rise_even15 $&next_even15 $&rise2_even15 $&next2_even15"
meas tran fall_odd0 when v(lane_clkb0)=$&half fall=1 td=$&odd_dl
meas tran rise_odd0 when v(lane_clkb0)=$&half rise=1 td=$&fall_odd0
meas tran next_odd0 when v(lane_clkb0)=$&half fall=1 td=$&rise_odd0
meas tran rise2_odd0 when v(lane_clkb0)=$&half rise=1 td=$&next_odd0
meas tran next2_odd0 when v(lane_clkb0)=$&half fall=1 td=$&rise2_odd0
echo "LANE odd 0 $&in_odd $&fall_odd0 $&rise_odd0 $&next_odd0 $&rise2_odd0 $&next2_odd0"
meas tran fall_odd1 when v(lane_clkb1)=$&half fall=1 td=$&odd_dl
meas tran rise_odd1 when v(lane_clkb1)=$&half rise=1 td=$&fall_odd1
meas tran next_odd1 when v(lane_clkb1)=$&half fall=1 td=$&rise_odd1
meas tran rise2_odd1 when v(lane_clkb1)=$&half rise=1 td=$&next_odd1
meas tran next2_odd1 when v(lane_clkb1)=$&half fall=1 td=$&rise2_odd1
echo "LANE odd 1 $&in_odd $&fall_odd1 $&rise_odd1 $&next_odd1 $&rise2_odd1 $&next2_odd1"
meas tran fall_odd2 when v(lane_clkb2)=$&half fall=1 td=$&odd_dl
meas tran rise_odd2 when v(lane_clkb2)=$&half rise=1 td=$&fall_odd2
meas tran next_odd2 when v(lane_clkb2)=$&half fall=1 td=$&rise_odd2
meas tran rise2_odd2 when v(lane_clkb2)=$&half rise=1 td=$&next_odd2
meas tran next2_odd2 when v(lane_clkb2)=$&half fall=1 td=$&rise2_odd2
echo "LANE odd 2 $&in_odd $&fall_odd2 $&rise_odd2 $&next_odd2 $&rise2_odd2 $&next2_odd2"
meas tran fall_odd3 when v(lane_clkb3)=$&half fall=1 td=$&odd_dl
meas tran rise_odd3 when v(lane_clkb3)=$&half rise=1 td=$&fall_odd3
meas tran next_odd3 when v(lane_clkb3)=$&half fall=1 td=$&rise_odd3
meas tran rise2_odd3 when v(lane_clkb3)=$&half rise=1 td=$&next_odd3
meas tran next2_odd3 when v(lane_clkb3)=$&half fall=1 td=$&rise2_odd3
echo "LANE odd 3 $&in_odd $&fall_odd3 $&rise_odd3 $&next_odd3 $&rise2_odd3 $&next2_odd3"
meas tran fall_odd4 when v(lane_clkb4)=$&half fall=1 td=$&odd_dl
meas tran rise_odd4 when v(lane_clkb4)=$&half rise=1 td=$&fall_odd4
meas tran next_odd4 when v(lane_clkb4)=$&half fall=1 td=$&rise_odd4
meas tran rise2_odd4 when v(lane_clkb4)=$&half rise=1 td=$&next_odd4
meas tran next2_odd4 when v(lane_clkb4)=$&half fall=1 td=$&rise2_odd4
echo "LANE odd 4 $&in_odd $&fall_odd4 $&rise_odd4 $&next_odd4 $&rise2_odd4 $&next2_odd4"
meas tran fall_odd5 when v(lane_clkb5)=$&half fall=1 td=$&odd_dl
meas tran rise_odd5 when v(lane_clkb5)=$&half rise=1 td=$&fall_odd5
meas tran next_odd5 when v(lane_clkb5)=$&half fall=1 td=$&rise_odd5
meas tran rise2_odd5 when v(lane_clkb5)=$&half rise=1 td=$&next_odd5
meas tran next2_odd5 when v(lane_clkb5)=$&half fall=1 td=$&rise2_odd5
echo "LANE odd 5 $&in_odd $&fall_odd5 $&rise_odd5 $&next_odd5 $&rise2_odd5 $&next2_odd5"
meas tran fall_odd6 when v(lane_clkb6)=$&half fall=1 td=$&odd_dl
meas tran rise_odd6 when v(lane_clkb6)=$&half rise=1 td=$&fall_odd6
meas tran next_odd6 when v(lane_clkb6)=$&half fall=1 td=$&rise_odd6
meas tran rise2_odd6 when v(lane_clkb6)=$&half rise=1 td=$&next_odd6
meas tran next2_odd6 when v(lane_clkb6)=$&half fall=1 td=$&rise2_odd6
echo "LANE odd 6 $&in_odd $&fall_odd6 $&rise_odd6 $&next_odd6 $&rise2_odd6 $&next2_odd6"
meas tran fall_odd7 when v(lane_clkb7)=$&half fall=1 td=$&odd_dl
meas tran rise_odd7 when v(lane_clkb7)=$&half rise=1 td=$&fall_odd7
meas tran next_odd7 when v(lane_clkb7)=$&half fall=1 td=$&rise_odd7
meas tran rise2_odd7 when v(lane_clkb7)=$&half rise=1 td=$&next_odd7
meas tran next2_odd7 when v(lane_clkb7)=$&half fall=1 td=$&rise2_odd7
echo "LANE odd 7 $&in_odd $&fall_odd7 $&rise_odd7 $&next_odd7 $&rise2_odd7 $&next2_odd7"
meas tran fall_odd8 when v(lane_clkb8)=$&half fall=1 td=$&odd_dl
meas tran rise_odd8 when v(lane_clkb8)=$&half rise=1 td=$&fall_odd8
meas tran next_odd8 when v(lane_clkb8)=$&half fall=1 td=$&rise_odd8
meas tran rise2_odd8 when v(lane_clkb8)=$&half rise=1 td=$&next_odd8
meas tran next2_odd8 when v(lane_clkb8)=$&half fall=1 td=$&rise2_odd8
echo "LANE odd 8 $&in_odd $&fall_odd8 $&rise_odd8 $&next_odd8 $&rise2_odd8 $&next2_odd8"
meas tran fall_odd9 when v(lane_clkb9)=$&half fall=1 td=$&odd_dl
meas tran rise_odd9 when v(lane_clkb9)=$&half rise=1 td=$&fall_odd9
meas tran next_odd9 when v(lane_clkb9)=$&half fall=1 td=$&rise_odd9
meas tran rise2_odd9 when v(lane_clkb9)=$&half rise=1 td=$&next_odd9
meas tran next2_odd9 when v(lane_clkb9)=$&half fall=1 td=$&rise2_odd9
echo "LANE odd 9 $&in_odd $&fall_odd9 $&rise_odd9 $&next_odd9 $&rise2_odd9 $&next2_odd9"
meas tran fall_odd10 when v(lane_clkb10)=$&half fall=1 td=$&odd_dl
meas tran rise_odd10 when v(lane_clkb10)=$&half rise=1 td=$&fall_odd10
meas tran next_odd10 when v(lane_clkb10)=$&half fall=1 td=$&rise_odd10
meas tran rise2_odd10 when v(lane_clkb10)=$&half rise=1 td=$&next_odd10
meas tran next2_odd10 when v(lane_clkb10)=$&half fall=1 td=$&rise2_odd10
echo "LANE odd 10 $&in_odd $&fall_odd10 $&rise_odd10 $&next_odd10 $&rise2_odd10 $&next2_odd10"
meas tran fall_odd11 when v(lane_clkb11)=$&half fall=1 td=$&odd_dl
meas tran rise_odd11 when v(lane_clkb11)=$&half rise=1 td=$&fall_odd11
meas tran next_odd11 when v(lane_clkb11)=$&half fall=1 td=$&rise_odd11
meas tran rise2_odd11 when v(lane_clkb11)=$&half rise=1 td=$&next_odd11
meas tran next2_odd11 when v(lane_clkb11)=$&half fall=1 td=$&rise2_odd11
echo "LANE odd 11 $&in_odd $&fall_odd11 $&rise_odd11 $&next_odd11 $&rise2_odd11 $&next2_odd11"
meas tran fall_odd12 when v(lane_clkb12)=$&half fall=1 td=$&odd_dl
meas tran rise_odd12 when v(lane_clkb12)=$&half rise=1 td=$&fall_odd12
meas tran next_odd12 when v(lane_clkb12)=$&half fall=1 td=$&rise_odd12
meas tran rise2_odd12 when v(lane_clkb12)=$&half rise=1 td=$&next_odd12
meas tran next2_odd12 when v(lane_clkb12)=$&half fall=1 td=$&rise2_odd12
echo "LANE odd 12 $&in_odd $&fall_odd12 $&rise_odd12 $&next_odd12 $&rise2_odd12 $&next2_odd12"
meas tran fall_odd13 when v(lane_clkb13)=$&half fall=1 td=$&odd_dl
meas tran rise_odd13 when v(lane_clkb13)=$&half rise=1 td=$&fall_odd13
meas tran next_odd13 when v(lane_clkb13)=$&half fall=1 td=$&rise_odd13
meas tran rise2_odd13 when v(lane_clkb13)=$&half rise=1 td=$&next_odd13
meas tran next2_odd13 when v(lane_clkb13)=$&half fall=1 td=$&rise2_odd13
echo "LANE odd 13 $&in_odd $&fall_odd13 $&rise_odd13 $&next_odd13 $&rise2_odd13 $&next2_odd13"
meas tran fall_odd14 when v(lane_clkb14)=$&half fall=1 td=$&odd_dl
meas tran rise_odd14 when v(lane_clkb14)=$&half rise=1 td=$&fall_odd14
meas tran next_odd14 when v(lane_clkb14)=$&half fall=1 td=$&rise_odd14
meas tran rise2_odd14 when v(lane_clkb14)=$&half rise=1 td=$&next_odd14
meas tran next2_odd14 when v(lane_clkb14)=$&half fall=1 td=$&rise2_odd14
echo "LANE odd 14 $&in_odd $&fall_odd14 $&rise_odd14 $&next_odd14 $&rise2_odd14 $&next2_odd14"
meas tran fall_odd15 when v(lane_clkb15)=$&half fall=1 td=$&odd_dl
meas tran rise_odd15 when v(lane_clkb15)=$&half rise=1 td=$&fall_odd15
meas tran next_odd15 when v(lane_clkb15)=$&half fall=1 td=$&rise_odd15
meas tran rise2_odd15 when v(lane_clkb15)=$&half rise=1 td=$&next_odd15
meas tran next2_odd15 when v(lane_clkb15)=$&half fall=1 td=$&rise2_odd15
echo "LANE odd 15 $&in_odd $&fall_odd15 $&rise_odd15 $&next_odd15 $&rise2_odd15 $&next2_odd15"

* word clock at the lanes
* The falling edge of clk_word is placed against the last falling edge of lane_clk0 (phi_even) before it, as the demux sees them.
let word_low = v(vdd_clk)[0] * 0.2
let word_high = v(vdd_clk)[0] * 0.8
meas tran word_fall_start when v(clk_word)=$&word_high fall=1 td=1120p
meas tran word_fall_mid when v(clk_word)=$&half fall=1 td=$&word_fall_start
meas tran word_fall_end when v(clk_word)=$&word_low fall=1 td=$&word_fall_mid
meas tran word_rise_start when v(clk_word)=$&word_low rise=1 td=1120p
meas tran word_rise_end when v(clk_word)=$&word_high rise=1 td=$&word_rise_start
let phase_from = word_fall_mid - 125p
meas tran word_phi_even when v(lane_clk0)=$&half fall=1 td=$&phase_from
let word_phase = (word_fall_mid - word_phi_even) * 1e12
let word_fall_time = (word_fall_end - word_fall_start) * 1e12
let word_rise_time = (word_rise_end - word_rise_start) * 1e12
echo "FIGURE word_phase_ps $&word_phase"
echo "FIGURE clk_word_fall_ps $&word_fall_time"
echo "FIGURE clk_word_rise_ps $&word_rise_time"

* supply power over the last four periods
meas tran supply_current avg i(Vclk) from=1500p to=2000p
let clock_power = -supply_current * v(vdd_clk)[0] * 1e3
echo "FIGURE clock_power_mw $&clock_power"
echo "CLOCK_PATH_CHAIN_DONE"
.endc
.end
