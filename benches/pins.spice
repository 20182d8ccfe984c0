*-----------------------------------------------------------------------
* pins.spice  pin drive and loads shared by the oscillator decks
*-----------------------------------------------------------------------
* The deck sets ten (EN edge), b0 b1 b2 (band bits, 0 or 1) and sig,
* and drives node vt_drv. EN and the band bits are PWL sources, so a
* deck can alter them into a sequence.

* supplies
vdd   vdd   0  {vdd}
vddm  vddm  0  {vdd}

* reference current into IREF
iref  vdd   iref  100u
rref  iref  0     1Meg
cref  iref  0     0.5p

* CMOS pins through 1 kOhm with 200 ps edges
ven   en_drv  0  pwl(0 0 {ten} 0 {ten+200p} {vdd})
ren   en_drv  en  1k
vb0   b0_drv  0  pwl(0 {b0*vdd} 1 {b0*vdd})
rb0   b0_drv  b0  1k
vb1   b1_drv  0  pwl(0 {b1*vdd} 1 {b1*vdd})
rb1   b1_drv  b1  1k
vb2   b2_drv  0  pwl(0 {b2*vdd} 1 {b2*vdd})
rb2   b2_drv  b2  1k

* loop filter side of VTUNE (the deck drives vt_drv)
rvt   vt_drv  vtune  100
cvt   vtune   0  2p

* IP and its next stage
xdut  vdd 0 iref en b0 b1 b2 vtune ip in qp qn nesqo
xmix_i  vddm 0 ip in mixer_lo
xmix_q  vddm 0 qp qn mixer_lo

* seeded noise at the tank nodes
* A held Gaussian step of ts has a single-sided density of 2*sig^2*ts.
* Decks that time the start-up set sig from the .noise density of the
* tank nodes at their own corner; the others leave it at zero.
inz_ipt xdut.ipt  0  dc 0 ac 0 trrandom(2 10p 0 {sig} 0)
inz_int xdut.int  0  dc 0 ac 0 trrandom(2 10p 0 {sig} 0)
inz_qpt xdut.qpt  0  dc 0 ac 0 trrandom(2 10p 0 {sig} 0)
inz_qnt xdut.qnt  0  dc 0 ac 0 trrandom(2 10p 0 {sig} 0)
