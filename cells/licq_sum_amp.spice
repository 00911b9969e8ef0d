.subckt licq_sum_amp vdd vss en inp inn sump sumn outp outn outcm

* ENABLE
xmeni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsw vsw enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIAS, ABOUT 21 uA FROM (VDD - VGS) / 57k
xrref vsw nbias vss sky130_fd_pr__res_high_po w=0.35 l=56.23
xmref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CMFB REFERENCE, 1.0 V AT 1.8 V
xrvt vsw vref vss sky130_fd_pr__res_high_po w=0.35 l=79.32
xrvb vref vss vss sky130_fd_pr__res_high_po w=0.35 l=99.39

* INPUT RESISTORS
xrinp inp sump vss sky130_fd_pr__res_high_po w=0.35 l=9.07   $ 10k
xrinn inn sumn vss sky130_fd_pr__res_high_po w=0.35 l=9.07

* MAIN STAGE
* Tail at 15x the reference, 0.14 V overdrive, so 0.2 V of room holds at ss_cold
xmtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
* Short pair to keep the summing node light, near weak inversion for VGS
xm1 outn sump tail vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm2 outp sumn tail vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm3 outn pg vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm4 outp pg vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58

* CMFB
xmctail ctail nbias vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58
xm5 cmd outcm ctail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6 pg vref ctail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Diode at 1/7.5 of the loads, and its twin so that both halves see the same drain voltage
xm7 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 cmd cmd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpoff pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* WIRE LOADS
cwop outp vss 10f
cwon outn vss 10f
cwsp sump vss 10f
cwsn sumn vss 10f
.ends licq_sum_amp
