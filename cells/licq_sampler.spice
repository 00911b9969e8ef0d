.subckt licq_sampler vdd vss en p ph0 ph1 ph2 ph3 ph4 pq pqb

* PHASE BUFFERS
xb0 ph0 clk0 clkb0 vdd vss licq_sampler_clock
xb1 ph1 clk1 clkb1 vdd vss licq_sampler_clock
xb2 ph2 clk2 clkb2 vdd vss licq_sampler_clock
xb3 ph3 clk3 clkb3 vdd vss licq_sampler_clock
xb4 ph4 clk4 clkb4 vdd vss licq_sampler_clock

* DATA BUFFER
xdi p pb_buf vdd vss licq_sampler_inv wn=1 wp=2
xdb pb_buf d vdd vss licq_sampler_inv wn=2 wp=4

* DOUBLE-EDGE FLIP-FLOPS
xf0 d clk0 clkb0 s0 vdd vss licq_sampler_detff
xf1 d clk1 clkb1 s1 vdd vss licq_sampler_detff
xf2 d clk2 clkb2 s2 vdd vss licq_sampler_detff
xf3 d clk3 clkb3 s3 vdd vss licq_sampler_detff
xf4 d clk4 clkb4 s4 vdd vss licq_sampler_detff

* MAJORITY OF FIVE
* MAJ5 = MAJ3(s0, MAJ3(s1,s2,s3), MAJ3(s0, MAJ3(s1,s2,s4), MAJ3(s1,s3,s4))), built from
* inverting MAJ3 gates. MAJ3 is self-dual, so a gate fed with complements gives the true function.
xm123 s1 s2 s3 m123b vdd vss licq_sampler_maj3b
xm124 s1 s2 s4 m124b vdd vss licq_sampler_maj3b
xm134 s1 s3 s4 m134b vdd vss licq_sampler_maj3b
xs0b s0 s0b vdd vss licq_sampler_inv wn=0.42 wp=0.84
xmy s0b m124b m134b y vdd vss licq_sampler_maj3b
xm123i m123b m123 vdd vss licq_sampler_inv wn=0.42 wp=0.84
xmall s0 m123 y majb vdd vss licq_sampler_maj3b

* OUTPUTS, HELD LOW WITH EN LOW
* Each output drives a G ladder, about 11k to vss just after an edge, so the drivers are near 300 Ohm.
xenb en enb vdd vss licq_sampler_inv wn=0.42 wp=0.84
xnorp1 pqn1 majb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnorp2 pq enb pqn1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnorn1 pq majb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnorn2 pq enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xob pq pqb vdd vss licq_sampler_inv wn=2 wp=4

* WIRE LOADS
cwd d vss 10f
cwq pq vss 5f
cwqb pqb vss 5f
.ends licq_sampler

.subckt licq_sampler_clock ph clk clkb vdd vss
xi1 ph clkb vdd vss licq_sampler_inv wn=1 wp=2
xi2 clkb clk vdd vss licq_sampler_inv wn=1 wp=2
.ends licq_sampler_clock

.subckt licq_sampler_inv a y vdd vss wn=0.42 wp=0.84
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends licq_sampler_inv

.subckt licq_sampler_tgate a b on onb vdd vss
xmn a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp a onb b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends licq_sampler_tgate

.subckt licq_sampler_detff d clk clkb q vdd vss
* Latch one is open while clk is high, latch two while it is low. The output takes the
* closed latch, so q changes on both edges.
xt1 d n1 clk clkb vdd vss licq_sampler_tgate
xi1 n1 n1b vdd vss licq_sampler_inv wn=0.42 wp=0.84
xk1 n1b k1 vdd vss licq_sampler_keeper
xf1 k1 n1 clkb clk vdd vss licq_sampler_tgate

xt2 d n2 clkb clk vdd vss licq_sampler_tgate
xi2 n2 n2b vdd vss licq_sampler_inv wn=0.42 wp=0.84
xk2 n2b k2 vdd vss licq_sampler_keeper
xf2 k2 n2 clk clkb vdd vss licq_sampler_tgate

xm1 n1b mux clkb clk vdd vss licq_sampler_tgate
xm2 n2b mux clk clkb vdd vss licq_sampler_tgate
xo mux q vdd vss licq_sampler_inv wn=0.84 wp=1.68
.ends licq_sampler_detff

.subckt licq_sampler_keeper a y vdd vss
* Long devices so the input gate always wins
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends licq_sampler_keeper

.subckt licq_sampler_maj3b a b c y vdd vss
* Mirror gate: y = not(ab + c(a + b))
xna1 y a na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb1 na b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnc y c nc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna2 nc a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb2 nc b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa1 y a pa vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb1 pa b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpc y c pc vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpa2 pc a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb2 pc b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends licq_sampler_maj3b
