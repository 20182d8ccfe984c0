*-----------------------------------------------------------------------
* two_level.sp  two-level netlist for the flattening tests
*-----------------------------------------------------------------------

.subckt leg top gate bot
XM1 top gate mid bot sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
* degeneration
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
XC1 mid 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XR1 mid gnd bot sky130_fd_pr__res_high_po_0p35 L = 10 mult=1
.ends leg

.subckt STAGE VDD IN OUT VSS
XP1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
x1 OUT IN VSS leg
x2 VDD n1 VSS leg
XR2 OUT n1 VSS sky130_fd_pr__res_high_po_0p35 L=5 mult=1
XD1 VSS OUT sky130_fd_pr__diode_pw2nd_05v5 area=1e12
r9 OUT VSS 1k
.ends

.end
