* top level whose core instance is missing
.subckt iqmixer vdd vss en rf_p rf_n lo_p lo_n i_p i_n q_p q_n
xgmi rf_p rf_n vgb ei_p ei_n vss rf_gm
xgmq rf_p rf_n vgb eq_p eq_n vss rf_gm
.ends iqmixer
