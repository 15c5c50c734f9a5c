rf_gm testbench, both transconductors on the rf pins into the switching core

* supply
vsup vdd 0 {vdd}

* gate bias replica, half pair at 0.5 mA with its tail end held at the 0.12 V
* that 1 mA gives across the pair's tail resistor
irep vdd vgb 0.5m
xmrep vgb vgb srep 0 sg13_hv_nmos w=160u l=0.45u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u
xrrep srep trep 0 rppd w=10u l=1.65u b=0
vtrep trep 0 0.12

* LNA output, 100 ohm and 150 fF per side
vrf_p src_p 0 dc 0 ac 0.5 sin(0 0 2.44g 0 0 0)
vrf_n src_n 0 dc 0 ac 0.5 180 sin(0 0 2.44g 0 0 180)
rsrc_p src_p rf_p 100
rsrc_n src_n rf_n 100
clna_p rf_p 0 150f
clna_n rf_n 0 150f

* I and Q transconductors, input currents sensed
vini_p rf_p ini_p 0
vini_n rf_n ini_n 0
vinq_p rf_p inq_p 0
vinq_n rf_n inq_n 0
xgmi ini_p ini_n vgb oi_p oi_n 0 rf_gm
xgmq inq_p inq_n vgb oq_p oq_n 0 rf_gm

* drain currents into the quad emitters
vsi_p ei_p oi_p 0
vsi_n ei_n oi_n 0
vsq_p eq_p oq_p 0
vsq_n eq_n oq_n 0

* LO bases 0.1 V (PTAT) below the collectors' common mode, as ptat_ref sets them
blo lo_cm 0 v = (v(i_p) + v(i_n) + v(q_p) + v(q_n))/4 - 0.1*(temper + 273.15)/300.15
rloi_p lo_cm loi_p 250
rloi_n lo_cm loi_n 250
rloq_p lo_cm loq_p 250
rloq_n lo_cm loq_n 250

* quads and loads
xcore vdd 0 ei_p ei_n eq_p eq_n loi_p loi_n loq_p loq_n i_p i_n q_p q_n mixer_core

* VGA inputs
rvgai i_p i_n 20k
cvgai_p i_p 0 1p
cvgai_n i_n 0 1p
rvgaq q_p q_n 20k
cvgaq_p q_p 0 1p
cvgaq_n q_n 0 1p

* wire loads between blocks
xwrf_p rf_p 0 cparasitic c=25f
xwrf_n rf_n 0 cparasitic c=25f
xwei_p ei_p 0 cparasitic c=10f
xwei_n ei_n 0 cparasitic c=10f
xweq_p eq_p 0 cparasitic c=10f
xweq_n eq_n 0 cparasitic c=10f
xwvgb vgb 0 cparasitic c=20f

* Start the operating point near the bias values. From all nodes at zero,
* Newton can settle on a false solution with vgb far below ground and the
* pair off, and ngspice reports no error.
.nodeset v(vgb)=1.1

.control
* bias point
op
let i_tail = 1e3*(i(vsi_p) + i(vsi_n))
let v_tail = v(xgmi.tail)
echo "i_tail_ma = $&i_tail"
echo "vgb_v = $&v(vgb)"
echo "tail_node_v = $&v_tail"
echo "emitter_v = $&v(ei_p)"
let m1 = v(oi_p) - v(xgmi.s_p) - @n.xgmi.xm_p.nsg13_hv_nmos[vdss]
let m2 = v(oi_n) - v(xgmi.s_n) - @n.xgmi.xm_n.nsg13_hv_nmos[vdss]
let m3 = v(oq_p) - v(xgmq.s_p) - @n.xgmq.xm_p.nsg13_hv_nmos[vdss]
let m4 = v(oq_n) - v(xgmq.s_n) - @n.xgmq.xm_n.nsg13_hv_nmos[vdss]
let margin = m1
if m2 < margin
  let margin = m2
end
if m3 < margin
  let margin = m3
end
if m4 < margin
  let margin = m4
end
echo "vds_margin_v = $&margin"

* small signal at 2.44 GHz, cin covers both transconductors on one pin
ac lin 1 2.44e9 2.44e9
let idiff = i(vsi_p) - i(vsi_n)
let vpin = v(rf_p) - v(rf_n)
let gm = 1e3*abs(idiff/vpin)
let loss = -20*log10(abs((v(xgmi.g_p) - v(xgmi.g_n))/vpin))
let yin = (i(vini_p) + i(vinq_p))/v(rf_p)
let cin = 1e15*imag(yin)/(2*pi*2.44e9)
let rin = 1e-3/real(yin)
echo "gm_ms = $&gm"
echo "coupling_loss_db = $&loss"
echo "cin_ff = $&cin"
echo "rin_kohm = $&rin"

* compression of the I output current, ten RF periods to settle and eight
* to measure
save i(vsi_p) i(vsi_n)
set found = 0
foreach level -40 -28 -22 -19 -16 -13 -10 -7
  let amp = sqrt(1600e-3*10^($level/10))/2
  set amplitude = "$&amp"
  alter @vrf_p[sin] = [ 0 $amplitude 2.44e9 0 0 0 ]
  alter @vrf_n[sin] = [ 0 $amplitude 2.44e9 0 0 180 ]
  tran 3.2019p 7.3770n 4.0984n
  linearize i(vsi_p) i(vsi_n)
  let npts = length(time) - 1
  let idiff = i(vsi_p)[0,npts-1] - i(vsi_n)[0,npts-1]
  let phase = 2*pi*2.44e9*time[0,npts-1]
  let re = 2*mean(idiff*cos(phase))
  let im = 2*mean(idiff*sin(phase))
  let gdb = 20*log10(sqrt(re^2 + im^2)/(2*$amplitude))
  if $level eq -40
    set gref = "$&gdb"
  end
  let comp = $gref - gdb
  echo "level $level dBm: compression $&comp dB"
  if $found eq 0
    if comp ge 1
      let p1 = $plast + (1 - $clast)*($level - $plast)/(comp - $clast)
      set p1db = "$&p1"
      set found = 1
    end
  end
  set plast = "$level"
  set clast = "$&comp"
  destroy all
end
if $found eq 1
  echo "p1db_dbm = $p1db"
else
  echo "compression stayed under 1 dB up to -7 dBm"
end
.endc
.end
