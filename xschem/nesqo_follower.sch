v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nesqo_follower.sch  coupling source follower, drain at VDD} -400 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=G}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=S}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=44
L=0.15
nf=22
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 30 0 1 {name=l6 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 0 0 1 {name=l7 sig_type=std_logic lab=S}
T {0.4 of the pair device, so the pair keeps its share of the branch} -60 60 0 0 0.2 0.2 {}
T {isolated p-well, body at source} -60 90 0 0 0.2 0.2 {}
