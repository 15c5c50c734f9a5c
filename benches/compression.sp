compression: gain at four RF levels from -40 to -8 dBm, LO 0 dBm at 2.44 GHz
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

.save v(i_p) v(i_n) v(q_p) v(q_n) v(rf_p) v(rf_n) i(vdd) v(vdd)
.save v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)

* Windows of 50 ns from 20 ns hold one period of the 20 MHz output, 122 of
* the LO and 123 of the RF. Runs of the schematic from time zero at each
* corner read the same compression to 0.005 dB from any start after 10 ns.
* The 1 dB point lies between -16 and -8 dBm at every corner, and -40 dBm is
* the gain reference.
.control
set wr_singlescale
set wr_vecnames
tran 10p 70n 19n 10p
wrdata compression_m40.txt all

alterparam rf_dbm = -16
reset
tran 10p 70n 19n 10p
wrdata compression_m16.txt all

alterparam rf_dbm = -12
reset
tran 10p 70n 19n 10p
wrdata compression_m12.txt all

alterparam rf_dbm = -8
reset
tran 10p 70n 19n 10p
wrdata compression_m8.txt all
.endc
.end
