startup: supply ramps of 100 ns and 10 us from zero, en edges, supply dips, and the voltages across every npn13G2
.param f_lo = 2.44g
.param f_rf = 2.46g
.param lo_dbm = 0
.param rf_dbm = -40
.param rf_on = 0
.param lo_on = 0
.param ramp = 100n
.include $ROOT/circuits/iqmixer.spice
.include $ROOT/benches/common/fixture.spice

* After the fast ramp and the en edges the supply dips to 1.5 V for 1 us and
* returns in 100, 150 and 300 ns, then to 1.9 V with 20 ns edges, then steps
* down by 125 mV in 10 ns and back. Times count from the ramp's end, so the
* slow run, which stops at 13 us, sees only its ramp.
.param dip_a = {ramp + 7.1u}
.param dip_b = {ramp + 9.9u}
.param dip_c = {ramp + 12.7u}
.param dip_d = {ramp + 15.7u}
.param step_at = {ramp + 17.9u}
vdd vdd 0 pwl(0 0 {ramp} {vdd}
+ {dip_a} {vdd} {dip_a + 100n} 1.5 {dip_a + 1.1u} 1.5 {dip_a + 1.2u} {vdd}
+ {dip_b} {vdd} {dip_b + 100n} 1.5 {dip_b + 1.1u} 1.5 {dip_b + 1.25u} {vdd}
+ {dip_c} {vdd} {dip_c + 100n} 1.5 {dip_c + 1.1u} 1.5 {dip_c + 1.4u} {vdd}
+ {dip_d} {vdd} {dip_d + 20n} 1.9 {dip_d + 1.02u} 1.9 {dip_d + 1.04u} {vdd}
+ {step_at} {vdd} {step_at + 10n} {vdd - 0.125} {step_at + 1.01u} {vdd - 0.125} {step_at + 1.02u} {vdd})

* en follows the supply, drops at 3 us past the ramp and returns at 4 us
ven_gate en_gate 0 pwl(0 1 {ramp + 3u} 1 {ramp + 3.001u} 0 {ramp + 4u} 0 {ramp + 4.001u} 1)
ben en_source 0 v = v(vdd) * v(en_gate)
ren en_source en 1k

.save i(vdd) v(vdd) v(en) v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.hold)
.save v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)
.save v(xdut.ei_p) v(xdut.ei_n) v(xdut.eq_p) v(xdut.eq_n)
.save v(xdut.xref.e1) v(xdut.xref.b2)

.control
set wr_singlescale
set wr_vecnames
tran 1n 20.1u 0 1n uic
wrdata startup_fast.txt all

alterparam ramp = 10u
reset
tran 1n 13u 0 1n uic
wrdata startup_slow.txt all
.endc
.end
