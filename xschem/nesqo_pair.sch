v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nesqo_pair.sch  cross-coupled NMOS pair with source degeneration} -400 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=DP}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=DN}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=SP}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=SN}
T {isolated p-wells, body at own source} -200 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=110
L=0.15
nf=55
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=SP}
T {W 110 for a loop gain of 2 at ss_hot, band 7.
Its gate charge in triode lowers f by about 95 MHz} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
W=110
L=0.15
nf=55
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=SN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=12.5 L=12.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l13 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 600 30 0 1 {name=l14 sig_type=std_logic lab=SN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 0 0 0 {name=C2 model=cap_mim_m3_1 W=12.5 L=12.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 -30 0 1 {name=l15 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 760 30 0 1 {name=l16 sig_type=std_logic lab=SP}
T {CDEG 0.63 pF, x = w(Cpar + 2 CDEG)/gmF about 2.7, coupling 0.34 at tt.
Two anti-parallel halves, so SP and SN carry equal bottom plates} 520 60 0 0 0.2 0.2 {}
