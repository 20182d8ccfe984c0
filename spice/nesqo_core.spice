*-----------------------------------------------------------------------
* nesqo_core.spice  SIPC quadrature core, the drawn block
*-----------------------------------------------------------------------
* The I core is driven by +Q and the Q core by -I. Each follower injects
* into one source node and lags there, which picks Q leading I.

.subckt nesqo_core VDD VSS IREF EN B0 B1 B2 VTUNE IPT INT QPT QNT VBM NBUF

* switching pairs
xpair_i IPT INT S1 S2 nesqo_pair
xpair_q QPT QNT S3 S4 nesqo_pair

* coupling followers
xfol1 VDD QPT S1 nesqo_follower
xfol2 VDD QNT S2 nesqo_follower
xfol3 VDD INT S3 nesqo_follower
xfol4 VDD IPT S4 nesqo_follower

* tail and bias legs
xtail VDD VSS IREF EN S1 S2 S3 S4 VBS VBM NBUF VW nesqo_tail

* tuning
xvar_i IPT INT VTUNE VBM VSS VW nesqo_var
xvar_q QPT QNT VTUNE VBM VSS VW nesqo_var
xband_i IPT INT B0 B1 B2 VBS VDD VSS nesqo_band
xband_q QPT QNT B0 B1 B2 VBS VDD VSS nesqo_band

* fixed tank capacitance
* Across the tank, never to VSS, because a tank node reaches 2.61 V at
* ff_cold. Each pair is drawn anti-parallel so both sides see the same
* bottom-plate parasitic. 2 x 0.024 pF across is about 0.1 pF per side,
* cut from 0.5 pF because the doubled wiring estimate and the wider pair
* took f_high at ss_hot below 2.52 GHz.
xcfix_i1 IPT INT sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xcfix_i2 INT IPT sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xcfix_q1 QPT QNT sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xcfix_q2 QNT QPT sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1

.ends nesqo_core
