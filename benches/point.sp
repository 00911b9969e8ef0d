.include ../cells/licq.spice
.include licq_bench.inc

xpoint vddq vdd en ph0 ph1 ph2 ph3 ph4 inp_{name} inn_{name} pq_{name} licq_point input={value}

.save v(pq_{name}) v(inp_{name}) v(inn_{name})
.tran 50p {stop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {bench}_{name}.data v(pq_{name}) v(inp_{name}) v(inn_{name})
rusage time
.endc
.end
