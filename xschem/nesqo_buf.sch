v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------------------
nesqo_buf.sch  CML LO buffer, MIM-coupled inputs
-----------------------------------------------------------------------} -420 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 -180 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -400 -150 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -400 -120 0 0 {name=p7 lab=EN}
C {devices/ipin.sym} -400 -90 0 0 {name=p8 lab=NBUF}
C {devices/ipin.sym} -400 -60 0 0 {name=p9 lab=VBM}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPE1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l100 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l101 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l103 sig_type=std_logic lab=VDD}
T {EN inverter} -60 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MNE1
W=1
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
C {devices/lab_pin.sym} 440 -30 0 1 {name=l104 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 400 0 0 0 {name=l105 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 440 30 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 0 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MPE2
W=8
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
C {devices/lab_pin.sym} 860 30 0 1 {name=l108 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 820 0 0 0 {name=l109 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 0 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MNE2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l112 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l113 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 0 0 0 {name=CCP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=l116 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1680 30 0 1 {name=l117 sig_type=std_logic lab=GP}
T {98 fF, top plate on the tank} 1620 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CCN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l118 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l119 sig_type=std_logic lab=GN}
C {sky130_fd_pr/res_high_po.sym} 0 360 0 0 {name=RBP W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 330 0 1 {name=l120 sig_type=std_logic lab=VBM}
C {devices/lab_pin.sym} 0 390 0 1 {name=l121 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} -20 360 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {about 20k from VBM} -60 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 420 360 0 0 {name=RBN W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 330 0 1 {name=l123 sig_type=std_logic lab=VBM}
C {devices/lab_pin.sym} 420 390 0 1 {name=l124 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 400 360 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 360 0 0 {name=M1
W=16
L=0.15
nf=4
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
C {devices/lab_pin.sym} 860 330 0 1 {name=l126 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 820 360 0 0 {name=l127 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 860 390 0 1 {name=l128 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 860 360 0 1 {name=l129 sig_type=std_logic lab=VSS}
T {switching pair} 780 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 360 0 0 {name=M2
W=16
L=0.15
nf=4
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
C {devices/lab_pin.sym} 1280 330 0 1 {name=l130 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1240 360 0 0 {name=l131 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1280 390 0 1 {name=l132 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1280 360 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 360 0 0 {name=RLP W=2.85 L=2.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 330 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 390 0 1 {name=l135 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1660 360 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {about 400 Ohm, pole 7 to 11 GHz} 1620 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2100 360 0 0 {name=RLN W=2.85 L=2.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 330 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2100 390 0 1 {name=l138 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2080 360 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MT
W=192
L=0.5
nf=48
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
C {devices/lab_pin.sym} 20 690 0 1 {name=l140 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 720 0 0 {name=l141 sig_type=std_logic lab=NBUF}
C {devices/lab_pin.sym} 20 750 0 1 {name=l142 sig_type=std_logic lab=TS}
C {devices/lab_pin.sym} 20 720 0 1 {name=l143 sig_type=std_logic lab=VSS}
T {1.2 mA, 24 x NBUF} -60 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 720 0 0 {name=MSW
W=96
L=0.15
nf=24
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
C {devices/lab_pin.sym} 440 690 0 1 {name=l144 sig_type=std_logic lab=TS}
C {devices/lab_pin.sym} 400 720 0 0 {name=l145 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 440 750 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 720 0 1 {name=l147 sig_type=std_logic lab=VSS}
T {under the tail, so ENI sees no ripple} 360 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1080 0 0 {name=CEN model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1050 0 1 {name=l190 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 780 1110 0 1 {name=l191 sig_type=std_logic lab=VSS}
T {65 fF on ENB: the EN edge kicks ENB through the inverter's Cgd,
34 mV above VDD without it, so it eats the stress margin at 1.89 V} 720 1140 0 0 0.15 0.15 {}
