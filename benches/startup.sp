startup: supply ramps of 100 ns and 10 us from zero, then an en edge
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

.save i(vdd) v(vdd) v(en)

.control
set wr_singlescale
set wr_vecnames
tran 1n 7.2u 0 1n uic
wrdata startup_fast.txt all

alterparam ramp = 10u
reset
tran 1n 13.1u 0 1n uic
wrdata startup_slow.txt all
.endc
.end
