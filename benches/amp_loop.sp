LICQ summing amplifier loop gain, differential and common mode

vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
ven ena 0 {vdd}
xen ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vhold holda 0 0
xhold holda 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

* ONE COPY FOR EACH TIAN PROBE INJECTION
* Each copy has its own source resistors, so no copy's injection reaches another.
.subckt loop_copy vdd cm en hold dp dn lp ln cmpp cmpn
rinp cm inp 500
rinn cm inn 500
rp cm p 200
rpb cm pb 200
rpq cm pq 200
rpqb cm pqb 200
xamp vdd 0 en inp inn sump sumn dp dn outcm licq_sum_amp
xlad vdd 0 hold p pb pq pqb sump sumn lp ln outcm cmpp cmpn licq_ladders
xcmp vdd 0 en en cmpp cmpn cmpout cmphold licq_comparator
cwout cmpout 0 5f
.ends loop_copy

* DIFFERENTIAL, VOLTAGE
x1 vdd cm en hold dp1 dn1 lp1 ln1 cp1 cn1 loop_copy
vtp1 lp1 dp1 dc 0 ac 1
vtn1 ln1 dn1 dc 0 ac 1 180
* DIFFERENTIAL, CURRENT
x2 vdd cm en hold dp2 dn2 lp2 ln2 cp2 cn2 loop_copy
vtp2 lp2 dp2 dc 0
vtn2 ln2 dn2 dc 0
itp2 0 lp2 dc 0 ac 1
itn2 0 ln2 dc 0 ac 1 180
* COMMON MODE, VOLTAGE
x3 vdd cm en hold dp3 dn3 lp3 ln3 cp3 cn3 loop_copy
vtp3 lp3 dp3 dc 0 ac 1
vtn3 ln3 dn3 dc 0 ac 1
* COMMON MODE, CURRENT
x4 vdd cm en hold dp4 dn4 lp4 ln4 cp4 cn4 loop_copy
vtp4 lp4 dp4 dc 0
vtn4 ln4 dn4 dc 0
itp4 0 lp4 dc 0 ac 1
itn4 0 ln4 dc 0 ac 1

.control
op
let out_cm_v = (v(dp1) + v(dn1)) / 2
let sum_cm_v = (v(x1.sump) + v(x1.sumn)) / 2
let tail_v = v(x1.xamp.tail)
print out_cm_v sum_cm_v tail_v
ac dec 40 1e4 3e10

let tv = -(v(dp1) - v(dn1)) / (v(lp1) - v(ln1))
let idm = (i(vtp2) - i(vtn2)) / 2
let ti = idm / (1 - idm)
let tdm = (tv * ti - 1) / (tv + ti + 2)
let dm_mag = mag(tdm)
let dm_phase = 180 / pi * cph(tdm)
meas ac dm_fc when dm_mag=1 fall=1
meas ac dm_ph find dm_phase at=dm_fc
let pm_deg = 180 + dm_ph
let dm_fc_mhz = dm_fc / 1e6
let dm_gain_db = db(dm_mag[0])

let tvc = -(v(dp3) + v(dn3)) / (v(lp3) + v(ln3))
let icm = (i(vtp4) + i(vtn4)) / 2
let tic = icm / (1 - icm)
let tcm = (tvc * tic - 1) / (tvc + tic + 2)
let cm_mag = mag(tcm)
let cm_phase = 180 / pi * cph(tcm)
meas ac cm_fc when cm_mag=1 fall=1
meas ac cm_ph find cm_phase at=cm_fc
let cm_pm_deg = 180 + cm_ph
let cm_fc_mhz = cm_fc / 1e6
let cm_gain_db = db(cm_mag[0])

print pm_deg dm_fc_mhz dm_gain_db cm_pm_deg cm_fc_mhz cm_gain_db
rusage time
.endc
.end
