LICQ start-up after enable
.include ../cells/licq.spice
.include licq_bench.inc
.param vin=0

xpoint vddq vdd en ph0 ph1 ph2 ph3 ph4 inp inn pq licq_point input={vin}

.save v(en) v(xpoint.xdut.hold) v(pq)
.tran 50p 250n
.control
run
set wr_singlescale
set wr_vecnames
let hold = v(xpoint.xdut.hold)
wrdata startup.data v(en) hold v(pq)
rusage time
.endc
.end
