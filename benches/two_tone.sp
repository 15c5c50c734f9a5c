iip3_transistors: two tones 15 and 20 MHz above a 0 dBm LO, five levels per tone
.param f_lo = 2.44g
.param f_rf = 2.46g
.param lo_dbm = 0
.param rf_dbm = -40
.param rf_on = 0
.param lo_on = 1
.param tone_dbm = -30
.include $ROOT/circuits/iqmixer.spice
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/two_tone.spice

vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k

.save v(i_p) v(i_n) v(q_p) v(q_n) v(rf_p) v(rf_n) i(vdd) v(vdd)
.save v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)

* The same tones and window as the model's two-tone deck. The levels start
* at -30 dBm, where the products stand about 20 dB over the bins that no
* low-order product reaches (35 and 40 MHz). At -35 dBm they would stand
* about 5 dB over them. A run at reltol 1e-5 read the products at -30 dBm
* within 0.3 dB of a run at the usual 1e-4.
.control
set wr_singlescale
set wr_vecnames
tran 10p 230n 29n 10p
wrdata two_tone_m30.txt all

alterparam tone_dbm = -25
reset
tran 10p 230n 29n 10p
wrdata two_tone_m25.txt all

alterparam tone_dbm = -20
reset
tran 10p 230n 29n 10p
wrdata two_tone_m20.txt all

alterparam tone_dbm = -15
reset
tran 10p 230n 29n 10p
wrdata two_tone_m15.txt all

alterparam tone_dbm = -10
reset
tran 10p 230n 29n 10p
wrdata two_tone_m10.txt all
.endc
.end
