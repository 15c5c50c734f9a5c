conversion: gain at 0 and +6 dBm LO, device voltages running, under strong RF and with en low
.param f_lo = 2.44g
.param f_rf = 2.46g
.param lo_dbm = 0
.param rf_dbm = -40
.param rf_on = 1
.param lo_on = 1
.param en_on = 1
.include $ROOT/circuits/iqmixer.spice
.include $ROOT/benches/common/fixture.spice

vdd vdd 0 {vdd}
ven en_source 0 {en_on * vdd}
ren en_source en 1k

.save v(i_p) v(i_n) v(q_p) v(q_n) v(rf_p) v(rf_n) v(rfs_p) v(rfs_n) i(vdd)
.save v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)
.save v(xdut.ei_p) v(xdut.ei_n) v(xdut.eq_p) v(xdut.eq_n) v(vdd)
.save v(xdut.xref.e1) v(xdut.xref.b2)

* transconductor pairs, for their margin above saturation
.save v(xdut.xgmi.s_p) v(xdut.xgmi.s_n) v(xdut.xgmq.s_p) v(xdut.xgmq.s_n)
.save @n.xdut.xgmi.xm_p.nsg13_hv_nmos[vdss] @n.xdut.xgmi.xm_n.nsg13_hv_nmos[vdss]
.save @n.xdut.xgmq.xm_p.nsg13_hv_nmos[vdss] @n.xdut.xgmq.xm_n.nsg13_hv_nmos[vdss]

.control
set wr_singlescale
set wr_vecnames
tran 10p 150n 49n 10p
wrdata conversion_0dbm.txt all

alterparam lo_dbm = 6
reset
tran 10p 150n 49n 10p
wrdata conversion_6dbm.txt all

* strong signal: +6 dBm LO and the compression bench's largest RF level, over
* one period of the 20 MHz output
alterparam rf_dbm = -8
reset
tran 10p 100n 49n 10p
wrdata conversion_strong.txt all

alterparam rf_dbm = -40
alterparam en_on = 0
reset
tran 10p 60n 49n 10p
wrdata conversion_off.txt all
.endc
.end
