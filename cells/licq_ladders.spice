.subckt licq_ladders vdd vss hold p pb pq pqb sump sumn outp outn outcm cmpp cmpn

* F LADDERS, VALUES FROM model/ladder_design.py
* Into sumn: F from p, and the -F half of G from pqb. Into sump: the mirror.
xfp p sumn vss licq_ladders_f
xfpb pb sump vss licq_ladders_f
xfgq pq sump vss licq_ladders_f
xfgqb pqb sumn vss licq_ladders_f

* G DC PATHS
xrgq pq sumn vss sky130_fd_pr__res_high_po w=0.35 l=44.19   $ 45k, 4.5 Rin
xrgqb pqb sump vss sky130_fd_pr__res_high_po w=0.35 l=44.19

* FEEDBACK AND LEAD
xrfp outn sump vss sky130_fd_pr__res_high_po w=0.35 l=9.07   $ 10k, +-0.2 V square per side
xrfn outp sumn vss sky130_fd_pr__res_high_po w=0.35 l=9.07
xcfp outn sump sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39      $ 25 fF lead, zero near 640 MHz
xcfn outp sumn sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39

* COMMON-MODE SENSE
xrcp outp outcm vss sky130_fd_pr__res_high_po w=0.35 l=99.39  $ 100k
xrcn outn outcm vss sky130_fd_pr__res_high_po w=0.35 l=99.39
xccp outp outcm sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3      $ 40 fF, keeps the sense pole off the loop
xccn outn outcm sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* A(s)
xrap outp cmpp vss sky130_fd_pr__res_high_po w=0.35 l=39.17  $ 40k
xran outn cmpn vss sky130_fd_pr__res_high_po w=0.35 l=39.17
xcap cmpp vss sky130_fd_pr__cap_mim_m3_1 w=22.14 l=22.14   $ 1 pF, wa = 2 pi 4 MHz
xcan cmpn vss sky130_fd_pr__cap_mim_m3_1 w=22.14 l=22.14

* HOLD SWITCH
* While hold is high Ca starts from zero difference. The switch sits near 1.0 V, inside the
* dead zone of VTN + |VTP| at ss_cold, so it is wide: about 4 kOhm there, scaled from a 10 um gate, against 2 Ra.
xmhi holdb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhip holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshn cmpp hold cmpn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xshp cmpp holdb cmpn vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* WIRE LOADS
cwsp sump vss 15f
cwsn sumn vss 15f
cwcp cmpp vss 10f
cwcn cmpn vss 10f
.ends licq_ladders

.subckt licq_ladders_f drive sum vss
xc1 x drive sky130_fd_pr__cap_mim_m3_1 w=22.14 l=22.14    $ 0.994 pF
xr1 x vss vss sky130_fd_pr__res_high_po w=0.35 l=10.32     $ 11.25k
xc2 y x sky130_fd_pr__cap_mim_m3_1 w=9.82 l=9.82          $ 0.199 pF, C2/C1 = 0.2
xr3 y sum vss sky130_fd_pr__res_high_po w=0.35 l=55.48    $ 56.25k, 1/(0.8 g0)
.ends licq_ladders_f
