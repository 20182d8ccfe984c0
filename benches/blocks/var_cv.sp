nesqo_var block bench: C-V, Q and terminal voltages at 2.44 GHz
*-----------------------------------------------------------------------
* var_cv.sp  varactor C-V, Q and stress bench
*-----------------------------------------------------------------------

* models, temperature and supply, written into the run folder
.include corner.spice
.include ../../build/xschem/nesqo_var.spice

*-----------------------------------------------------------------------
* Sources
*-----------------------------------------------------------------------
.param vtank = 1.89
.param amp   = 0.72
.param fosc  = 2.44e9

* Both tank sides are driven in antiphase, so VTUNE carries no fundamental
vtp   tp      0  dc {vtank} ac 1     sin({vtank} {amp} {fosc} 0 0 0)
vtn   tn      0  dc {vtank} ac 1 180 sin({vtank} {amp} {fosc} 0 0 180)

vtune tune_in 0  dc 0.2
rtune tune_in vtune 1k

* VBM from the tail cell's always-on leg
vbm   vbm_in  0  dc 1.0
rbm   vbm_in  vbm 5k

* VW from the tail cell's well leg
vw    vw      0  dc 1.45

vss   vss     0  dc 0

x1 tp tn vtune vbm vss vw nesqo_var

.save v(tp) v(tn) v(vtune) v(vbm) v(vw) i(vtp) v(x1.mp) v(x1.gp) v(x1.mn) v(x1.gn)

.control
set num_threads=1
option noinit
let omega = 2*pi*2.44e9
define hi(a, b) ((a) + (b) + abs((a) - (b)))/2

*-----------------------------------------------------------------------
* C-V sweep
*-----------------------------------------------------------------------
echo
echo "vtune_v  ceff_pf   q"
let n = 0
let dmin = 1
let qmin = 1e6
while n < 29
  let vt = 0.2 + 0.05*n
  alter vtune dc = vt
  ac lin 1 2.44e9 2.44e9
  let y = -i(vtp)
  let ceff = imag(y)/omega*1e12
  let q = imag(y)/real(y)
  echo "$&vt  $&ceff  $&q"
  set ceff = "$&ceff"
  set q = "$&q"
  destroy
  if $q < qmin
    let qmin = $q
  end
  if n = 0
    let clow = $ceff
  else
    let dstep = $ceff - cprev
    if dstep < dmin
      let dmin = dstep
    end
  end
  let cprev = $ceff
  let n = n + 1
end
let dceff = cprev - clow
echo "ceff_low_pf   = $&clow"
echo "ceff_high_pf  = $&cprev"
echo "dceff_pf      = $&dceff"
echo "min_step_pf   = $&dmin"
echo "q_min         = $&qmin"

*-----------------------------------------------------------------------
* Large swing at both ends of the tuning range
*-----------------------------------------------------------------------
let swing_max = 0
let above_max = -10
let vmax_all = 0
foreach vend 0.2 1.6
  alter vtune dc = $vend
  tran 2p 10n
  let period = 1/2.44e9
  meas tran gmax MAX v(x1.gp) from=8n to=10n
  meas tran gmin MIN v(x1.gp) from=8n to=10n
  let swing = (gmax - gmin)/2
  let above = vecmax(v(x1.gp) - v(vw))

  * fundamentals over the last five cycles
  let tstart = 10n - 5*period
  let vfsin = v(tp)*sin(omega*time)
  let icos = -i(vtp)*cos(omega*time)
  let isin = -i(vtp)*sin(omega*time)
  meas tran avsin INTEG vfsin from=$&tstart to=10n
  meas tran qcos INTEG icos from=$&tstart to=10n
  meas tran qsin INTEG isin from=$&tstart to=10n
  let vfund = 2*avsin/(5*period)
  let bfund = 2*qcos/(5*period)/vfund
  let gfund = 2*qsin/(5*period)/vfund
  let cls = bfund/omega*1e12
  let qls = bfund/gfund

  echo
  echo "vtune $vend: gate swing $&swing V, gate above well $&above V"
  echo "vtune $vend: large-signal ceff $&cls pF, q $&qls"

  * worst terminal pair of each device group
  let tp_mp   = vecmax(abs(v(tp) - v(x1.mp)))
  let tn_mn   = vecmax(abs(v(tn) - v(x1.mn)))
  let mp_gp   = vecmax(abs(v(x1.mp) - v(x1.gp)))
  let mn_gn   = vecmax(abs(v(x1.mn) - v(x1.gn)))
  let mp_vbm  = vecmax(abs(v(x1.mp) - v(vbm)))
  let mn_vbm  = vecmax(abs(v(x1.mn) - v(vbm)))
  let mp_vss  = vecmax(abs(v(x1.mp)))
  let mn_vss  = vecmax(abs(v(x1.mn)))
  let vbm_vss = vecmax(abs(v(vbm)))
  let gp_vss  = vecmax(abs(v(x1.gp)))
  let gn_vss  = vecmax(abs(v(x1.gn)))
  let gp_vt   = vecmax(abs(v(x1.gp) - v(vtune)))
  let gn_vt   = vecmax(abs(v(x1.gn) - v(vtune)))
  let gp_vw   = vecmax(abs(v(x1.gp) - v(vw)))
  let gn_vw   = vecmax(abs(v(x1.gn) - v(vw)))
  echo "  CTP1 CTP2      TP-MP      $&tp_mp"
  echo "  CTN1 CTN2      TN-MN      $&tn_mn"
  echo "  CGP1 CGP2      MP-GP      $&mp_gp"
  echo "  CGN1 CGN2      MN-GN      $&mn_gn"
  echo "  RMP            MP-VBM     $&mp_vbm  MP-VSS $&mp_vss  VBM-VSS $&vbm_vss"
  echo "  RMN            MN-VBM     $&mn_vbm  MN-VSS $&mn_vss  VBM-VSS $&vbm_vss"
  echo "  RGP            GP-VSS     $&gp_vss"
  echo "  RGN            GN-VSS     $&gn_vss"
  echo "  MVP1..MVP16    GP-VTUNE   $&gp_vt"
  echo "  MVN1..MVN16    GN-VTUNE   $&gn_vt"
  echo "  MVP1..MVP16    GP-VW      $&gp_vw"
  echo "  MVN1..MVN16    GN-VW      $&gn_vw"
  let worst = hi(hi(hi(tp_mp, tn_mn), hi(mp_gp, mn_gn)), hi(hi(mp_vbm, mn_vbm), hi(mp_vss, mn_vss)))
  let worst = hi(hi(worst, vbm_vss), hi(hi(gp_vss, gn_vss), hi(gp_vt, gn_vt)))
  let worst = hi(worst, hi(gp_vw, gn_vw))
  echo "vtune $vend: worst terminal pair $&worst V"
  set swing = "$&swing"
  set above = "$&above"
  set worst = "$&worst"
  destroy
  let swing_max = hi(swing_max, $swing)
  let above_max = hi(above_max, $above)
  let vmax_all = hi(vmax_all, $worst)
end
echo "gate_swing_v  = $&swing_max"
echo "above_well_v  = $&above_max"
echo "vmax_v        = $&vmax_all"
.endc
.end
