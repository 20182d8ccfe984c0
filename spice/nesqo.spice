*-----------------------------------------------------------------------
* nesqo.spice  Nesqo top level, core with inductors and buffers
*-----------------------------------------------------------------------

.subckt nesqo VDD VSS IREF EN B0 B1 B2 VTUNE IP IN QP QN

xcore VDD VSS IREF EN B0 B1 B2 VTUNE IPT INT QPT QNT VBM NBUF nesqo_core

* tank inductors, centre taps at VDD
xl_ip VDD IPT ind_q10
xl_in VDD INT ind_q10
xl_qp VDD QPT ind_q10
xl_qn VDD QNT ind_q10

* estimated wire loads of the core
* Schematic view only: LVS reads nesqo_core alone, and these go once the
* core is simulated from its extraction. Each tank node holds the 80 fF of
* wiring allowed for the drawn core plus one fixed MIM's met3 bottom
* plate. Nodes inside the core are named as ngspice flattens them.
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

* LO buffers
xbuf_i VDD VSS IPT INT IP IN EN NBUF VBM nesqo_buf
xbuf_q VDD VSS QPT QNT QP QN EN NBUF VBM nesqo_buf
.ends nesqo
