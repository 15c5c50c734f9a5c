* mixer with its source impedances and VGA loads

* Newton's first iteration from zero ran a self-heating device of the
* reference into NaN in two offset seeds of 20 and in the supply bench at
* typical, so it is skipped. The configurations then find the operating
* point by a transient from zero (optran in their init).
.option noopiter

xdut vdd 0 en rf_p rf_n lo_p lo_n i_p i_n q_p q_n iqmixer

* RF: 200 ohm differential with the LNA's 150 fF per side
.param rf_emf = {rf_on * sqrt(8 * 200 * 1m * pwr(10, rf_dbm / 10))}
vrf_p rfs_p 0 dc 0 sin(0 {rf_emf / 2} {f_rf})
vrf_n rfs_n 0 dc 0 sin(0 {-rf_emf / 2} {f_rf})
rrf_p rfs_p rf_p 100
rrf_n rfs_n rf_n 100
crf_p rf_p 0 150f
crf_n rf_n 0 150f

* LO: 100 ohm differential
.param lo_emf = {lo_on * sqrt(8 * 100 * 1m * pwr(10, lo_dbm / 10))}
vlo_p los_p 0 dc 0 sin(0 {lo_emf / 2} {f_lo})
vlo_n los_n 0 dc 0 sin(0 {-lo_emf / 2} {f_lo})
rlo_p los_p lo_p 50
rlo_n los_n lo_n 50

* VGA inputs: 20 kohm across each pair, 1 pF per pin
rvga_i i_p i_n 20k
cvga_ip i_p 0 1p
cvga_in i_n 0 1p
rvga_q q_p q_n 20k
cvga_qp q_p 0 1p
cvga_qn q_n 0 1p
