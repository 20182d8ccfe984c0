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

* LO buffers
xbuf_i VDD VSS IPT INT IP IN EN NBUF VBM nesqo_buf
xbuf_q VDD VSS QPT QNT QP QN EN NBUF VBM nesqo_buf
.ends nesqo
