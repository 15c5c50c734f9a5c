* I and Q switching quads with their loads
.include switch_quad.spice
.include load.spice

.subckt mixer_core vdd vss ei_p ei_n eq_p eq_n loi_p loi_n loq_p loq_n i_p i_n q_p q_n

* I path
xqi ei_p ei_n loi_p loi_n i_p i_n vss switch_quad
xli vdd i_p i_n vss load

* Q path
xqq eq_p eq_n loq_p loq_n q_p q_n vss switch_quad
xlq vdd q_p q_n vss load
.ends mixer_core
