licq_comparator delay, hold and hysteresis at a triangle input

.include ../cells/licq_delay_line.spice

.param cm=1.0
* The comparator input capacitance adds to Ca, so the drive is raised to keep the stated slopes.
.param k=1.037

* SUPPLIES, THE COMPARATOR ALONE ON VDD
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0

* ENABLE AND READY THROUGH CELL BUFFERS
ven ena 0 pwl(0 0 3n 0 3.1n {vdd} 30n {vdd} 30.1n 0 35n 0 35.1n {vdd})
vready readya 0 pwl(0 0 20n 0 20.1n {vdd})
xen ena vss vss vddb vddb en sky130_fd_sc_hd__buf_2
xready readya vss vss vddb vddb ready sky130_fd_sc_hd__buf_2

* INPUT
* The amplifier output is a square wave that Ra and Ca turn into the triangle, so the source
* steps between levels and the slope at the zero crossing is the differential level over 40 ns.
vdrive drive 0 pwl(0 0.4 5n 0.4 5.1n -0.4 10n -0.4 10.1n 0.4 15n 0.4 15.1n -0.4 20n -0.4
+ 20.1n 0.4 25n 0.4 25.1n -0.4 30n -0.4 30.1n 0.4 35n 0.4 35.1n -0.4 40n -0.4 40.1n 0.4 45n 0.4
+ 45.1n -0.4 50n -0.4 50.1n 0.4 55n 0.4 55.1n -0.4 60n -0.4 60.1n 0.4 65n 0.4 65.1n -0.4 70n -0.4
+ 70.1n 0.4 75n 0.4 75.1n -0.4 80n -0.4 80.1n 0.4 85n 0.4 85.1n -0.4 90n -0.4 90.1n 0.4 95n 0.4
+ 95.1n -0.4 100n -0.4 100.1n 0.4 105n 0.4 105.1n -0.4 110n -0.4
* x = +0.75, first leg longer to reach the steady triangle
+ 110.1n 0.7 113.9n 0.7 114n -0.1 130.6n -0.1 130.7n 0.7 133.5n 0.7 133.6n -0.1 150.2n -0.1
+ 150.3n 0.7 153n 0.7 153.1n -0.1 169.7n -0.1
* x = -0.75
+ 169.8n 0.1 174.7n 0.1 174.8n -0.7 177.6n -0.7 177.7n 0.1 194.3n 0.1 194.4n -0.7 197.1n -0.7
+ 197.2n 0.1 213.8n 0.1 213.9n -0.7 216.7n -0.7
* slow ramps from -3.3 mV up to 2.7 mV and back, at 0.2 and then at 0.1 mV/ns
+ 216.8n 0.4 220.5n 0.4 220.6n 0.008 250.5n 0.008 250.6n -0.008 280.5n -0.008
+ 280.6n 0.004 340.5n 0.004 340.6n -0.004 400.5n -0.004)
esp sp 0 vol='cm + 0.5*k*v(drive)'
esn sn 0 vol='cm - 0.5*k*v(drive)'
rap sp cmpp 40k
ran sn cmpn 40k
cap cmpp vss 1p
can cmpn vss 1p
.ic v(cmpp)={cm-0.0125} v(cmpn)={cm+0.0125}
ediff diff 0 cmpp cmpn 1

* COMPARATOR, LOADED BY THE DELAY LINE INPUT AND THE CA SWITCH GATES
* out sees what in sees inside licq_delay_line: stage a (xreset, xswitch) and the
* load_a gate pair, copied at its own sizes. Stage a starves on a diode of its own and
* carries code 16 through 1 kOhm, so its output node moves as it does in the line.
xdut vdd vss en ready cmpp cmpn out hold licq_comparator
xstage vddb vss out node bias trim0 trim1 trim2 trim3 trim4 licq_delay_line_stage
xload_n1 load out load_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xload_n2 load_s en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xload_p1 load out vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xload_p2 load en vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbias_r vddb bias vss sky130_fd_pr__res_high_po w=0.35 l=15.5 $ about 45 uA, so the node crosses half supply 0.46 ns after out at tt
xbias_d bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger, as xdiode
rtrim0 trim0 vss 1k
rtrim1 trim1 vss 1k
rtrim2 trim2 vss 1k
rtrim3 trim3 vss 1k
rtrim4 trim4 vddb 1k
chold hold vss 20f

.save v(diff) v(out) v(hold) v(en) v(ready) v(node) i(vdd)
.tran 10p 400.5n

* HOLD
.meas tran t_hold trig v(ready) val={vdd/2} rise=1 targ v(hold) val={vdd/2} fall=1
.meas tran t_hold_off trig v(en) val={vdd/2} fall=1 targ v(hold) val={vdd/2} rise=1
.meas tran t_hold_en trig v(en) val={vdd/2} rise=2 targ v(hold) val={vdd/2} fall=2
.meas tran hold_wait min v(hold) from=4n to=19n
.meas tran out_off max v(out) from=31n to=35n
.meas tran hold_ns param='t_hold*1e9'
.meas tran hold_off_ns param='t_hold_off*1e9'
.meas tran hold_en_ns param='t_hold_en*1e9'
.meas tran hold_wait_v param='hold_wait'
.meas tran out_off_v param='out_off'

* ZERO INPUT, 10 MV/NS
.meas tran t_rise trig v(diff) val=0 td=70n rise=1 targ v(out) val={vdd/2} td=70n rise=1
.meas tran t_fall trig v(diff) val=0 td=70n fall=1 targ v(out) val={vdd/2} td=70n fall=1
.meas tran t_ramp trig v(diff) val=-2m td=70n rise=1 targ v(diff) val=2m td=70n rise=1
.meas tran supply avg i(vdd) from=60n to=100n
.meas tran delay_rise_ns param='t_rise*1e9'
.meas tran delay_fall_ns param='t_fall*1e9'
.meas tran delay_ns param='(t_rise+t_fall)*0.5e9'
.meas tran slope_mv_ns param='4e-3/t_ramp*1e-6'
.meas tran power_mw param='-supply*vdd*1e3'

* X = +0.75 AND -0.75, 17.5 AND 2.5 MV/NS
.meas tran t_fast_rise trig v(diff) val=0 td=130n rise=1 targ v(out) val={vdd/2} td=130n rise=1
.meas tran t_slow_fall trig v(diff) val=0 td=134n fall=1 targ v(out) val={vdd/2} td=134n fall=1
.meas tran t_slow_rise trig v(diff) val=0 td=180n rise=1 targ v(out) val={vdd/2} td=180n rise=1
.meas tran t_fast_fall trig v(diff) val=0 td=193n fall=1 targ v(out) val={vdd/2} td=193n fall=1
.meas tran t_ramp_fast trig v(diff) val=-2m td=130n rise=1 targ v(diff) val=2m td=130n rise=1
.meas tran t_ramp_slow trig v(diff) val=2m td=134n fall=1 targ v(diff) val=-2m td=134n fall=1
.meas tran delay_fast_rise_ns param='t_fast_rise*1e9'
.meas tran delay_fast_fall_ns param='t_fast_fall*1e9'
.meas tran delay_slow_rise_ns param='t_slow_rise*1e9'
.meas tran delay_slow_fall_ns param='t_slow_fall*1e9'
.meas tran delay_fast_ns param='(t_fast_rise+t_fast_fall)*0.5e9'
.meas tran delay_slow_ns param='(t_slow_rise+t_slow_fall)*0.5e9'
.meas tran slope_fast_mv_ns param='4e-3/t_ramp_fast*1e-6'
.meas tran slope_slow_mv_ns param='4e-3/t_ramp_slow*1e-6'

* SLOW RAMPS
* The row takes the 0.2 mV/ns pair. The delay at small overdrive adds a lag of the slope
* times the delay to each trip point, so the 0.1 mV/ns pair beside it is the closer
* reading of the static hysteresis.
.meas tran switch_rise find v(diff) when v(out)={vdd/2} td=221n rise=1
.meas tran switch_fall find v(diff) when v(out)={vdd/2} td=251n fall=1
.meas tran switch_rise_slow find v(diff) when v(out)={vdd/2} td=281n rise=1
.meas tran switch_fall_slow find v(diff) when v(out)={vdd/2} td=341n fall=1
.meas tran trip_difference_mv param='(switch_rise-switch_fall)*1e3'
.meas tran hysteresis_mv param='abs(switch_rise-switch_fall)*1e3'
.meas tran offset_mv param='(switch_rise+switch_fall)*0.5e3'
.meas tran hysteresis_slow_mv param='abs(switch_rise_slow-switch_fall_slow)*1e3'
.meas tran offset_slow_mv param='(switch_rise_slow+switch_fall_slow)*0.5e3'
.meas tran t_ramp_hyst trig v(diff) val=-1m td=221n rise=1 targ v(diff) val=1m td=221n rise=1
.meas tran t_ramp_slow_hyst trig v(diff) val=-1m td=281n rise=1 targ v(diff) val=1m td=281n rise=1
.meas tran slope_hyst_mv_ns param='2e-3/t_ramp_hyst*1e-6'
.meas tran slope_hyst_slow_mv_ns param='2e-3/t_ramp_slow_hyst*1e-6'

.end
