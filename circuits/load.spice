* baseband load resistors and output clamp
.subckt load vdd out_p out_n vss

* 1.5 kohm each: 0.5 mA gives a 0.75 V drop; 12 um wide keeps the rppd
* flicker corner near 5 kHz at 42 uA/um
xr1 vdd out_p vss rppd w=12e-6 l=69.2e-6 b=0
xr2 vdd out_n vss rppd w=12e-6 l=69.2e-6 b=0

* output clamp, one diode-connected npn13G2 each way
* Strong RF steers a whole path into one load, and the high collector would
* rise by nearly the full drop above the common mode. One VBE across the pair
* keeps the quads under 1.4 V up to 0 dBm of RF. It carries nothing at the
* operating point, where both outputs sit alike, and the compression bench
* measures the compression point with it in place.
xc1 out_p out_p out_n vss npn13G2 Nx=1
xc2 out_n out_n out_p vss npn13G2 Nx=1
.ends load
