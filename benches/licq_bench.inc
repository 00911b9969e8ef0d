* SUPPLIES, THE QUANTIZER ALONE ON VDDQ
vddq vddq 0 {vdd}
vdd vdd 0 {vdd}

* ENABLE AND PHASES THROUGH CELL BUFFERS
ven ena 0 pulse(0 {vdd} 2n 100p 100p 10u 20u)
xen ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
* Each phase crosses vdd/2 rising at 0.05 ns plus 0.5 ns a phase, with a 100 ps edge from 10
* to 90%. The corners of pulse sources are time-step breakpoints, eight a nanosecond for
* five phases, and they doubled the cost of every quantizer run.
bph0 pha0 0 v = {vdd}*0.5*(1 + tanh(8.8*sin(2*pi*400e6*(time - 0.05e-9))))
bph1 pha1 0 v = {vdd}*0.5*(1 + tanh(8.8*sin(2*pi*400e6*(time - 0.55e-9))))
bph2 pha2 0 v = {vdd}*0.5*(1 + tanh(8.8*sin(2*pi*400e6*(time - 1.05e-9))))
bph3 pha3 0 v = {vdd}*0.5*(1 + tanh(8.8*sin(2*pi*400e6*(time - 1.55e-9))))
bph4 pha4 0 v = {vdd}*0.5*(1 + tanh(8.8*sin(2*pi*400e6*(time - 2.05e-9))))
xph0 pha0 0 0 vdd vdd ph0 sky130_fd_sc_hd__buf_4
xph1 pha1 0 0 vdd vdd ph1 sky130_fd_sc_hd__buf_4
xph2 pha2 0 0 vdd vdd ph2 sky130_fd_sc_hd__buf_4
xph3 pha3 0 0 vdd vdd ph3 sky130_fd_sc_hd__buf_4
xph4 pha4 0 0 vdd vdd ph4 sky130_fd_sc_hd__buf_4

* QUANTIZER AT ONE INPUT AND CODE 16
* Source of 500 Ohm each side, code through 1 kOhm, pq loaded by a flip-flop.
.subckt licq_point vddq vdd en ph0 ph1 ph2 ph3 ph4 inp inn pq input=0
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 vdd 1k
vsp sp 0 {0.9 + input/2}
vsn sn 0 {0.9 - input/2}
rsp sp inp 500
rsn sn inn 500
xdut vddq 0 en inp inn ph0 ph1 ph2 ph3 ph4 trim0 trim1 trim2 trim3 trim4 pq pqb p licq
xff ph0 pq 0 0 vdd vdd ffq sky130_fd_sc_hd__dfxtp_1
cpq pq 0 10f
.ends licq_point
