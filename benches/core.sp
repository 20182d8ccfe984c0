nesqo core bench: drawn core with its inductors at band 4, VTUNE 0.9 V
*-----------------------------------------------------------------------
* core.sp  extracted core oscillating, power of core and inductors
*-----------------------------------------------------------------------
.param ten=1n b0=0 b1=0 b2=1 vtune=0.9 sig=4u
.include ../spice/ind_q10.spice
.include ../spice/mixer_lo.spice
.include ../build/xschem/nesqo_buf.spice

* supplies
* The buffers and mixers have supplies of their own, so that vdd carries
* only the core, its reference and the inductor centre taps.
vdd   vdd   0  {vdd}
vddb  vddb  0  {vdd}
vddm  vddm  0  {vdd}

* reference current into IREF
iref  vdd   iref  100u
rref  iref  0     1Meg
cref  iref  0     0.5p

* CMOS pins through 1 kOhm with 200 ps edges
ven   en_drv  0  pwl(0 0 {ten} 0 {ten+200p} {vdd})
ren   en_drv  en  1k
vb0   b0_drv  0  pwl(0 0 200p {b0*vdd})
rb0   b0_drv  b0  1k
vb1   b1_drv  0  pwl(0 0 200p {b1*vdd})
rb1   b1_drv  b1  1k
vb2   b2_drv  0  pwl(0 0 200p {b2*vdd})
rb2   b2_drv  b2  1k

* loop filter side of VTUNE
vvt   vt_drv  0  {vtune}
rvt   vt_drv  vtune  100
cvt   vtune   0  2p

* core, tank inductors with centre taps at VDD
xcore vdd 0 iref en b0 b1 b2 vtune ipt int qpt qnt vbm nbuf nesqo_core
xl_ip vdd ipt ind_q10
xl_in vdd int ind_q10
xl_qp vdd qpt ind_q10
xl_qn vdd qnt ind_q10

* tank loads as in the whole circuit: LO buffers into the mixer model
xbuf_i vddb 0 ipt int ip in en nbuf vbm nesqo_buf
xbuf_q vddb 0 qpt qnt qp qn en nbuf vbm nesqo_buf
xmix_i vddm 0 ip in mixer_lo
xmix_q vddm 0 qp qn mixer_lo

* seeded noise at the tank nodes, as in the whole-circuit decks
inz_ip  ipt  0  dc 0 trrandom(2 10p 0 {sig} 0)
inz_in  int  0  dc 0 trrandom(2 10p 0 {sig} 0)
inz_qp  qpt  0  dc 0 trrandom(2 10p 0 {sig} 0)
inz_qn  qnt  0  dc 0 trrandom(2 10p 0 {sig} 0)

.control
set num_threads=1
save v(vdd) i(vdd) v(ipt) v(int) v(qpt) v(qnt)
tran 2p 80n 0 4p

* supply power over the settled window
let p_vdd = -v(vdd)*i(vdd)
meas tran p_avg avg p_vdd from=60n to=80n
let p_mw = p_avg*1e3
print p_mw

* swing, to show that the core oscillates
meas tran vpp_i pp v(ipt) from=60n to=80n
print vpp_i
.endc
.end
