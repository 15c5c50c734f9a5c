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

* wire loads until drawn: collector runs to the loads, emitter and LO feeds
* across the 16-device array
xwci_p i_p vss cparasitic c=15f
xwci_n i_n vss cparasitic c=15f
xwcq_p q_p vss cparasitic c=15f
xwcq_n q_n vss cparasitic c=15f
xwei_p ei_p vss cparasitic c=10f
xwei_n ei_n vss cparasitic c=10f
xweq_p eq_p vss cparasitic c=10f
xweq_n eq_n vss cparasitic c=10f
xwli_p loi_p vss cparasitic c=10f
xwli_n loi_n vss cparasitic c=10f
xwlq_p loq_p vss cparasitic c=10f
xwlq_n loq_n vss cparasitic c=10f
.ends mixer_core
