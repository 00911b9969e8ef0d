LICQ sampler, p edges swept across the sampling instants of flop 0 in 1 ps steps
* p rises near the ph0 rising edge at 2.5 ns and falls near the one at 5 ns, as short a
* pulse as p has inside the input range. Both edges move together, so each run crosses both
* sampling instants of flop 0.

vdd vdd 0 {vdd}
ven ena 0 {vdd}
xen ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* PHASES, 400 MHz, 500 ps APART
vph0 pha0 0 pulse(0 {vdd} 0 100p 100p 1.15n 2.5n)
vph1 pha1 0 pulse(0 {vdd} 0.5n 100p 100p 1.15n 2.5n)
vph2 pha2 0 pulse(0 {vdd} 1.0n 100p 100p 1.15n 2.5n)
vph3 pha3 0 pulse(0 {vdd} 1.5n 100p 100p 1.15n 2.5n)
vph4 pha4 0 pulse(0 {vdd} 2.0n 100p 100p 1.15n 2.5n)
xph0 pha0 0 0 vdd vdd ph0 sky130_fd_sc_hd__buf_4
xph1 pha1 0 0 vdd vdd ph1 sky130_fd_sc_hd__buf_4
xph2 pha2 0 0 vdd vdd ph2 sky130_fd_sc_hd__buf_4
xph3 pha3 0 0 vdd vdd ph3 sky130_fd_sc_hd__buf_4
xph4 pha4 0 0 vdd vdd ph4 sky130_fd_sc_hd__buf_4

* DATA
.param rise_at=2.5n fall_at=5n
vp pa 0 pwl(0 0 {rise_at} 0 {rise_at + 100p} {vdd} {fall_at} {vdd} {fall_at + 100p} 0)
xp pa 0 0 vdd vdd p sky130_fd_sc_hd__buf_4

xdut vdd 0 en p ph0 ph1 ph2 ph3 ph4 pq pqb licq_sampler

* G LADDER LOAD, SUMMING NODES AND AMPLIFIER OUTPUTS AT THEIR DC LEVELS
vsum sum 0 {vdd/2}
vout out 0 {vdd*0.55}
vmid mid 0 {vdd/2}
vhold hold 0 0
xlad vdd 0 hold mid mid pq pqb sum sum out out outcm cmpp cmpn licq_ladders
xff ph0 pq 0 0 vdd vdd ffq sky130_fd_sc_hd__dfxtp_1
cpq pq 0 10f

.control
set num_threads=1
option noinit
* Vectors of the const plot outlive the runs, and a let from inside a run only updates them
* if they exist there already.
setplot const
let half = @vdd[dc] / 2
let step = 0
let index = 0
let rise_middle = 0
let fall_middle = 0
let rise_instant = 0
let fall_instant = 0
let rise_now = 0
let fall_now = 0

* BRACKET
* p 400 ps ahead of the ph0 edge at the sources is sampled as the new level, and p 400 ps
* behind it as the old one. A bracket that does not hold stops the run without data.
let rise_early = 2.1e-9
let rise_late = 2.9e-9
let fall_early = 4.6e-9
let fall_late = 5.4e-9
alterparam rise_at = $&rise_early
alterparam fall_at = $&fall_early
reset
tran 5p 6.3n
meas tran rise_sample find v(xdut.s0) at=3.7n
meas tran fall_sample find v(xdut.s0) at=6.2n
if rise_sample < half or fall_sample > half
  echo "error: flop 0 does not take the new level of p 400 ps ahead of the ph0 edges"
  quit
end
alterparam rise_at = $&rise_late
alterparam fall_at = $&fall_late
reset
tran 5p 6.3n
meas tran rise_sample find v(xdut.s0) at=3.7n
meas tran fall_sample find v(xdut.s0) at=6.2n
if rise_sample > half or fall_sample < half
  echo "error: flop 0 takes the new level of p 400 ps behind the ph0 edges"
  quit
end

* BISECTION, BOTH EDGES IN THE SAME RUNS, TO 0.8 PS
let step = 0
while step < 10
  let rise_middle = (rise_early + rise_late) / 2
  let fall_middle = (fall_early + fall_late) / 2
  alterparam rise_at = $&rise_middle
  alterparam fall_at = $&fall_middle
  reset
  tran 5p 6.3n
  meas tran rise_sample find v(xdut.s0) at=3.7n
  meas tran fall_sample find v(xdut.s0) at=6.2n
  if rise_sample > half
    let rise_early = rise_middle
  else
    let rise_late = rise_middle
  end
  if fall_sample < half
    let fall_early = fall_middle
  else
    let fall_late = fall_middle
  end
  let step = step + 1
end
let rise_instant = (rise_early + rise_late) / 2
let fall_instant = (fall_early + fall_late) / 2
let rise_instant_ps = (rise_instant - 2.5e-9) * 1e12
let fall_instant_ps = (fall_instant - 5e-9) * 1e12
print rise_instant_ps fall_instant_ps

* SWEEP, 15 PS EITHER SIDE IN 1 PS STEPS
let index = 0
while index < 31
  let offset = (index - 15) * 1e-12
  let rise_now = rise_instant + offset
  let fall_now = fall_instant + offset
  alterparam rise_at = $&rise_now
  alterparam fall_at = $&fall_now
  reset
  tran 5p 8n
  set wr_singlescale
  set wr_vecnames
  set name = sampler_sweep_{$&index}.data
  wrdata $name v(p) v(ph0) v(xdut.s0) v(pq)
  let index = index + 1
end
rusage time
.endc
.end
