nesqo osc bench: whole QVCO at band 4, VTUNE 0.9 V
*-----------------------------------------------------------------------
* osc.sp  whole oscillator at the mid setting
*-----------------------------------------------------------------------
.param ten=1n b0=0 b1=0 b2=1 vtune=0.9 sig=4u
.include ../spice/ind_q10.spice
.include ../spice/mixer_lo.spice
.include ../spice/nesqo.spice
.include pins.spice
vvt   vt_drv  0  {vtune}

.control
set num_threads=1
save v(ip) v(in) v(qp) v(qn) v(vdd) i(vdd) v(vddm) v(xmix_i.da_p) v(xmix_i.da_n) v(xmix_i.db_p) v(xmix_i.db_n) v(xmix_q.da_p) v(xmix_q.da_n) v(xmix_q.db_p) v(xmix_q.db_n)
tran 2p 80n 0 4p

* supply power over the settled window
let p_vdd = -v(vdd)*i(vdd)
meas tran p_avg avg p_vdd from=60n to=80n
let p_mw = p_avg*1e3
print p_mw

set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata osc.txt v(ip) v(in) v(qp) v(qn) v(vddm) v(xmix_i.da_p) v(xmix_i.da_n) v(xmix_i.db_p) v(xmix_i.db_n) v(xmix_q.da_p) v(xmix_q.da_n) v(xmix_q.db_p) v(xmix_q.db_n)
.endc
.end
