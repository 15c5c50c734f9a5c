* RF transconductor, degenerated NMOS pair
.subckt rf_gm rf_p rf_n vgb vtail out_p out_n vss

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
xm_p out_p g_p s_p vss sg13_hv_nmos w=160u l=0.45u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u
xm_n out_n g_n s_n vss sg13_hv_nmos w=160u l=0.45u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u

* degeneration, 50 ohm, 10 um wide to keep the heads small
xrs_p s_p tail vss rppd w=10u l=1.65u b=0
xrs_n s_n tail vss rppd w=10u l=1.65u b=0

* tail, 28 units of the reference diode
* Each unit sits at 0.28 V, below its 0.31 V vdsat, and carries 35 uA rather
* than the 40 uA of the diode, so 28 units make the 1.0 mA that 25 would give
* in saturation.
xt01 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt02 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt03 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt04 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt05 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt06 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt07 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt08 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt09 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt10 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt11 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt12 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt13 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt14 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt15 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt16 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt17 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt18 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt19 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt20 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt21 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt22 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt23 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt24 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt25 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt26 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt27 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt28 tail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* wire loads until drawn
xwg_p g_p vss cparasitic c=10f
xwg_n g_n vss cparasitic c=10f
xwo_p out_p vss cparasitic c=10f
xwo_n out_n vss cparasitic c=10f
xwtail tail vss cparasitic c=10f
.ends rf_gm
