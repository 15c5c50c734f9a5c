* run at tt, 2.5 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include core_cells.spice
.subckt ref vdd vss b
xq1 b b vss vss npn13G2 Nx=1
.ends ref
.subckt mixer vdd vss lo_p lo_n i_p i_n
xref vdd vss b ref
xcore vdd vss ei_p ei_n loi_p loi_n i_p i_n mixer_core
.ends mixer
xdut vdd 0 lo_p lo_n i_p i_n mixer
.end
