.subckt licq_ladders vdd vss hold p pb pq pqb sump sumn outp outn outcm cmpp cmpn

* F LADDERS, VALUES FROM model/ladder_design.py
* Into sumn: F from p, and the -F half of G from pqb. Into sump: the mirror.
xladder_p p sumn vss licq_ladders_f
xladder_pb pb sump vss licq_ladders_f
xladder_pq pq sump vss licq_ladders_f
xladder_pqb pqb sumn vss licq_ladders_f

* G DC PATHS
xg_path_pq pq sumn vss sky130_fd_pr__res_high_po w=0.35 l=44.19 $ 45k, 4.5 Rin, so the 1.8 V swing of pq balances 0.4 V of input
xg_path_pqb pqb sump vss sky130_fd_pr__res_high_po w=0.35 l=44.19

* FEEDBACK AND LEAD
xfeedback_p outn sump vss sky130_fd_pr__res_high_po w=0.35 l=9.07 $ 10k, +-0.2 V square per side
xfeedback_n outp sumn vss sky130_fd_pr__res_high_po w=0.35 l=9.07
xlead_p outn sump sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 $ 25 fF, zero near 640 MHz for the summing node's 0.2 ns
xlead_n outp sumn sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39

* COMMON-MODE SENSE
xsense_resistor_p outp outcm vss sky130_fd_pr__res_high_po w=0.35 l=99.39 $ 100k, light against Rf
xsense_resistor_n outn outcm vss sky130_fd_pr__res_high_po w=0.35 l=99.39
xsense_capacitor_p outp outcm sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF keeps the sense pole off the loop
xsense_capacitor_n outn outcm sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* A(s)
xlowpass_resistor_p outp cmpp vss sky130_fd_pr__res_high_po w=0.35 l=39.17 $ Ra 40k
xlowpass_resistor_n outn cmpn vss sky130_fd_pr__res_high_po w=0.35 l=39.17
xlowpass_capacitor_p cmpp vss sky130_fd_pr__cap_mim_m3_1 w=22.14 l=22.14 $ Ca 1 pF, wa = 2 pi 4 MHz
xlowpass_capacitor_n cmpn vss sky130_fd_pr__cap_mim_m3_1 w=22.14 l=22.14

* HOLD SWITCH
* While hold is high Ca starts from zero difference. The switch sits near 1.0 V, inside the
* dead zone of VTN + |VTP| at ss_cold, so it is wide: about 4 kOhm there, scaled from a 10 um gate, against 2 Ra.
xhold_inverter_n hold_n hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_inverter_p hold_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshort_n cmpp hold cmpn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xshort_p cmpp hold_n cmpn vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* WIRE LOADS
cwire_sump sump vss 15f
cwire_sumn sumn vss 15f
cwire_cmpp cmpp vss 10f
cwire_cmpn cmpn vss 10f
.ends licq_ladders

.subckt licq_ladders_f drive sum vss
xc1 x drive sky130_fd_pr__cap_mim_m3_1 w=22.14 l=22.14 $ C1 0.994 pF
xr1 x vss vss sky130_fd_pr__res_high_po w=0.35 l=10.32 $ R1 11.25k
xc2 y x sky130_fd_pr__cap_mim_m3_1 w=9.82 l=9.82 $ C2 0.199 pF, C2/C1 = 0.2
xr3 y sum vss sky130_fd_pr__res_high_po w=0.35 l=55.48 $ R3 56.25k, 1/(0.8 g0)
.ends licq_ladders_f
