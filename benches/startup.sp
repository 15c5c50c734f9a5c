startup: supply ramps of 100 ns and 10 us from zero, en edges, and the voltages across every npn13G2
.param f_lo = 2.44g
.param f_rf = 2.46g
.param lo_dbm = 0
.param rf_dbm = -40
.param rf_on = 0
.param lo_on = 0
.param ramp = 100n
.include $ROOT/circuits/iqmixer.spice
.include $ROOT/benches/common/fixture.spice

* en follows the supply, drops at 3 us past the ramp and returns at 4 us
vdd vdd 0 pwl(0 0 {ramp} {vdd})
ven en_source 0 pwl(0 0 {ramp} {vdd} {ramp + 3u} {vdd} {ramp + 3.001u} 0 {ramp + 4u} 0 {ramp + 4.001u} {vdd})
ren en_source en 1k

.save i(vdd) v(vdd) v(en) v(i_p) v(i_n) v(q_p) v(q_n)
.save v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)
.save v(xdut.ei_p) v(xdut.ei_n) v(xdut.eq_p) v(xdut.eq_n)
.save v(xdut.xref.e1) v(xdut.xref.b2)

.control
set wr_singlescale
set wr_vecnames
tran 1n 7.2u 0 1n uic
wrdata startup_fast.txt all

alterparam ramp = 10u
reset
tran 1n 13u 0 1n uic
wrdata startup_slow.txt all
.endc
.end
