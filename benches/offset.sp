offset: baseband DC offset with the LO on and the RF source idle
.param f_lo = 2.44g
.param f_rf = 2.46g
.param lo_dbm = 0
.param rf_dbm = -40
.param rf_on = 0
.param lo_on = 1
.include $ROOT/circuits/iqmixer.spice
.include $ROOT/benches/common/fixture.spice

vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k

.save v(i_p) v(i_n) v(q_p) v(q_n) v(rf_p) v(rf_n) i(vdd) v(vdd)
.save v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)

* the window after 50 ns of settling holds ten LO periods, which read the same
* offset as 61 periods to within a microvolt in a trial seed
.control
set wr_singlescale
set wr_vecnames
tran 10p 54.2n 49n 10p
wrdata offset.txt all
.endc
.end
