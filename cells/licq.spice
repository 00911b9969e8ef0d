.subckt licq vdd vss en inp inn ph0 ph1 ph2 ph3 ph4 trim0 trim1 trim2 trim3 trim4 pq pqb p
xamp vdd vss en inp inn sump sumn outp outn outcm licq_sum_amp
xladders vdd vss hold p pb pq pqb sump sumn outp outn outcm cmpp cmpn licq_ladders
xcomparator vdd vss en ready cmpp cmpn cmpout hold licq_comparator
xdelay vdd vss en ph0 cmpout trim0 trim1 trim2 trim3 trim4 p pb ready licq_delay_line
xsampler vdd vss en p ph0 ph1 ph2 ph3 ph4 pq pqb licq_sampler
.ends licq
