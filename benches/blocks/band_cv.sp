nesqo_band block bench: band codes, C and Q at 2.44 GHz, terminal voltages
*-----------------------------------------------------------------------
* band_cv.sp  band bank capacitance, Q and stress bench
*-----------------------------------------------------------------------

* models, temperature and supply, written into the run folder
.include corner.spice
.include ../../build/xschem/nesqo_band.spice

*-----------------------------------------------------------------------
* Sources
*-----------------------------------------------------------------------
.param amp   = 0.72
.param fosc  = 2.44e9

* The centre tap holds both tank sides at VDD, driven here in antiphase
vdd   vdd     0  dc {vdd}
vtp   tp      0  dc {vdd} ac 1     sin({vdd} {amp} {fosc} 0 0 0)
vtn   tn      0  dc {vdd} ac 1 180 sin({vdd} {amp} {fosc} 0 0 180)

* VBS from the tail cell's always-on leg
vbs   vbs_in  0  dc 0.8
rbs   vbs_in  vbs 5k

* Band bits from the control logic
vb0   b0_in   0  dc 0
vb1   b1_in   0  dc 0
vb2   b2_in   0  dc 0
rb0   b0_in   b0 200
rb1   b1_in   b1 200
rb2   b2_in   b2 200

vss   vss     0  dc 0

x1 tp tn b0 b1 b2 vbs vdd vss nesqo_band

.save v(tp) v(tn) v(vbs) v(vdd) v(b0) v(b1) v(b2) i(vtp)
+ v(x1.nb0) v(x1.nb1) v(x1.nb2) v(x1.g0) v(x1.g1) v(x1.g2)
+ v(x1.xp1) v(x1.xp2) v(x1.xp3) v(x1.xp4) v(x1.xp5) v(x1.xp6) v(x1.xp7)
+ v(x1.xn1) v(x1.xn2) v(x1.xn3) v(x1.xn4) v(x1.xn5) v(x1.xn6) v(x1.xn7)

.control
set num_threads=1
option noinit
let omega = 2*pi*2.44e9
define hi(a, b) ((a) + (b) + abs((a) - (b)))/2
define lo(a, b) ((a) + (b) - abs((a) - (b)))/2

*-----------------------------------------------------------------------
* Codes 0 to 7
*-----------------------------------------------------------------------
op
let vsup = v(vdd)
set vsup = "$&vsup"
destroy

* q_switched is the Q of the admittance added over code 0, so it rates the
* closed bits alone
echo
echo "code  ceff_pf   q         q_switched"
let qsw_min = 1e6
let code = 0
while code < 8
  let bit2 = floor(code/4)
  let bit1 = floor((code - 4*bit2)/2)
  let bit0 = code - 4*bit2 - 2*bit1
  alter vb0 dc = $vsup*bit0
  alter vb1 dc = $vsup*bit1
  alter vb2 dc = $vsup*bit2
  ac lin 1 2.44e9 2.44e9
  let y = -i(vtp)
  let ceff = imag(y)/omega*1e12
  let q = imag(y)/real(y)
  let yre = real(y)
  let yim = imag(y)
  set yre = "$&yre"
  set yim = "$&yim"
  set ceff = "$&ceff"
  set q = "$&q"
  destroy
  if code = 0
    let yre0 = $yre
    let yim0 = $yim
    let c0 = $ceff
    echo "$&code     $ceff  $q  -"
  else
    let qsw = ($yim - yim0)/($yre - yre0)
    echo "$&code     $ceff  $q  $&qsw"
    if qsw < qsw_min
      let qsw_min = qsw
    end
  end
  let c7 = $ceff
  let code = code + 1
end
let lsb = (c7 - c0)/7
echo "coff_bank_pf  = $&c0"
echo "lsb_pf        = $&lsb"
echo "q_switched_min = $&qsw_min"

*-----------------------------------------------------------------------
* Large swing at codes 0 and 7, supply at 1.89 V
*-----------------------------------------------------------------------
alter vdd dc = 1.89
alter vtp sin = [ 1.89 0.72 2.44e9 0 0 0 ]
alter vtn sin = [ 1.89 0.72 2.44e9 0 0 180 ]
let vmax_all = 0
foreach level 0 1.89
  alter vb0 dc = $level
  alter vb1 dc = $level
  alter vb2 dc = $level
  tran 2p 10n
  echo
  echo "bits at $level V: worst terminal pair per device (V)"
  let worst = 0
  set worstname = none

  let unit = 1
  while unit < 8
    let bit = floor(log(unit)/log(2) + 1e-9)
    set u = "$&unit"
    set g = "$&bit"
    let vcp = vecmax(abs(v(tp) - v(x1.xp$u)))
    let vcn = vecmax(abs(v(tn) - v(x1.xn$u)))
    let vms = vecmax(hi(hi(v(x1.xp$u), v(x1.xn$u)), hi(v(x1.g$g), v(vbs))) - lo(lo(v(x1.xp$u), v(x1.xn$u)), lo(v(x1.g$g), v(vbs))))
    let vrp = vecmax(hi(hi(v(x1.xp$u), v(vbs)), 0) - lo(lo(v(x1.xp$u), v(vbs)), 0))
    let vrn = vecmax(hi(hi(v(x1.xn$u), v(vbs)), 0) - lo(lo(v(x1.xn$u), v(vbs)), 0))
    echo "  CP$u $&vcp  CN$u $&vcn  MS$u $&vms  RP$u $&vrp  RN$u $&vrn"
    if vcp > worst
      let worst = vcp
      set worstname = "CP$u"
    end
    if vcn > worst
      let worst = vcn
      set worstname = "CN$u"
    end
    if vms > worst
      let worst = vms
      set worstname = "MS$u"
    end
    if vrp > worst
      let worst = vrp
      set worstname = "RP$u"
    end
    if vrn > worst
      let worst = vrn
      set worstname = "RN$u"
    end
    let unit = unit + 1
  end

  foreach k 0 1 2
    let vpa = vecmax(hi(hi(v(x1.nb$k), v(b$k)), v(vdd)) - lo(lo(v(x1.nb$k), v(b$k)), v(vdd)))
    let vna = vecmax(hi(v(x1.nb$k), v(b$k)) - lo(lo(v(x1.nb$k), v(b$k)), 0))
    let vpb = vecmax(hi(hi(v(x1.g$k), v(x1.nb$k)), v(vdd)) - lo(lo(v(x1.g$k), v(x1.nb$k)), v(vdd)))
    let vnb = vecmax(hi(v(x1.g$k), v(x1.nb$k)) - lo(lo(v(x1.g$k), v(x1.nb$k)), 0))
    echo "  MPA$k $&vpa  MNA$k $&vna  MPB$k $&vpb  MNB$k $&vnb"
    if vpb > worst
      let worst = vpb
      set worstname = "MPB$k"
    end
    if vnb > worst
      let worst = vnb
      set worstname = "MNB$k"
    end
  end
  echo "worst device $worstname at $&worst V"
  set worst = "$&worst"
  destroy
  if $worst > vmax_all
    let vmax_all = $worst
  end
end
echo "vmax_v = $&vmax_all"
.endc
.end
