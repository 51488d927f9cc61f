* Two stand-ins, each with a 3 mV source in series with inp, one of either sign, clocked at 10 ns
* while their inputs ramp through 4 mV in 400 ns about the trip point that the source should give.
vdd vdda 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n 100p 100p 4.8n 10n)
vcm cm 0 {vcmo}

* PLUS 3 MV IN SERIES, TRIP NEAR -3 MV
vrampp_a inp_a cm pwl(0 -2.5m 400n -0.5m)
vrampn_a cm inn_a pwl(0 -2.5m 400n -0.5m)
vshift_a shifted_a inp_a 3m
xa shifted_a inn_a clk outp_a outn_a q_a qb_a vdda 0 strongarm

* MINUS 3 MV IN SERIES, TRIP NEAR +3 MV
vrampp_b inp_b cm pwl(0 0.5m 400n 2.5m)
vrampn_b cm inn_b pwl(0 0.5m 400n 2.5m)
vshift_b shifted_b inp_b -3m
xb shifted_b inn_b clk outp_b outn_b q_b qb_b vdda 0 strongarm

.control
tran 100p 402n
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(q_a) v(q_b)
.endc
.end
