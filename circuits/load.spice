* baseband load resistors
.subckt load vdd out_p out_n vss

* 1.5 kohm each: 0.5 mA gives a 0.75 V drop; 12 um wide keeps the rppd
* flicker corner near 5 kHz at 42 uA/um
xr1 vdd out_p vss rppd w=12e-6 l=69.2e-6 b=0
xr2 vdd out_n vss rppd w=12e-6 l=69.2e-6 b=0
.ends load
