*-----------------------------------------------------------------------
* cosim.spice  control logic in Icarus driving the IP's pins
*-----------------------------------------------------------------------
* The deck sets vtune, the times trst, ten, tclk, tper and tband (reset
* release, EN request, first clock edge, clock period, band_in edge),
* and old0 old1 old2 and new0 new1 new2 (band_in before and after
* tband). nesqo_ctrl.vvp must be compiled into the run folder first.
* Supplies, IREF, VTUNE and the loads repeat those of pins.spice, whose
* own pin sources would fight the bridges.

* supplies
vdd   vdd   0  {vdd}
vddm  vddm  0  {vdd}

* reference current into IREF
iref  vdd   iref  100u
rref  iref  0     1Meg
cref  iref  0     0.5p

* 16 MHz clock, reset and the logic's own inputs, 200 ps edges
vclk  clk       0  pulse(0 {vdd} {tclk-100p} 200p 200p {tper/2-200p} {tper})
vrst  rst_n     0  pwl(0 0 {trst-100p} 0 {trst+100p} {vdd})
ven   en_in     0  pwl(0 0 {ten-100p} 0 {ten+100p} {vdd})
vbi2  band_in2  0  pwl(0 {old2*vdd} {tband-100p} {old2*vdd} {tband+100p} {new2*vdd})
vbi1  band_in1  0  pwl(0 {old1*vdd} {tband-100p} {old1*vdd} {tband+100p} {new1*vdd})
vbi0  band_in0  0  pwl(0 {old0*vdd} {tband-100p} {old0*vdd} {tband+100p} {new0*vdd})

* logic inputs, sampled at mid-supply
aadc  [clk rst_n en_in band_in2 band_in1 band_in0]
+     [d_clk d_rst_n d_en_in d_band_in2 d_band_in1 d_band_in0] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* control logic, 200 ps from an input edge to its outputs
actrl [d_clk d_rst_n d_en_in d_band_in2 d_band_in1 d_band_in0]
+     [d_en d_b2_n d_b1 d_b0 d_ready] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["nesqo_ctrl.vvp"] delay=200p

* CMOS pins through 1 kOhm with 200 ps edges
* The logic sends B2 inverted so that the operating point, taken while
* its outputs are still 0, sees the reset band (band 4).
adac  [d_en d_b1 d_b0 d_ready] [en_drv b1_drv b0_drv ready] to_pins
adacn [d_b2_n] [b2_drv] to_pins_inverted
.model to_pins dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
.model to_pins_inverted dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=200p t_fall=200p
ren   en_drv  en  1k
rb0   b0_drv  b0  1k
rb1   b1_drv  b1  1k
rb2   b2_drv  b2  1k

* loop filter side of VTUNE
vvt   vt_drv  0      {vtune}
rvt   vt_drv  vtune  100
cvt   vtune   0      2p

* IP and its next stage
xdut  vdd 0 iref en b0 b1 b2 vtune ip in qp qn nesqo
xmix_i  vddm 0 ip in mixer_lo
xmix_q  vddm 0 qp qn mixer_lo
