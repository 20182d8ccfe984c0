nesqo skew bench: Q tank inductors 0.1 % above the I tank's, band 4
*-----------------------------------------------------------------------
* skew.sp  quadrature error from an I to Q inductance skew
*-----------------------------------------------------------------------
.param ten=1n b0=0 b1=0 b2=1 vtune=0.9 sig=0
.include ../spice/ind_q10.spice
.include ../spice/mixer_lo.spice
.include ../spice/nesqo.spice
.include pins.spice
vvt   vt_drv  0  {vtune}

.control
set num_threads=1
let inductance = @l.xdut.xl_qp.l1[inductance] * (1 + 1e-3)
alter l.xdut.xl_qp.l1 = $&inductance
alter l.xdut.xl_qn.l1 = $&inductance
save v(ip) v(in) v(qp) v(qn)
tran 2p 80n 0 4p
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata skew.txt v(ip) v(in) v(qp) v(qn)
.endc
.end
