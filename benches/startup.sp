nesqo startup bench: EN edge at 2 ns, growth from the circuit's own noise
*-----------------------------------------------------------------------
* startup.sp  start-up, sequence and quadrature error at band 4
*-----------------------------------------------------------------------
.param ten=2n b0=0 b1=0 b2=1 vtune=0.9 sig=0
.include ../spice/ind_q10.spice
.include ../spice/mixer_lo.spice
.include ../spice/nesqo.spice
.include pins.spice
vvt   vt_drv  0  {vtune}

.control
set num_threads=1

source $ROOT/benches/startup_noise.ngs

save v(ip) v(in) v(qp) v(qn) v(en)
tran 2p 125n 0 4p
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata startup.txt v(ip) v(in) v(qp) v(qn) v(en)
.endc
.end
