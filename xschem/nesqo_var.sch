v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {*-----------------------------------------------------------------------
* nesqo_var.sch  pfet varactors with biased series coupling
*-----------------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -350 -560 0 0 {name=p1 lab=TP}
C {devices/iopin.sym} -350 -530 0 0 {name=p2 lab=TN}
C {devices/ipin.sym} -350 -500 0 0 {name=p3 lab=VTUNE}
C {devices/ipin.sym} -350 -470 0 0 {name=p4 lab=VBM}
C {devices/iopin.sym} -350 -440 0 0 {name=p5 lab=VSS}
C {devices/ipin.sym} -350 -410 0 0 {name=p6 lab=VW}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=CTP1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l6 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l7 sig_type=std_logic lab=MP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -250 0 0 {name=CGP1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -280 0 1 {name=l8 sig_type=std_logic lab=MP}
C {devices/lab_pin.sym} 0 -220 0 1 {name=l9 sig_type=std_logic lab=GP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -400 0 0 {name=CTP2 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l10 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l11 sig_type=std_logic lab=MP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -250 0 0 {name=CGP2 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l12 sig_type=std_logic lab=MP}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l13 sig_type=std_logic lab=GP}
C {sky130_fd_pr/res_high_po.sym} 400 -400 0 0 {name=RMP W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -430 0 1 {name=l14 sig_type=std_logic lab=MP}
C {devices/lab_pin.sym} 400 -370 0 1 {name=l15 sig_type=std_logic lab=VBM}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -250 0 0 {name=RGP W=1.41 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -280 0 1 {name=l17 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 400 -220 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MVP1
W=216
L=0.15
nf=54
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l20 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l21 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l22 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l23 sig_type=std_logic lab=VW}
C {sky130_fd_pr/pfet_01v8.sym} 160 -60 0 0 {name=MVP2
W=216
L=0.15
nf=54
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -90 0 1 {name=l24 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l25 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 140 -60 0 0 {name=l26 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 180 -60 0 1 {name=l27 sig_type=std_logic lab=VW}
C {sky130_fd_pr/pfet_01v8.sym} 320 -60 0 0 {name=MVP3
W=216
L=0.15
nf=54
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -90 0 1 {name=l28 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l29 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 300 -60 0 0 {name=l30 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 340 -60 0 1 {name=l31 sig_type=std_logic lab=VW}
C {sky130_fd_pr/pfet_01v8.sym} 480 -60 0 0 {name=MVP4
W=216
L=0.15
nf=54
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -90 0 1 {name=l32 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l33 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 460 -60 0 0 {name=l34 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 500 -60 0 1 {name=l35 sig_type=std_logic lab=VW}
C {sky130_fd_pr/pfet_01v8.sym} 640 -60 0 0 {name=MVP5
W=216
L=0.15
nf=54
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -90 0 1 {name=l36 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l37 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l38 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 660 -60 0 1 {name=l39 sig_type=std_logic lab=VW}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=MVP6
W=216
L=0.15
nf=54
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l40 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l41 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l42 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l43 sig_type=std_logic lab=VW}
C {sky130_fd_pr/pfet_01v8.sym} 960 -60 0 0 {name=MVP7
W=216
L=0.15
nf=54
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -90 0 1 {name=l44 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l45 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 940 -60 0 0 {name=l46 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 980 -60 0 1 {name=l47 sig_type=std_logic lab=VW}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -60 0 0 {name=MVP8
W=216
L=0.15
nf=54
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -90 0 1 {name=l48 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l49 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 1100 -60 0 0 {name=l50 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1140 -60 0 1 {name=l51 sig_type=std_logic lab=VW}
T {CT, CG: two 24 x 24 um plates per position, 2.33 pF,
top plate (c0) on the tank and on MP, so the met3 bottom plate
loads only MP and the quiet gate} 0 -500 0 0 0.25 0.25 {}
T {RM 20k, RG 1k: far above the 14 Ohm reactance at MP and GP.
RG puts the gate corner near 34 MHz, so a 16 MHz supply ripple that
comes through the MIMs is partly shunted before it reaches the gate.} 480 -420 0 0 0.25 0.25 {}
T {8 x W=216 L=0.15 per side: half the first cut's 16, so that the band bank's
off-state capacitance and the drawn core's wiring leave the span wide enough (failure 39).
Repeated rather than one wide device, because the kit model has fixed
50 Ohm body resistors per instance and no bin above W = 1010 um.} 0 250 0 0 0.25 0.25 {}
T {Wells at VW (about 1.45 V from the tail), not at VTUNE: with the body at VTUNE
the C-V folds at its depletion minimum near VTUNE 0.4 V at ss_cold. VW stays
within 0.2 V of VTUNE 1.6 V, where the source junctions leak 12 nA at ss_hot.} 0 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -400 0 0 {name=CTN1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -430 0 1 {name=l84 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 1400 -370 0 1 {name=l85 sig_type=std_logic lab=MN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -250 0 0 {name=CGN1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -280 0 1 {name=l86 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 1400 -220 0 1 {name=l87 sig_type=std_logic lab=GN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -400 0 0 {name=CTN2 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l88 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l89 sig_type=std_logic lab=MN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -250 0 0 {name=CGN2 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -280 0 1 {name=l90 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 1520 -220 0 1 {name=l91 sig_type=std_logic lab=GN}
C {sky130_fd_pr/res_high_po.sym} 1800 -400 0 0 {name=RMN W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -430 0 1 {name=l92 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 1800 -370 0 1 {name=l93 sig_type=std_logic lab=VBM}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 -250 0 0 {name=RGN W=1.41 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -280 0 1 {name=l95 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1800 -220 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 -250 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -60 0 0 {name=MVN1
W=216
L=0.15
nf=54
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l98 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l99 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l100 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=l101 sig_type=std_logic lab=VW}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -60 0 0 {name=MVN2
W=216
L=0.15
nf=54
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -90 0 1 {name=l102 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l103 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 1540 -60 0 0 {name=l104 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1580 -60 0 1 {name=l105 sig_type=std_logic lab=VW}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -60 0 0 {name=MVN3
W=216
L=0.15
nf=54
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -90 0 1 {name=l106 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 1740 -30 0 1 {name=l107 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 1700 -60 0 0 {name=l108 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1740 -60 0 1 {name=l109 sig_type=std_logic lab=VW}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -60 0 0 {name=MVN4
W=216
L=0.15
nf=54
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 -90 0 1 {name=l110 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l111 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 1860 -60 0 0 {name=l112 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1900 -60 0 1 {name=l113 sig_type=std_logic lab=VW}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -60 0 0 {name=MVN5
W=216
L=0.15
nf=54
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 -90 0 1 {name=l114 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 2060 -30 0 1 {name=l115 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 2020 -60 0 0 {name=l116 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 2060 -60 0 1 {name=l117 sig_type=std_logic lab=VW}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -60 0 0 {name=MVN6
W=216
L=0.15
nf=54
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -90 0 1 {name=l118 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l119 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 2180 -60 0 0 {name=l120 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 2220 -60 0 1 {name=l121 sig_type=std_logic lab=VW}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -60 0 0 {name=MVN7
W=216
L=0.15
nf=54
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 -90 0 1 {name=l122 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 2380 -30 0 1 {name=l123 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 2340 -60 0 0 {name=l124 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 2380 -60 0 1 {name=l125 sig_type=std_logic lab=VW}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -60 0 0 {name=MVN8
W=216
L=0.15
nf=54
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 -90 0 1 {name=l126 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l127 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 2500 -60 0 0 {name=l128 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 2540 -60 0 1 {name=l129 sig_type=std_logic lab=VW}
T {TN side mirrors the TP side} 1400 -500 0 0 0.25 0.25 {}
