LICQ ladders, F and G into summing nodes held at a fixed voltage
* One copy of licq_ladders is driven on p and pb, the other on pq and pqb, each port through
* the 300 Ohm of the sampler's output drivers. F and G are the summing-node currents per volt
* at the port, times the DC path RG of their own side at the corner.

vdd vdd 0 {vdd}
vhold hold 0 0
vout out 0 {vdd/2}

.subckt ladder_copy vdd hold out p_source pb_source pq_source pqb_source sump sumn
rp p_source p 300
rpb pb_source pb 300
rpq pq_source pq 300
rpqb pqb_source pqb 300
xlad vdd 0 hold p pb pq pqb sump sumn out out outcm cmpp cmpn licq_ladders
.ends ladder_copy

* F, DRIVEN ON P AND PB
vf_p f_p 0 dc {vdd/2} ac 1
vf_pb f_pb 0 dc {vdd/2} ac 1 180
vf_pq f_pq 0 dc {vdd/2}
vf_pqb f_pqb 0 dc {vdd/2}
vf_sump f_sump 0 {vdd/2}
vf_sumn f_sumn 0 {vdd/2}
xf vdd hold out f_p f_pb f_pq f_pqb f_sump f_sumn ladder_copy

* G, DRIVEN ON PQ AND PQB
* pq and pqb sit 0.1 V either side of the summing nodes, so that the operating point gives RG.
vg_p g_p 0 dc {vdd/2}
vg_pb g_pb 0 dc {vdd/2}
vg_pq g_pq 0 dc {vdd/2 + 0.1} ac 1
vg_pqb g_pqb 0 dc {vdd/2 - 0.1} ac 1 180
vg_sump g_sump 0 {vdd/2}
vg_sumn g_sumn 0 {vdd/2}
xg vdd hold out g_p g_pb g_pq g_pqb g_sump g_sumn ladder_copy

.control
set num_threads=1
op
let rg_n = (v(xg.pq) - v(g_sumn)) / i(vg_sumn)
let rg_p = (v(xg.pqb) - v(g_sump)) / i(vg_sump)
let rg_n_kohm = rg_n / 1e3
let rg_p_kohm = rg_p / 1e3
print rg_n_kohm rg_p_kohm
set rg_n_value = $&rg_n
set rg_p_value = $&rg_p

ac dec 50 100k 1g
let rg_n = $rg_n_value
let rg_p = $rg_p_value
let f_n = rg_n * i(vf_sumn) / v(xf.p)
let f_p = rg_p * i(vf_sump) / v(xf.pb)
let g_n = rg_n * i(vg_sumn) / v(xg.pq)
let g_p = rg_p * i(vg_sump) / v(xg.pqb)

* SUM
let sum_n = f_n + g_n
let sum_p = f_p + g_p
let sum_n_error = mag(sum_n - 1)
let sum_p_error = mag(sum_p - 1)
let sum_n_error_ppm = vecmax(sum_n_error) * 1e6
let sum_p_error_ppm = vecmax(sum_p_error) * 1e6
let sum_n_phase_max_deg = vecmax(abs(cph(sum_n))) * 180 / pi
let sum_p_phase_max_deg = vecmax(abs(cph(sum_p))) * 180 / pi
print sum_n_error_ppm sum_p_error_ppm sum_n_phase_max_deg sum_p_phase_max_deg

* MAGNITUDES AT 1 MHZ, THE NATURAL FREQUENCY AND THE LIMIT CYCLE
let f_n_mag = mag(f_n)
let f_p_mag = mag(f_p)
let g_n_mag = mag(g_n)
let g_p_mag = mag(g_p)
meas ac f_n_1mhz find f_n_mag at=1e6
meas ac f_p_1mhz find f_p_mag at=1e6
meas ac g_n_1mhz find g_n_mag at=1e6
meas ac g_p_1mhz find g_p_mag at=1e6
meas ac f_n_14mhz find f_n_mag at=14.2e6
meas ac f_p_14mhz find f_p_mag at=14.2e6
meas ac g_n_14mhz find g_n_mag at=14.2e6
meas ac g_p_14mhz find g_p_mag at=14.2e6
meas ac f_n_100mhz find f_n_mag at=100e6
meas ac f_p_100mhz find f_p_mag at=100e6
meas ac g_n_100mhz find g_n_mag at=100e6
meas ac g_p_100mhz find g_p_mag at=100e6

* DOUBLE ZERO OF F AT DC, 40 DB A DECADE
meas ac f_n_100khz find f_n_mag at=100e3
meas ac f_p_100khz find f_p_mag at=100e3
let f_n_slope_db = 20 * log10(f_n_1mhz / f_n_100khz)
let f_p_slope_db = 20 * log10(f_p_1mhz / f_p_100khz)

* POLES
* F = k s^2 / (s^2 + 2 z wn s + wn^2) has a phase of 90 degrees at wn, where its magnitude
* is k / (2 z). k is read at 1 GHz, where F is within 0.05% of it.
let f_n_phase = cph(f_n) * 180 / pi
let f_p_phase = cph(f_p) * 180 / pi
meas ac f_n_natural when f_n_phase=90
meas ac f_p_natural when f_p_phase=90
meas ac f_n_at_natural find f_n_mag at=$&f_n_natural
meas ac f_p_at_natural find f_p_mag at=$&f_p_natural
meas ac f_n_high find f_n_mag at=1e9
meas ac f_p_high find f_p_mag at=1e9
let f_n_natural_mhz = f_n_natural / 1e6
let f_p_natural_mhz = f_p_natural / 1e6
let f_n_damping = f_n_high / (2 * f_n_at_natural)
let f_p_damping = f_p_high / (2 * f_p_at_natural)
print f_n_slope_db f_p_slope_db f_n_natural_mhz f_p_natural_mhz f_n_damping f_p_damping

set wr_singlescale
set wr_vecnames
wrdata ladder_ac.data f_n_mag g_n_mag f_n_phase f_p_mag g_p_mag f_p_phase sum_n_error sum_p_error
rusage time
.endc
.end
