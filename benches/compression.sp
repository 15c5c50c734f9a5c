compression: gain against RF level from -40 to -8 dBm, LO 0 dBm at 2.44 GHz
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

.save v(i_p) v(i_n) v(q_p) v(q_n) v(rf_p) v(rf_n) i(vdd)
.save v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)

* 50 ns windows hold one period of the 20 MHz output and 123 of the RF
.control
set wr_singlescale
set wr_vecnames
tran 10p 100n 49n 10p
wrdata compression_m40.txt all

alterparam rf_dbm = -20
reset
tran 10p 100n 49n 10p
wrdata compression_m20.txt all

alterparam rf_dbm = -16
reset
tran 10p 100n 49n 10p
wrdata compression_m16.txt all

alterparam rf_dbm = -12
reset
tran 10p 100n 49n 10p
wrdata compression_m12.txt all

alterparam rf_dbm = -8
reset
tran 10p 100n 49n 10p
wrdata compression_m8.txt all
.endc
.end
