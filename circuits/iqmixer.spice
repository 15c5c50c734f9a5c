* I/Q downconversion mixer, top level
.subckt iqmixer vdd vss en rf_p rf_n lo_p lo_n i_p i_n q_p q_n

* bias and LO quadrature
xref vdd vss en i_p i_n q_p q_n vgb vb_lo hold feed_cm boost ptat_ref
xppf lo_p lo_n vb_lo hold feed_cm boost loi_p loi_n loq_p loq_n vdd vss lo_ppf

* transconductors, one per path, on the same rf pins
xgmi rf_p rf_n vgb ei_p ei_n vss rf_gm
xgmq rf_p rf_n vgb eq_p eq_n vss rf_gm

* quads and loads
xcore vdd vss ei_p ei_n eq_p eq_n loi_p loi_n loq_p loq_n i_p i_n q_p q_n mixer_core

* wire loads between blocks, estimated from a 150 um by 120 um floor plan
xwrf_p rf_p vss cparasitic c=25f
xwrf_n rf_n vss cparasitic c=25f
xwlo_p lo_p vss cparasitic c=15f
xwlo_n lo_n vss cparasitic c=15f
xwloi_p loi_p vss cparasitic c=12f
xwloi_n loi_n vss cparasitic c=12f
xwloq_p loq_p vss cparasitic c=12f
xwloq_n loq_n vss cparasitic c=12f
xwei_p ei_p vss cparasitic c=10f
xwei_n ei_n vss cparasitic c=10f
xweq_p eq_p vss cparasitic c=10f
xweq_n eq_n vss cparasitic c=10f
xwvgb vgb vss cparasitic c=20f
xwvblo vb_lo vss cparasitic c=20f
xwfeed feed_cm vss cparasitic c=10f
xwboost boost vss cparasitic c=10f
xwi_p i_p vss cparasitic c=20f
xwi_n i_n vss cparasitic c=20f
xwq_p q_p vss cparasitic c=20f
xwq_n q_n vss cparasitic c=20f
.ends iqmixer
