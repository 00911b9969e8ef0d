LICQ ladders by AC, for the model's R and C fit

* SUPPLIES AND DC LEVELS
* Every copy holds its summing nodes and outputs with sources, so the current through a
* summing-node source is the admittance of the one input that copy drives.
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vout out 0 {vdd*0.55}
vhold hold 0 0

* F FROM P INTO SUMN
vdrive_p drive_p 0 dc {vdd/2} ac 1
vsumn_p sumn_p 0 {vdd/2}
vsump_p sump_p 0 {vdd/2}
x_p vdd 0 hold drive_p mid mid mid sump_p sumn_p out out outcm_p cmpp_p cmpn_p licq_ladders

* F FROM PB INTO SUMP
vdrive_pb drive_pb 0 dc {vdd/2} ac 1
vsumn_pb sumn_pb 0 {vdd/2}
vsump_pb sump_pb 0 {vdd/2}
x_pb vdd 0 hold mid drive_pb mid mid sump_pb sumn_pb out out outcm_pb cmpp_pb cmpn_pb licq_ladders

* G PATH FROM PQ, DC PATH INTO SUMN AND F INTO SUMP
vdrive_pq drive_pq 0 dc {vdd/2} ac 1
vsumn_pq sumn_pq 0 {vdd/2}
vsump_pq sump_pq 0 {vdd/2}
x_pq vdd 0 hold mid mid drive_pq mid sump_pq sumn_pq out out outcm_pq cmpp_pq cmpn_pq licq_ladders

* G PATH FROM PQB, DC PATH INTO SUMP AND F INTO SUMN
vdrive_pqb drive_pqb 0 dc {vdd/2} ac 1
vsumn_pqb sumn_pqb 0 {vdd/2}
vsump_pqb sump_pqb 0 {vdd/2}
x_pqb vdd 0 hold mid mid mid drive_pqb sump_pqb sumn_pqb out out outcm_pqb cmpp_pqb cmpn_pqb licq_ladders

* A(S) OF EACH SIDE, WITH THE COMPARATOR'S INPUTS ON CA
ven ena 0 {vdd}
xen ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vdrive_outp outp_a 0 dc {vdd*0.55} ac 1
vdrive_outn outn_a 0 dc {vdd*0.55} ac 1
x_a vdd 0 hold mid mid mid mid mid mid outp_a outn_a outcm_a cmpp_a cmpn_a licq_ladders
xcmp vdd 0 en en cmpp_a cmpn_a cmpout cmphold licq_comparator
cwout cmpout 0 5f

.control
ac dec 10 100k 1g
set wr_singlescale
set wr_vecnames
wrdata model_ladders.data i(vsumn_p) i(vsump_pb) i(vsumn_pq) i(vsump_pq) i(vsump_pqb) i(vsumn_pqb) v(cmpp_a) v(cmpn_a)
rusage time
.endc
.end
