nesqo tune bench: eight bands, VTUNE in eight steps from 0.2 to 1.6 V
*-----------------------------------------------------------------------
* tune.sp  frequency against VTUNE in every band
*-----------------------------------------------------------------------
* Each point is its own run with VTUNE held from the start. A staircase
* is not used because the varactor gates settle through their 5 kOhm
* bias resistors with a time constant of 5 to 10 ns.
.param ten=1n b0=0 b1=0 b2=0 vtune=0.2 sig=4u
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
save v(ip) v(in)

let point = 0
while point < 64
  let band = floor(point / 8)
  let bit0 = band % 2
  let bit1 = floor(band / 2) % 2
  let bit2 = floor(band / 4)
  let level = 0.2 + 0.2 * (point % 8)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam vtune = $&level
  reset
  tran 2p 35n 24n 4p
  wrdata tune_$&point v(ip) v(in)
  destroy all
  let point = point + 1
end
.endc
.end
