.subckt delay_line clk clkb code6 code5 code4 code3 code2 code1 code0 skew3 skew2 skew1 skew0 clk_out clkb_out vdd vss
.model to_digital adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1e-13 fall_delay=1e-13)
.model to_analog dac_bridge(out_low=0 out_high=0.7 t_rise=8e-12 t_fall=8e-12)
.model fast_and d_and(rise_delay=1e-14 fall_delay=1e-14)
.model fast_or d_or(rise_delay=1e-14 fall_delay=1e-14)
.model fast_not d_inverter(rise_delay=1e-14 fall_delay=1e-14)
Ain [clk clkb code0 code1 code2 code3 code4 code5 code6] [p0 n0 s0 s1 s2 s3 s4 s5 s6] to_digital
.model stage0 d_buffer(rise_delay=5e-13 fall_delay=5e-13)
Asn0 s0 sn0 fast_not
Adp0 p0 pd0 stage0
Aap0 [pd0 s0] pa0 fast_and
Abp0 [p0 sn0] pb0 fast_and
Aop0 [pa0 pb0] p1 fast_or
Adn0 n0 nd0 stage0
Aan0 [nd0 s0] na0 fast_and
Abn0 [n0 sn0] nb0 fast_and
Aon0 [na0 nb0] n1 fast_or
.model stage1 d_buffer(rise_delay=1e-12 fall_delay=1e-12)
Asn1 s1 sn1 fast_not
Adp1 p1 pd1 stage1
Aap1 [pd1 s1] pa1 fast_and
Abp1 [p1 sn1] pb1 fast_and
Aop1 [pa1 pb1] p2 fast_or
Adn1 n1 nd1 stage1
Aan1 [nd1 s1] na1 fast_and
Abn1 [n1 sn1] nb1 fast_and
Aon1 [na1 nb1] n2 fast_or
.model stage2 d_buffer(rise_delay=2e-12 fall_delay=2e-12)
Asn2 s2 sn2 fast_not
Adp2 p2 pd2 stage2
Aap2 [pd2 s2] pa2 fast_and
Abp2 [p2 sn2] pb2 fast_and
Aop2 [pa2 pb2] p3 fast_or
Adn2 n2 nd2 stage2
Aan2 [nd2 s2] na2 fast_and
Abn2 [n2 sn2] nb2 fast_and
Aon2 [na2 nb2] n3 fast_or
.model stage3 d_buffer(rise_delay=4e-12 fall_delay=4e-12)
Asn3 s3 sn3 fast_not
Adp3 p3 pd3 stage3
Aap3 [pd3 s3] pa3 fast_and
Abp3 [p3 sn3] pb3 fast_and
Aop3 [pa3 pb3] p4 fast_or
Adn3 n3 nd3 stage3
Aan3 [nd3 s3] na3 fast_and
Abn3 [n3 sn3] nb3 fast_and
Aon3 [na3 nb3] n4 fast_or
.model stage4 d_buffer(rise_delay=8e-12 fall_delay=8e-12)
Asn4 s4 sn4 fast_not
Adp4 p4 pd4 stage4
Aap4 [pd4 s4] pa4 fast_and
Abp4 [p4 sn4] pb4 fast_and
Aop4 [pa4 pb4] p5 fast_or
Adn4 n4 nd4 stage4
Aan4 [nd4 s4] na4 fast_and
Abn4 [n4 sn4] nb4 fast_and
Aon4 [na4 nb4] n5 fast_or
.model stage5 d_buffer(rise_delay=1.6e-11 fall_delay=1.6e-11)
Asn5 s5 sn5 fast_not
Adp5 p5 pd5 stage5
Aap5 [pd5 s5] pa5 fast_and
Abp5 [p5 sn5] pb5 fast_and
Aop5 [pa5 pb5] p6 fast_or
Adn5 n5 nd5 stage5
Aan5 [nd5 s5] na5 fast_and
Abn5 [n5 sn5] nb5 fast_and
Aon5 [na5 nb5] n6 fast_or
.model stage6 d_buffer(rise_delay=3.2e-11 fall_delay=3.2e-11)
Asn6 s6 sn6 fast_not
Adp6 p6 pd6 stage6
Aap6 [pd6 s6] pa6 fast_and
Abp6 [p6 sn6] pb6 fast_and
Aop6 [pa6 pb6] p7 fast_or
Adn6 n6 nd6 stage6
Aan6 [nd6 s6] na6 fast_and
Abn6 [n6 sn6] nb6 fast_and
Aon6 [na6 nb6] n7 fast_or
Aout [p7 n7] [clk_out clkb_out] to_analog
.ends
