licq comparator probe
vdd vdd 0 {vdd}
xinv a y vss vss vdd vdd sky130_fd_sc_hd__inv_2
vss vss 0 0
va a 0 pulse(0 {vdd} 1n 0.1n 0.1n 2n 4n)
.tran 10p 5n
.meas tran x_ns trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.end
