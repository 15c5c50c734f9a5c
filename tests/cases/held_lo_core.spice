* core whose bases each draw current through 10 kohm
.subckt mixer_core vdd vss bi_p bi_n bq_p bq_n
rbi_p bi_p vss 10k
rbi_n bi_n vss 10k
rbq_p bq_p vss 10k
rbq_n bq_n vss 10k
.ends mixer_core
