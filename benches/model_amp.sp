LICQ summing amplifier with its ladders by AC, for the model's gain and pole

vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
ven ena 0 {vdd}
xen ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vhold holda 0 0
xhold holda 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

* INPUT THROUGH 500 OHM A SIDE, LADDER DRIVES HELD AT HALF SUPPLY
vsp sp 0 dc 0.9 ac 0.5
vsn sn 0 dc 0.9 ac 0.5 180
rsp sp inp 500
rsn sn inn 500
rp cm p 200
rpb cm pb 200
rpq cm pq 200
rpqb cm pqb 200

xamp vdd 0 en inp inn sump sumn outp outn outcm licq_sum_amp
xlad vdd 0 hold p pb pq pqb sump sumn outp outn outcm cmpp cmpn licq_ladders
xcmp vdd 0 en en cmpp cmpn cmpout cmphold licq_comparator
cwout cmpout 0 5f

.control
ac dec 10 100k 2g
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata model_amp.data out
rusage time
.endc
.end
