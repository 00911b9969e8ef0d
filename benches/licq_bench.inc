* SUPPLIES, THE QUANTIZER ALONE ON VDDQ
vddq vddq 0 {vdd}
vdd vdd 0 {vdd}

* ENABLE AND PHASES THROUGH CELL BUFFERS
ven ena 0 pulse(0 {vdd} 2n 100p 100p 10u 20u)
xen ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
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
