* two equal RF tones at 2.455 and 2.46 GHz, each tone_dbm available from the
* fixture's 200 ohm source

* The fixture's own RF source is idle (rf_on = 0) and holds rfs_p and rfs_n at
* ground, so each tone enters as the Norton form of its EMF across the
* fixture's 100 ohm per side.
.param f_tone_low = 2.455g
.param f_tone_high = 2.46g
.param tone_emf = {sqrt(8 * 200 * 1m * pwr(10, tone_dbm / 10))}
itone_low_p 0 rf_p dc 0 sin(0 {tone_emf / 200} {f_tone_low})
itone_low_n 0 rf_n dc 0 sin(0 {-tone_emf / 200} {f_tone_low})
itone_high_p 0 rf_p dc 0 sin(0 {tone_emf / 200} {f_tone_high})
itone_high_n 0 rf_n dc 0 sin(0 {-tone_emf / 200} {f_tone_high})
