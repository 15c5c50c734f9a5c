model: two tones 15 and 20 MHz above a 0 dBm LO into the Verilog-A model
.include $SIGNOFF_HEADER
* model_params.spice (written by meas/iip3.py) holds the fitted card with its
* gm3, and the wrapper puts the model in the conversion fixture as model.sp does.
.param f_lo = 2.44g
.param f_rf = 2.46g
.param lo_dbm = 0
.param rf_dbm = -40
.param rf_on = 0
.param lo_on = 1
.param tone_dbm = -35
* The header's reltol of 1e-4 left a numerical floor near -70 dBV at the
* products, above them from -25 dBm up. At 1e-9, with steps of at most 2 ps,
* the floor lies near -130 dBV. The steps are then near 0.3 ps, so each run
* is written on a 20 ps grid (linearize), which reads the same products.
.option reltol=1e-9
.include model_params.spice
.subckt iqmixer vdd vss en rf_p rf_n lo_p lo_n i_p i_n q_p q_n
nmix vdd vss rf_p rf_n lo_p lo_n i_p i_n q_p q_n iqmixer_fit
.ends iqmixer
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/two_tone.spice

vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k

.save v(i_p) v(i_n) v(q_p) v(q_n) v(rf_p) v(rf_n) v(lo_p) v(lo_n) i(vdd) v(vdd)

* Each level runs twice, with the fitted gm3 and then with gm3 at 0. The
* second run is linear in the RF, so what it leaves at the products is the
* numerical floor. The reset of the next level brings back the card's gm3.
* The window from 30 ns holds 200 ns, whole periods of both tones, the LO and
* every baseband product.
.control
pre_osdi iqmixer.osdi
set wr_singlescale
set wr_vecnames
tran 20p 230n 29n 2p
linearize
wrdata two_tone_m35.txt all
destroy all
altermod iqmixer_fit gm3 = 0
tran 20p 230n 29n 2p
linearize
wrdata two_tone_m35_linear.txt all
destroy all

alterparam tone_dbm = -30
reset
tran 20p 230n 29n 2p
linearize
wrdata two_tone_m30.txt all
destroy all
altermod iqmixer_fit gm3 = 0
tran 20p 230n 29n 2p
linearize
wrdata two_tone_m30_linear.txt all
destroy all

alterparam tone_dbm = -25
reset
tran 20p 230n 29n 2p
linearize
wrdata two_tone_m25.txt all
destroy all
altermod iqmixer_fit gm3 = 0
tran 20p 230n 29n 2p
linearize
wrdata two_tone_m25_linear.txt all
destroy all

alterparam tone_dbm = -20
reset
tran 20p 230n 29n 2p
linearize
wrdata two_tone_m20.txt all
destroy all
altermod iqmixer_fit gm3 = 0
tran 20p 230n 29n 2p
linearize
wrdata two_tone_m20_linear.txt all
destroy all

alterparam tone_dbm = -15
reset
tran 20p 230n 29n 2p
linearize
wrdata two_tone_m15.txt all
destroy all
altermod iqmixer_fit gm3 = 0
tran 20p 230n 29n 2p
linearize
wrdata two_tone_m15_linear.txt all
destroy all

alterparam tone_dbm = -10
reset
tran 20p 230n 29n 2p
linearize
wrdata two_tone_m10.txt all
destroy all
altermod iqmixer_fit gm3 = 0
tran 20p 230n 29n 2p
linearize
wrdata two_tone_m10_linear.txt all
destroy all
.endc
.end
