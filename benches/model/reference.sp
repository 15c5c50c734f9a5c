model: the transistors' conversion at 0 dBm LO and -40 dBm RF, 20 MHz offset
* The same mixer, fixture and levels as the conversion bench's 0 dBm run,
* over one period of the 20 MHz output after the same 49 ns.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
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

.control
set wr_singlescale
set wr_vecnames
tran 10p 100n 49n 10p
wrdata reference.txt all
.endc
.end
