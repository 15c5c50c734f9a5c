model: the Verilog-A model in the conversion fixture, 0 and +6 dBm LO and -40 dBm RF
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
* The model switches within a few ps at 0 dBm LO, and steps of 10 ps lose
* 0.08 dB of its gain; 2 ps steps keep it within 0.005 dB of the equation.
set wr_singlescale
set wr_vecnames
tran 2p 100n 49n 2p
wrdata model.txt all

alterparam lo_dbm = 6
reset
tran 2p 100n 49n 2p
wrdata model_6dbm.txt all
.endc
.end
