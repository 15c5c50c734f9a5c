supply: supply current with the LO on, then with en low
.param f_lo = 2.44g
.param f_rf = 2.46g
.param lo_dbm = 0
.param rf_dbm = -40
.param rf_on = 0
.param lo_on = 1
.param en_on = 1
.include $ROOT/circuits/iqmixer.spice
.include $ROOT/benches/common/fixture.spice

vdd vdd 0 {vdd}
ven en_source 0 {en_on * vdd}
ren en_source en 1k

.save v(i_p) v(i_n) v(q_p) v(q_n) v(rf_p) v(rf_n) i(vdd) v(vdd)
.save v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)

.control
set wr_singlescale
set wr_vecnames
tran 10p 75n 49n 10p
wrdata supply_on.txt all

alterparam en_on = 0
reset
tran 10p 75n 49n 10p
wrdata supply_off.txt all
.endc
.end
