delay line trial
xdut vdd 0 licq_delay_line
vdd vdd 0 {vdd}
r1 vdd 0 1k
.tran 1n 10n
.meas tran v_v find v(vdd) at=5n
.end
