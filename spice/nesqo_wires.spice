*-----------------------------------------------------------------------
* nesqo_wires.spice  schematic core with its estimated wire loads
*-----------------------------------------------------------------------
* Read only by the schematic power bench (benches/power_sch.py), which
* puts this wrapper where the top level has nesqo_core; LVS never reads
* it, and every other bench simulates the extracted core. Each tank node
* holds the 80 fF of wiring allowed for the drawn core plus one fixed
* MIM's met3 bottom plate. Nodes inside the core are named as ngspice
* flattens them.
.subckt nesqo_core_wired VDD VSS IREF EN B0 B1 B2 VTUNE IPT INT QPT QNT VBM NBUF
xcore VDD VSS IREF EN B0 B1 B2 VTUNE IPT INT QPT QNT VBM NBUF nesqo_core
cw_ipt  IPT       VSS 81f
cw_int  INT       VSS 81f
cw_qpt  QPT       VSS 81f
cw_qnt  QNT       VSS 81f
cw_s1   xcore.s1  VSS 10f
cw_s2   xcore.s2  VSS 10f
cw_s3   xcore.s3  VSS 10f
cw_s4   xcore.s4  VSS 10f
cw_vbs  xcore.vbs VSS 20f
cw_vw   xcore.vw  VSS 20f
cw_vbm  VBM       VSS 20f
.ends
