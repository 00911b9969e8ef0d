delay line at codes 0, 16 and 31
.include ../cells/licq_ladders.spice

* SUPPLIES
vdd vdd 0 {vdd}
vsum sum 0 {vdd/2}

* STIMULUS
ven enable_source 0 pulse(0 {vdd} 2n 100p 100p 1u 2u)
vph clock_source 0 pulse(0 {vdd} 0.3n 100p 100p 1.15n 2.5n)
vin input_source 0 pulse(0 {vdd} 2.7n 100p 100p 4.9n 10n)

* ONE DELAY LINE WITH ITS DRIVERS AND LOADS
.subckt fixture vdd sum enable_source clock_source input_source supply code0 code1 code2 code3 code4 p pb ready
ren enable_source enable_drive 500
xen enable_drive 0 0 vdd vdd en sky130_fd_sc_hd__buf_4
rph clock_source clock_drive 500
xph clock_drive 0 0 vdd vdd ph0 sky130_fd_sc_hd__buf_4
rin input_source input_drive 500
xin input_drive 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
rt0 code0 trim0 1k
rt1 code1 trim1 1k
rt2 code2 trim2 1k
rt3 code3 trim3 1k
rt4 code4 trim4 1k

xdut supply 0 en ph0 in trim0 trim1 trim2 trim3 trim4 p pb ready licq_delay_line

* F LADDERS, THE SAMPLER INPUTS AND THE COMPARATOR READY INPUT
vp p p_sense 0
xfp p_sense sum 0 licq_ladders_f
csample p 0 20f
vpb pb pb_sense 0
xfpb pb_sense sum 0 licq_ladders_f
cready ready 0 5f
.ends fixture

* CODES 0, 16 AND 31
vlow low 0 0
vhigh high 0 {vdd}
vsupply16 vdd supply16 0
x0 vdd sum enable_source clock_source input_source vdd low low low low low p0 pb0 ready0 fixture
x16 vdd sum enable_source clock_source input_source supply16 low low low low high p16 pb16 ready16 fixture
x31 vdd sum enable_source clock_source input_source vdd high high high high high p31 pb31 ready31 fixture

* Tighter truncation control holds the edge readings to a few ps. At the default the
* delays scatter by about 1% from edge to edge.
.option trtol=3
.tran 0.5n 63n
.save v(vdd) v(x0.in) v(x16.in) v(x31.in) v(x16.en) v(p0) v(p16) v(p31) v(pb16) v(ready16) v(x0.xdut.bias) v(x16.xdut.bias) i(vsupply16) i(v.x16.vp) i(v.x16.vpb)

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
let low_level = v(vdd)[0] * 0.1
let high_level = v(vdd)[0] * 0.9

* DELAY AT THE END OF THE RUN
* A failed measure keeps the value set here, so it cannot pass as a delay.
let rise0_s = -1
let fall0_s = -1
let rise16_s = -1
let fall16_s = -1
let rise31_s = -1
let fall31_s = -1
meas tran rise0_s trig v(x0.in) val=$&half rise=1 td=51.2n targ v(p0) val=$&half rise=1 td=51.2n
meas tran fall0_s trig v(x0.in) val=$&half fall=1 td=51.2n targ v(p0) val=$&half fall=1 td=51.2n
meas tran rise16_s trig v(x16.in) val=$&half rise=1 td=51.2n targ v(p16) val=$&half rise=1 td=51.2n
meas tran fall16_s trig v(x16.in) val=$&half fall=1 td=51.2n targ v(p16) val=$&half fall=1 td=51.2n
meas tran rise31_s trig v(x31.in) val=$&half rise=1 td=51.2n targ v(p31) val=$&half rise=1 td=51.2n
meas tran fall31_s trig v(x31.in) val=$&half fall=1 td=51.2n targ v(p31) val=$&half fall=1 td=51.2n

* READY AND SETTLING
let ready_s = -1
meas tran ready_s trig v(x16.en) val=$&half rise=1 targ v(ready16) val=$&half rise=1
meas tran first16_s trig v(x16.in) val=$&half fall=1 td=15n targ v(p16) val=$&half fall=1 td=15n
meas tran early16_s trig v(x16.in) val=$&half rise=1 td=32n targ v(p16) val=$&half rise=1 td=32n

* OUTPUT EDGES AT THE LADDER LOAD
meas tran p_rise_s trig v(p16) val=$&low_level rise=1 td=51.2n targ v(p16) val=$&high_level rise=1 td=51.2n
meas tran p_fall_s trig v(p16) val=$&high_level fall=1 td=51.2n targ v(p16) val=$&low_level fall=1 td=51.2n
meas tran pb_rise_s trig v(pb16) val=$&low_level rise=1 td=51.2n targ v(pb16) val=$&high_level rise=1 td=51.2n
meas tran pb_fall_s trig v(pb16) val=$&high_level fall=1 td=51.2n targ v(pb16) val=$&low_level fall=1 td=51.2n

* POWER OVER THREE INPUT PERIODS
meas tran supply16_a avg i(vsupply16) from=22n to=52n
let ladder_instant = v(p16) * i(v.x16.vp) + v(pb16) * i(v.x16.vpb)
meas tran ladder_w avg ladder_instant from=22n to=52n

* BIAS RIPPLE OVER ONE CLOCK PERIOD BETWEEN INPUT EDGES
* Read on the code-0 line, whose switching kick has died away by then.
meas tran ripple_v pp v(x0.xdut.bias) from=50.1n to=52.6n

* FIGURES
* An edge of p is read only after its own input edge and within the input half period.
* A line that has not settled can give an earlier or a later edge, so its delays are not
* printed and the trim span row fails.
let delay_code0_ns = (rise0_s + fall0_s) * 0.5e9
let delay_code16_ns = (rise16_s + fall16_s) * 0.5e9
let delay_code31_ns = (rise31_s + fall31_s) * 0.5e9
let readable = 1
foreach edge rise0_s fall0_s rise16_s fall16_s rise31_s fall31_s
  if ($edge le 0) or ($edge ge 4.9e-9)
    let readable = 0
  end
end
let ordered = (delay_code0_ns lt delay_code16_ns) and (delay_code16_ns lt delay_code31_ns)
if readable and ordered
  let delay_code0_rise_ns = rise0_s * 1e9
  let delay_code0_fall_ns = fall0_s * 1e9
  let delay_code16_rise_ns = rise16_s * 1e9
  let delay_code16_fall_ns = fall16_s * 1e9
  let delay_code31_rise_ns = rise31_s * 1e9
  let delay_code31_fall_ns = fall31_s * 1e9
  let lower_span = 1 - delay_code0_ns / delay_code16_ns
  let upper_span = delay_code31_ns / delay_code16_ns - 1
  let trim_span_pct = lower_span * 100
  if upper_span lt lower_span
    let trim_span_pct = upper_span * 100
  end
  echo "delay_code0_rise_ns = $&delay_code0_rise_ns"
  echo "delay_code0_fall_ns = $&delay_code0_fall_ns"
  echo "delay_code0_ns = $&delay_code0_ns"
  echo "delay_code16_rise_ns = $&delay_code16_rise_ns"
  echo "delay_code16_fall_ns = $&delay_code16_fall_ns"
  echo "delay_code16_ns = $&delay_code16_ns"
  echo "delay_code31_rise_ns = $&delay_code31_rise_ns"
  echo "delay_code31_fall_ns = $&delay_code31_fall_ns"
  echo "delay_code31_ns = $&delay_code31_ns"
  echo "trim_span_pct = $&trim_span_pct"
else
  echo "delay_line_codes: the delays at codes 0, 16 and 31 cannot be read as positive and ordered"
end
let error_after_ready_pct = (first16_s - fall16_s) / fall16_s * 100
let error_after_30ns_pct = (early16_s - rise16_s) / rise16_s * 100
let p_rise_ps = p_rise_s * 1e12
let p_fall_ps = p_fall_s * 1e12
let pb_rise_ps = pb_rise_s * 1e12
let pb_fall_ps = pb_fall_s * 1e12
let power_mw = supply16_a * v(vdd)[0] * 1e3
let ladder_power_mw = ladder_w * 1e3
let bias_ripple_mv = ripple_v * 1e3
if ready_s gt 0
  let ready_ns = ready_s * 1e9
  echo "ready_ns = $&ready_ns"
else
  echo "delay_line_codes: ready never rose"
end
echo "error_after_ready_pct = $&error_after_ready_pct"
echo "error_after_30ns_pct = $&error_after_30ns_pct"
echo "p_rise_ps = $&p_rise_ps"
echo "p_fall_ps = $&p_fall_ps"
echo "pb_rise_ps = $&pb_rise_ps"
echo "pb_fall_ps = $&pb_fall_ps"
echo "power_mw = $&power_mw"
echo "ladder_power_mw = $&ladder_power_mw"
echo "bias_ripple_mv = $&bias_ripple_mv"
rusage time
.endc
.end
