v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vref_startup: a long-L PMOS in triode pulls node X up; X drives MNS1, which pulls PG down and so turns
the whole PMOS bank on; once the core runs, MNS2 (gate on A) pulls X down and MNS1 lets go.} -420 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=PG}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=A}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPS1 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MPS1: triode pull-up, W/L = 0.42/20, a fraction of a uA} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNS2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l5 lab=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 20 330 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l8 lab=VSS}
T {MNS2: release sense on A} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNS1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 0 {name=l9 lab=PG}
C {devices/lab_pin.sym} 280 300 0 0 {name=l10 lab=X}
C {devices/lab_pin.sym} 320 330 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 320 300 0 0 {name=l12 lab=VSS}
T {MNS1: kick, pulls PG down while X is high} 340 290 0 0 0.2 0.2 {}
