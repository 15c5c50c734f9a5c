* The cells of the core case, in the form that signoff extract writes
* mixer_core, extracted by Magic
.subckt mixer_core vdd vss ei_p ei_n loi_p loi_n i_p i_n
X0 vdd i_p vss rppd l=69.2u w=3u
X1 vdd vdd vss rppd l=69.2u w=3u
X2 vss vss vss vss npn13g2 nx=1
X3 i_n loi_n ei_p vss npn13g2 nx=1
X4 i_p loi_p ei_p vss npn13g2 nx=1
Cw0 ei_n ei_p 1.95518e-14
Cw1 i_p net_5_64_27_4 2.1419e-16
Rfloat0 net_5_64_27_4 0 1e15
.ends mixer_core
