* top level with its LO nets held at 1.65 V and a core that draws base current
.subckt iqmixer vdd vss
vloi_p loi_p vss dc 1.65
vloi_n loi_n vss dc 1.65
vloq_p loq_p vss dc 1.65
vloq_n loq_n vss dc 1.65
xcore vdd vss loi_p loi_n loq_p loq_n mixer_core
.ends iqmixer
