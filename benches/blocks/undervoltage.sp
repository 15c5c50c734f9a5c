undervoltage detector: trip points on a slow supply sweep down to 1.6 V and back
.param f_lo = 2.44g
.param f_rf = 2.46g
.param lo_dbm = 0
.param rf_dbm = -40
.param rf_on = 0
.param lo_on = 0
.include $ROOT/circuits/iqmixer.spice
.include $ROOT/benches/common/fixture.spice

* 20 us each way, slow against the detector's response
vdd vdd 0 pwl(0 0 100n {vdd} 3u {vdd} 23u 1.6 26u 1.6 46u {vdd})
ben en_source 0 v = v(vdd)
ren en_source en 1k

* At fast_slowpass_hot_high the second-order gear stopped with "Timestep too
* small" in an output clamp as the detector tripped (the VBIC thermal node
* received NaN), and backward Euler went through.
.option maxord=1

.save v(vdd) v(xdut.xref.uv) v(xdut.hold)

.control
tran 2n 46u 0 10n uic
let tripped = v(xdut.xref.uv) - 0.5*v(vdd)
meas tran trip_down_v find v(vdd) when tripped=0 rise=1 from=3u to=23u
meas tran release_up_v find v(vdd) when tripped=0 fall=1 from=26u to=46u
* uv stays high at the bottom, where the reference has lost most of its current
meas tran uv_bottom_v min tripped from=23u to=26u
.endc
.end
