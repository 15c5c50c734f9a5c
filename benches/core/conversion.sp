core conversion: whole mixer around the extracted core, 0 and +6 dBm LO, then en low
.param f_lo = 2.44g
.param f_rf = 2.46g
.param lo_dbm = 0
.param rf_dbm = -40
.param rf_on = 1
.param lo_on = 1
.param en_on = 1
.include $ROOT/circuits/ptat_ref.spice
.include $ROOT/circuits/lo_ppf.spice
.include $ROOT/circuits/rf_gm.spice
.include $ROOT/circuits/iqmixer.spice
.include $ROOT/benches/common/fixture.spice

vdd vdd 0 {vdd}
ven en_source 0 {en_on * vdd}
ren en_source en 1k

.save i(vdd) v(vdd) v(i_p) v(i_n) v(q_p) v(q_n)
.save v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)
.save v(xdut.ei_p) v(xdut.ei_n) v(xdut.eq_p) v(xdut.eq_n)

* 50 ns of settling, then twelve LO periods for the peaks
.control
set wr_singlescale
set wr_vecnames
tran 10p 55n 49n 10p
wrdata core_0dbm.txt all

alterparam lo_dbm = 6
reset
tran 10p 55n 49n 10p
wrdata core_6dbm.txt all

alterparam en_on = 0
reset
tran 10p 55n 49n 10p
wrdata core_off.txt all
.endc
.end
