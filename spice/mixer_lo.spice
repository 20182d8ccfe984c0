*-----------------------------------------------------------------------
* mixer_lo.spice  Gilbert mixer LO port, load model per channel
*-----------------------------------------------------------------------
.subckt mixer_lo VDDM VSS LOP LON

* tail reference, about 25 uA at 1.8 V
xrref   VDDM ref VSS        sky130_fd_pr__res_high_po w=0.35 l=44 mult=1 m=1
xmref   ref ref VSS VSS     sky130_fd_pr__nfet_01v8 l=0.5 w=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1

* tails, 10 x reference
xmta    sa ref VSS VSS      sky130_fd_pr__nfet_01v8 l=0.5 w=80 nf=20
+ ad=11.6 as=12.76 pd=85.8 ps=94.38 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 m=1
xmtb    sb ref VSS VSS      sky130_fd_pr__nfet_01v8 l=0.5 w=80 nf=20
+ ad=11.6 as=12.76 pd=85.8 ps=94.38 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 m=1

* pair A
xma1    da_p LOP sa VSS     sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xma2    da_n LON sa VSS     sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* pair B
xmb1    db_n LON sb VSS     sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmb2    db_p LOP sb VSS     sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* drain loads
xrap    VDDM da_p VSS       sky130_fd_pr__res_high_po w=1.41 l=4 mult=1 m=1
xran    VDDM da_n VSS       sky130_fd_pr__res_high_po w=1.41 l=4 mult=1 m=1
xrbp    VDDM db_p VSS       sky130_fd_pr__res_high_po w=1.41 l=4 mult=1 m=1
xrbn    VDDM db_n VSS       sky130_fd_pr__res_high_po w=1.41 l=4 mult=1 m=1

* LO wiring
cwirep  LOP VSS 30f
cwiren  LON VSS 30f
.ends mixer_lo
