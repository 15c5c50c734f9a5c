ptat_ref start-up, bias levels and enable

* Every copy drives its next stages: the LO polyphase filter (LO source idle,
* 50 ohm per side) on vb_lo and hold, and both transconductors (RF source
* idle) on vgb. The four loads are one 375 ohm resistor, since without the
* quads all four outputs carry the same current, and the sense inputs take
* that node. 3 uA on vb_lo stands in for the quad base current.

* copy a: 100 ns supply ramp with en tied high
vdda vdda 0 pwl(0 0 100n {vdd})
vena enpa 0 pwl(0 0 100n {vdd})
rena enpa ena 1k
xa vdda 0 ena cola cola cola cola vgba vblola holda fcma boosta ptat_ref
xppfa 0 0 vblola holda fcma boosta loia_p loia_n loqa_p loqa_n vdda 0 lo_ppf
xgmia 0 0 vgba cola cola 0 rf_gm
xgmqa 0 0 vgba cola cola 0 rf_gm
xrla vdda cola 0 rppd w=48u l=69.2u b=0
ila vblola 0 3u

* copy b: 10 us supply ramp
vddb vddb 0 pwl(0 0 10u {vdd})
venb enpb 0 pwl(0 0 10u {vdd})
renb enpb enb 1k
xb vddb 0 enb colb colb colb colb vgbb vblolb holdb fcmb boostb ptat_ref
xppfb 0 0 vblolb holdb fcmb boostb loib_p loib_n loqb_p loqb_n vddb 0 lo_ppf
xgmib 0 0 vgbb colb colb 0 rf_gm
xgmqb 0 0 vgbb colb colb 0 rf_gm
xrlb vddb colb 0 rppd w=48u l=69.2u b=0
ilb vblolb 0 3u

* copy c: en high at 2 us, vb_lo load steps of 3, 0 and 5 uA, en low at 6.5 us
* and high again at 8.5 us
* The base current only flows while the mixer runs, so the load follows en.
vddc vddc 0 pwl(0 0 100n {vdd})
venc enpc 0 pwl(0 0 2u 0 2.001u {vdd} 6.5u {vdd} 6.501u 0 8.5u 0 8.501u {vdd})
renc enpc enc 1k
xc vddc 0 enc colc colc colc colc vgbc vblolc holdc fcmc boostc ptat_ref
xppfc 0 0 vblolc holdc fcmc boostc loic_p loic_n loqc_p loqc_n vddc 0 lo_ppf
xgmic 0 0 vgbc colc colc 0 rf_gm
xgmqc 0 0 vgbc colc colc 0 rf_gm
xrlc vddc colc 0 rppd w=48u l=69.2u b=0
ilc vblolc 0 pwl(0 0 2u 0 2.001u 3u 4u 3u 4.001u 0 5u 0 5.001u 5u 6.5u 5u 6.501u 0 8.5u 0 8.501u 3u)

* uic starts every node at zero, and no operating point is trusted
.tran 1n 12u 0 5n uic

.control
run
let ia = -i(vdda)
let ib = -i(vddb)
let ic = -i(vddc)
let vgb = v(vgba)
let gtail = v(xa.gt)
let dropa = v(vdda) - v(vblola)
let dropc = v(vddc) - v(vblolc)
let ldrop = v(vdda) - v(cola)
let vgbc = v(vgbc)
let kick = v(xa.kick)
let hold = v(holda)

* peak collector-emitter voltage, every run and state
* Every npn13G2 is diode-connected with its emitter on vss, so VCE is its base node.
let vce_q1 = 0
let vce_q2 = 0
foreach node xa.e1 xb.e1 xc.e1
  let peak = vecmax(v($node))
  let vce_q1 = (vce_q1 + peak + abs(vce_q1 - peak))/2
end
foreach node xa.b2 xb.b2 xc.b2
  let peak = vecmax(v($node))
  let vce_q2 = (vce_q2 + peak + abs(vce_q2 - peak))/2
end
let vce_max = (vce_q1 + vce_q2 + abs(vce_q1 - vce_q2))/2
echo "vce_q1_v = $&vce_q1"
echo "vce_q2_v = $&vce_q2"
echo "vce_max_v = $&vce_max"

* 1 ns grid, so samples are picked by index
linearize ia ib ic vgb gtail dropa dropc ldrop vgbc kick hold
let last = length(time) - 1
let ia_final = ia[last]
let ib_final = ib[last]
let ic_final = ic[3900]
let ic_final2 = ic[last]

* start-up delay: last sample outside 2 percent, from the end of each ramp or edge
* copy c is judged up to its load steps at 4 us, and after the second en edge
let outa = abs(ia - ia_final) gt 0.02*ia_final
let outb = abs(ib - ib_final) gt 0.02*ib_final
let outc = (abs(ic - ic_final) gt 0.02*ic_final) * (time lt 3.95u)
let outr = (abs(ic - ic_final2) gt 0.02*ic_final2) * (time gt 8u)
let da = vecmax(time*outa) - 100n
let db = vecmax(time*outb) - 10u
let dc = vecmax(time*outc) - 2.001u
let dr = vecmax(time*outr) - 8.501u
let da = (da + abs(da))*0.5e9
let db = (db + abs(db))*0.5e9
let dc = (dc + abs(dc))*0.5e9
let dr = (dr + abs(dr))*0.5e9
let dmax = (da + db + abs(da - db))/2
let dmax = (dmax + dc + abs(dmax - dc))/2
let dmax = (dmax + dr + abs(dmax - dr))/2

let idd_ma = ia_final*1e3
let vgb_v = vgb[last]
let vgb_tail_v = gtail[last]
let vb_lo_drop_v = dropa[last]
let load_drop_v = ldrop[last]
let vb_lo_margin_v = vb_lo_drop_v - load_drop_v
let hold_v = hold[last]
let idd_off_ua = ic[1950]*1e6
let vb_lo_off_drop_v = dropc[1950]
let vgb_off_v = vgbc[1950]
let idd_off2_ua = ic[8450]*1e6
let vb_lo_off2_drop_v = dropc[8450]
let startup_gate_v = kick[last]
let vb_lo_drop_3ua_v = dropc[3950]
let vb_lo_drop_0ua_v = dropc[4950]
let vb_lo_drop_5ua_v = dropc[5950]

echo "idd_ma = $&idd_ma"
echo "vgb_v = $&vgb_v"
echo "vgb_tail_v = $&vgb_tail_v"
echo "hold_v = $&hold_v"
echo "vb_lo_drop_v = $&vb_lo_drop_v"
echo "load_drop_v = $&load_drop_v"
echo "vb_lo_margin_v = $&vb_lo_margin_v"
echo "vb_lo_drop_0ua_v = $&vb_lo_drop_0ua_v"
echo "vb_lo_drop_3ua_v = $&vb_lo_drop_3ua_v"
echo "vb_lo_drop_5ua_v = $&vb_lo_drop_5ua_v"
echo "startup_gate_v = $&startup_gate_v"
echo "idd_off_ua = $&idd_off_ua"
echo "vb_lo_off_drop_v = $&vb_lo_off_drop_v"
echo "vgb_off_v = $&vgb_off_v"
echo "idd_off_ua = $&idd_off2_ua"
echo "vb_lo_off_drop_v = $&vb_lo_off2_drop_v"

* delays only when every copy ends up running
let running = (ia_final gt 50u) * (ib_final gt 50u) * (ic_final gt 50u) * (ic_final2 gt 50u)
if running > 0.5
  echo "delay_ramp_fast_ns = $&da"
  echo "delay_ramp_slow_ns = $&db"
  echo "delay_enable_ns = $&dc"
  echo "delay_reenable_ns = $&dr"
  echo "delay_ns = $&dmax"
end
.endc
.end
