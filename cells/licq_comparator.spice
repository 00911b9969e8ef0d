.subckt licq_comparator vdd vss en ready cmpp cmpn out hold

* ENABLE
xen_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIAS REFERENCE
* Every tail below is a copy of xref_d, at 20 uA a unit. Until the bias detector sees
* the current, a kick from vdd charges the gates of every tail beside xref_r.
xref_sw ref_top en_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 35 mV drop, small against the 1 V across xref_r
xref_r ref_top nbias vss sky130_fd_pr__res_high_po w=0.35 l=47.7 $ 49 kOhm
xref_d nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit device, long for output resistance
xref_off nbias en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PREAMPLIFIER
xtail1 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight units, 145 uA
xin_p pre_n cmpp tail1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ gm/ID near 18 for noise, four fingers for a common-centroid layout
xin_n pre_p cmpn tail1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ gm/ID near 18 for noise, four fingers for a common-centroid layout
* Each load is two segments in series, drawn interdigitated with the other side's. The
* segment length gives the 2.6 kOhm of one 10.1 um body, its heads included, within 0.2%
* at tt, ss_cold and ff_hot.
xpre_rp1 vdd pre_p_half vss sky130_fd_pr__res_high_po w=1.41 l=4.445 $ 2.6 kOhm for a gain of 3.4, wide for matching
xpre_rp2 pre_p_half pre_p vss sky130_fd_pr__res_high_po w=1.41 l=4.445
xpre_rn1 vdd pre_n_half vss sky130_fd_pr__res_high_po w=1.41 l=4.445
xpre_rn2 pre_n_half pre_n vss sky130_fd_pr__res_high_po w=1.41 l=4.445

* SECOND STAGE
xtail2 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight units, 154 uA
xmid_p mid_n pre_p tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the first width and current, so the drawn mid nodes charge through half the load
xmid_n mid_p pre_n tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the first width and current, so the drawn mid nodes charge through half the load
xmid_rp vdd mid_p vss sky130_fd_pr__res_high_po w=0.69 l=9.19 $ 4.86 kOhm for a gain of 4
xmid_rn vdd mid_n vss sky130_fd_pr__res_high_po w=0.69 l=9.19 $ 4.86 kOhm for a gain of 4

* THIRD STAGE
xtail3 tail3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twelve units, 225 uA
xfin_p fin_n mid_p tail3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong inversion for bandwidth, 1.5 times the first width and current
xfin_n fin_p mid_n tail3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong inversion for bandwidth, 1.5 times the first width and current
xfin_rp vdd fin_p vss sky130_fd_pr__res_high_po w=0.35 l=4.08 $ 5 kOhm, its 0.56 V drop keeps xse_a and xse_b saturated
xfin_rn vdd fin_n vss sky130_fd_pr__res_high_po w=0.35 l=4.08 $ 5 kOhm, its 0.56 V drop keeps xse_a and xse_b saturated

* SINGLE-ENDED STAGE
* xse_r returns sense to a shorted copy of the decision inverter, so sense rests at the
* decision threshold and its swing stays bounded. No path in the comparator has positive feedback.
xtail4 tail4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sixteen units, 300 uA, so xse_r can be halved for the drawn sense node
xse_a mirror fin_p tail4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ kept at w = 4 to spare the fin nodes, 150 uA
xse_b sense fin_n tail4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ kept at w = 4 to spare the fin nodes, 150 uA
xmir_d mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 m=4 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ diode level within 0.11 V of the trip level at every corner
xmir_o sense mirror vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 m=4 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ diode level within 0.11 V of the trip level at every corner
xse_r sense trip vss sky130_fd_pr__res_high_po w=0.35 l=2.6 $ 3.5 kOhm bounds the swing of sense

* TRIP REFERENCE
xtrip_p trip trip vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 nf=4 ad=1.827 as=2.7405 pd=13.76 ps=20.64 $ same as xdec_p
xtrip_n trip trip trip_foot vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ same as xdec_n
xtrip_en trip_foot en vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.4616 pd=5.62 ps=11.24 $ same as xdec_en

* DECISION
xdec_p dec sense vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 nf=4 ad=1.827 as=2.7405 pd=13.76 ps=20.64 $ 5 to 1 ratio makes the trip level follow the mirror diode over corners; three times the first size to drive the drawn dec node, four fingers to stay low
xdec_n dec sense dec_foot vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ see xdec_p
xdec_en dec_foot en vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.4616 pd=5.62 ps=11.24 $ wide so the footer adds little delay
xdec_up dec en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds out low while en is low

* OUTPUT
xout_p out dec vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the delay line input
xout_n out dec vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* BIAS DETECTOR
* A replica of the tail current against a resistor reads the reference itself rather than
* timing it. hold can fall once the replica reaches 78 to 94 percent of its final current.
xdet_n detect nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 20 uA
xdet_r vdd detect vss sky130_fd_pr__res_high_po w=0.35 l=70 $ 72 kOhm, 1.35 V drop at full current
xok_p bias_ok detect vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
xok_n bias_ok detect vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* START KICK
* While en is high and detect still reads a low current, xkick charges nbias beside xref_r.
xkick_pa kick_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum gate, drives one gate
xkick_pb kick_n detect vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick_na kick_n en kick_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick_nb kick_mid detect vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick nbias kick_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 40 uA beside the 20 uA of xref_r, long so it cannot overshoot much in the NAND's delay

* HOLD
xhold_pa hold en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ prompt rise when en falls
xhold_pb hold bias_ok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_pc hold ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_na hold en hold_mid1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_nb hold_mid1 bias_ok hold_mid2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_nc hold_mid2 ready vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
