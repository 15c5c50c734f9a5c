overdrive: +6 dBm LO at the band edges, strong RF, and the voltages across every npn13G2
.param f_lo = 2.40g
.param f_rf = 2.42g
.param lo_dbm = 6
.param rf_dbm = -8
.param rf_on = 1
.param lo_on = 1
.include $ROOT/circuits/iqmixer.spice
.include $ROOT/benches/common/fixture.spice

vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k

.save v(i_p) v(i_n) v(q_p) v(q_n) v(rf_p) v(rf_n) i(vdd) v(vdd)
.save v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)
.save v(xdut.ei_p) v(xdut.ei_n) v(xdut.eq_p) v(xdut.eq_n)
.save v(xdut.xref.e1) v(xdut.xref.b2)

* RF at -8 dBm from the start, -4 dBm from 70 ns and 0 dBm from 140 ns. The
* bases settle 20 ns after the operating point and after each step, and each
* level then holds one period of the 20 MHz output.
.control
set wr_singlescale
set wr_vecnames

alterparam f_lo = 2.40g
alterparam f_rf = 2.42g
reset
stop when time = 70n
stop when time = 140n
tran 10p 210n 19.9n 10p
alter @vrf_p[sin] = [ 0 0.399052 2.42g ]
alter @vrf_n[sin] = [ 0 -0.399052 2.42g ]
resume
alter @vrf_p[sin] = [ 0 0.632456 2.42g ]
alter @vrf_n[sin] = [ 0 -0.632456 2.42g ]
resume
wrdata overdrive_2.40.txt all

alterparam f_lo = 2.48g
alterparam f_rf = 2.50g
reset
stop when time = 70n
stop when time = 140n
tran 10p 210n 19.9n 10p
alter @vrf_p[sin] = [ 0 0.399052 2.50g ]
alter @vrf_n[sin] = [ 0 -0.399052 2.50g ]
resume
alter @vrf_p[sin] = [ 0 0.632456 2.50g ]
alter @vrf_n[sin] = [ 0 -0.632456 2.50g ]
resume
wrdata overdrive_2.48.txt all
.endc
.end
