*-----------------------------------------------------------------------
* nesqo_wires.spice  schematic core with its extracted wire loads
*-----------------------------------------------------------------------
* Read only by the schematic power bench (benches/power_sch.py), which
* puts this wrapper where the top level has nesqo_core; LVS never reads
* it, and every other bench simulates the extracted core. The loads are
* the per-net totals of the faithful extraction (merged netlist of the
* drawn core with its 82 um I trim), the large couplings kept between their
* nets and the rest to VSS. Nodes inside the core are named as ngspice
* flattens them.
.subckt nesqo_core_wired VDD VSS IREF EN B0 B1 B2 VTUNE IPT INT QPT QNT VBM NBUF
xcore VDD VSS IREF EN B0 B1 B2 VTUNE IPT INT QPT QNT VBM NBUF nesqo_core

* source nodes: p-well to the deep n-well, the paired node, own tank
cw_s1_vdd  xcore.s1  VDD        61f
cw_s2_vdd  xcore.s2  VDD        60f
cw_s3_vdd  xcore.s3  VDD        60f
cw_s4_vdd  xcore.s4  VDD        61f
cw_s1_s2   xcore.s1  xcore.s2   43f
cw_s3_s4   xcore.s3  xcore.s4   39f
cw_s1_ipt  xcore.s1  IPT        25f
cw_s1_int  xcore.s1  INT        21f
cw_s2_int  xcore.s2  INT        24f
cw_s2_ipt  xcore.s2  IPT        21f
cw_s3_qnt  xcore.s3  QNT        21f
cw_s3_qpt  xcore.s3  QPT        24f
cw_s4_qnt  xcore.s4  QNT        24f
cw_s4_qpt  xcore.s4  QPT        21f
cw_s1      xcore.s1  VSS        87f
cw_s2      xcore.s2  VSS        87f
cw_s3      xcore.s3  VSS        109f
cw_s4      xcore.s4  VSS        91f

* tank nodes: coupling MIMs' plate fringe to their midpoint, the partner
cw_ipt_mp  IPT       xcore.xvar_i.mp  108f
cw_int_mn  INT       xcore.xvar_i.mn  106f
cw_qpt_mp  QPT       xcore.xvar_q.mp  112f
cw_qnt_mn  QNT       xcore.xvar_q.mn  106f
cw_i       IPT       INT        51f
cw_q       QPT       QNT        47f
cw_ipt     IPT       VSS       200f
cw_int     INT       VSS       196f
cw_qpt     QPT       VSS       203f
cw_qnt     QNT       VSS       197f

* bias lines
cw_vw      xcore.vw  VSS      1676f
cw_vbs     xcore.vbs VDD       820f
cw_vbs_gnd xcore.vbs VSS       339f
cw_vbm     VBM       VSS       242f
.ends
