LICQ supply power at zero input
.include ../cells/licq.spice
.include licq_bench.inc

xpoint vddq vdd en ph0 ph1 ph2 ph3 ph4 inp inn pq licq_point input=0

.save v(pq) i(vddq)
.tran 50p 260n
.control
run
set wr_singlescale
set wr_vecnames
wrdata power.data v(pq) i(vddq)
rusage time
.endc
.end
