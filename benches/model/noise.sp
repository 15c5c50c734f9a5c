model: output noise of the Verilog-A model in the conversion fixture, RF and LO quiet
.include $SIGNOFF_HEADER
* noise_params.spice (written by meas/noise_spectrum.py) holds the .model card
* with the noise parameters of this run.
.param f_lo = 2.44g
.param f_rf = 2.46g
.param lo_dbm = 0
.param rf_dbm = -40
.param rf_on = 0
.param lo_on = 0
.include noise_params.spice
.subckt iqmixer vdd vss en rf_p rf_n lo_p lo_n i_p i_n q_p q_n
nmix vdd vss rf_p rf_n lo_p lo_n i_p i_n q_p q_n iqmixer_fit
.ends iqmixer
.include $ROOT/benches/common/fixture.spice

vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k

.control
pre_osdi iqmixer.osdi
set filetype=binary
* .noise stops without an AC value on its input source, though the input
* density is not read
alter @vrf_p[acmag] = 1

noise v(i_p,i_n) vrf_p dec 20 10 100meg 1
setplot previous
write noise_i.raw
destroy all

noise v(q_p,q_n) vrf_p dec 20 10 100meg 1
setplot previous
write noise_q.raw
destroy all
.endc
.end
