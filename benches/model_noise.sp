LICQ comparator noise at its trip point, for the model's jitter estimate

vdd vdd 0 {vdd}
vss vss 0 0
ven ena 0 {vdd}
xen ena vss vss vdd vdd en sky130_fd_sc_hd__buf_2

* INPUT AT THE LOOP'S COMMON MODE
vcm cmpn 0 1.0
vdiff cmpp cmpn dc 0 ac 1

* COMPARATOR
* dec lies two inverters ahead of out, so 10 fF stands for the delay line's input here. The
* whole line at a standstill made every point of the servo sweep step gmin.
xdut vdd vss en en cmpp cmpn out hold licq_comparator
cout out vss 10f

.control
* SERVO TO THE TRIP POINT
* The gain to dec is some hundreds, so the input is swept coarsely, then in 2 uV steps
* about the crossing, and set where dec meets the level of the shorted copy of its
* inverter. Away from it the gain collapses and .noise misreads.
dc vdiff -10m 10m 200u
meas dc coarse_cmpp find v(cmpp) when v(xdut.dec)=v(xdut.trip)
let coarse_v = coarse_cmpp - 1.0
let fine_low = coarse_v - 200u
let fine_high = coarse_v + 200u
dc vdiff $&fine_low $&fine_high 2u
meas dc servo_cmpp find v(cmpp) when v(xdut.dec)=v(xdut.trip)
let servo_v = servo_cmpp - 1.0
let servo_mv = servo_v * 1e3
echo "servo_mv = $&servo_mv"
alter vdiff dc = $&servo_v
op
let dec_error_v = v(xdut.dec) - v(xdut.trip)
print dec_error_v

* GAIN AND NOISE AT DEC
ac lin 1 1meg 1meg
let gain_dec = abs(v(xdut.dec))
print gain_dec
noise v(xdut.dec) vdiff dec 20 1meg 10g
let onoise_uv = onoise_total * 1e6
print onoise_uv
rusage time
.endc
.end
