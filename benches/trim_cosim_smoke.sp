LICQ trim search in d_cosim around a behavioural loop

* CLOCK AND ENABLE
vclk clk_pin 0 pulse(0 1.8 0.3n 100p 100p 1.15n 2.5n)
ven en_pin 0 pwl(0 0 40.37n 0 40.47n 1.8)

* TO DIGITAL
ainputs [clk_pin en_pin pq_pin] [clk en pq] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* TRIM SEARCH
* The .vvp path stays in lower case, because ngspice lowers sim_args and Icarus would not
* find the file.
atrim [clk en pq] [code4 code3 code2 code1 code0 done error] trim
.model trim d_cosim simulation="ivlng" sim_args=["build/rtl/licq_trim_cosim.vvp"] delay=10p

* TO ANALOG
aoutputs [code4 code3 code2 code1 code0 done error]
+ [code4_pin code3_pin code2_pin code1_pin code0_pin done_pin error_pin] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p

* LOOP MODEL
* The slow corner, 78 MHz at code 16 and a period of 12.82 ns x (0.65 + 0.7 x code/32)
bcode code_value 0 v=(16*v(code4_pin) + 8*v(code3_pin) + 4*v(code2_pin) + 2*v(code1_pin) + v(code0_pin)) / 1.8
aloop code_value oscillation loop
.model loop d_osc cntl_array=[0 4 8 12 16 20 24 28 31]
+ freq_array=[120e6 105.77e6 94.55e6 85.48e6 78e6 71.73e6 66.39e6 61.78e6 58.73e6]
+ duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p
agate [oscillation en] pq_held gate
.model gate d_and rise_delay=10p fall_delay=10p
apq [pq_held] [pq_pin] to_analog

.control
set num_threads=1
shell mkdir -p build/trim
shell iverilog -g2012 -o build/trim/licq_trim_cosim.vvp rtl/licq_trim_cosim.sv rtl/licq_trim.sv
if $shellstatus > 0
  quit 1
end
save clk_pin en_pin pq_pin done_pin error_pin code_value
tran 20p 1.35u

* RESULTS
meas tran en_s when v(en_pin)=0.9 rise=1
meas tran done_s when v(done_pin)=0.9 rise=1
meas tran trim_code find v(code_value) at=1.3u
meas tran error_v find v(error_pin) at=1.3u
meas tran cycles_s trig v(pq_pin) val=0.9 td=$&done_s rise=1 targ v(pq_pin) val=0.9 td=$&done_s rise=11
let search_us = (done_s - en_s) * 1e6
let freq_mhz = 10 / cycles_s / 1e6
let error_flag = error_v / 1.8
print search_us trim_code freq_mhz error_flag
.endc

.end
