* PTAT reference with start-up, transconductor bias and LO common mode
.subckt ptat_ref vdd vss en sense_ip sense_in sense_qp sense_qn vgb vb_lo hold feed_cm boost

* delta-VBE core, 1:24, 10 uA a branch
* Every PMOS on pg has 20 kohm in its source. With gm R near 1.6 this cuts the
* mirror's flicker current by about 8 dB, and the 0.2 V it costs still leaves
* the core in saturation at 2.375 V and -20 C.
xmp1 ng pg sp1 vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrp1 vdd sp1 vss rppd w=1u l=77.6u b=0
xmp2 pg pg sp2 vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrp2 vdd sp2 vss rppd w=1u l=77.6u b=0

* The gate noise of this pair sits in series with delta-VBE, so
* it gets 20u/4u, eight times the area of the mirror units. The 1:24 ratio
* (eight Nx=3 instances) raises delta-VBE to 83 mV for the same reason.
xmn1 ng ng e1 vss sg13_hv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmn2 pg ng e2 vss sg13_hv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xq1 e1 e1 vss vss npn13G2 Nx=1

* 8.26 kohm turns 83 mV of delta-VBE into 10 uA
xr0 e2 b2 vss rppd w=4u l=128.4u b=0
xq2a b2 b2 vss vss npn13G2 Nx=3
xq2b b2 b2 vss vss npn13G2 Nx=3
xq2c b2 b2 vss vss npn13G2 Nx=3
xq2d b2 b2 vss vss npn13G2 Nx=3
xq2e b2 b2 vss vss npn13G2 Nx=3
xq2f b2 b2 vss vss npn13G2 Nx=3
xq2g b2 b2 vss vss npn13G2 Nx=3
xq2h b2 b2 vss vss npn13G2 Nx=3
xwpg pg vss cparasitic c=25f

* transconductor half replica, 6 of 32 fingers at 90 uA
* vgb charges 17 pF of coupling capacitors through the gate-bias resistors at
* start-up, and 30 uA took 1.2 us to settle, so the replica runs at 90 uA.
xmg vgb pg sg vdd sg13_hv_pmos w=90u l=1u ng=9 as=18.6p ad=18.6p ps=103.72u pd=103.72u
xrsg vdd sg vss rppd w=9u l=77.6u b=0
xng vgb vgb gs vss sg13_hv_nmos w=30u l=0.45u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u

* 267 ohm is the pair's 50 ohm scaled by 32/6, and 1.34 kohm holds the replica's
* tail end at the 0.12 V of the pair's 120 ohm tail
xrg gs gt vss rppd w=12e-6 l=12.3e-6 b=0
xrt gt vss vss rppd w=6u l=30.8u b=0

* collector common-mode sense
* 30 kohm from each output shunts the 1.5 kohm loads by 0.42 dB. The 4 uA of
* the level shift flows through them, so the sense node sits 0.03 V below the
* collectors and vb_lo, which copies it, puts the bases there. A larger shift
* costs margin under strong RF, where the bases follow the falling common
* mode while one collector rises. With 100 kohm and 2 uA the follower's gate
* slewed for 100 ns after a step of the common mode.
xrs_ip sense_ip cm vss rppd w=1u l=116.4u b=0
xrs_in sense_in cm vss rppd w=1u l=116.4u b=0
xrs_qp sense_qp cm vss rppd w=1u l=116.4u b=0
xrs_qn sense_qn cm vss rppd w=1u l=116.4u b=0

* 0.5 pF across each sense resistor lets cm follow a fast rise of the
* collectors within a nanosecond, where 7.5 kohm into the node's own load
* lagged it by several. The outputs each carry the extra 0.5 pF to cm.
xcs_ip sense_ip cm cap_cmim w=18.3u l=18.3u
xcs_in sense_in cm cap_cmim w=18.3u l=18.3u
xcs_qp sense_qp cm cap_cmim w=18.3u l=18.3u
xcs_qn sense_qn cm cap_cmim w=18.3u l=18.3u

* level-shift sink, 4 uA from one mirror unit
xms nsd pg sms vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrsms vdd sms vss rppd w=1u l=77.6u b=0
xnsd nsd nsd vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xns lg nsd vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* level shift matched to the follower at a tenth of its current, body on
* source in its own well
xpd lg lg cm cm sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xwlg lg vss cparasitic c=10f

* vb_lo follower, 40 uA of bias
* 160u keeps it near weak inversion, about 1 kohm out, so the quads' base
* current moves vb_lo by a few millivolts
xmf vb_lo pg sf vdd sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xrsf vdd sf vss rppd w=4u l=77.6u b=0
xpf vss lg vb_lo vb_lo sg13_hv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* feed boost comparator, 80 uA tail
* The follower pulls vb_lo up on its 40 uA alone, which would leave the
* bases 0.3 V behind the collectors for tens of nanoseconds when strong RF
* falls and the collectors jump up. boost goes low and turns on the pull-ups on the LO feed in
* lo_ppf once cm stands about 20 mV above feed_cm, the feed's own common
* mode. The 4:7 pair sets that threshold, above the 8 mV that the base
* current drops in the feed, so the pull-ups stay off at rest, and a falling
* common mode is left to the follower.
xbt bst nsd vss vss sg13_hv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
xb1 boost cm bst vss sg13_hv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xb2 bd feed_cm bst vss sg13_hv_nmos w=35u l=0.5u ng=7 as=7.4p ad=7.4p ps=42.96u pd=42.96u
xbp1 bd bd vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbp2 boost bd vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* boost high while en is low and the tail is off
xbe boost en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start-up
* one mirror unit against a 3 uA pull-down raises sense once the loop carries
* a third of its current, and kick is en and not sense
xmps sense pg sps vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrsps vdd sps vss rppd w=1u l=77.6u b=0
xnpd sense vdd vss vss sg13_hv_nmos w=0.4u l=20u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xkp1 kx sense vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkp2 kick en_b kx vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkn1 kick sense vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkn2 kick en_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* L=2u limits the kick to about 50 uA
xmst pg kick vss vss sg13_hv_nmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* enable
xip en_b en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin en_b en vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LO feed hold
* hold is low while en is low or the supply is under the detector's trip
* point, and for about 150 ns after the loop starts or the supply returns, and
* turns on the pull-ups of the LO feed in lo_ppf, so that the quad bases ride
* up with the collectors. It starts at zero on its 1 pF and is charged by two
* mirror units once the loop runs, which works through a supply ramp whatever
* the start-up logic does at low vdd.
xmh hold pg sh vdd sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xrsh vdd sh vss rppd w=2u l=77.6u b=0
xch hold vss cap_cmim w=25.8u l=25.8u
xsh hold en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsuv hold uv vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* supply undervoltage detector
* A supply dip below about 2.1 V (1.99 to 2.17 V over the corners) clears
* hold, so that the pull-ups bring the LO feed back up with the collectors
* when the supply returns. The trip point
* is (VBE + I Rth) / k of the divider. k stays under 0.45 because the
* reference loses most of its current at 1.5 V, and uvt must still sit under
* VBE there.
xrut vdd uvt vss rppd w=1u l=490u b=0
xrub uvt ub vss rppd w=1u l=387u b=0
* en opens the divider's foot, or its 11 uA would flow with the mixer off; at
* about 0.5 kohm the switch moves k by 0.5 percent of the 100 kohm leg
xnue ub en vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnus uvt nsd vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* 0.4 uA more sink while tripped, 0.08 to 0.16 V of hysteresis over the corners
xnuh uvh nsd vss vss sg13_hv_nmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsuh uvt uv uvh vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* comparator against the core's own VBE, 4 uA tail
xnua uva uvt uvs vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnub uvm e1 uvs vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnut uvs nsd vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpua uva uvm vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpub uvm uvm vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* uva is high below the trip point, buffered twice, and held high while en
* is low, when the comparator has no tail current and would leave it floating
xpue uva en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiu1p uvb uva vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiu1n uvb uva vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiu2p uv uvb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiu2n uv uvb vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* off-state clamps
* lg goes high with pg, or the follower would conduct from the vb_lo pull-up to vss
xspg pg en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xslg lg en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsng ng en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgb vgb en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsns nsd en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ptat_ref
