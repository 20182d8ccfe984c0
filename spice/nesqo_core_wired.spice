*-----------------------------------------------------------------------
* nesqo_core_wired.spice  drawn core with its estimated wire loads
*-----------------------------------------------------------------------
* Schematic view only; LVS reads nesqo_core alone. The follower gates
* cross between the cores, so those tank nets carry the longest runs.
* The source nodes and VBS are inside the core, so their loads name the
* flattened node (xcore.s1), which ngspice joins to the core's own net.

.subckt nesqo_core_wired VDD VSS IREF EN B0 B1 B2 VTUNE IPT INT QPT QNT VBM NBUF

xcore VDD VSS IREF EN B0 B1 B2 VTUNE IPT INT QPT QNT VBM NBUF nesqo_core

* estimated wire loads
* Each tank node holds the 80 fF of wiring allowed for the drawn core
* plus the met3 bottom plate of one fixed MIM (1.2 fF).
cw_ipt  IPT       VSS 81f
cw_int  INT       VSS 81f
cw_qpt  QPT       VSS 81f
cw_qnt  QNT       VSS 81f
cw_s1   xcore.s1  VSS 10f
cw_s2   xcore.s2  VSS 10f
cw_s3   xcore.s3  VSS 10f
cw_s4   xcore.s4  VSS 10f
cw_vbs  xcore.vbs VSS 20f
cw_vbm  VBM       VSS 20f
.ends nesqo_core_wired
