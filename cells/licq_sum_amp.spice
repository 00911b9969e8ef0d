.subckt licq_sum_amp vdd vss en inp inn sump sumn outp outn outcm

* ENABLE
xenable_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenable_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_switch vsw enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small drop at 50 uA of bias and divider current

* BIAS, ABOUT 21 uA FROM (VDD - VGS) / 57k
xreference_resistor vsw nbias vss sky130_fd_pr__res_high_po w=0.35 l=56.23
xreference_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for a steady mirror ratio
xreference_off nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CMFB REFERENCE, 1.0 V AT 1.8 V
xdivider_top vsw vref vss sky130_fd_pr__res_high_po w=0.35 l=79.32
xdivider_bottom vref vss vss sky130_fd_pr__res_high_po w=0.35 l=99.39

* INPUT RESISTORS
xinput_p inp sump vss sky130_fd_pr__res_high_po w=0.35 l=9.07 $ Rin 10k
xinput_n inn sumn vss sky130_fd_pr__res_high_po w=0.35 l=9.07

* MAIN STAGE
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 15 times the reference at 0.14 V overdrive, so 0.2 V of room holds at ss_cold
xpair_p outn sump tail vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ short to keep the summing node light, near weak inversion for VGS
xpair_n outp sumn tail vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xload_n outn pg vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 7.5 times the CMFB diode
xload_p outp pg vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58

* CMFB
xcmfb_tail ctail nbias vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ sized so the diodes balance at the 1.0 V reference
xcmfb_sense cmd outcm ctail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, for the common-mode margin
xcmfb_reference pg vref ctail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmfb_diode pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmfb_twin cmd cmd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ both halves see the same drain voltage
xcmfb_off pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* WIRE LOADS
cwire_outp outp vss 10f
cwire_outn outn vss 10f
cwire_sump sump vss 10f
cwire_sumn sumn vss 10f
.ends licq_sum_amp
