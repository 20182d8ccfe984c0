nesqo startup bench: EN edge at 10 ns, growth from noise, 200 ns
*-----------------------------------------------------------------------
* startup.sp  start-up, sequence and quadrature error
*-----------------------------------------------------------------------
.param ten=10n b0=0 b1=0 b2=1 vtune=0.9 sig=4u
.include ../spice/ind_q10.spice
.include ../spice/mixer_lo.spice
.include ../spice/nesqo_core.spice
.include ../spice/nesqo.spice
.include pins.spice
vvt   vt_drv  0  {vtune}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(ip) v(in) v(qp) v(qn) v(en)
tran 2p 200n 0 4p
wrdata startup.txt v(ip) v(in) v(qp) v(qn) v(en)
.endc
.end
