nesqo pair block bench: effective negative conductance and coupling
*-----------------------------------------------------------------------
* pair.sp  one core's pair and followers on the real tail
*-----------------------------------------------------------------------
* Run from build/<folder>: ngspice -b ../../benches/blocks/pair.sp
* models, temperature and supply, written into the run folder
.include corner.spice
.include ../../build/xschem/nesqo_pair.spice
.include ../../build/xschem/nesqo_follower.spice
.include ../../build/xschem/nesqo_tail.spice
.option wnflag=1
.param rp=307

vdd   vdd 0 {vdd}
iref  vdd iref 100u
ven   en 0 {vdd}

* I tank ports held at VDD, driven in antiphase by the first AC run
vdp   dp vdd dc 0 ac {0.5*ti}
vdn   dn vdd dc 0 ac {-0.5*ti}
* Q tank (follower gates) driven by the second AC run
vqp   qp vdd dc 0 ac {0.5*tq} {phq}
vqn   qn vdd dc 0 ac {-0.5*tq} {phq}
.param ti=1 tq=0 phq=0

xpair dp dn s1 s2 nesqo_pair
xf1   vdd qp s1 nesqo_follower
xf2   vdd qn s2 nesqo_follower
* the Q core's branches see a plain load
rs3   s3 vdd 400
rs4   s4 vdd 400
xtail vdd 0 iref en s1 s2 s3 s4 vbs vbm nbuf vw nesqo_tail

.control
set num_threads=1
op
let gm_m = @m.xpair.xm1.msky130_fd_pr__nfet_01v8[gm]
let gm_f = @m.xf1.xm1.msky130_fd_pr__nfet_01v8[gm]
print gm_m gm_f v(s1)

* differential admittance of the pair, per unit of tank swing
ac lin 1 2.44e9 2.44e9
let y_diff = (-i(vdp) + i(vdn)) / 2
let gmrp = -2 * real(y_diff) * 307
print gmrp

* coupling, the Q tank driving the I tank's current
alterparam ti=0
alterparam tq=1
reset
ac lin 1 2.44e9 2.44e9
let y_c = (-i(vdp) + i(vdn)) / 2
let coupling = abs(y_c) / abs(ac1.y_diff)
print coupling

* both tanks in the locked mode, Q leading I by 90 degrees
* Start-up grows in this mode, so its figure, not gmrp alone, sets the
* loop gain; the follower's in-phase share adds to the pair's.
alterparam ti=1
alterparam tq=1
alterparam phq=90
reset
ac lin 1 2.44e9 2.44e9
let y_q = (-i(vdp) + i(vdn)) / 2
let gmrp_quad = -2 * real(y_q) * 307
print gmrp_quad
.endc
.end
