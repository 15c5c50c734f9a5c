model: the quads switched by the LO at 0 dBm, with a test current at the emitters
* The rf pins are quiet and terminated. A current of inj at 2.46 GHz across
* each quad's emitters stands in for the transconductor's signal. Part of it
* goes into the drains' own capacitance, so the drain currents are saved too:
* what enters the quad is the test current less theirs.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param f_lo = 2.44g
.param f_rf = 2.46g
.param lo_dbm = 0
.param rf_dbm = -40
.param rf_on = 0
.param lo_on = 1
.param inj = 50e-6
.include model_top.spice
.include $ROOT/benches/common/fixture.spice

vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k

.save v(i_p) v(i_n) v(q_p) v(q_n) v(rf_p) v(rf_n) v(lo_p) v(lo_n) v(los_p) v(los_n) i(vdd) v(vdd)
.save v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)
.save i(v.xdut.vdrain_ip) i(v.xdut.vdrain_in) i(v.xdut.vdrain_qp) i(v.xdut.vdrain_qn)

* The transient's own operating point from gmin stepping ran into NaN at
* slow_hot, so it starts from the end of a 1.5 us transient from zero.
.control
optran 0 0 0 20n 1.5u 0
set wr_singlescale
set wr_vecnames
tran 10p 100n 49n 10p
wrdata switching.txt all
.endc
.end
