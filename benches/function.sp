function: image rejection of the whole mixer, LO 0 dBm at 2.44 GHz, RF 20 MHz above
.param f_lo = 2.44g
.param f_rf = 2.46g
.param lo_dbm = 0
.param rf_dbm = -40
.param rf_on = 1
.param lo_on = 1
.include $ROOT/circuits/iqmixer.spice
.include $ROOT/benches/common/fixture.spice

vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k

.control
save v(i_p) v(i_n) v(q_p) v(q_n) v(rf_p) v(rf_n) v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n) i(vdd) v(vdd)
tran 10p 150n 49n 10p
set wr_singlescale
set wr_vecnames
wrdata function.txt v(i_p) v(i_n) v(q_p) v(q_n) v(rf_p) v(rf_n) v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n) i(vdd) v(vdd)
.endc
.end
