LICQ conversion of DC inputs at -0.5 and +0.5 of full scale
.include ../cells/licq.spice
.include licq_bench.inc

xneg vddq vdd en ph0 ph1 ph2 ph3 ph4 inp_neg inn_neg pq_neg licq_point input=-0.2
xpos vddq vdd en ph0 ph1 ph2 ph3 ph4 inp_pos inn_pos pq_pos licq_point input=0.2

.save v(pq_neg) v(inp_neg) v(inn_neg) v(pq_pos) v(inp_pos) v(inn_pos)
.tran 50p 200n
.control
run
set wr_singlescale
set wr_vecnames
wrdata convert.data v(pq_neg) v(inp_neg) v(inn_neg) v(pq_pos) v(inp_pos) v(inn_pos)
rusage time
.endc
.end
