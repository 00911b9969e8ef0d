LICQ trim search restarted by en pulsed low for 80 ns during a count
.include ../cells/licq.spice
.include licq_bench.inc

* ENABLE WITH ITS PULSE
* The enable of licq_bench.inc drives nothing here. At tt on the extracted core the second
* search step, at code 24, counts from about 290 to 465 ns, so en is low from 330 to 410 ns.
ven_pulse enable_a 0 pwl(0 0 2n 0 2.1n {vdd} 330n {vdd} 330.1n 0 410n 0 410.1n {vdd})
xenable enable_a 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2

* QUANTIZER AT ZERO INPUT
vsp sp 0 0.9
vsn sn 0 0.9
rsp sp inp 500
rsn sn inn 500
xdut vddq 0 enable inp inn ph0 ph1 ph2 ph3 ph4 trim0 trim1 trim2 trim3 trim4 pq pqb p licq
xff ph0 pq 0 0 vdd vdd ffq sky130_fd_sc_hd__dfxtp_1
cpq pq 0 10f

* TRIM SEARCH
ainputs [ph0 enable pq] [clk_d en_d pq_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
atrim [clk_d en_d pq_d] [code4_d code3_d code2_d code1_d code0_d done_d error_d] trim_logic
* ngspice lowers the case of sim_args, so the .vvp is reached from the run folder
* (build/signoff/CONFIG/spec/trim_en_pulse/CORNER) by a relative path with no capitals.
.model trim_logic d_cosim simulation="ivlng" sim_args=["../../../../../rtl/licq_trim_cosim.vvp"] delay=10p
aoutputs [code4_d code3_d code2_d code1_d code0_d done_d error_d] [code4 code3 code2 code1 code0 done error] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* CODE TO THE DELAY LINE THROUGH CELL BUFFERS
xtrim0 code0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xtrim1 code1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xtrim2 code2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xtrim3 code3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xtrim4 code4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1

.save v(enable) v(pq) v(done) v(error) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
.tran 50p 1.75u
.control
set num_threads=1
set xtrtol=7

* CODE 16 AT 100 NS, OR THE LOGIC IS NOT RUNNING
stop when time > 100e-9
run
let code_msb = v(trim4)
if code_msb[length(code_msb) - 1] < 0.9
  echo "error: the trim code is not 16 at 100 ns, so the trim logic is not running"
  quit
end
delete all

* The search that follows the pulse ends near 1.43 us, and the run stops 150 ns after done.
stop when v(done) > 0.9
resume
let stop_at = time[length(time) - 1] + 150e-9
delete all
stop when time > $&stop_at
resume
let en = v(enable)
set wr_singlescale
set wr_vecnames
wrdata trim_en_pulse.data en v(pq) v(done) v(error) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
rusage time
.endc
.end
