slow_ramps: supply ramps of 100 us and 1 ms from zero with en following vdd, and the voltages across every npn13G2
.param f_lo = 2.44g
.param f_rf = 2.46g
.param lo_dbm = 0
.param rf_dbm = -40
.param rf_on = 0
.param lo_on = 0
.param ramp = 100u
.include $ROOT/circuits/iqmixer.spice
.include $ROOT/benches/common/fixture.spice

vdd vdd 0 pwl(0 0 {ramp} {vdd})
ven en_source 0 pwl(0 0 {ramp} {vdd})
ren en_source en 1k

* fine steps after the ramp
* The maximum step is a thousandth of the ramp, far too coarse to time the
* settling. A breakpoint every 2 ns from the ramp's end holds the steps near
* 1 ns there, as in the startup bench. This source drives nothing.
vgrid grid 0 pwl(0 0 2n 0) r=0 td={ramp}
rgrid grid 0 1meg

* Backward Euler, up to 100 iterations a time point and 100 pS of gmin carry
* both ramps through. With second-order gear both stopped on 'Timestep too
* small' below 0.9 V of supply, where the reference wakes up, with 10
* iterations the 1 ms ramp once stopped near 1.25 V, and without the gmin the
* 100 us ramp at fast_hot stopped near 0.93 V in an output clamp. The gmin
* is far below the microamperes that the reference starts with.
* doc/slow_ramps.rst lists every setting tried.
.options maxord=1 itl4=100 gmin=1e-10

.save i(vdd) v(vdd) v(en) v(i_p) v(i_n) v(q_p) v(q_n)
.save v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)
.save v(xdut.ei_p) v(xdut.ei_n) v(xdut.eq_p) v(xdut.eq_n)
.save v(xdut.xref.e1) v(xdut.xref.b2)

.control
set wr_singlescale
set wr_vecnames
tran 100n 103.5u 0 100n uic
rusage trantime
wrdata slow_ramps_100us.txt all

alterparam ramp = 1m
reset
tran 1u 1.0035m 0 1u uic
rusage trantime
wrdata slow_ramps_1ms.txt all
.endc
.end
