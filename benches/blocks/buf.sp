nesqo_buf block bench
*-----------------------------------------------------------------------
* buf.sp  LO buffer into the mixer model, swing and stress
*-----------------------------------------------------------------------
* models, temperature and supply, written into the run folder
.include corner.spice
.include ../../build/xschem/nesqo_tail.spice
.include ../../build/xschem/nesqo_buf.spice
.include ../../spice/mixer_lo.spice
.param freq=2.44g
.param swing=0.45
.param swing_high=0.72

* bin multi-finger devices by finger width, as the kit intends
.option wnflag=1

*-----------------------------------------------------------------------
* supplies, reference, enable and bias
*-----------------------------------------------------------------------
vdd     vdd     0       {vdd}
vddb    vddb    0       {vdd}
vddb2   vddb2   0       {vdd}
vddm    vddm    0       {vdd}
iref    0       iref    100u
rref    iref    0       1meg
cref    iref    0       0.5p
ven     enpin   0       {vdd}
ren     enpin   en      1k
vt1     t1      0       1.0
vt2     t2      0       1.0
vt3     t3      0       1.0
vt4     t4      0       1.0
xtail   vdd 0 iref en t1 t2 t3 t4 vbs vbm nbuf vw nesqo_tail

*-----------------------------------------------------------------------
* buffer at the typical tank swing
*-----------------------------------------------------------------------
vtp     tp      0       dc {vdd} ac 1     sin({vdd} {swing} {freq} 0 0 0)
vtn     tn      0       dc {vdd} ac 1 180 sin({vdd} {swing} {freq} 0 0 180)
rtp     tp      inp     50
rtn     tn      inn     50
xbuf    vddb 0 inp inn lop lon en nbuf vbm nesqo_buf
xmix    vddm 0 lop lon mixer_lo

*-----------------------------------------------------------------------
* buffer at the largest tank swing, for stress
*-----------------------------------------------------------------------
vtp2    tp2     0       sin({vdd} {swing_high} {freq} 0 0 0)
vtn2    tn2     0       sin({vdd} {swing_high} {freq} 0 0 180)
rtp2    tp2     inp2    50
rtn2    tn2     inn2    50
xbuf2   vddb2 0 inp2 inn2 lop2 lon2 en nbuf vbm nesqo_buf
xmix2   vddm 0 lop2 lon2 mixer_lo

.control
set num_threads=1
tran 2p 12n

* LO swing and level at the mixer pins
let lo_diff = v(lop) - v(lon)
meas tran lo_max max lo_diff from=8n to=12n
meas tran lo_min min lo_diff from=8n to=12n
let lo_vpp = lo_max - lo_min
meas tran lop_low min v(lop) from=8n to=12n
meas tran lon_low min v(lon) from=8n to=12n
compose lows values $&lop_low $&lon_low
let lo_low_v = vecmin(lows)
let lo2_diff = v(lop2) - v(lon2)
meas tran lo2_max max lo2_diff from=8n to=12n
meas tran lo2_min min lo2_diff from=8n to=12n
let lo_vpp_high = lo2_max - lo2_min

* mixer steering from the load drops, read where the LO has zero slope
* so that gate-drain feedthrough does not enter the share
let lo_slope = deriv(lo_diff)
meas tran t_peak when lo_slope=0 fall=1 td=10n
meas tran t_trough when lo_slope=0 rise=1 td=10n
let drop_ap = v(vddm) - v(xmix.da_p)
let drop_an = v(vddm) - v(xmix.da_n)
let drop_bp = v(vddm) - v(xmix.db_p)
let drop_bn = v(vddm) - v(xmix.db_n)
let share_a = 100 * drop_ap / (drop_ap + drop_an)
let share_b = 100 * drop_bp / (drop_bp + drop_bn)
meas tran share_a_peak find share_a at=t_peak
meas tran share_a_trough find share_a at=t_trough
meas tran share_b_peak find share_b at=t_peak
meas tran share_b_trough find share_b at=t_trough
let share_a_low = 100 - share_a_trough
let share_b_low = 100 - share_b_trough
compose shares values $&share_a_peak $&share_a_low $&share_b_peak $&share_b_low
let steer_pct = vecmin(shares)

* buffer supply current
meas tran ibuf avg i(vddb) from=8n to=12n
let ibuf_ma = -1000 * ibuf

* terminal-pair stress of every device in the high-swing buffer
let pair0 = vecmax(abs(v(xbuf2.enb)-v(en)))
let pair1 = vecmax(abs(v(xbuf2.enb)-v(vddb2)))
let pair2 = vecmax(abs(v(en)-v(vddb2)))
compose pairs values $&pair0 $&pair1 $&pair2
let vmax_mpe1_v = vecmax(pairs)
let pair0 = vecmax(abs(v(xbuf2.enb)-v(en)))
let pair1 = vecmax(abs(v(xbuf2.enb)))
let pair2 = vecmax(abs(v(en)))
compose pairs values $&pair0 $&pair1 $&pair2
let vmax_mne1_v = vecmax(pairs)
let pair0 = vecmax(abs(v(xbuf2.eni)-v(xbuf2.enb)))
let pair1 = vecmax(abs(v(xbuf2.eni)-v(vddb2)))
let pair2 = vecmax(abs(v(xbuf2.enb)-v(vddb2)))
compose pairs values $&pair0 $&pair1 $&pair2
let vmax_mpe2_v = vecmax(pairs)
let pair0 = vecmax(abs(v(xbuf2.eni)-v(xbuf2.enb)))
let pair1 = vecmax(abs(v(xbuf2.eni)))
let pair2 = vecmax(abs(v(xbuf2.enb)))
compose pairs values $&pair0 $&pair1 $&pair2
let vmax_mne2_v = vecmax(pairs)
let pair0 = vecmax(abs(v(inp2)-v(xbuf2.gp)))
compose pairs values $&pair0
let vmax_ccp_v = vecmax(pairs)
let pair0 = vecmax(abs(v(inn2)-v(xbuf2.gn)))
compose pairs values $&pair0
let vmax_ccn_v = vecmax(pairs)
let pair0 = vecmax(abs(v(vbm)-v(xbuf2.gp)))
let pair1 = vecmax(abs(v(vbm)))
let pair2 = vecmax(abs(v(xbuf2.gp)))
compose pairs values $&pair0 $&pair1 $&pair2
let vmax_rbp_v = vecmax(pairs)
let pair0 = vecmax(abs(v(vbm)-v(xbuf2.gn)))
let pair1 = vecmax(abs(v(vbm)))
let pair2 = vecmax(abs(v(xbuf2.gn)))
compose pairs values $&pair0 $&pair1 $&pair2
let vmax_rbn_v = vecmax(pairs)
let pair0 = vecmax(abs(v(lon2)-v(xbuf2.gp)))
let pair1 = vecmax(abs(v(lon2)-v(xbuf2.tail)))
let pair2 = vecmax(abs(v(lon2)))
let pair3 = vecmax(abs(v(xbuf2.gp)-v(xbuf2.tail)))
let pair4 = vecmax(abs(v(xbuf2.gp)))
let pair5 = vecmax(abs(v(xbuf2.tail)))
compose pairs values $&pair0 $&pair1 $&pair2 $&pair3 $&pair4 $&pair5
let vmax_m1_v = vecmax(pairs)
let pair0 = vecmax(abs(v(lop2)-v(xbuf2.gn)))
let pair1 = vecmax(abs(v(lop2)-v(xbuf2.tail)))
let pair2 = vecmax(abs(v(lop2)))
let pair3 = vecmax(abs(v(xbuf2.gn)-v(xbuf2.tail)))
let pair4 = vecmax(abs(v(xbuf2.gn)))
let pair5 = vecmax(abs(v(xbuf2.tail)))
compose pairs values $&pair0 $&pair1 $&pair2 $&pair3 $&pair4 $&pair5
let vmax_m2_v = vecmax(pairs)
let pair0 = vecmax(abs(v(vddb2)-v(lop2)))
let pair1 = vecmax(abs(v(vddb2)))
let pair2 = vecmax(abs(v(lop2)))
compose pairs values $&pair0 $&pair1 $&pair2
let vmax_rlp_v = vecmax(pairs)
let pair0 = vecmax(abs(v(vddb2)-v(lon2)))
let pair1 = vecmax(abs(v(vddb2)))
let pair2 = vecmax(abs(v(lon2)))
compose pairs values $&pair0 $&pair1 $&pair2
let vmax_rln_v = vecmax(pairs)
let pair0 = vecmax(abs(v(xbuf2.tail)-v(nbuf)))
let pair1 = vecmax(abs(v(xbuf2.tail)-v(xbuf2.ts)))
let pair2 = vecmax(abs(v(xbuf2.tail)))
let pair3 = vecmax(abs(v(nbuf)-v(xbuf2.ts)))
let pair4 = vecmax(abs(v(nbuf)))
let pair5 = vecmax(abs(v(xbuf2.ts)))
compose pairs values $&pair0 $&pair1 $&pair2 $&pair3 $&pair4 $&pair5
let vmax_mt_v = vecmax(pairs)
let pair0 = vecmax(abs(v(xbuf2.ts)-v(xbuf2.eni)))
let pair1 = vecmax(abs(v(xbuf2.ts)))
let pair2 = vecmax(abs(v(xbuf2.eni)))
compose pairs values $&pair0 $&pair1 $&pair2
let vmax_msw_v = vecmax(pairs)
compose every values $&vmax_mpe1_v $&vmax_mne1_v $&vmax_mpe2_v $&vmax_mne2_v $&vmax_ccp_v $&vmax_ccn_v $&vmax_rbp_v $&vmax_rbn_v $&vmax_m1_v $&vmax_m2_v $&vmax_rlp_v $&vmax_rln_v $&vmax_mt_v $&vmax_msw_v
let vmax_v = vecmax(every)

print lo_vpp lo_low_v steer_pct ibuf_ma lo_vpp_high
print vmax_mpe1_v vmax_mne1_v vmax_mpe2_v vmax_mne2_v vmax_ccp_v vmax_ccn_v vmax_rbp_v
print vmax_rbn_v vmax_m1_v vmax_m2_v vmax_rlp_v vmax_rln_v vmax_mt_v vmax_msw_v vmax_v

* input capacitance and output pole, small signal about the balanced point
ac dec 40 100meg 40g
let yin = -i(vtp) / v(inp)
let cin = imag(yin) / (2 * pi * frequency)
meas ac cin_at find cin at=2.44g
let cin_ff = 1e15 * cin_at
let gain = vm(lop,lon) / vm(inp,inn)
meas ac gain_ref find gain at=500meg
let gain_3db = gain_ref / sqrt(2)
meas ac pole_hz when gain=gain_3db fall=last
let pole_ghz = 1e-9 * pole_hz
print cin_ff pole_ghz
.endc
.end
