nesqo startup at the tuning edges: band 7 at VTUNE 1.6 V and band 0 at 0.2 V
*-----------------------------------------------------------------------
* startup_edge.sp  start-up and sequence at the weakest settings
*-----------------------------------------------------------------------
* Band 7 at 1.6 V has the most tank capacitance and the lowest Rp, so the
* smallest loop gain; band 0 at 0.2 V swings hardest.
.param ten=2n b0=1 b1=1 b2=1 vtune=1.6 sig=0
.include ../spice/ind_q10.spice
.include ../spice/mixer_lo.spice
.include ../spice/nesqo.spice
.include pins.spice
vvt   vt_drv  0  {vtune}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

foreach band 7 0
  if $band = 0
    alterparam b0 = 0
    alterparam b1 = 0
    alterparam b2 = 0
    alterparam vtune = 0.2
    reset
  end
  source $ROOT/benches/startup_noise.ngs
  save v(ip) v(in) v(qp) v(qn)
  tran 2p 125n 0 4p
  wrdata startup_b$band v(ip) v(in) v(qp) v(qn)
  destroy all
end
.endc
.end
