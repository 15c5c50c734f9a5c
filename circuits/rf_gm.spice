* RF transconductor, degenerated NMOS pair
.subckt rf_gm rf_p rf_n vgb out_p out_n vss

* input coupling, 4 pF, 16 times the 0.25 pF the gate shows with overlaps
* The bottom plate (MINUS) faces the rf pin, so its substrate parasitic loads
* the LNA rather than the gate divider.
xcc_p g_p rf_p cap_cmim w=52u l=52u
xcc_n g_n rf_n cap_cmim w=52u l=52u

* gate bias, 10 kohm: 5 kohm per pin shunts the LNA by under 0.2 dB
* No DC flows here, so there is no 1/f noise. In a frozen-LO .noise run the
* thermal noise at baseband is not chopped as in the running mixer, and there
* it dominates the white floor.
xrb_p vgb g_p vss rppd w=1u l=38.6u b=0
xrb_n vgb g_n vss rppd w=1u l=38.6u b=0

* pair, 5 um fingers, moderate inversion at 0.5 mA for gm near 6 mS
* In the whole mixer each side carries 0.37 mA at slow_cold to 0.65 mA at
* fast_hot, as the replica's PTAT current and the tail resistor set it.
xm_p out_p g_p s_p vss sg13_hv_nmos w=160u l=0.45u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u
xm_n out_n g_n s_n vss sg13_hv_nmos w=160u l=0.45u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u

* degeneration, 50 ohm, 10 um wide to keep the heads small
xrs_p s_p tail vss rppd w=10u l=1.65u b=0
xrs_n s_n tail vss rppd w=10u l=1.65u b=0

* tail, 120 ohm for 0.12 V at 1 mA
* A resistor leaves the pair about 0.15 V more drain-source voltage than the
* MOS sink did. The replica in ptat_ref holds the same tail voltage, so it sets
* the current.
xrt tail vss vss rppd w=20u l=9u b=0

* wire loads until drawn
xwg_p g_p vss cparasitic c=10f
xwg_n g_n vss cparasitic c=10f
xwo_p out_p vss cparasitic c=10f
xwo_n out_n vss cparasitic c=10f
xwtail tail vss cparasitic c=10f
.ends rf_gm
