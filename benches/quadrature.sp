quadrature: I/Q gain and phase balance at 2.40, 2.44 and 2.48 GHz
.param f_lo = 2.40g
.param f_rf = {f_lo + 20meg}
.param lo_dbm = 0
.param rf_dbm = -40
.param rf_on = 1
.param lo_on = 1
.include $ROOT/circuits/iqmixer.spice
.include $ROOT/benches/common/fixture.spice

vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k

.save v(i_p) v(i_n) v(q_p) v(q_n) v(rf_p) v(rf_n) i(vdd) v(vdd)
.save v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)

.control
set wr_singlescale
set wr_vecnames
tran 10p 150n 49n 10p
wrdata quadrature_2p40.txt all

alterparam f_lo = 2.44g
reset
tran 10p 150n 49n 10p
wrdata quadrature_2p44.txt all

alterparam f_lo = 2.48g
reset
tran 10p 150n 49n 10p
wrdata quadrature_2p48.txt all
.endc
.end
