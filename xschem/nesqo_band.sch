v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {*-----------------------------------------------------------------------
* nesqo_band.sch  three-bit switched MIM band bank
*-----------------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -350 -560 0 0 {name=p1 lab=TP}
C {devices/iopin.sym} -350 -530 0 0 {name=p2 lab=TN}
C {devices/ipin.sym} -350 -500 0 0 {name=p3 lab=B0}
C {devices/ipin.sym} -350 -470 0 0 {name=p4 lab=B1}
C {devices/ipin.sym} -350 -440 0 0 {name=p5 lab=B2}
C {devices/ipin.sym} -350 -410 0 0 {name=p6 lab=VBS}
C {devices/iopin.sym} -350 -380 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -350 -350 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPA0
W=4
L=0.15
nf=1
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
C {devices/lab_pin.sym} 20 -90 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l10 sig_type=std_logic lab=NB0}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l11 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNA0
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l13 sig_type=std_logic lab=NB0}
C {devices/lab_pin.sym} 20 90 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 60 0 0 {name=l15 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 20 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 -60 0 0 {name=MPB0
W=12
L=0.15
nf=2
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
C {devices/lab_pin.sym} 180 -90 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l18 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 140 -60 0 0 {name=l19 sig_type=std_logic lab=NB0}
C {devices/lab_pin.sym} 180 -60 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 60 0 0 {name=MNB0
W=4
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 30 0 1 {name=l21 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 180 90 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 60 0 0 {name=l23 sig_type=std_logic lab=NB0}
C {devices/lab_pin.sym} 180 60 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -150 0 0 {name=CP1 model=cap_mim_m3_1 W=9.77 L=9.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -180 0 1 {name=l25 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 400 -120 0 1 {name=l26 sig_type=std_logic lab=XP1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -150 0 0 {name=CN1 model=cap_mim_m3_1 W=9.77 L=9.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l27 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l28 sig_type=std_logic lab=XN1}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MS1
W=130
L=0.15
nf=18
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l29 sig_type=std_logic lab=XP1}
C {devices/lab_pin.sym} 420 30 0 1 {name=l30 sig_type=std_logic lab=XN1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l31 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 420 0 0 1 {name=l32 sig_type=std_logic lab=VBS}
C {sky130_fd_pr/res_high_po.sym} 400 150 0 0 {name=RP1 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 120 0 1 {name=l33 sig_type=std_logic lab=XP1}
C {devices/lab_pin.sym} 400 180 0 1 {name=l34 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 380 150 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 150 0 0 {name=RN1 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 120 0 1 {name=l36 sig_type=std_logic lab=XN1}
C {devices/lab_pin.sym} 520 180 0 1 {name=l37 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 500 150 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 390 0 0 {name=MPA1
W=4
L=0.15
nf=1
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
C {devices/lab_pin.sym} 20 360 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 420 0 1 {name=l40 sig_type=std_logic lab=NB1}
C {devices/lab_pin.sym} -20 390 0 0 {name=l41 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 20 390 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 510 0 0 {name=MNA1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 480 0 1 {name=l43 sig_type=std_logic lab=NB1}
C {devices/lab_pin.sym} 20 540 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 510 0 0 {name=l45 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 20 510 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 390 0 0 {name=MPB1
W=12
L=0.15
nf=2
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
C {devices/lab_pin.sym} 180 360 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 420 0 1 {name=l48 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 140 390 0 0 {name=l49 sig_type=std_logic lab=NB1}
C {devices/lab_pin.sym} 180 390 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 510 0 0 {name=MNB1
W=4
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 480 0 1 {name=l51 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 180 540 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 510 0 0 {name=l53 sig_type=std_logic lab=NB1}
C {devices/lab_pin.sym} 180 510 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=CP2 model=cap_mim_m3_1 W=9.77 L=9.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 1 {name=l55 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 400 330 0 1 {name=l56 sig_type=std_logic lab=XP2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 300 0 0 {name=CN2 model=cap_mim_m3_1 W=9.77 L=9.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l57 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 520 330 0 1 {name=l58 sig_type=std_logic lab=XN2}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=MS2
W=130
L=0.15
nf=18
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 420 0 1 {name=l59 sig_type=std_logic lab=XP2}
C {devices/lab_pin.sym} 420 480 0 1 {name=l60 sig_type=std_logic lab=XN2}
C {devices/lab_pin.sym} 380 450 0 0 {name=l61 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 420 450 0 1 {name=l62 sig_type=std_logic lab=VBS}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=RP2 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 570 0 1 {name=l63 sig_type=std_logic lab=XP2}
C {devices/lab_pin.sym} 400 630 0 1 {name=l64 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 380 600 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 600 0 0 {name=RN2 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 570 0 1 {name=l66 sig_type=std_logic lab=XN2}
C {devices/lab_pin.sym} 520 630 0 1 {name=l67 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 500 600 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 300 0 0 {name=CP3 model=cap_mim_m3_1 W=9.77 L=9.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 270 0 1 {name=l69 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 760 330 0 1 {name=l70 sig_type=std_logic lab=XP3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 300 0 0 {name=CN3 model=cap_mim_m3_1 W=9.77 L=9.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 270 0 1 {name=l71 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 880 330 0 1 {name=l72 sig_type=std_logic lab=XN3}
C {sky130_fd_pr/nfet_01v8.sym} 760 450 0 0 {name=MS3
W=130
L=0.15
nf=18
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 420 0 1 {name=l73 sig_type=std_logic lab=XP3}
C {devices/lab_pin.sym} 780 480 0 1 {name=l74 sig_type=std_logic lab=XN3}
C {devices/lab_pin.sym} 740 450 0 0 {name=l75 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 780 450 0 1 {name=l76 sig_type=std_logic lab=VBS}
C {sky130_fd_pr/res_high_po.sym} 760 600 0 0 {name=RP3 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 570 0 1 {name=l77 sig_type=std_logic lab=XP3}
C {devices/lab_pin.sym} 760 630 0 1 {name=l78 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 740 600 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 880 600 0 0 {name=RN3 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 570 0 1 {name=l80 sig_type=std_logic lab=XN3}
C {devices/lab_pin.sym} 880 630 0 1 {name=l81 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 860 600 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=MPA2
W=4
L=0.15
nf=1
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
C {devices/lab_pin.sym} 20 810 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 870 0 1 {name=l84 sig_type=std_logic lab=NB2}
C {devices/lab_pin.sym} -20 840 0 0 {name=l85 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 20 840 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MNA2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 930 0 1 {name=l87 sig_type=std_logic lab=NB2}
C {devices/lab_pin.sym} 20 990 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 960 0 0 {name=l89 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 20 960 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 840 0 0 {name=MPB2
W=12
L=0.15
nf=2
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
C {devices/lab_pin.sym} 180 810 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 870 0 1 {name=l92 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 140 840 0 0 {name=l93 sig_type=std_logic lab=NB2}
C {devices/lab_pin.sym} 180 840 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 960 0 0 {name=MNB2
W=4
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 930 0 1 {name=l95 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 180 990 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 960 0 0 {name=l97 sig_type=std_logic lab=NB2}
C {devices/lab_pin.sym} 180 960 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 750 0 0 {name=CP4 model=cap_mim_m3_1 W=9.77 L=9.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 720 0 1 {name=l99 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 400 780 0 1 {name=l100 sig_type=std_logic lab=XP4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 750 0 0 {name=CN4 model=cap_mim_m3_1 W=9.77 L=9.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 720 0 1 {name=l101 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 520 780 0 1 {name=l102 sig_type=std_logic lab=XN4}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MS4
W=130
L=0.15
nf=18
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 870 0 1 {name=l103 sig_type=std_logic lab=XP4}
C {devices/lab_pin.sym} 420 930 0 1 {name=l104 sig_type=std_logic lab=XN4}
C {devices/lab_pin.sym} 380 900 0 0 {name=l105 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 420 900 0 1 {name=l106 sig_type=std_logic lab=VBS}
C {sky130_fd_pr/res_high_po.sym} 400 1050 0 0 {name=RP4 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1020 0 1 {name=l107 sig_type=std_logic lab=XP4}
C {devices/lab_pin.sym} 400 1080 0 1 {name=l108 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 380 1050 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 1050 0 0 {name=RN4 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1020 0 1 {name=l110 sig_type=std_logic lab=XN4}
C {devices/lab_pin.sym} 520 1080 0 1 {name=l111 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 500 1050 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 750 0 0 {name=CP5 model=cap_mim_m3_1 W=9.77 L=9.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 720 0 1 {name=l113 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 760 780 0 1 {name=l114 sig_type=std_logic lab=XP5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 750 0 0 {name=CN5 model=cap_mim_m3_1 W=9.77 L=9.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 720 0 1 {name=l115 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 880 780 0 1 {name=l116 sig_type=std_logic lab=XN5}
C {sky130_fd_pr/nfet_01v8.sym} 760 900 0 0 {name=MS5
W=130
L=0.15
nf=18
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 870 0 1 {name=l117 sig_type=std_logic lab=XP5}
C {devices/lab_pin.sym} 780 930 0 1 {name=l118 sig_type=std_logic lab=XN5}
C {devices/lab_pin.sym} 740 900 0 0 {name=l119 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 780 900 0 1 {name=l120 sig_type=std_logic lab=VBS}
C {sky130_fd_pr/res_high_po.sym} 760 1050 0 0 {name=RP5 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 1020 0 1 {name=l121 sig_type=std_logic lab=XP5}
C {devices/lab_pin.sym} 760 1080 0 1 {name=l122 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 740 1050 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 880 1050 0 0 {name=RN5 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 1020 0 1 {name=l124 sig_type=std_logic lab=XN5}
C {devices/lab_pin.sym} 880 1080 0 1 {name=l125 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 860 1050 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 750 0 0 {name=CP6 model=cap_mim_m3_1 W=9.77 L=9.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 720 0 1 {name=l127 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 1120 780 0 1 {name=l128 sig_type=std_logic lab=XP6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 750 0 0 {name=CN6 model=cap_mim_m3_1 W=9.77 L=9.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 720 0 1 {name=l129 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 1240 780 0 1 {name=l130 sig_type=std_logic lab=XN6}
C {sky130_fd_pr/nfet_01v8.sym} 1120 900 0 0 {name=MS6
W=130
L=0.15
nf=18
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 870 0 1 {name=l131 sig_type=std_logic lab=XP6}
C {devices/lab_pin.sym} 1140 930 0 1 {name=l132 sig_type=std_logic lab=XN6}
C {devices/lab_pin.sym} 1100 900 0 0 {name=l133 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1140 900 0 1 {name=l134 sig_type=std_logic lab=VBS}
C {sky130_fd_pr/res_high_po.sym} 1120 1050 0 0 {name=RP6 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 1020 0 1 {name=l135 sig_type=std_logic lab=XP6}
C {devices/lab_pin.sym} 1120 1080 0 1 {name=l136 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 1100 1050 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1240 1050 0 0 {name=RN6 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 1020 0 1 {name=l138 sig_type=std_logic lab=XN6}
C {devices/lab_pin.sym} 1240 1080 0 1 {name=l139 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 1220 1050 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 750 0 0 {name=CP7 model=cap_mim_m3_1 W=9.77 L=9.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 720 0 1 {name=l141 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 1480 780 0 1 {name=l142 sig_type=std_logic lab=XP7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 750 0 0 {name=CN7 model=cap_mim_m3_1 W=9.77 L=9.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 720 0 1 {name=l143 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 1600 780 0 1 {name=l144 sig_type=std_logic lab=XN7}
C {sky130_fd_pr/nfet_01v8.sym} 1480 900 0 0 {name=MS7
W=130
L=0.15
nf=18
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 870 0 1 {name=l145 sig_type=std_logic lab=XP7}
C {devices/lab_pin.sym} 1500 930 0 1 {name=l146 sig_type=std_logic lab=XN7}
C {devices/lab_pin.sym} 1460 900 0 0 {name=l147 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1500 900 0 1 {name=l148 sig_type=std_logic lab=VBS}
C {sky130_fd_pr/res_high_po.sym} 1480 1050 0 0 {name=RP7 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 1020 0 1 {name=l149 sig_type=std_logic lab=XP7}
C {devices/lab_pin.sym} 1480 1080 0 1 {name=l150 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 1460 1050 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 1050 0 0 {name=RN7 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1020 0 1 {name=l152 sig_type=std_logic lab=XN7}
C {devices/lab_pin.sym} 1600 1080 0 1 {name=l153 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 1580 1050 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {CP, CN 9.77 x 9.77 um (0.197 pF): one LSB is about 0.118 pF closed minus open at tt,
1.3 times the old unit, to widen the span for the 80 fF wiring estimate.
Top plate (c0) on the tank, so the met3 bottom plate loads the switch node} 400 -260 0 0 0.25 0.25 {}
T {MS W=130 L=0.15: 187 um gave the drawn switch nodes about 90 fF each, half of it
across the switch, so an open unit held too much of the tank (failure 39); 130 um keeps
band 7 at ss_hot near 0.95 V of swing. Isolated p-well with body at VBS} 400 1250 0 0 0.25 0.25 {}
T {RP, RN 100k: far above the 1 kOhm reactance at XP and XN when open} 400 1330 0 0 0.25 0.25 {}
T {Bit k repeats the unit 2^k times and shares one driver} 0 1380 0 0 0.25 0.25 {}
T {MPA, MNA 4 and 2 um: the first inverter output holds against the band input edge
coupled through the drawn wiring (failure 41)} 0 1420 0 0 0.25 0.25 {}
