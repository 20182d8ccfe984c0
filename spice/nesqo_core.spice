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

* No fixed tank capacitance: the drawn core's wiring takes its place
* (failure 39), and the I tank rows' metal5 trim balances the cores.

.ends nesqo_core
