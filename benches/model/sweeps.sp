model: the Verilog-A model's gain against LO power and against RF level
.include $SIGNOFF_HEADER
* model_params.spice (written by meas/model.py) holds the fitted .model card.
* The wrapper gives the model the transistor top's pins, so the fixture's xdut
* takes it unchanged; en has no part in the model.
.param f_lo = 2.44g
.param f_rf = 2.46g
.param lo_dbm = 0
.param rf_dbm = -40
.param rf_on = 1
.param lo_on = 1
.include model_params.spice
.subckt iqmixer vdd vss en rf_p rf_n lo_p lo_n i_p i_n q_p q_n
nmix vdd vss rf_p rf_n lo_p lo_n i_p i_n q_p q_n iqmixer_fit
.ends iqmixer
.include $ROOT/benches/common/fixture.spice

vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k

.save v(i_p) v(i_n) v(q_p) v(q_n) v(rf_p) v(rf_n) v(lo_p) v(lo_n) i(vdd) v(vdd)

.control
pre_osdi iqmixer.osdi
set wr_singlescale
set wr_vecnames

* gain against LO power, RF at -40 dBm
alterparam lo_dbm = -6
reset
tran 2p 100n 49n 2p
wrdata sweep_lo_m6.txt all

alterparam lo_dbm = -4
reset
tran 2p 100n 49n 2p
wrdata sweep_lo_m4.txt all

alterparam lo_dbm = -2
reset
tran 2p 100n 49n 2p
wrdata sweep_lo_m2.txt all

alterparam lo_dbm = 0
reset
tran 2p 100n 49n 2p
wrdata sweep_lo_p0.txt all

alterparam lo_dbm = 2
reset
tran 2p 100n 49n 2p
wrdata sweep_lo_p2.txt all

alterparam lo_dbm = 4
reset
tran 2p 100n 49n 2p
wrdata sweep_lo_p4.txt all

alterparam lo_dbm = 6
reset
tran 2p 100n 49n 2p
wrdata sweep_lo_p6.txt all

alterparam lo_dbm = 8
reset
tran 2p 100n 49n 2p
wrdata sweep_lo_p8.txt all

alterparam lo_dbm = 10
reset
tran 2p 100n 49n 2p
wrdata sweep_lo_p10.txt all

* gain against RF level, LO at 0 dBm
alterparam lo_dbm = 0
alterparam rf_dbm = -40
reset
tran 2p 100n 49n 2p
wrdata sweep_rf_m40.txt all

alterparam rf_dbm = -30
reset
tran 2p 100n 49n 2p
wrdata sweep_rf_m30.txt all

alterparam rf_dbm = -24
reset
tran 2p 100n 49n 2p
wrdata sweep_rf_m24.txt all

alterparam rf_dbm = -20
reset
tran 2p 100n 49n 2p
wrdata sweep_rf_m20.txt all

alterparam rf_dbm = -16
reset
tran 2p 100n 49n 2p
wrdata sweep_rf_m16.txt all

alterparam rf_dbm = -14
reset
tran 2p 100n 49n 2p
wrdata sweep_rf_m14.txt all

alterparam rf_dbm = -12
reset
tran 2p 100n 49n 2p
wrdata sweep_rf_m12.txt all

alterparam rf_dbm = -10
reset
tran 2p 100n 49n 2p
wrdata sweep_rf_m10.txt all

alterparam rf_dbm = -8
reset
tran 2p 100n 49n 2p
wrdata sweep_rf_m8.txt all

alterparam rf_dbm = -6
reset
tran 2p 100n 49n 2p
wrdata sweep_rf_m6.txt all

alterparam rf_dbm = -4
reset
tran 2p 100n 49n 2p
wrdata sweep_rf_m4.txt all

.endc
.end
