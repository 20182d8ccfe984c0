nesqo ripple bench: 20 mVpp, 16 MHz square on VDD at band 4, VTUNE 0.9 V
*-----------------------------------------------------------------------
* ripple.sp  dynamic pushing from supply ripple
*-----------------------------------------------------------------------
.param ten=1n b0=0 b1=0 b2=1 vtune=0.9 sig=4u
.include ../spice/ind_q10.spice
.include ../spice/mixer_lo.spice
.include ../spice/nesqo_core.spice
.include ../spice/nesqo.spice
.include pins.spice
vvt   vt_drv  0  {vtune}

.control
set num_threads=1

* square ripple from 30 ns with 1 ns edges, two periods
let low = @vdd[dc] - 0.01
let high = @vdd[dc] + 0.01
alter @vdd[pulse] = [ $&low $&high 30n 1n 1n 30.25n 62.5n ]
save v(ip) v(in)
tran 2p 160n 0 4p

set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata ripple.txt v(ip) v(in)
.endc
.end
