nesqo_tail block bench
*-----------------------------------------------------------------------
* tail.sp  tail mirror branches, bias rails and enable timing
*-----------------------------------------------------------------------
* models, temperature and supply, written into the run folder
.include corner.spice
.include ../../build/xschem/nesqo_tail.spice

* bin multi-finger devices by finger width, as the kit intends
.option wnflag=1

*-----------------------------------------------------------------------
* supply, reference and enable
*-----------------------------------------------------------------------
vdd     vdd     0       {vdd}
iref    0       iref    dc 100u ac 1
rref    iref    0       1meg
cref    iref    0       0.5p
venstep enstep  enbase  pwl(0 0 50n 0 50.2n {vdd})
venbase enbase  0       dc 0
ren     enstep  en      1k

* branch nodes held at the source-node level
vt1     t1      0       1.0
vt2     t2      0       1.0
vt3     t3      0       1.0
vt4     t4      0       1.0

xtail   vdd 0 iref en t1 t2 t3 t4 vbs vbm nbuf vw nesqo_tail

* branch current as a voltage for the noise run
hnoise  inoise  0       vt1     1

*-----------------------------------------------------------------------
* enable step, then DC with EN high
*-----------------------------------------------------------------------
.control
set num_threads=1
save v(en) v(vdd) i(vt1) i(vt2) i(vt3) i(vt4) i(vdd) v(vbs) v(vbm) v(nbuf)
tran 50p 450n

* supply and rails while EN is low
meas tran ivdd_off avg i(vdd) from=30n to=50n
let ivdd_off_ma = -1000 * ivdd_off
meas tran vbs_off avg v(vbs) from=30n to=50n
meas tran vbm_off avg v(vbm) from=30n to=50n
let vbs_off_v = vbs_off
let vbm_off_v = vbm_off
meas tran ib_off avg i(vt1) from=30n to=50n
let ib_off_ua = -1e6 * ib_off

* EN pin to 90 % of the settled branch current
meas tran ib_final avg i(vt1) from=420n to=450n
let ib90 = 0.9 * ib_final
meas tran t_en find time when v(en)=0.9 rise=1
meas tran t_ib90 when i(vt1)=$&ib90 fall=1 from=50n
let t_en90_ns = 1e9 * (t_ib90 - t_en)
meas tran ivdd_on avg i(vdd) from=420n to=450n
let ivdd_on_ma = -1000 * ivdd_on
let ib_tran_ma = -1000 * ib_final
print ivdd_off_ma ivdd_on_ma ib_off_ua t_en90_ns ib_tran_ma vbs_off_v vbm_off_v

* EN held high for the DC runs
let vdd_level = v(vdd)[0]
alter venbase dc = $&vdd_level
dc vt1 0.5 1.6 0.01
meas dc i068 find i(vt1) at=0.68
meas dc i072 find i(vt1) at=0.72
let rout_kohm = 0.04 / (i068 - i072) / 1000
meas dc ib1 find i(vt1) at=1.0
meas dc ib2 find i(vt2) at=1.0
meas dc ib3 find i(vt3) at=1.0
meas dc ib4 find i(vt4) at=1.0
meas dc vbs_dc find v(vbs) at=1.0
meas dc vbm_dc find v(vbm) at=1.0
meas dc nbuf_dc find v(nbuf) at=1.0
let vbs_v = vbs_dc
let vbm_v = vbm_dc
let nbuf_v = nbuf_dc
let ib1_ma = -1000 * ib1
let ib2_ma = -1000 * ib2
let ib3_ma = -1000 * ib3
let ib4_ma = -1000 * ib4

print ib1_ma ib2_ma ib3_ma ib4_ma rout_kohm
print vbs_v vbm_v nbuf_v

* branch current noise, EN high
delete all
noise v(inoise) iref dec 20 10k 100meg
setplot noise1
* points 20 and 40 of the sweep are 100 kHz and 1 MHz
let tail_noise_100k_pa = 1e12 * onoise_spectrum[20]
let tail_noise_1m_pa = 1e12 * onoise_spectrum[40]
print tail_noise_100k_pa tail_noise_1m_pa
.endc
.end
