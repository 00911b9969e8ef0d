.subckt licq_sampler vdd vss en p ph0 ph1 ph2 ph3 ph4 pq pqb

* PHASE BUFFERS
xclock0 ph0 clk0 clkb0 vdd vss licq_sampler_clock
xclock1 ph1 clk1 clkb1 vdd vss licq_sampler_clock
xclock2 ph2 clk2 clkb2 vdd vss licq_sampler_clock
xclock3 ph3 clk3 clkb3 vdd vss licq_sampler_clock
xclock4 ph4 clk4 clkb4 vdd vss licq_sampler_clock

* DATA BUFFER
xdata_inverter p pb_buf vdd vss licq_sampler_inv wn=1 wp=2
xdata_buffer pb_buf d vdd vss licq_sampler_inv wn=2 wp=4 $ drives ten transmission gates

* DOUBLE-EDGE FLIP-FLOPS
xflop0 d clk0 clkb0 s0 vdd vss licq_sampler_detff
xflop1 d clk1 clkb1 s1 vdd vss licq_sampler_detff
xflop2 d clk2 clkb2 s2 vdd vss licq_sampler_detff
xflop3 d clk3 clkb3 s3 vdd vss licq_sampler_detff
xflop4 d clk4 clkb4 s4 vdd vss licq_sampler_detff

* MAJORITY OF FIVE
* MAJ5 = MAJ3(s0, MAJ3(s1,s2,s3), MAJ3(s0, MAJ3(s1,s2,s4), MAJ3(s1,s3,s4))), built from
* inverting MAJ3 gates. MAJ3 is self-dual, so a gate fed with complements gives the true function.
xmajority_123 s1 s2 s3 m123b vdd vss licq_sampler_maj3b
xmajority_124 s1 s2 s4 m124b vdd vss licq_sampler_maj3b
xmajority_134 s1 s3 s4 m134b vdd vss licq_sampler_maj3b
xinvert_s0 s0 s0b vdd vss licq_sampler_inv wn=0.42 wp=0.84
xmajority_y s0b m124b m134b y vdd vss licq_sampler_maj3b
xinvert_123 m123b m123 vdd vss licq_sampler_inv wn=0.42 wp=0.84
xmajority_all s0 m123 y majb vdd vss licq_sampler_maj3b wn=1.26 wp=3.36 $ drives the 10 um output gate; strong pull-up evens the two edges of pq

* OUTPUTS, HELD LOW WITH EN LOW
* Each output drives a G ladder, about 11k to vss just after an edge, so the drivers are near 300 Ohm.
xenable_inverter en enb vdd vss licq_sampler_inv wn=0.42 wp=0.84
xgate_up_majority pq_stack majb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two in series for the NOR
xgate_up_enable pq enb pq_stack vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate_down_majority pq majb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_down_enable pq enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutput_b pq pqb vdd vss licq_sampler_inv wn=2 wp=4

* WIRE LOADS
cwire_d d vss 10f
cwire_pq pq vss 5f
cwire_pqb pqb vss 5f
.ends licq_sampler

.subckt licq_sampler_clock ph clk clkb vdd vss
xinverter1 ph clkb vdd vss licq_sampler_inv wn=1 wp=2
xinverter2 clkb clk vdd vss licq_sampler_inv wn=1 wp=2
.ends licq_sampler_clock

.subckt licq_sampler_inv a y vdd vss wn=0.42 wp=0.84
xpull_down y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpull_up y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends licq_sampler_inv

.subckt licq_sampler_tgate a b on onb vdd vss
xpass_n a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpass_p a onb b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends licq_sampler_tgate

.subckt licq_sampler_detff d clk clkb q vdd vss
* Latch one is open while clk is high, latch two while it is low. The output takes the
* closed latch, so q changes on both edges.
xpass1 d n1 clk clkb vdd vss licq_sampler_tgate
xinvert1 n1 n1b vdd vss licq_sampler_inv wn=0.42 wp=0.84
xkeeper1 n1b k1 vdd vss licq_sampler_keeper
xfeedback1 k1 n1 clkb clk vdd vss licq_sampler_tgate

xpass2 d n2 clkb clk vdd vss licq_sampler_tgate
xinvert2 n2 n2b vdd vss licq_sampler_inv wn=0.42 wp=0.84
xkeeper2 n2b k2 vdd vss licq_sampler_keeper
xfeedback2 k2 n2 clk clkb vdd vss licq_sampler_tgate

xselect1 n1b mux clkb clk vdd vss licq_sampler_tgate
xselect2 n2b mux clk clkb vdd vss licq_sampler_tgate
xoutput mux q vdd vss licq_sampler_inv wn=0.84 wp=1.68
.ends licq_sampler_detff

.subckt licq_sampler_keeper a y vdd vss
* Long devices so the input gate always wins
xpull_down y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpull_up y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends licq_sampler_keeper

.subckt licq_sampler_maj3b a b c y vdd vss wn=0.84 wp=1.68
* Mirror gate: y = not(ab + c(a + b))
xdown_a y a down_ab vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xdown_b down_ab b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xdown_c y c down_c vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xdown_c_a down_c a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xdown_c_b down_c b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xup_a y a up_ab vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xup_b up_ab b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xup_c y c up_c vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xup_c_a up_c a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xup_c_b up_c b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends licq_sampler_maj3b
