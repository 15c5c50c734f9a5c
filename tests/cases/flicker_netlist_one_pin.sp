netlist whose transconductor couples only one rf pin
.subckt gm rf_p rf_n vss out
xcc_p g_p rf_p cap_cmim w=52u l=52u
xcc_n g_n vss cap_cmim w=52u l=52u
.ends gm
xgm rf_p rf_n 0 e gm
.end
