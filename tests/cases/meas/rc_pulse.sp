rc low-pass for the s21-pulse test
* tau = 20 ps. The ac source is 2 V, so v(out) is twice the transfer function.
vsrc in 0 dc 0 ac 2 pulse(0 0.3 100p 10p 10p 52.5p 10n)
r1 in out 50
c1 out 0 0.4p
.control
set wr_singlescale
set wr_vecnames
ac dec 40 10meg 400g
wrdata rc_ac.txt v(out) v(in)
tran 0.5p 560p 0 1p
wrdata rc_tran.txt v(out)
wrdata rc_source.txt v(out) v(in)
.endc
.end
