LO polyphase filter into the switching quads

.param flo=2.44e9 emf=0.894

* LO source, 50 ohm per side, ramped in over 2 ns
blo_p src_p 0 v = 0.5*emf*sin(6.283185307179586*flo*time)*min(time/2e-9, 1)
blo_n src_n 0 v = -0.5*emf*sin(6.283185307179586*flo*time)*min(time/2e-9, 1)
rsrc_p src_p lo_p 50
rsrc_n src_n lo_n 50

* LO common mode, stand-in for the reference
vbias bias 0 {vdd-0.85}
rbias bias vb_lo 1k

* hold and boost high keep the feed pull-ups off, as once the reference runs
xppf lo_p lo_n vb_lo vdd feed_cm vdd loi_p loi_n loq_p loq_n vdd 0 lo_ppf

* quads and loads with transconductor currents
vdd vdd 0 {vdd}
xcore vdd 0 ei_p ei_n eq_p eq_n loi_p loi_n loq_p loq_n i_p i_n q_p q_n mixer_core
iei_p ei_p 0 0.5m
iei_n ei_n 0 0.5m
ieq_p eq_p 0 0.5m
ieq_n eq_n 0 0.5m

* The ideal sinks leave the first Newton step singular at 85 C, so the
* emitters and the LO bias start near their operating point.
.nodeset v(ei_p)=0.85 v(ei_n)=0.85 v(eq_p)=0.85 v(eq_n)=0.85 v(vb_lo)={vdd-0.85}

* VGA inputs
rvga_i i_p i_n 20k
rvga_q q_p q_n 20k
cvga_ip i_p 0 1p
cvga_in i_n 0 1p
cvga_qp q_p 0 1p
cvga_qn q_n 0 1p

.control
save time v(loi_p) v(loi_n) v(loq_p) v(loq_n) v(vb_lo)

* feed drop
op
let feed_drop_mv = 1000*(v(vb_lo) - (v(loi_p) + v(loi_n) + v(loq_p) + v(loq_n))/4)
echo "feed_drop_mv = $&feed_drop_mv"
destroy all

* frequencies and levels
set tags = ( "2p40" "2p44" "2p48" )
let freqs = vector(3)
let freqs[0] = 2.40e9
let freqs[1] = 2.44e9
let freqs[2] = 2.48e9
let levels = vector(2)
let levels[0] = 0.894
let levels[1] = 0.894*10^(6/20)

* The LO at the bases is projected on cos and sin over 24 whole periods after
* 20 ns of settling. The print step is 1/64 of a period, so the linearized
* window holds exactly 1536 points at every frequency.
let k = 0
repeat 3
  let kk = k + 1
  set tag = "$tags[$&kk]"
  let f = freqs[k]
  alterparam flo = $&f
  let m = 0
  repeat 2
    let emf = levels[m]
    alterparam emf = $&emf
    reset
    let start = 20e-9
    let step = 1/(64*f)
    let stop = start + 24/f
    tran $&step $&stop 0 10p
    linearize v(loi_p) v(loi_n) v(loq_p) v(loq_n)

    let first = floor(start/step + 0.5)
    let last = first + 24*64 - 1
    let phase = 2*pi*f*time[$&first,$&last]
    let vi = v(loi_p)[$&first,$&last] - v(loi_n)[$&first,$&last]
    let vq = v(loq_p)[$&first,$&last] - v(loq_n)[$&first,$&last]
    let ic = mean(vi*cos(phase))
    let is = mean(vi*sin(phase))
    let qc = mean(vq*cos(phase))
    let qs = mean(vq*sin(phase))
    let amp_i = 2*sqrt(ic^2 + is^2)
    let amp_q = 2*sqrt(qc^2 + qs^2)

    * Q must lag I, so the phase of Q over I is -90 degrees
    if m = 0
      let zi = ic - j(is)
      let zq = qc - j(qs)
      let imbalance_db = abs(20*log10(amp_q/amp_i))
      let phase_err_deg = abs(180/pi*ph(zq/zi) + 90)
      echo "lo_i_v_$tag = $&amp_i"
      echo "lo_q_v_$tag = $&amp_q"
      echo "imbalance_db_$tag = $&imbalance_db"
      echo "phase_err_deg_$tag = $&phase_err_deg"
    else
      echo "lo_i_6dbm_v_$tag = $&amp_i"
      echo "lo_q_6dbm_v_$tag = $&amp_q"
    end
    destroy all
    let m = m + 1
  end
  let k = k + 1
end
.endc

.end
