.subckt licq_delay_line_stage vdd vss input output bias trim0 trim1 trim2 trim3 trim4
xreset output input vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ returns the node to vdd well inside a half period at code 31
xswitch output input tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ passes the starving current with the tail near 0.7 V at tt, so the copies stay saturated
xstarve tail bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies of the reference diode; code 0 stays near 0.7 ns at tt, so code 16 needs about 1.3 ns for a 44% span

* TRIM BANK
* Top plates on the switched plates and bottom plates on the output, so a plate that is
* switched off carries only the small top-plate parasitic. The node has no fixed capacitor
* of its own, because the bottom plates, the wiring and the devices already load it with
* about a third of the bank.
xbank0_0 plate0 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 3 um units, so the fixed wiring and device load weighs less against the bank
xbank1_0 plate1 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank1_1 plate1 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank2_0 plate2 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank2_1 plate2 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank2_2 plate2 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank2_3 plate2 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank3_0 plate3 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank3_1 plate3 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank3_2 plate3 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank3_3 plate3 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank3_4 plate3 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank3_5 plate3 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank3_6 plate3 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank3_7 plate3 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank4_0 plate4 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank4_1 plate4 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank4_2 plate4 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank4_3 plate4 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank4_4 plate4 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank4_5 plate4 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank4_6 plate4 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank4_7 plate4 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank4_8 plate4 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank4_9 plate4 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank4_10 plate4 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank4_11 plate4 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank4_12 plate4 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank4_13 plate4 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank4_14 plate4 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbank4_15 plate4 output sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xplate0 plate0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate switch, 0.5 um a unit
xplate1 plate1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplate2 plate2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplate3 plate3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplate4 plate4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends licq_delay_line_stage

.subckt licq_delay_line_flop vdd vss d clock clock_n reset_n reset q q_n
* MASTER
xpassn d clock_n master vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ charges the master inside the short transparent phase at ss_cold
xpassp d clock master vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmastern1 master_n master master_n_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmastern2 master_n_s reset_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmasterp1 master_n master vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmasterp2 master_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xholdn master_b master_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xholdp master_b master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xkeepn master_b clock master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkeepp master_b clock_n master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SLAVE
xslaven master_n clock slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xslavep master_n clock_n slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoutn1 q slave vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ drives the step node and its wiring inside a half period at ss_cold
xoutn2 q reset vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xoutp1 q slave q_s vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xoutp2 q_s reset vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xloopn q_n q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xloopp q_n q vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xbackn q_n clock_n slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbackp q_n clock slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends licq_delay_line_flop

.subckt licq_delay_line vdd vss en ph0 in trim0 trim1 trim2 trim3 trim4 p pb ready

* INPUT BUFFERS
xen1n enable_n en vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ releases the flops before the first count edge at ss_cold
xen1p enable_n en vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xen2n enable enable_n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ fans out to every disable device, about 75 fF drawn
xen2p enable enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xph1n clock_n ph0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ holds the clock duty at ss_cold with the count gate on clock_n
xph1p clock_n ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xph2n clock clock_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xph2p clock clock_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3

* TWO-PHASE CLOCK
xphasean1 phase_a clock_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ PMOS three in series; at ss_cold the phase b window was under 0.4 ns with half this size
xphasean2 phase_a late_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xphasean3 phase_a enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xphaseap1 phase_a clock_n phase_a_s1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xphaseap2 phase_a_s1 late_b phase_a_s2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xphaseap3 phase_a_s2 enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xphasebn1 phase_b clock vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xphasebn2 phase_b late_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xphasebn3 phase_b enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xphasebp1 phase_b clock phase_b_s1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xphasebp2 phase_b_s1 late_a phase_b_s2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xphasebp3 phase_b_s2 enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xmidan mid_a phase_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmidap mid_a phase_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xlatean late_a mid_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlateap late_a mid_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmidbn mid_b phase_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmidbp mid_b phase_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xlatebn late_b mid_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatebp late_b mid_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* SWITCHED-CAPACITOR REFERENCE
* The dump switches see the diode drain, not its gate, so they keep their overdrive at
* ss_cold, where a switch at the 1 V gate would move only part of the charge.
xunit_a1 top_a vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ the trim unit, so the stage delay follows the ratio of like units
xunit_a2 top_a vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xunit_b1 top_b vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xunit_b2 top_b vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcharge_a top_a mid_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fills the 3 um units to vdd inside the short phase at ss_cold; 2.5 um left them 0.11 V short, drawn
xcharge_b top_b mid_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdump_a top_a phase_a reference vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ empties the units to within 10 mV of the diode drain at ss_cold; 2 um left 80 mV, drawn
xdump_b top_b phase_b reference vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold reference vss sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8 $ 0.8 pF, doubled with the charge of the 3 um units

* REFERENCE DIODE
xdiode reference gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger of the starving devices
xshift gate gate reference vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion holds the diode drain near 0.35 V
xshift_source gate level vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for a steady copy of the level current
xshift_sink reference sink vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ takes the level current back out of the diode drain
xlevel level level vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlevel_load level enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sets about 8 uA
xlevel_boost level early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ five times the level current while the gate slews
xsink_feed sink level vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink sink sink vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkick reference early_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ charges the hold capacitor in the first two cycles

* BIAS FILTER
xfilter gate bias vss sky130_fd_pr__res_high_po w=0.69 l=24.3 $ 12 kOhm
xbias_cap bias vss sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08 $ 0.35 pF takes the switching kick of the starving devices

* START PRECHARGE
* The clamp source is lifted to vdd when start ends. A floating source would keep the
* clamp drawing on the filter for tens of ns.
xfeed_set feed start vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long device near its zero-temperature point
xfeed_diode feed feed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfeed_off feed start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfeed bias feed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three times the set current fills the filter in a few ns
xclamp bias bias clamp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges the filter near its settled level for the 3 um reference units
xclamp_release clamp start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp_switch clamp start vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the precharge current with little drop

* DISABLE
xoff_reference reference enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_gate gate enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_bias bias enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_level level enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SEQUENCER
* Johnson count on ph0: early lasts two cycles and start three, and ready rises at the
* fourth, which also stops the count.
xcountn1 count clock_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ PMOS three in series, sized for the count clock wiring
xcountn2 count done vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcountn3 count enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcountp1 count clock_n count_s1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xcountp2 count_s1 done count_s2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xcountp3 count_s2 enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xcount1n count_n count vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ each count clock carries about 30 fF of drawn wiring
xcount1p count_n count vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xcount2n count_d count_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xcount2p count_d count_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xflop1 vdd vss step3_n count_d count_n enable enable_n step1 step1_n licq_delay_line_flop
xflop2 vdd vss step1 count_d count_n enable enable_n step2 step2_n licq_delay_line_flop
xflop3 vdd vss step2 count_d count_n enable enable_n step3 step3_n licq_delay_line_flop
xearlyn1 early step2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum NMOS, PMOS three in series
xearlyn2 early step3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xearlyn3 early enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xearlyp1 early step2 early_s1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xearlyp2 early_s1 step3 early_s2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xearlyp3 early_s2 enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xearly1n early_n early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xearly1p early_n early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xstartn1 start step3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstartn2 start enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstartp1 start step3 start_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xstartp2 start_s enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xstart1n start_n start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstart1p start_n start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdonen1 done step3_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ done carries about 40 fF of drawn wiring
xdonen2 done step1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdonep1 done step3_n done_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xdonep2 done_s step1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xready1n done_n done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xready1p done_n done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xready2n ready done_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the comparator input
xready2p ready done_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DELAY STAGES
* Each edge of in sees one starved ramp, on node_a for a rising edge and on node_b for a
* falling one, so both banks carry the same code.
xstage_a vdd vss in node_a bias trim0 trim1 trim2 trim3 trim4 licq_delay_line_stage
xload_an1 load_a in load_a_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three times minimum: at 0.42 um the load turned on after the ramp at ss_cold and set the code-0 delay
xload_an2 load_a_s enable vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xload_ap1 load_a in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_ap2 load_a enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdetect_an detect_a node_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trips near the NMOS threshold, as the reference current does
xdetect_ap detect_a load_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ load on only while the node ramps
xdrive_an drive_a detect_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the gates of stage b; twice the first size took 60 ps off code 0 at tt and 80 ps at ss_cold
xdrive_ap drive_a detect_a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xstage_b vdd vss drive_a node_b bias trim0 trim1 trim2 trim3 trim4 licq_delay_line_stage
xload_bn1 load_b drive_a load_b_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xload_bn2 load_b_s enable vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xload_bp1 load_b drive_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_bp2 load_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdetect_bn detect_b node_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdetect_bp detect_b load_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive_bn drive_b detect_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the output gate
xdrive_bp drive_b detect_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OUTPUTS
xpbn1 pb drive_b pb_s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the ladder and the inverter for p
xpbn2 pb_s enable vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpbp1 pb drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpbp2 pb enable vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpn p pb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the ladder and the sampler
xpp p pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends licq_delay_line
