model: block runs with the LO off, each quad base held by a DC source in series
* The command (meas/model.py) writes model_top.spice into the run folder: the
* top level with those holds, a 0 V source in each transconductor drain and in
* each rf pin, and test currents at the quad emitters (off here). The
* netlist is the run's own without its shorted dummies and with the npn13G2
* self-heating off (meas/netlist.py, frozen_netlist).
.include $SIGNOFF_HEADER
.include $FROZEN_NETLIST
.param f_lo = 2.44g
.param f_rf = 2.46g
.param lo_dbm = 0
.param rf_dbm = -40
.param rf_on = 0
.param lo_on = 0
.param inj = 0
.include model_top.spice
.include $ROOT/benches/common/fixture.spice

vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k

* test currents across each output pair, for the impedance that the quads see
iout_i i_p i_n dc 0 ac 0
iout_q q_p q_n dc 0 ac 0

.option gmin=1e-10

.control
* Gmin stepping ran into NaN at slow_hot and fast_hot once the undervoltage
* detector was in, so every operating point comes from a transient of 1.5 us
* from zero, with 100 pS across each junction.
optran 0 0 0 20n 1.5u 0
set wr_singlescale
set wr_vecnames
* operating point: supply current, outputs and LO bases
op
let idd = -i(vdd)
echo "model op idd $&idd"
echo "model op vdd $&v(vdd)"
echo "model op out $&v(i_p) $&v(i_n) $&v(q_p) $&v(q_n)"
echo "model op bases $&v(xdut.loi_p) $&v(xdut.loi_n) $&v(xdut.loq_p) $&v(xdut.loq_n)"
destroy all

* The switching curve is run by meas/model.py, a point at a time.

* transconductor at the RF: differential drive from the source, pins and
* drains read
alter @vrf_p[acmag] = 0.5
alter @vrf_n[acmag] = 0.5
alter @vrf_n[acphase] = 180
ac lin 1 2.46g 2.46g
let vpin = v(rf_p) - v(rf_n)
let ipin_p = i(v.xdut.vpin_p)
let ipin_n = i(v.xdut.vpin_n)
let vp = v(rf_p)
let vn = v(rf_n)
let idi = i(v.xdut.vdrain_ip) - i(v.xdut.vdrain_in)
let idq = i(v.xdut.vdrain_qp) - i(v.xdut.vdrain_qn)
let f_ = real(frequency)
echo "model rf freq $&f_"
let re_ = real(vpin)
let im_ = imag(vpin)
echo "model rf vpin $&re_ $&im_"
let re_ = real(vp)
let im_ = imag(vp)
echo "model rf vp $&re_ $&im_"
let re_ = real(vn)
let im_ = imag(vn)
echo "model rf vn $&re_ $&im_"
let re_ = real(ipin_p)
let im_ = imag(ipin_p)
echo "model rf ipin_p $&re_ $&im_"
let re_ = real(ipin_n)
let im_ = imag(ipin_n)
echo "model rf ipin_n $&re_ $&im_"
let re_ = real(idi)
let im_ = imag(idi)
echo "model rf id_i $&re_ $&im_"
let re_ = real(idq)
let im_ = imag(idq)
echo "model rf id_q $&re_ $&im_"
destroy all
alter @vrf_p[acmag] = 0
alter @vrf_n[acmag] = 0

* output pairs at the IF, with the VGA and then without it; each test current
* flows from the p output through its source to the n output
alter @iout_i[acmag] = 1
alter @iout_q[acmag] = 1
ac lin 1 20meg 20meg
let zi = v(i_n) - v(i_p)
let zq = v(q_n) - v(q_p)
let f_ = real(frequency)
echo "model vga freq $&f_"
let re_ = real(zi)
let im_ = imag(zi)
echo "model vga z_i $&re_ $&im_"
let re_ = real(zq)
let im_ = imag(zq)
echo "model vga z_q $&re_ $&im_"
destroy all
ac lin 1 1k 1k
let zi = v(i_n) - v(i_p)
let zq = v(q_n) - v(q_p)
let f_ = real(frequency)
echo "model vga_low freq $&f_"
let re_ = real(zi)
let im_ = imag(zi)
echo "model vga_low z_i $&re_ $&im_"
let re_ = real(zq)
let im_ = imag(zq)
echo "model vga_low z_q $&re_ $&im_"
destroy all
alter rvga_i = 1e15
alter rvga_q = 1e15
alter cvga_ip = 1e-21
alter cvga_in = 1e-21
alter cvga_qp = 1e-21
alter cvga_qn = 1e-21
ac lin 1 20meg 20meg
let zi = v(i_n) - v(i_p)
let zq = v(q_n) - v(q_p)
let f_ = real(frequency)
echo "model core freq $&f_"
let re_ = real(zi)
let im_ = imag(zi)
echo "model core z_i $&re_ $&im_"
let re_ = real(zq)
let im_ = imag(zq)
echo "model core z_q $&re_ $&im_"
.endc
.end
