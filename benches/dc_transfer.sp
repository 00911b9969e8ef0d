LICQ bitstream mean against five DC inputs within +-0.75 of full scale
.include ../cells/licq.spice
.include licq_bench.inc

* The mean is taken over every whole cycle from 80 ns, at least 160 ns of them, so one
* 250 ps slot moves it by under 0.35% of full scale.
xa vddq vdd en ph0 ph1 ph2 ph3 ph4 trim0 trim1 trim2 trim3 trim4 inp_a inn_a pq_a licq_point input=-0.3
xb vddq vdd en ph0 ph1 ph2 ph3 ph4 trim0 trim1 trim2 trim3 trim4 inp_b inn_b pq_b licq_point input=-0.15
xc vddq vdd en ph0 ph1 ph2 ph3 ph4 trim0 trim1 trim2 trim3 trim4 inp_c inn_c pq_c licq_point input=0
xd vddq vdd en ph0 ph1 ph2 ph3 ph4 trim0 trim1 trim2 trim3 trim4 inp_d inn_d pq_d licq_point input=0.15
xe vddq vdd en ph0 ph1 ph2 ph3 ph4 trim0 trim1 trim2 trim3 trim4 inp_e inn_e pq_e licq_point input=0.3

.save v(pq_a) v(inp_a) v(inn_a) v(pq_b) v(inp_b) v(inn_b) v(pq_c) v(inp_c) v(inn_c) v(pq_d) v(inp_d) v(inn_d) v(pq_e) v(inp_e) v(inn_e)
.tran 50p 300n
.control
run
set wr_singlescale
set wr_vecnames
wrdata dc_transfer.data v(pq_a) v(inp_a) v(inn_a) v(pq_b) v(inp_b) v(inn_b) v(pq_c) v(inp_c) v(inn_c) v(pq_d) v(inp_d) v(inn_d) v(pq_e) v(inp_e) v(inn_e)
rusage time
.endc
.end
