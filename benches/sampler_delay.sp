LICQ sampler output delays
* p changes about 125 ps after the ph0 rising edge at 20 ns and at 30 ns, so the third
* new sample, which flips the majority, is taken by the falling edge of ph4 at 20.75 ns
* and 30.75 ns. The delays run from that clock edge at the pin to pq.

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
vp pa 0 pulse(0 {vdd} 20.125n 100p 100p 9.9n 40n)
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

.tran 5p 40n
.meas tran tsetup trig v(ph0) val={vdd/2} rise=9 targ v(p) val={vdd/2} rise=1
.meas tran t_pq_rise trig v(ph4) val={vdd/2} fall=8 targ v(pq) val={vdd/2} rise=1 td=20n
.meas tran t_pq_fall trig v(ph4) val={vdd/2} fall=12 targ v(pq) val={vdd/2} fall=1 td=30n
.meas tran t_pqb_fall trig v(ph4) val={vdd/2} fall=8 targ v(pqb) val={vdd/2} fall=1 td=20n
.meas tran t_pqb_rise trig v(ph4) val={vdd/2} fall=12 targ v(pqb) val={vdd/2} rise=1 td=30n
.meas tran idd avg i(vdd) from=2.5n to=37.5n
.meas tran setup_ps param='tsetup*1e12'
.meas tran pq_rise_ns param='t_pq_rise*1e9'
.meas tran pq_fall_ns param='t_pq_fall*1e9'
.meas tran pqb_rise_ns param='t_pqb_rise*1e9'
.meas tran pqb_fall_ns param='t_pqb_fall*1e9'

* The G ladders see pq - pqb, whose edge is the mean of the two. A rising edge of pq that is
* slower than its falling edge lengthens every pulse of G but not of the bitstream.
.meas tran g_rise_ns param='(t_pq_rise+t_pqb_fall)*0.5e9'
.meas tran g_fall_ns param='(t_pq_fall+t_pqb_rise)*0.5e9'
.meas tran g_skew_ps param='(t_pq_rise+t_pqb_fall-t_pq_fall-t_pqb_rise)*0.5e12'
.meas tran power_mw param='-idd*vdd*1e3'
.end
