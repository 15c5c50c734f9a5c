model: the transconductors' compression, one RF tone from -40 to -12 dBm, LO off
* The top level of the block runs (model_top.spice, written by meas/model.py):
* quad bases held by DC sources, a 0 V source in each transconductor drain.
* Each run keeps 5 ns for the RF coupling to settle and then 20 periods of
* the tone.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param f_lo = 2.44g
.param f_rf = 2.46g
.param lo_dbm = 0
.param rf_dbm = -40
.param rf_on = 1
.param lo_on = 0
.param inj = 0
.include model_top.spice
.include $ROOT/benches/common/fixture.spice

vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k

.save v(rf_p) v(rf_n) v(i_p) v(i_n) v(q_p) v(q_n) i(vdd) v(vdd)
.save i(v.xdut.vdrain_ip) i(v.xdut.vdrain_in) i(v.xdut.vdrain_qp) i(v.xdut.vdrain_qn)

.control
set wr_singlescale
set wr_vecnames
tran 10p 14n 4n 10p
wrdata gm3_m40.txt all

alterparam rf_dbm = -28
reset
tran 10p 14n 4n 10p
wrdata gm3_m28.txt all

alterparam rf_dbm = -22
reset
tran 10p 14n 4n 10p
wrdata gm3_m22.txt all

alterparam rf_dbm = -18
reset
tran 10p 14n 4n 10p
wrdata gm3_m18.txt all

alterparam rf_dbm = -15
reset
tran 10p 14n 4n 10p
wrdata gm3_m15.txt all

alterparam rf_dbm = -12
reset
tran 10p 14n 4n 10p
wrdata gm3_m12.txt all
.endc
.end
