netlist for the flicker probes, with devices named as an extractor might name them
.subckt core vdd vss e_p b_p c_p
x0 c_p b_p e_p vss npn13G2 Nx=1
x1 c_p b_p e_p vss npn13G2 Nx=1
x7 vdd c_p vss rppd w=12e-6 l=69.2e-6 b=0
x9 c_p vss cparasitic c=1f
.ends core
.subckt gm rf_p rf_n vss out
xcc_p g_p rf_p cap_cmim w=52u l=52u
xcc_n rf_n g_n cap_cmim w=52u l=52u
xm out g_p s vss sg13_hv_nmos w=10u l=1u
xrs s vss vss rppd w=1u l=1u
xshort s s vss rppd w=1u l=1u
.ends gm
xdut vdd 0 e b c core
xgm rf_p rf_n 0 e gm
.end
