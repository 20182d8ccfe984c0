nesqo tune bench: eight bands, VTUNE staircase 0.2 to 1.6 V
*-----------------------------------------------------------------------
* tune.sp  frequency against VTUNE in every band
*-----------------------------------------------------------------------
.param ten=1n b0=0 b1=0 b2=0 sig=4u
.include ../spice/ind_q10.spice
.include ../spice/mixer_lo.spice
.include ../spice/nesqo_core.spice
.include ../spice/nesqo.spice
.include pins.spice

* VTUNE staircase, eight steps of 6 ns after 25 ns of start-up
vvt   vt_drv  0  pwl(0 0.2 25n 0.2 25.5n 0.4 31n 0.4 31.5n 0.6 37n 0.6
+                  37.5n 0.8 43n 0.8 43.5n 1.0 49n 1.0 49.5n 1.2 55n 1.2
+                  55.5n 1.4 61n 1.4 61.5n 1.6 67n 1.6)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(ip) v(in) v(vtune)

let band = 0
while band < 8
  let bit0 = band % 2
  let bit1 = floor(band / 2) % 2
  let bit2 = floor(band / 4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  reset
  tran 2p 67n 0 4p
  wrdata tune_$&band.txt v(ip) v(in) v(vtune)
  destroy all
  let band = band + 1
end
.endc
.end
