* Two-stage RC polyphase filter for the quadrature LO
.subckt lo_ppf lo_p lo_n vb_lo hold feed_cm boost loi_p loi_n loq_p loq_n vdd vss

* input coupling, 4 pF for 0.6 dB of loss at 2.44 GHz
* The bottom plates face the pins, where the 50 ohm source swamps their
* parasitic capacitance.
xcc_p in_p lo_p cap_cmim w=51.6e-6 l=51.6e-6
xcc_n in_n lo_n cap_cmim w=51.6e-6 l=51.6e-6

* bias feed, 2 kohm for under 8 mV of base-current drop
xrf_p vb_lo in_p vss rppd w=1e-6 l=7.47e-6 b=0
xrf_n vb_lo in_n vss rppd w=1e-6 l=7.47e-6 b=0

* feed pull-ups, on while hold is low
* A 100 ns supply ramp charges the 4 pF coupling capacitors at about 0.1 mA
* each, and W/L=100 still gives that a few hundred millivolts above the
* threshold, at the start of the ramp.
xpu_p in_p hold vdd vdd sg13_hv_pmos w=50u l=0.5u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
xpu_n in_n hold vdd vdd sg13_hv_pmos w=50u l=0.5u ng=5 as=11p ad=11p ps=62.2u pd=62.2u

* feed boost pull-ups, on while boost is low
* They lift the feed with a rising collector common mode at up to 0.5 mA,
* where the follower has 40 uA. Larger devices load boost and turn on later.
xpb_p in_p boost vdd vdd sg13_hv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xpb_n in_n boost vdd vdd sg13_hv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* feed common-mode sense, 40 kohm across the LO
xrc_p in_p feed_cm vss rppd w=1e-6 l=77.6e-6 b=0
xrc_n in_n feed_cm vss rppd w=1e-6 l=77.6e-6 b=0

* Each node takes its resistor from the same phase and its capacitor from the
* next lagging phase, so that loq lags loi by 90 degrees. We put the nulls at
* 2.0 and 2.9 GHz. With this input connection the leftover image shows up as
* phase error, and nulls at 1.9 and 3.1 GHz would leave 1.7 degrees at typical.
* Resistor lengths allow for the 17 ohm of end resistance at 4 um width.

* first stage, 150 ohm and 0.53 pF
xr1_0 in_p s1_0 vss rppd w=4e-6 l=2.04e-6 b=0
xr1_90 in_p s1_90 vss rppd w=4e-6 l=2.04e-6 b=0
xr1_180 in_n s1_180 vss rppd w=4e-6 l=2.04e-6 b=0
xr1_270 in_n s1_270 vss rppd w=4e-6 l=2.04e-6 b=0
xc1_0 s1_0 in_p cap_cmim w=18.75e-6 l=18.75e-6
xc1_90 s1_90 in_n cap_cmim w=18.75e-6 l=18.75e-6
xc1_180 s1_180 in_n cap_cmim w=18.75e-6 l=18.75e-6
xc1_270 s1_270 in_p cap_cmim w=18.75e-6 l=18.75e-6

* second stage, 225 ohm and 0.244 pF, 1.5 times the first stage's impedance
xr2_0 s1_0 loi_p vss rppd w=4e-6 l=3.2e-6 b=0
xr2_90 s1_90 loq_p vss rppd w=4e-6 l=3.2e-6 b=0
xr2_180 s1_180 loi_n vss rppd w=4e-6 l=3.2e-6 b=0
xr2_270 s1_270 loq_n vss rppd w=4e-6 l=3.2e-6 b=0
xc2_0 loi_p s1_90 cap_cmim w=12.7e-6 l=12.7e-6
xc2_90 loq_p s1_180 cap_cmim w=12.7e-6 l=12.7e-6
xc2_180 loi_n s1_270 cap_cmim w=12.7e-6 l=12.7e-6
xc2_270 loq_n s1_0 cap_cmim w=12.7e-6 l=12.7e-6

* wire and bottom-plate loads
xwl_p lo_p vss cparasitic c=20f
xwl_n lo_n vss cparasitic c=20f
xwi_p in_p vss cparasitic c=10f
xwi_n in_n vss cparasitic c=10f
xws_0 s1_0 vss cparasitic c=5f
xws_90 s1_90 vss cparasitic c=5f
xws_180 s1_180 vss cparasitic c=5f
xws_270 s1_270 vss cparasitic c=5f
.ends lo_ppf
