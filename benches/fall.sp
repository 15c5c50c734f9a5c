fall: the end of a strong burst, the RF falling from 0 dBm, and the voltages across every npn13G2
.param f_lo = 2.40g
.param f_rf = 2.42g
.param lo_dbm = 6
.param rf_dbm = 0
.param rf_on = 0
.param lo_on = 1
.include $ROOT/circuits/iqmixer.spice
.include $ROOT/benches/common/fixture.spice

vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k

* RF envelope
* The fixture's RF sources stay at zero, and these currents drive the pins in
* their place, the Norton form of the same 100 ohm per side, so that the
* envelope can fall linearly. Levels are in dBm available.
.func side_amps(dbm) {sqrt(8 * 200 * 1m * pwr(10, dbm / 10)) / 2 / 100}
.param fall_dbm = -8
venv envelope 0 pwl(0 {side_amps(0)} 70n {side_amps(0)} 80n {side_amps(fall_dbm)})
brf_p 0 rf_p i = v(envelope) * sin(2 * pi * f_rf * time)
brf_n rf_n 0 i = v(envelope) * sin(2 * pi * f_rf * time)

.save v(i_p) v(i_n) v(q_p) v(q_n) v(rf_p) v(rf_n) i(vdd) v(vdd)
.save v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)
.save v(xdut.ei_p) v(xdut.ei_n) v(xdut.eq_p) v(xdut.eq_n)
.save v(xdut.xref.e1) v(xdut.xref.b2) v(xdut.boost)

* RF at 0 dBm from the operating point, 20 ns to settle and one period of
* the 20 MHz output before the fall at 70 ns, then 100 ns after it
.control
set wr_singlescale
set wr_vecnames

alterparam lo_dbm = 6
alterparam fall_dbm = -8
reset
tran 10p 170n 19.9n 10p
wrdata fall_6dbm_m8.txt all

alterparam lo_dbm = 0
reset
tran 10p 170n 19.9n 10p
wrdata fall_0dbm_m8.txt all

alterparam lo_dbm = 6
alterparam fall_dbm = -40
alterparam f_lo = 2.48g
alterparam f_rf = 2.50g
reset
tran 10p 170n 19.9n 10p
wrdata fall_6dbm_m40.txt all
.endc
.end
