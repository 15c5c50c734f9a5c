* PTAT reference with start-up
.subckt ptat_ref vdd vss en vgb vtail vb_lo

* delta-VBE core, 1:8, 10 uA a branch
* W/L=10 keeps the stack saturated at 2.375 V and -20 C. L is only 1u because pg
* carries 18 PMOS gates, and with L=2u the loop took about 400 ns to settle.
xmp1 ng pg vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmp2 pg pg vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmn1 ng ng e1 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmn2 pg ng e2 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xq1 e1 e1 vss vss npn13G2 Nx=1

* 5.5 kohm turns 55 mV of delta-VBE into 10 uA
xr0 e2 b2 vss rppd w=4e-6 l=85e-6 b=0
xq2a b2 b2 vss vss npn13G2 Nx=1
xq2b b2 b2 vss vss npn13G2 Nx=1
xq2c b2 b2 vss vss npn13G2 Nx=1
xq2d b2 b2 vss vss npn13G2 Nx=1
xq2e b2 b2 vss vss npn13G2 Nx=1
xq2f b2 b2 vss vss npn13G2 Nx=1
xq2g b2 b2 vss vss npn13G2 Nx=1
xq2h b2 b2 vss vss npn13G2 Nx=1
xwpg pg vss cparasitic c=25f

* tail diode, 4 units for 40 uA
xmt1 vtail pg vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmt2 vtail pg vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmt3 vtail pg vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmt4 vtail pg vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnt vtail vtail vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* transconductor half replica, 6 of 32 fingers at 90 uA
* vgb charges 17 pF of coupling capacitors through the gate-bias resistors at
* start-up, and 30 uA took 1.2 us to settle, so the replica runs at 90 uA.
xmg1 vgb pg vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmg2 vgb pg vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmg3 vgb pg vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmg4 vgb pg vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmg5 vgb pg vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmg6 vgb pg vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmg7 vgb pg vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmg8 vgb pg vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmg9 vgb pg vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xng vgb vgb gs vss sg13_hv_nmos w=30u l=0.45u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u

* 267 ohm is 16 x 50 ohm of degeneration over 3, 3.1 kohm holds the tail near 0.28 V
xrg gs gt vss rppd w=12e-6 l=12.3e-6 b=0
xrt gt vss vss rppd w=6e-6 l=71.8e-6 b=0

* replica sink, 4 units
* W/L=20 keeps the sink saturated with its drain at 0.65 V at slow_hot
xms1 nsd pg vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xms2 nsd pg vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xms3 nsd pg vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xms4 nsd pg vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnsd nsd nsd vss vss sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xns lg nsd vss vss sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* load replica
* 14 segments of the load resistor at 40 uA drop 0.84 V, the 0.75 V load drop
* plus 0.09 V, and track it over corners because both are rppd of the same width
xrr1 vdd r1 vss rppd w=12e-6 l=69.2e-6 b=0
xrr2 r1 r2 vss rppd w=12e-6 l=69.2e-6 b=0
xrr3 r2 r3 vss rppd w=12e-6 l=69.2e-6 b=0
xrr4 r3 r4 vss rppd w=12e-6 l=69.2e-6 b=0
xrr5 r4 r5 vss rppd w=12e-6 l=69.2e-6 b=0
xrr6 r5 r6 vss rppd w=12e-6 l=69.2e-6 b=0
xrr7 r6 r7 vss rppd w=12e-6 l=69.2e-6 b=0
xrr8 r7 r8 vss rppd w=12e-6 l=69.2e-6 b=0
xrr9 r8 r9 vss rppd w=12e-6 l=69.2e-6 b=0
xrr10 r9 r10 vss rppd w=12e-6 l=69.2e-6 b=0
xrr11 r10 r11 vss rppd w=12e-6 l=69.2e-6 b=0
xrr12 r11 r12 vss rppd w=12e-6 l=69.2e-6 b=0
xrr13 r12 r13 vss rppd w=12e-6 l=69.2e-6 b=0
xrr14 r13 ra vss rppd w=12e-6 l=69.2e-6 b=0

* level shift matched to the follower, body on source in its own well
xpd lg lg ra ra sg13_hv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
xwlg lg vss cparasitic c=10f

* vb_lo follower, 4 units of bias
* 160u keeps it near weak inversion, about 2 kohm out, so 5 uA of base current
* moves vb_lo by about 10 mV
xmf1 vb_lo pg vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmf2 vb_lo pg vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmf3 vb_lo pg vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmf4 vb_lo pg vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpf vss lg vb_lo vb_lo sg13_hv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* start-up
* one mirror unit against a 1.6 uA pull-down raises sense once the loop carries
* a fifth of its current, and kick is en and not sense
xmps sense pg vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnpd sense vdd vss vss sg13_hv_nmos w=0.4u l=40u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xkp1 kx sense vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkp2 kick en_b kx vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkn1 kick sense vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkn2 kick en_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* L=4u limits the kick to about 25 uA
xmst pg kick vss vss sg13_hv_nmos w=0.6u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* enable
xip en_b en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin en_b en vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* off-state clamps
* lg goes high with pg, or the follower would conduct from the vb_lo pull-up to vss
xspg pg en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xslg lg en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsvb vb_lo en vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsng ng en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsvt vtail en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgb vgb en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsns nsd en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ptat_ref
